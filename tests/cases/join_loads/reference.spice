* reference, extracted by Magic
.subckt reference vdd vss vout az ref
C0 vout vss 1e-15
C1 ref vdd 0.75e-15
C2 az ref 0.25e-15
.ends reference
