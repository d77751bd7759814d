* Aegen stages alone: the four stages into the combiner, driven from a
* source of the driver's output impedance, drive swept at 2.4 GHz
.param fin = 2.4g
.param amp = 0.05

* each stage's supply and ground through its own 1 nH bond wires
vsup_pa sup_pa 0 {vdd}
lw_vdd_pa1 sup_pa w_vdd_pa1 1n
rw_vdd_pa1 w_vdd_pa1 vdd_pa1 0.5
lw_vss_pa1 vss_pa1 w_vss_pa1 1n
rw_vss_pa1 w_vss_pa1 0 0.5
lw_vdd_pa2 sup_pa w_vdd_pa2 1n
rw_vdd_pa2 w_vdd_pa2 vdd_pa2 0.5
lw_vss_pa2 vss_pa2 w_vss_pa2 1n
rw_vss_pa2 w_vss_pa2 0 0.5
lw_vdd_pa3 sup_pa w_vdd_pa3 1n
rw_vdd_pa3 w_vdd_pa3 vdd_pa3 0.5
lw_vss_pa3 vss_pa3 w_vss_pa3 1n
rw_vss_pa3 w_vss_pa3 0 0.5
lw_vdd_pa4 sup_pa w_vdd_pa4 1n
rw_vdd_pa4 w_vdd_pa4 vdd_pa4 0.5
lw_vss_pa4 vss_pa4 w_vss_pa4 1n
rw_vss_pa4 w_vss_pa4 0 0.5
vsup_bias sup_bias 0 {vdd}
lw_vdd sup_bias w_vdd 1n
rw_vdd w_vdd vdd 0.5
lw_vss vss w_vss 1n
rw_vss w_vss 0 0.5
ven en_drive 0 {vdd}
ren en_drive en 1k

* drive through 25 ohm per side for each stage, about the driver's output
* impedance, at the driver's drain level
vdrive_p src_p 0 dc 1.2 sin(1.2 {amp} {fin} 0 0 0)
vdrive_n src_n 0 dc 1.2 sin(1.2 {amp} {fin} 0 0 180)
rsrc_p src_p drv_p 6.25
rsrc_n src_n drv_n 6.25

xbias vbn vbd vdd vss pa_bias
xstage1 drv_p drv_n out1_p out1_n en vbn vdd_pa1 vss_pa1 pa_stage
xstage2 drv_p drv_n out2_p out2_n en vbn vdd_pa2 vss_pa2 pa_stage
xstage3 drv_p drv_n out3_p out3_n en vbn vdd_pa3 vss_pa3 pa_stage
xstage4 drv_p drv_n out4_p out4_n en vbn vdd_pa4 vss_pa4 pa_stage
* the bypass's driver branches have no driver here, so they sit on ground
xbypass vdd_pa1 vss_pa1 vdd_pa2 vss_pa2 vdd_pa3 vss_pa3 vdd_pa4 vss_pa4 0 0 pa_bypass
xcombiner out1_p out1_n out2_p out2_n out3_p out3_n out4_p out4_n rf_out rf_gnd pa_combiner
lw_out rf_out w_out 1n
rw_out w_out rf_load 0.5
rload rf_load 0 50
lw_gnd rf_gnd w_gnd 1n
rw_gnd w_gnd 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_load) v(out1_p) v(xstage1.gn_p) i(vsup_pa) v(vdd_pa1) v(vss_pa1)
foreach a 0.02 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8
  alterparam amp = $a
  reset
  tran 4p 30n 0 4p
  wrdata stage_{$a}.txt v(rf_load) v(out1_p) v(xstage1.gn_p) i(vsup_pa) v(vdd_pa1) v(vss_pa1)
end
.endc
.end
