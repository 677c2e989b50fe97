siecol residual offset of both modes, auto-zero then a slow ramp through the trip point, then a dark digital conversion through two identical ramps

.include ../cells/channel.spice
.include pixel.inc

* The first pass gives the analog residual offset on a coarse ramp. The second pass (fine = 1) runs the
* reset and signal ramps of a digital conversion as two identical fine ramps around the crossing of the
* first, for the digital residual. Both passes of a sample share its mismatch.
* The fine pass has the band limit in, as a digital conversion does. The coarse pass keeps it out, so that
* its lag, which places the fine ramps, is the one the window below was set from.
.param fine=0
.param fine_start=-1.05m

* SUPPLY, REFERENCE AND PIXEL
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel

* CLOCK AND CONTROLS
* Rising edges at 20k ns, falling edges at 20k + 10 ns. az falls at N32 in both passes.
* In the second pass the clock runs only from two clocks before each ramp's step (N96, N288) to two
* clocks after its return (N166, N358), which leaves it stopped for more than half of that pass. With
* az and en low the core does not see the clock.
vclk clk_src clk_signal PULSE(0 {vdd} {fine ? 1880n : 0} 0.1n 0.1n 9.9n 20n {fine ? 75 : 80})
vclk_signal clk_signal 0 PULSE(0 {vdd} 5720n 0.1n 0.1n 9.9n 20n 74)
rclk clk_src clk 1k
vaz az_src 0 PWL(0 {vdd} 650n {vdd} 650.2n 0)
raz az_src az 1k
ven en_src 0 PWL(0 0 650n 0 650.2n {vdd*(1-fine)} 1930n {vdd*(1-fine)} 1930.2n {vdd} 3330n {vdd}
+ 3330.2n {vdd*(1-fine)} 5770n {vdd*(1-fine)} 5770.2n {vdd} 7170n {vdd} 7170.2n {vdd*(1-fine)})
ren en_src en 1k

* COARSE RAMP
* Steps down 6 mV at N40 and climbs 0.25 mV at each later falling edge, up to 3.25 mV above the
* auto-zero level, past the offset row's limit of 3 mV. A sample that never crosses prints no residual.
vstep step 0 PWL(0 0.9 810n 0.9 811n {0.9-6m*(1-fine)})
vstair stair step PULSE(0 {-0.25m*(1-fine)} 811n 19n 1n 0 20n {fine ? 1 : 38})
vclimb coarse stair PWL(0 0 811n 0 1851n {13m*(1-fine)})

* FINE RAMPS
* The steps are 192 clocks apart and come 64 clocks after az falls, as in a digital conversion.
* Each steps to fine_start, taken from the auto-zero level, holds for six clocks while the preamplifier
* settles, then climbs 1.6 mV in 64 clocks. The climb is linear, so each decision sees 0.025 mV more.
vfine ramp_src coarse PWL(0 0 1930n 0 1931n {fine*fine_start} 2050n {fine*fine_start} 3330n {fine*(fine_start+1.6m)}
+ 3331n 0 5770n 0 5771n {fine*fine_start} 5890n {fine*fine_start} 7170n {fine*(fine_start+1.6m)} 7171n 0)
rramp ramp_src ramp 500

vband band 0 {fine*vdd}
xchannel vdd 0 iref col ramp az band clk en dec channel
cdec dec 0 5f

.control
save v(ramp) v(dec) v(vdd) v(xchannel.xlatch.gate_p) v(xchannel.xlatch.gate_n)

* COARSE PASS
tran 0.1n 1570n 0 2n
let half = vecmax(v(vdd)) / 2
let ramp_az = 0
meas tran ramp_az find v(ramp) at=640n
let crossed = (v(dec) gt half) * (time ge 850n)
let first = vecmin(time * crossed + (1 - crossed))
if first > 1 | ramp_az = 0
  echo "offset: the coarse ramp never crossed"
else
  * The decision that reads crossed was made at the last rising clock edge before dec rose.
  let edge = 20n * floor((first - 0.05n) / 20n) + 0.05n
  let ramp_edge = 0
  meas tran ramp_edge find v(ramp) at=$&edge
  let residual_mv = 1000 * (ramp_edge - ramp_az)
  print residual_mv

  * FINE PASS
  * The fine crossing lies below the coarse one by the coarse ramp's lag, less up to one coarse step,
  * and the band limit moves it further. Over 90 samples it lay 0 to 0.36 mV below, but one ff_hot
  * sample lay more than 0.65 mV below, so the fine ramps start 1.05 mV below it.
  let start = ramp_edge - ramp_az - 1.05m
  alterparam fine=1
  alterparam fine_start=$&start
  reset
  tran 0.1n 7190n 0 2n
  let half = vecmax(v(vdd)) / 2
  let high = v(dec) gt half
  let pins = v(xchannel.xlatch.gate_p) - v(xchannel.xlatch.gate_n)
  let samples = length(high)
  let later = time[1,samples-1]
  let rising = high[1,samples-1] * (1 - high[0,samples-2])
  let found = 0

  * reset ramp
  let rises = rising * (later ge 1970n) * (later le 3330n)
  let first = vecmin(later * rises + (1 - rises))
  if first < 1
    let edge = 20n * floor((first - 0.05n) / 20n) + 0.05n
    let before = edge - 20n
    let reset_level = 0
    let reset_level_before = 0
    meas tran reset_level find v(ramp) at=$&edge
    meas tran reset_level_before find v(ramp) at=$&before
    meas tran reset_pins find pins at=$&edge
    meas tran reset_pins_before find pins at=$&before
    let found = found + (reset_level gt 0) * (reset_level_before gt 0)
  end

  * signal ramp
  let rises = rising * (later ge 5810n) * (later le 7170n)
  let first = vecmin(later * rises + (1 - rises))
  if first < 1
    let edge = 20n * floor((first - 0.05n) / 20n) + 0.05n
    let before = edge - 20n
    let signal_level = 0
    let signal_level_before = 0
    meas tran signal_level find v(ramp) at=$&edge
    meas tran signal_level_before find v(ramp) at=$&before
    meas tran signal_pins find pins at=$&edge
    meas tran signal_pins_before find pins at=$&before
    let found = found + (signal_level gt 0) * (signal_level_before gt 0)
  end

  * RESIDUAL
  * Each crossing is placed within its clock by interpolating the StrongARM's gate difference between
  * the last decision that read not crossed and the first that read crossed, at the mean of the four
  * samples. That level lies inside both brackets, and the latch's own offset is common to both ramps.
  if found = 2
    let pins_mid = (reset_pins + reset_pins_before + signal_pins + signal_pins_before) / 4
    let reset_crossing = reset_level_before + (reset_level - reset_level_before) * (pins_mid - reset_pins_before) / (reset_pins - reset_pins_before)
    let signal_crossing = signal_level_before + (signal_level - signal_level_before) * (pins_mid - signal_pins_before) / (signal_pins - signal_pins_before)
    let dcds_residual_mv = 1000 * (signal_crossing - reset_crossing)
    let dcds_decided_mv = 1000 * (signal_level - reset_level)
    print dcds_residual_mv dcds_decided_mv
  else
    echo "offset: a fine ramp never crossed"
  end
end
.endc
