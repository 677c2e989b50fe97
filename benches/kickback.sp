siecol latch kickback at the trip point, clock running against clock gated

.include ../cells/channel.spice
.include pixel.inc

.param threshold=0 enable=0

* SUPPLY, REFERENCE AND PIXEL
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel

* CLOCK AND CONTROLS
* Rising edges at 20k ns. az opens at 650 ns, and the input then sits at the threshold.
vclk clk_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
vaz az_src 0 PWL(0 {vdd} 650n {vdd} 650.2n 0)
raz az_src az 1k
ven en_src 0 PWL(0 0 650n 0 650.2n {enable*vdd})
ren en_src en 1k
vramp ramp_src 0 PWL(0 0.9 670n 0.9 671n {0.9+threshold})
rramp ramp_src ramp 500

xchannel vdd 0 iref col ramp az 0 clk en dec channel
cdec dec 0 5f

.tran 0.1n 1500n 0 2n

.control
save v(dec) v(vdd) v(xchannel.ref) v(xchannel.vout)

* THRESHOLD
let low = -10m
let high = 10m
repeat 12
  let middle = (low + high)/2
  alterparam threshold = $&middle
  alterparam enable = 1
  reset
  tran 0.1n 820n 0 2n
  let supply = v(vdd)[0]
  meas tran decision find v(dec) at=815n
  if decision > supply/2
    let high = middle
  else
    let low = middle
  end
end
let level = (low + high)/2
alterparam threshold = $&level

* PINS AT THE LATCH EDGES
* v(inp) - v(inn) just before each rising edge from 1000 ns to 1480 ns, clock running, then gated.
alterparam enable = 1
reset
tran 0.1n 1500n 0 2n
let pins = v(xchannel.ref) - v(xchannel.vout)
let running_mv = 0
let edge = 999.9n
repeat 25
  meas tran sample find pins at=$&edge
  let running_mv = running_mv + 1000*sample/25
  let edge = edge + 20n
end
print running_mv
set running = "$&running_mv"

alterparam enable = 0
reset
tran 0.1n 1500n 0 2n
let pins = v(xchannel.ref) - v(xchannel.vout)
let gated_mv = 0
let edge = 999.9n
repeat 25
  meas tran sample find pins at=$&edge
  let gated_mv = gated_mv + 1000*sample/25
  let edge = edge + 20n
end
let kickback_mv = $running - gated_mv
print gated_mv kickback_mv
.endc
