* placeholder
.subckt pa_stage drv_p drv_n out_p out_n en vbn vbp vdd_pa vss_pa
.ends
