siecol decision time for a 0.5 mV overdrive, both signs, with the band limit in

.include ../cells/channel.spice
.include pixel.inc

.param threshold=0 spread=1

* SUPPLY, REFERENCE AND PIXEL
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel

* CLOCK AND CONTROLS
* Rising edges R(k) at 20k ns, falling edges N(k) at 20k + 10 ns. az opens at N32. With the load in, the
* preamplifier settles with about 150 ns, so every level is held 2 us before the latch reads it. The
* latch runs N132 to N140, decides once at R248, runs N340 to N348 and decides once at R448, each single
* decision enabled from the falling edge before it. Between those it is disabled while the input
* settles, so each timed decision starts from the opposite one.
vclk clk_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
vaz az_src 0 PWL(0 {vdd} 650n {vdd} 650.2n 0)
raz az_src az 1k
ven en_src 0 PWL(0 0 2650n 0 2650.2n {vdd} 2810n {vdd} 2810.2n 0 4950n 0 4950.2n {vdd} 4970n {vdd} 4970.2n 0
+ 6810n 0 6810.2n {vdd} 6970n {vdd} 6970.2n 0 8950n 0 8950.2n {vdd} 8970n {vdd} 8970.2n 0)
ren en_src en 1k
vband band 0 {vdd}

* RAMP
* The channel input, stepped at falling edges around the threshold: 5 mV below, 0.5 mV above, 5 mV
* above, 0.5 mV below. spread = 0 holds it at the threshold, for the search.
vramp ramp_src 0 PWL(0 0.9 670n 0.9 671n {0.9+threshold-spread*5m} 2810n {0.9+threshold-spread*5m}
+ 2811n {0.9+threshold+spread*0.5m} 4990n {0.9+threshold+spread*0.5m} 4991n {0.9+threshold+spread*5m}
+ 6970n {0.9+threshold+spread*5m} 6971n {0.9+threshold-spread*0.5m})
rramp ramp_src ramp 500

xchannel vdd 0 iref col ramp az band clk en dec channel
cdec dec 0 5f

.tran 0.1n 9020n 0 2n

.control
save v(dec) v(vdd)

* THRESHOLD SEARCH
* Bisection on the input level at which the decision of R140 turns to crossed, 5 uV resolution.
let low = -10m
let high = 10m
repeat 12
  let middle = (low + high)/2
  alterparam threshold = $&middle
  alterparam spread = 0
  reset
  tran 0.1n 2820n 0 2n
  let supply = v(vdd)[0]
  meas tran decision find v(dec) at=2815n
  if decision > supply/2
    let high = middle
  else
    let low = middle
  end
end
let threshold_mv = 1000*(low + high)/2
print threshold_mv

* TIMED DECISIONS
let level = (low + high)/2
alterparam threshold = $&level
alterparam spread = 1
reset
tran 0.1n 9020n 0 2n
let supply = v(vdd)[0]
let wrong = 0
meas tran before_rise find v(dec) at=4945n
meas tran after_rise find v(dec) at=4970n
meas tran before_fall find v(dec) at=8945n
meas tran after_fall find v(dec) at=8970n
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
let settled_high = (v(dec) gt 0.9*supply) * (time gt 4960.05n)
let settled_low = (v(dec) lt 0.1*supply) * (time gt 8960.05n)
let rise = vecmin(time*settled_high + 1*(1 - settled_high))
let fall = vecmin(time*settled_low + 1*(1 - settled_low))
let resolve_ns = 1e9*(rise - 4960.05n)
if resolve_ns > 20
  let resolve_ns = 20
end
print resolve_ns
let resolve_ns = 1e9*(fall - 8960.05n)
if resolve_ns > 20
  let resolve_ns = 20
end
print resolve_ns
print wrong
.endc
