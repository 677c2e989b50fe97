siecol crosstalk between two abutted strips, one column falling over its full swing during the other's ramp

.include ../cells/pair.spice
.include pixel.inc

.param fall_left=0 fall_right=0 lift=0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iref_left vdd iref_left 1u
rref_left vdd iref_left 100meg
iref_right vdd iref_right 1u
rref_right vdd iref_right 100meg

* PIXELS
* Both sit at the reset level through auto-zero. The aggressor's floating diffusion then falls 0.93 V,
* which takes its column about 0.75 V down, as far as a saturated pixel does.
vfd_left fd_left_src 0 PWL(0 {vdd-0.1} 310n {vdd-0.1} 320n {vdd-0.1-0.93*fall_left})
rfd_left fd_left_src fd_left 10k
cfd_left fd_left 0 2f
xpixel_left vdd fd_left col_left pixel
vfd_right fd_right_src 0 PWL(0 {vdd-0.1} 310n {vdd-0.1} 320n {vdd-0.1-0.93*fall_right})
rfd_right fd_right_src fd_right 10k
cfd_right fd_right 0 2f
xpixel_right vdd fd_right col_right pixel

* CLOCK AND CONTROLS
* Rising edges R(k) at 20k ns, falling edges N(k) at 20k + 10 ns. az opens at N12. The latches stay
* disabled, so no decision kicks either strip and both runs of a direction see the same clock.
vclk clk_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
vaz az_src 0 PWL(0 {vdd} 250n {vdd} 250.2n 0)
raz az_src az 1k
ven en 0 0
vband band 0 0

* RAMP
* 8 mV down at N13, back up in 0.25 mV steps at N14 to N45, so it reaches its auto-zero level, near the
* trip, while the aggressor's column is still falling. lift raises it at N140 to read the gain.
vramp ramp_src 0 PWL(0 0.9 270n 0.9 271n 0.892
+ 290n 0.892 291n 0.89225 310n 0.89225 311n 0.8925 330n 0.8925 331n 0.89275 350n 0.89275 351n 0.893
+ 370n 0.893 371n 0.89325 390n 0.89325 391n 0.8935 410n 0.8935 411n 0.89375 430n 0.89375 431n 0.894
+ 450n 0.894 451n 0.89425 470n 0.89425 471n 0.8945 490n 0.8945 491n 0.89475 510n 0.89475 511n 0.895
+ 530n 0.895 531n 0.89525 550n 0.89525 551n 0.8955 570n 0.8955 571n 0.89575 590n 0.89575 591n 0.896
+ 610n 0.896 611n 0.89625 630n 0.89625 631n 0.8965 650n 0.8965 651n 0.89675 670n 0.89675 671n 0.897
+ 690n 0.897 691n 0.89725 710n 0.89725 711n 0.8975 730n 0.8975 731n 0.89775 750n 0.89775 751n 0.898
+ 770n 0.898 771n 0.89825 790n 0.89825 791n 0.8985 810n 0.8985 811n 0.89875 830n 0.89875 831n 0.899
+ 850n 0.899 851n 0.89925 870n 0.89925 871n 0.8995 890n 0.8995 891n 0.89975 910n 0.89975 911n 0.9
+ 2810n 0.9 2811n {0.9+lift})
rramp ramp_src ramp 500

xpair vdd 0 ramp clk az band en iref_left col_left dec_left iref_right col_right dec_right pair
cdec_left dec_left 0 5f
cdec_right dec_right 0 5f

.tran 0.1n 3100n 0 2n

.control
save v(col_left) v(col_right)
+ v(xpair.xleft.xcore.g1) v(xpair.xleft.xcore.g2) v(xpair.xleft.xlatch.gate_p) v(xpair.xleft.xlatch.gate_n)
+ v(xpair.xright.xcore.g1) v(xpair.xright.xcore.g2) v(xpair.xright.xlatch.gate_p) v(xpair.xright.xlatch.gate_n)

* RUNS
* The left column falls, then the right, then neither. Each run reads both strips' latch pins and g2 - g1
* at R140, and again at R154 after the ramp has been lifted 0.5 mV, which gives that run's gain and
* attenuation. The runs differ only in the fall, so the integration error largely cancels: rerun with
* reltol 1e-6 the shifts agree within 0.01 uV, and on the schematic pair the sum stays under 0.2 uV.
let lift = 0.5m
let quiet_pins_left = 0
let quiet_pins_right = 0
let quiet_gates_left = 0
let quiet_gates_right = 0
let hit_pins_right = 0
let hit_gates_right = 0
let gain_right = 0
let attenuation_right = 0
let hit_pins_left = 0
let hit_gates_left = 0
let gain_left = 0
let attenuation_left = 0
let case = 0
while case < 3
  let left = case eq 0
  let right = case eq 1
  alterparam fall_left = $&left
  alterparam fall_right = $&right
  alterparam lift = 0.5m
  reset
  run
  let pins_left = v(xpair.xleft.xlatch.gate_n) - v(xpair.xleft.xlatch.gate_p)
  let pins_right = v(xpair.xright.xlatch.gate_n) - v(xpair.xright.xlatch.gate_p)
  let gates_left = v(xpair.xleft.xcore.g2) - v(xpair.xleft.xcore.g1)
  let gates_right = v(xpair.xright.xcore.g2) - v(xpair.xright.xcore.g1)
  meas tran pl find pins_left at=2800n
  meas tran pr find pins_right at=2800n
  meas tran gl find gates_left at=2800n
  meas tran gr find gates_right at=2800n
  meas tran pl_lifted find pins_left at=3080n
  meas tran pr_lifted find pins_right at=3080n
  meas tran gl_lifted find gates_left at=3080n
  meas tran gr_lifted find gates_right at=3080n
  meas tran col_left_reset find v(col_left) at=300n
  meas tran col_right_reset find v(col_right) at=300n
  meas tran col_left_low find v(col_left) at=2800n
  meas tran col_right_low find v(col_right) at=2800n
  if case eq 0
    let hit_pins_right = pr
    let hit_gates_right = gr
    let gain_right = (pr_lifted - pr)/lift
    let attenuation_right = (gr_lifted - gr)/lift
    let swing_left_v = col_left_reset - col_left_low
    print swing_left_v col_left_low
  end
  if case eq 1
    let hit_pins_left = pl
    let hit_gates_left = gl
    let gain_left = (pl_lifted - pl)/lift
    let attenuation_left = (gl_lifted - gl)/lift
    let swing_right_v = col_right_reset - col_right_low
    print swing_right_v col_right_low
  end
  if case eq 2
    let quiet_pins_left = pl
    let quiet_pins_right = pr
    let quiet_gates_left = gl
    let quiet_gates_right = gr
  end
  let case = case + 1
end

* SHIFTS
* The trip moves against the change at the pins, by that change over the gain from the ramp. The same
* read on g2 - g1 alone leaves out what reaches vout, ref and the latch's input sections.
let left_to_right_mv = -1000*(hit_pins_right - quiet_pins_right)/gain_right
let right_to_left_mv = -1000*(hit_pins_left - quiet_pins_left)/gain_left
let left_to_right_gates_mv = -1000*(hit_gates_right - quiet_gates_right)/attenuation_right
let right_to_left_gates_mv = -1000*(hit_gates_left - quiet_gates_left)/attenuation_left
let shift_mv = abs(left_to_right_mv) + abs(right_to_left_mv)
print gain_left gain_right attenuation_left attenuation_right
print left_to_right_gates_mv right_to_left_gates_mv
print left_to_right_mv right_to_left_mv shift_mv
.endc
