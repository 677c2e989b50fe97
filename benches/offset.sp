siecol residual offset, auto-zero then a slow ramp through the trip point

.include ../cells/channel.spice
.include pixel.inc

* SUPPLY, REFERENCE AND PIXEL
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel

* CLOCK AND CONTROLS
* Rising edges at 20k ns, falling edges at 20k + 10 ns. az and en change at the falling edge N32,
* the ramp steps down at N40 and climbs 0.25 mV at each later falling edge.
vclk clk_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
vaz az_src 0 PWL(0 {vdd} 650n {vdd} 650.2n 0)
raz az_src az 1k
ven en_src 0 PWL(0 0 650n 0 650.2n {vdd})
ren en_src en 1k

* RAMP
vstep step 0 PWL(0 0.9 810n 0.9 811n 0.894)
vstair stair step PULSE(0 -0.25m 811n 19n 1n 0 20n)
vclimb ramp_src stair PWL(0 0 811n 0 1851n 13m)
rramp ramp_src ramp 500

xchannel vdd 0 iref col ramp az 0 clk en dec channel
cdec dec 0 5f

.tran 0.1n 1850n 0 2n

.control
save v(ramp) v(dec) v(vdd)
run
meas tran ramp_az find v(ramp) at=640n
let crossed = (v(dec) gt 0.5*vecmax(v(vdd))) * (time ge 850n)
let first = vecmin(time*crossed + 1*(1 - crossed))
* With no crossing the ramp's last level is read, which fails the row.
if first > 1
  let first = 1849n
end
* The decision that reads crossed was made at the last rising clock edge before dec rose.
let edge = 20n*floor((first - 0.05n)/20n) + 0.05n
meas tran ramp_edge find v(ramp) at=$&edge
let residual_mv = 1000*(ramp_edge - ramp_az)
print residual_mv
.endc
