siecol held reference, drift over the longest digital conversion with vout at a rail

.param rail=0

* SUPPLY AND CONTROLS
* az falls at clock 64 of 50 MHz (1.28 us), the longest digital conversion ends at clock 2,432 (48.64 us).
* vout leaves the auto-zero level for a rail 100 ns after az falls.
vdd vdd 0 {vdd}
vaz az 0 PWL(0 {vdd} 1280n {vdd} 1280.2n 0)
vsrc src 0 PWL(0 0.8 1380n 0.8 1390n {rail*vdd})

* PREAMPLIFIER OUTPUT
rout src vout 354k
cout vout 0 50f

xreference vdd 0 vout az ref reference

.tran 2n 48.64u 0 20n

.control
save v(ref) v(vout)

* Once for vout at 0 V and once at vdd. ref is read 80 ns after az falls, when the switch's injection
* has settled, and at the end of the conversion.
foreach level 0 1
  alterparam rail = $level
  reset
  run
  meas tran held find v(ref) at=1360n
  meas tran last find v(ref) at=48.64u
  meas tran vout_end find v(vout) at=48.64u
  let drift_mv = 1000*(last - held)
  print held vout_end
  print drift_mv
end
.endc
