* pa_driver: pseudo-differential class-AB common-source driver with 100 ohm termination

* one side: pin to drain
.subckt pa_driver_half pin gate drv mid vdd_drv vss_drv

* pin coupling, 8 pF: about -j8 ohm against the 50 ohm leg at 2.4 GHz
xcin1 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin5 pin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=20

* termination leg, 50 ohm as four 200 ohm bars (a single bar's heads alone are about 58 ohm)
xrt1 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5
xrt2 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5
xrt3 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5
xrt4 gate mid vss_drv sky130_fd_pr__res_high_po_5p73 l=2.5

* load, 20 ohm as ten 200 ohm bars: keeps 0.8 V of headroom at 40 mA average
xrl1 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl2 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl3 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl4 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl5 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl6 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl7 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl8 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl9 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8
xrl10 vdd_drv drv vss_drv sky130_fd_pr__res_high_po_5p73 l=1.8

* 320 um, 5 um fingers: 7 mA idle near threshold, about 90 mA at the top of the swing
xm drv gate vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=128
+ ad=92.8 as=94.5 pd=37.1 ps=48

* wire estimate, drain strap
cw_drv drv vss_drv 40f
.ends

.subckt pa_driver rf_inp rf_inn drv_p drv_n vbd vdd_drv vss_drv

xside_p rf_inp gate_p drv_p mid vdd_drv vss_drv pa_driver_half
xside_n rf_inn gate_n drv_n mid vdd_drv vss_drv pa_driver_half

* termination mid-point: fed from vbd, held by 4 pF against common-mode pickup
xrmid vbd mid vss_drv sky130_fd_pr__res_high_po_0p35 l=2
xcmid1 mid vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 mid vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
