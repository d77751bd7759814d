* placeholder
.subckt pa_bias vbn vbp vbd vdd vss
.ends
