siecol supply rejection at the trip point, in both modes

.include ../cells/channel.spice
.include pixel.inc

.param fine=0
.param fine_start=-1.05m
.param step_analog=0
.param step_digital=0
.param band_in=0

* SUPPLY, REFERENCE AND PIXEL
* The channel's supply steps 10 mV up at N40 (step_analog), after az opens and before the first fine
* ramp, or at N200 (step_digital), between the reset and the signal ramp. The pixel keeps a supply of its
* own, so that only the channel's rejection is read.
vdd vdd 0 PWL(0 {vdd} 810n {vdd} 811n {vdd+step_analog} 4010n {vdd+step_analog} 4011n {vdd+step_analog+step_digital})
iref vdd iref 1u
rref vdd iref 100meg
vpix vpix 0 {vdd}
vfd fd 0 {vdd-0.1}
xpixel vpix fd col pixel

* CLOCK AND CONTROLS
* Rising edges at 20k ns, falling edges at 20k + 10 ns. az falls at N32 in every pass. In the fine
* passes the latch is enabled only from each ramp's step to its return.
vclk clk_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
vaz az_src 0 PWL(0 {vdd} 650n {vdd} 650.2n 0)
raz az_src az 1k
ven en_src 0 PWL(0 0 650n 0 650.2n {vdd*(1-fine)} 1930n {vdd*(1-fine)} 1930.2n {vdd} 3650n {vdd}
+ 3650.2n {vdd*(1-fine)} 5770n {vdd*(1-fine)} 5770.2n {vdd} 7490n {vdd} 7490.2n {vdd*(1-fine)})
ren en_src en 1k

* COARSE RAMP
* As in benches/offset.sp: 6 mV down at N40, then 0.25 mV more at each later falling edge.
vstep step 0 PWL(0 0.9 810n 0.9 811n {0.9-6m*(1-fine)})
vstair stair step PULSE(0 {-0.25m*(1-fine)} 811n 19n 1n 0 20n {fine ? 1 : 38})
vclimb coarse stair PWL(0 0 811n 0 1851n {13m*(1-fine)})

* FINE RAMPS
* Steps at N96 and N288, as the reset and signal ramps of a digital conversion. Each steps to
* fine_start against the auto-zero level, holds six clocks and climbs 2 mV in 80 clocks, 0.025 mV per
* decision, wide enough for the trip to move by the unrejected supply step either way.
vfine ramp_src coarse PWL(0 0 1930n 0 1931n {fine*fine_start} 2050n {fine*fine_start} 3650n {fine*(fine_start+2m)}
+ 3651n 0 5770n 0 5771n {fine*fine_start} 5890n {fine*fine_start} 7490n {fine*(fine_start+2m)} 7491n 0)
rramp ramp_src ramp 500

* Digital CDS converts with the band limit in, so its passes have it in too.
vband band 0 {band_in*vdd}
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
let ready = 1
if first > 1 | ramp_az = 0
  echo "psr: the coarse ramp never crossed"
  let ready = 0
  let first = 1569n
end
* The decision that reads crossed was made at the last rising clock edge before dec rose.
let edge = 20n * floor((first - 0.05n) / 20n) + 0.05n
let ramp_edge = 0
meas tran ramp_edge find v(ramp) at=$&edge
let start = ramp_edge - ramp_az - 1.05m
alterparam fine=1
alterparam fine_start=$&start

* FINE PASSES
* Pass 0 at a steady supply, pass 1 with the step before the first ramp, both with the band limit out.
* Pass 2 at a steady supply and pass 3 with the step between the ramps, with the band limit in. Each ramp gives the two decisions that bracket its crossing, with the ramp level and the
* gate difference at both. The results stay in the coarse pass's plot, since each tran opens a new one.
set store = $curplot
let supply_step = 10m
let level_low = vector(8)
let level_high = vector(8)
let pins_low = vector(8)
let pins_high = vector(8)
let found = 0
let pass = 0
repeat 4
  alterparam step_analog = 0
  alterparam step_digital = 0
  alterparam band_in = 0
  let pass_now = {$store}.pass
  if pass_now = 1
    alterparam step_analog = 10m
  end
  if pass_now > 1
    alterparam band_in = 1
  end
  if pass_now = 3
    alterparam step_digital = 10m
  end
  reset
  tran 0.1n 7500n 0 2n
  let high = v(dec) gt {$store}.half
  let pins = v(xchannel.xlatch.gate_p) - v(xchannel.xlatch.gate_n)
  let samples = length(high)
  let later = time[1,samples-1]
  let rising = high[1,samples-1] * (1 - high[0,samples-2])
  let ramp_index = 0
  let window_start = 1970n
  repeat 2
    let rises = rising * (later ge window_start) * (later le window_start + 1680n)
    let first = vecmin(later * rises + (1 - rises))
    if first < 1
      let edge = 20n * floor((first - 0.05n) / 20n) + 0.05n
      let before = edge - 20n
      let slot = 2 * {$store}.pass + ramp_index
      let level_at = 0
      let level_before = 0
      let pins_at = 0
      let pins_before = 0
      meas tran level_at find v(ramp) at=$&edge
      meas tran level_before find v(ramp) at=$&before
      meas tran pins_at find pins at=$&edge
      meas tran pins_before find pins at=$&before
      let {$store}.level_high[slot] = level_at - {$store}.ramp_az
      let {$store}.level_low[slot] = level_before - {$store}.ramp_az
      let {$store}.pins_high[slot] = pins_at
      let {$store}.pins_low[slot] = pins_before
      let {$store}.found = {$store}.found + (level_at gt 0) * (level_before gt 0) * (pins_at ne pins_before)
    end
    let ramp_index = ramp_index + 1
    let window_start = window_start + 3840n
  end
  let {$store}.pass = {$store}.pass + 1
end
setplot $store

* SHIFTS AT THE CHANNEL INPUT
* Each crossing is placed within its clock by interpolating the gate difference between the two
* decisions that bracket it, at the mean of all the bracketing samples, as benches/offset.sp does.
* Analog CDS reads the first ramp of passes 0 and 1. Digital CDS reads signal less reset of passes 2
* and 3, since a step before both decisions would cancel in the code.
if found = 8 & ready = 1
  let pins_mid = mean(pins_low) / 2 + mean(pins_high) / 2
  let crossing = level_low + (level_high - level_low) * (pins_mid - pins_low) / (pins_high - pins_low)
  let analog_shift = crossing[2] - crossing[0]
  let dcds_shift = (crossing[7] - crossing[6]) - (crossing[5] - crossing[4])
  let analog_uv_per_mv = 1e6 * analog_shift / (1000 * supply_step)
  let dcds_uv_per_mv = 1e6 * dcds_shift / (1000 * supply_step)
  let analog_db = 20 * log10(1000 / abs(analog_uv_per_mv))
  let dcds_db = 20 * log10(1000 / abs(dcds_uv_per_mv))
  let trip_mv = 1000 * crossing[0]
  print trip_mv analog_uv_per_mv analog_db dcds_uv_per_mv dcds_db
else
  echo "psr: only $&found of the eight fine crossings were found"
end
.endc
