.subckt column_cosim vdd vss clk rst_n start mode dec az cmp_en band trip valid reset_miss over_range
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* INPUT BRIDGES
* One threshold at mid-supply, so a bridge never reports x. A slow clock
* edge through an x band would reach the RTL as two falling edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(mode vss) %vd(dec vss)]
+ [clk_d rst_n_d start_d mode_d dec_d] column_in
.model column_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* RTL
* Vector positions follow the port order of module column, a vector's bits
* from the top down: inputs clk rst_n start mode dec, outputs az cmp_en band
* trip code[11:0] valid reset_miss over_range.
* The RTL takes its reset only at a falling edge of clk or rst_n after time 0,
* and d_cosim holds every output at 0 until then. Hold rst_n low across at
* least one falling clk edge at the start of every run.
acolumn [clk_d rst_n_d start_d mode_d dec_d]
+ [az_d cmp_en_d band_d trip_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d reset_miss_d over_range_d] column_rtl
.model column_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/column.vvp"] delay=100p)

* OUTPUT DRIVERS
aout [az_d cmp_en_d band_d trip_d] [%vd(az_drive vss) %vd(cmp_en_drive vss) %vd(band_drive vss) %vd(trip_drive vss)] column_out
.model column_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
raz az_drive az 1k
rcmp_en cmp_en_drive cmp_en 1k
rband band_drive band 1k
rtrip trip_drive trip 1k

* CODE AND FLAGS
* Read by the testbench only, so they drive no load.
acode [code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d reset_miss_d over_range_d]
+ [%vd(code11 vss) %vd(code10 vss) %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(valid vss) %vd(reset_miss vss) %vd(over_range vss)] column_out

.ends
