* placeholder
.subckt pa_driver rf_inp rf_inn drv_p drv_n vbd vdd_drv vss_drv
.ends
