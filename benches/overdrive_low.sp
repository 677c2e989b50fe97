siecol latch decision with its inputs 100 mV below vaz

.include pixel.inc

.param threshold=0 spread=1 overdrive=6.75m measure=0

* SUPPLY, REFERENCE AND PIXEL
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel
vramp ramp 0 PWL(0 0.9 400n 0.9 401n {0.9+measure*0.4m})
vaz az 0 PWL(0 {vdd} 100n {vdd} 100.2n {vdd*(1-measure)})

* CORE
* Held in auto-zero for the vaz of this corner, except in the first run (measure = 1), which opens az at
* 100 ns and steps the ramp 0.4 mV at 400 ns for the attenuation and gain of this corner.
xcore vdd 0 iref col ramp az 0 vaz vout core

* LATCH INPUTS
* Both inputs sit 100 mV below vaz. inn comes through the preamplifier's output resistance and node
* capacitance. drive > 0 reads crossed (inn below inp).
blow low 0 v = v(vaz) - 0.1
binn out 0 v = v(low) - v(drive)
rout out inn 354k
cout inn 0 50f

* CLOCK, ENABLE AND DRIVE
* Rising edges R(k) at 20k ns, falling edges at 20k + 10 ns. The latch runs at 72 mV not crossed until
* 810 ns, decides once at R66 with the overdrive crossed, runs at 72 mV crossed from 1350 to 1490 ns, and
* decides once at R100 with the overdrive not crossed. The latch's inputs settle with about 70 ns, so each timed level
* gets 500 ns, and the latch is disabled meanwhile, so that each timed decision starts from the opposite one.
vdrive drive 0 PWL(0 {threshold-spread*72m} 810n {threshold-spread*72m}
+ 811n {threshold+spread*overdrive} 1340n {threshold+spread*overdrive} 1341n {threshold+spread*72m}
+ 1490n {threshold+spread*72m} 1491n {threshold-spread*overdrive})
vclk clk_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 650n 0 650.2n {vdd} 810n {vdd} 810.2n 0 1310n 0 1310.2n {vdd} 1330n {vdd} 1330.2n 0
+ 1350n 0 1350.2n {vdd} 1490n {vdd} 1490.2n 0 1990n 0 1990.2n {vdd} 2010n {vdd} 2010.2n 0)
ren en_src en 1k

xlatch vdd 0 low inn clk en dec latch
cdec dec 0 5f

.tran 0.1n 2100n 0 2n

.control
save v(dec) v(vdd) v(vaz) v(low) v(vout) v(xcore.g1) v(xcore.g2) v(ramp)

* OVERDRIVE AT THE PINS
* 0.5 mV at the channel input reaches the pins as 0.5 mV x attenuation x gain. Both come from this run, and
* the gain taken is the lesser of the measured one and the preamp_gain row's floor of 30, so the stimulus
* is never larger than the weakest preamplifier that the rows allow would give.
alterparam measure = 1
reset
tran 0.1n 700n 0 2n
meas tran ramp_before find v(ramp) at=390n
meas tran ramp_after find v(ramp) at=690n
meas tran g2_before find v(xcore.g2) at=390n
meas tran g2_after find v(xcore.g2) at=690n
let attenuation = (g2_after - g2_before)/(ramp_after - ramp_before)
let gates = v(xcore.g1) - v(xcore.g2)
meas tran out_before find v(vout) at=390n
meas tran out_after find v(vout) at=690n
meas tran gates_before find gates at=390n
meas tran gates_after find gates at=690n
let gain = (out_after - out_before)/(gates_after - gates_before)
let gain_taken = gain
if gain_taken > 30
  let gain_taken = 30
end
let overdrive_mv = 0.5*attenuation*gain_taken
print attenuation gain overdrive_mv
let overdrive_v = overdrive_mv/1000
alterparam overdrive = $&overdrive_v
alterparam measure = 0
setplot const

* THRESHOLD SEARCH
* Bisection on the pin difference at which the decision of R40 turns to crossed, 15 uV resolution.
let low_bound = -30m
let high_bound = 30m
repeat 12
  let middle = (low_bound + high_bound)/2
  alterparam threshold = $&middle
  alterparam spread = 0
  reset
  tran 0.1n 820n 0 2n
  let supply = v(vdd)[0]
  meas tran decision find v(dec) at=815n
  if decision > supply/2
    let high_bound = middle
  else
    let low_bound = middle
  end
end
let pin_threshold_mv = 1000*(low_bound + high_bound)/2
meas tran vaz_v find v(vaz) at=800n
meas tran level_v find v(low) at=800n
print pin_threshold_mv vaz_v level_v

* TIMED DECISIONS
let level = (low_bound + high_bound)/2
alterparam threshold = $&level
alterparam spread = 1
reset
tran 0.1n 2100n 0 2n
let supply = v(vdd)[0]
let wrong = 0
meas tran before_rise find v(dec) at=1305n
meas tran after_rise find v(dec) at=1330n
meas tran before_fall find v(dec) at=1985n
meas tran after_fall find v(dec) at=2010n
if before_rise > supply/2
  let wrong = wrong + 1
end
if after_rise < supply/2
  let wrong = wrong + 1
end
if before_fall < supply/2
  let wrong = wrong + 1
end
if after_fall > supply/2
  let wrong = wrong + 1
end

* Edge to dec settled within 10% of the rail. One not settled by the next edge reads a whole clock.
let settled_high = (v(dec) gt 0.9*supply) * (time gt 1320.05n)
let settled_low = (v(dec) lt 0.1*supply) * (time gt 2000.05n)
let rise = vecmin(time*settled_high + 1*(1 - settled_high))
let fall = vecmin(time*settled_low + 1*(1 - settled_low))
let resolve_ns = 1e9*(rise - 1320.05n)
if resolve_ns > 20
  let resolve_ns = 20
end
print resolve_ns
let resolve_ns = 1e9*(fall - 2000.05n)
if resolve_ns > 20
  let resolve_ns = 20
end
print resolve_ns
print wrong
.endc
