* pa_driver: complementary class-AB common-source driver with a common-mode loop

* one side: pin to drain
.subckt pa_driver_half pin gn gp drv mid pb vdd_drv vss_drv

* NMOS gate coupling, 9 pF: about -j7 ohm at 2.4 GHz, nine times the gate
xcin_n1 pin gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin_n2 pin gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin_n3 pin gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin_n4 pin gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin_n5 pin gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS gate coupling, 5.4 pF
xcin_p1 pin gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin_p2 pin gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin_p3 pin gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* termination leg, 400 ohm: the input is driven on chip, so the leg is set
* for gain, and it still settles the gate's level in about 4 ns
xrt gn mid vss_drv sky130_fd_pr__res_high_po_5p73 l=6

* PMOS gate feed from the common-mode loop, 2 kohm against the RF
xrb gp pb vss_drv sky130_fd_pr__res_high_po_0p35 l=2.15

* 800 um NMOS as two 80-finger arrays, 40 times the bias replica, idling
* near threshold so the average current follows the drive (7 mA idle)
xmn1 drv gn vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=58 as=59.7 pd=23.2 ps=33.8
xmn2 drv gn vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=58 as=59.7 pd=23.2 ps=33.8

* 480 um PMOS as two 48-finger arrays: sized for the pull-up current into the
* stages' gates at P1dB at ss, not for symmetry, to keep the input near 2 pF
xmp1 drv gp vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=13.92 ps=24.5
xmp2 drv gp vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=13.92 ps=24.5
.ends

.subckt pa_driver rf_inp rf_inn drv_p drv_n vbd vdd_drv vss_drv

xside_p rf_inp gn_p gp_p drv_p mid pb vdd_drv vss_drv pa_driver_half
xside_n rf_inn gn_n gp_n drv_n mid pb vdd_drv vss_drv pa_driver_half

* load, 300 ohm between the drains as two 600 ohm bars
xrl1 drv_p drv_n vss_drv sky130_fd_pr__res_high_po_5p73 l=9.6
xrl2 drv_p drv_n vss_drv sky130_fd_pr__res_high_po_5p73 l=9.6

* termination mid-point at vbd, held by 4 pF against common-mode pickup
xrmid vbd mid vss_drv sky130_fd_pr__res_high_po_0p35 l=2
xcmid1 mid vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 mid vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common-mode loop
* The drains' mean, taken through 10 kohm each, is lifted a third of the way
* to vdd_drv by 10 kohm and compared with two thirds of vdd_drv, so the loop
* amplifier's NMOS pair keeps its tail saturated at ss, -40 C and 1.62 V.
* Its output side is a diode of two 5 um fingers, so the PMOS pair is a 1:48
* mirror of that side's current and the loop needs no compensation cap.
xrcm_p drv_p cm vss_drv sky130_fd_pr__res_high_po_0p35 l=10.8
xrcm_n drv_n cm vss_drv sky130_fd_pr__res_high_po_0p35 l=10.8
xrcm_up vdd_drv cm vss_drv sky130_fd_pr__res_high_po_0p35 l=10.8
xrref1 vdd_drv ref vss_drv sky130_fd_pr__res_high_po_0p35 l=20
xrref2 ref vss_drv vss_drv sky130_fd_pr__res_high_po_0p35 l=40
* 1.8 pF keeps the rail's 2f0 ripple off the reference
xcref ref vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail from vbd, 64 um against the replica's 20 um: about 300 uA, so the
* balance point (about 140 uA a side) sits near the middle of its range.
* vbd idles the tail near threshold at half the driver's Vds, so it carries
* only about half the replica's current density.
xtail tail vbd vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
+ ad=4.64 as=5.8 pd=2.32 ps=12.6
* pair at l = 0.5, because its offset is the drains' offset from mid-rail
xcm_a ca cm tail vss_drv sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=2.32 ps=11.8
xcm_b pb ref tail vss_drv sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=2.32 ps=11.8
xld_a ca ca vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16
xld_b pb pb vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16
* keeps the drains' 2f0 common mode off the mirror node
xcpb pb vdd_drv sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
