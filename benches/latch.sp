siecol latch alone, decision time and correctness for 6.8 mV at its pins

.param cm=0.9 overdrive=6.8m

* SUPPLY AND HELD REFERENCE
vdd vdd 0 {vdd}
vinp inp 0 {cm}

* PREAMPLIFIER OUTPUT
* inn comes through the preamplifier's output resistance and vout's own capacitance. drive > 0 reads
* crossed (inn below inp).
binn out 0 v = {cm} - v(drive)
rout out inn 354k
cout inn 0 50f

* CLOCK, ENABLE AND DRIVE
* Rising edges R(k) at 20k ns, falling edges at 20k + 10 ns, en changing on falling edges as the column
* logic does. The latch runs at 72 mV not crossed until 810 ns, decides once at R66 with the overdrive
* crossed, runs at 72 mV crossed from 1350 to 1490 ns, and decides once at R100 with the overdrive not
* crossed. Each timed level gets 500 ns to settle with the latch disabled, so that each timed decision
* starts from the opposite one.
vdrive drive 0 PWL(0 -72m 810n -72m 811n {overdrive} 1340n {overdrive} 1341n 72m 1490n 72m 1491n {-overdrive})
vclk clk_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
ven en_src 0 PWL(0 0 650n 0 650.2n {vdd} 810n {vdd} 810.2n 0 1310n 0 1310.2n {vdd} 1330n {vdd} 1330.2n 0
+ 1350n 0 1350.2n {vdd} 1490n {vdd} 1490.2n 0 1990n 0 1990.2n {vdd} 2010n {vdd} 2010.2n 0)
ren en_src en 1k

xlatch vdd 0 inp inn clk en dec latch
cdec dec 0 5f

.tran 0.1n 2100n 0 2n

.control
save v(dec) v(vdd) v(xlatch.gate_p) v(xlatch.gate_n)

foreach level 0.6 0.9
  alterparam cm = $level
  reset
  run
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

  * Overdrive at the gates just before each timed edge
  let pins = v(xlatch.gate_p) - v(xlatch.gate_n)
  meas tran pins_crossed find pins at=1319n
  meas tran pins_uncrossed find pins at=1999n
  let gates_crossed_mv = 1000*pins_crossed
  let gates_uncrossed_mv = 1000*pins_uncrossed
  print gates_crossed_mv gates_uncrossed_mv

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
end
.endc
