* pa_driver: pseudo-differential class-AB common-source driver with 100 ohm termination

* one side: pin to drain
.subckt pa_driver_half pin gate drv mid cm vdd_drv vss_drv

* pin coupling, 16 pF: about -j4 ohm against the 50 ohm leg at 2.4 GHz
xcin1 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin5 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin6 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin7 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin8 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin9 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* termination leg, 50 ohm as four 200 ohm bars (a single bar's heads alone are about 58 ohm)
xrt1 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5
xrt2 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5
xrt3 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5
xrt4 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5

* 800 um as two 80-finger arrays, idling near threshold, so the average
* current follows the drive (7 mA idle, about 25 mA at P1dB, per side)
xm1 drv gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=58 as=59.7 pd=23.2 ps=33.8
xm2 drv gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=58 as=59.7 pd=23.2 ps=33.8

* common-mode keeper, 400 um: supplies the rise of the average current with drive,
* its gate at the drains' common mode, so the mean drain voltage moves by only dI/gm
xkeep1 drv cm vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=30.7 pd=11.6 ps=22.2
xkeep2 drv cm vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=30.7 pd=11.6 ps=22.2

* wire estimate, drain strap
cw_drv drv vss_drv 60f
.ends

.subckt pa_driver rf_inp rf_inn drv_p drv_n vbd vdd_drv vss_drv

xside_p rf_inp gate_p drv_p mid cm vdd_drv vss_drv pa_driver_half
xside_n rf_inn gate_n drv_n mid cm vdd_drv vss_drv pa_driver_half

* common-mode sense for the keepers, 3.1 kohm from each drain
xrcm_p drv_p cm vss_drv sky130_fd_pr__res_high_po_0p35 l=2.15
xrcm_n drv_n cm vss_drv sky130_fd_pr__res_high_po_0p35 l=2.15

* load, 300 ohm between the drains as two 600 ohm bars: the keepers carry all the DC current
xrl1 drv_p drv_n vss_drv sky130_fd_pr__res_high_po_5p73 l=9.6
xrl2 drv_p drv_n vss_drv sky130_fd_pr__res_high_po_5p73 l=9.6
* sense divider, 0.75: lifts the drains' common mode by about 0.25 V, so the
* driver keeps its saturation at the bottom of the swing
xrcm_d cm vss_drv vss_drv sky130_fd_pr__res_high_po_0p35 l=3.2

* termination mid-point: fed from vbd, held by 4 pF against common-mode pickup
xrmid vbd mid vss_drv sky130_fd_pr__res_high_po_0p35 l=2
xcmid1 mid vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 mid vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
