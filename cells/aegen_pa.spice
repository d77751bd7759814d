* Aegen top level: driver, bias, four stages with their bypasses, combiner

.subckt aegen_pa rf_inp rf_inn en1 en2 en3 en4 rf_out rf_gnd
+ vdd_pa1 vdd_pa2 vdd_pa3 vdd_pa4 vss_pa1 vss_pa2 vss_pa3 vss_pa4
+ vdd_drv vss_drv vdd vss

xdriver rf_inp rf_inn drv_p drv_n vbd vdd_drv vss_drv pa_driver
xbias vbn vbd vdd vss pa_bias

* drive bus to the four stages, about 300 um of wide metal
cwire_drv_p drv_p vss_drv 60f
cwire_drv_n drv_n vss_drv 60f

xstage1 drv_p drv_n out1_p out1_n en1 vbn vdd_pa1 vss_pa1 pa_stage
xstage2 drv_p drv_n out2_p out2_n en2 vbn vdd_pa2 vss_pa2 pa_stage
xstage3 drv_p drv_n out3_p out3_n en3 vbn vdd_pa3 vss_pa3 pa_stage
xstage4 drv_p drv_n out4_p out4_n en4 vbn vdd_pa4 vss_pa4 pa_stage

* 20 pF of bypass: 1.5 pF on each stage rail, 14 pF on the driver's
xbypass vdd_pa1 vss_pa1 vdd_pa2 vss_pa2 vdd_pa3 vss_pa3 vdd_pa4 vss_pa4 vdd_drv vss_drv pa_bypass

* bias lines, about 400 um each
cwire_vbn vbn vss 40f

xcombiner out1_p out1_n out2_p out2_n out3_p out3_n out4_p out4_n rf_out rf_gnd pa_combiner
.ends
