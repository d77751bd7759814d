* placeholder
.subckt pa_bypass vdd_pa vss_pa
.ends
