* Aegen driver load: the four stages' input admittance and coupling ratio at 2.4 GHz
.param fin = 2.4g

vsup_pa sup_pa 0 {vdd}
vsup_bias sup_bias 0 {vdd}
lw_vdd_pa sup_pa w_vdd_pa 1n
rw_vdd_pa w_vdd_pa vdd_pa 0.5
lw_vss_pa vss_pa w_vss_pa 1n
rw_vss_pa w_vss_pa 0 0.5
lw_vdd sup_bias w_vdd 1n
rw_vdd w_vdd vdd 0.5
lw_vss vss w_vss 1n
rw_vss w_vss 0 0.5
ven en 0 {vdd}

* balanced AC drive at the driver's drain level, both sides measured
vdrv_p drv_p 0 dc 1.2 ac 0.5
vdrv_n drv_n 0 dc 1.2 ac 0.5 180

xbias vbn vbd vdd vss pa_bias
xstage1 drv_p drv_n out1_p out1_n en vbn vdd_pa vss_pa pa_stage
xstage2 drv_p drv_n out2_p out2_n en vbn vdd_pa vss_pa pa_stage
xstage3 drv_p drv_n out3_p out3_n en vbn vdd_pa vss_pa pa_stage
xstage4 drv_p drv_n out4_p out4_n en vbn vdd_pa vss_pa pa_stage
xcombiner out1_p out1_n out2_p out2_n out3_p out3_n out4_p out4_n rf_out rf_gnd pa_combiner
lout rf_out load 2n
rload load 0 50
lgnd rf_gnd 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.4g 2.4g
let y_side = -i(vdrv_p) / v(drv_p)
let g_ms = 1e3 * real(y_side)
let c_pf = 1e12 * imag(y_side) / (2 * pi * 2.4e9)
let ratio_n = mag(v(xstage1.gn_p) / v(drv_p))
let ratio_p = mag(v(xstage1.gp_p) / v(drv_p))
echo "load_g_ms = $&g_ms"
echo "load_c_pf = $&c_pf"
echo "coupling_n = $&ratio_n"
echo "coupling_p = $&ratio_p"
.endc
.end
