.subckt seq_cosim vdd vss clk rst_n start dec az cmp_en trip

* INPUT BRIDGES
* One threshold at mid-supply, so a bridge never reports x. A slow clock
* edge through an x band would reach the RTL as two falling edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(dec vss)]
+ [clk_d rst_n_d start_d dec_d] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* RTL
* Vector positions follow the port order of module seq: inputs clk rst_n
* start dec, outputs az cmp_en trip.
* The RTL takes its reset only at a falling edge of clk or rst_n after time 0,
* and d_cosim holds every output at 0 until then. Hold rst_n low across at
* least one falling clk edge at the start of every run.
aseq [clk_d rst_n_d start_d dec_d] [az_d cmp_en_d trip_d] seq_rtl
.model seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=100p)

* OUTPUT DRIVERS
aout [az_d cmp_en_d trip_d] [%vd(az_drive vss) %vd(cmp_en_drive vss) %vd(trip_drive vss)] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
raz az_drive az 1k
rcmp_en cmp_en_drive cmp_en 1k
rtrip trip_drive trip 1k

.ends
