* Aegen test package: bond wires, RF source, 50 ohm load, enable drivers

.include bondwire.spice

* bench knobs: a deck sets its own values after including this file
* ramp > 0 starts every supply from 0 V with that rise time
* enN_from, enN_to and t_en give each enable's step
.param fin = 2.4g
.param ramp = 0
.param t_en = 1
.param en1_from = 1 en1_to = 1 en2_from = 1 en2_to = 1
.param en3_from = 1 en3_to = 1 en4_from = 1 en4_to = 1
.param supply_v0 = {ramp > 0 ? 0 : vdd}
.param supply_rise = {ramp > 0 ? ramp : 1p}

* supplies, each pad on its own source
vsup_pa1 sup_pa1 0 pwl(0 {supply_v0} {supply_rise} {vdd})
vsup_pa2 sup_pa2 0 pwl(0 {supply_v0} {supply_rise} {vdd})
vsup_pa3 sup_pa3 0 pwl(0 {supply_v0} {supply_rise} {vdd})
vsup_pa4 sup_pa4 0 pwl(0 {supply_v0} {supply_rise} {vdd})
vsup_drv sup_drv 0 pwl(0 {supply_v0} {supply_rise} {vdd})
vsup_bias sup_bias 0 pwl(0 {supply_v0} {supply_rise} {vdd})
xw_vdd_pa1 vdd_pa1 sup_pa1 bondwire
xw_vdd_pa2 vdd_pa2 sup_pa2 bondwire
xw_vdd_pa3 vdd_pa3 sup_pa3 bondwire
xw_vdd_pa4 vdd_pa4 sup_pa4 bondwire
xw_vdd_drv vdd_drv sup_drv bondwire
xw_vdd vdd sup_bias bondwire

* grounds, each pad on its own wire to the board
xw_vss_pa1 vss_pa1 0 bondwire
xw_vss_pa2 vss_pa2 0 bondwire
xw_vss_pa3 vss_pa3 0 bondwire
xw_vss_pa4 vss_pa4 0 bondwire
xw_vss_drv vss_drv 0 bondwire
xw_vss vss 0 bondwire
xw_rf_gnd rf_gnd 0 bondwire

* output pad into the load
xw_rf_out rf_out rf_load bondwire

* enables, CMOS at the supply through 1 kohm with 100 ps edges, ramped with the supplies
ven1 en1_drive 0 pwl(0 {en1_from*supply_v0} {supply_rise} {en1_from*vdd} {t_en} {en1_from*vdd} {t_en+100p} {en1_to*vdd})
ven2 en2_drive 0 pwl(0 {en2_from*supply_v0} {supply_rise} {en2_from*vdd} {t_en} {en2_from*vdd} {t_en+100p} {en2_to*vdd})
ven3 en3_drive 0 pwl(0 {en3_from*supply_v0} {supply_rise} {en3_from*vdd} {t_en} {en3_from*vdd} {t_en+100p} {en3_to*vdd})
ven4 en4_drive 0 pwl(0 {en4_from*supply_v0} {supply_rise} {en4_from*vdd} {t_en} {en4_from*vdd} {t_en+100p} {en4_to*vdd})
ren1 en1_drive en1 1k
ren2 en2_drive en2 1k
ren3 en3_drive en3 1k
ren4 en4_drive en4 1k

* source and load, as .sp ports that also serve the transient
* rf_env is the differential EMF amplitude in volts, driven by the deck,
* so the available power is rf_env^2 / (8 * 100 ohm)
brf_p rf_inp rf_drive_p v = 0.5*v(rf_env)*sin(2*pi*fin*time)
vport1 rf_drive_p rf_drive_n dc 0 ac 1 portnum 1 z0 100
brf_n rf_drive_n rf_inn v = 0.5*v(rf_env)*sin(2*pi*fin*time)
rfloat_p rf_drive_p 0 100meg
rfloat_n rf_drive_n 0 100meg
vport2 rf_load 0 dc 0 ac 0 portnum 2 z0 50

xdut rf_inp rf_inn en1 en2 en3 en4 rf_out rf_gnd
+ vdd_pa1 vdd_pa2 vdd_pa3 vdd_pa4 vss_pa1 vss_pa2 vss_pa3 vss_pa4
+ vdd_drv vss_drv vdd vss aegen_pa
