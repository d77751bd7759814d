* pa_driver: complementary class-AB common-source driver with a common-mode loop

* one side: pin to drain
.subckt pa_driver_half pin gn gp drv vbd pb vdd_drv vss_drv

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

* termination leg, 400 ohm straight to vbd: the input is driven on chip, so
* the leg is set for gain. No RC stands between the legs and the vbd diode,
* because one holds the gates' level for tens of nanoseconds after a step of
* drive.
xrt gn vbd vss_drv sky130_fd_pr__res_high_po_5p73 l=6

* PMOS gate feed, about 360 ohm: with the 6 pF on the gate it sets the
* common-mode loop's pole, and its RF loading costs about 0.2 dB of gain
xrb gp pb vss_drv sky130_fd_pr__res_high_po_2p85 l=2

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

xside_p rf_inp gn_p gp_p drv_p vbd pb vdd_drv vss_drv pa_driver_half
xside_n rf_inn gn_n gp_n drv_n vbd pb vdd_drv vss_drv pa_driver_half

* load, 300 ohm between the drains as two 600 ohm bars
xrl1 drv_p drv_n vss_drv sky130_fd_pr__res_high_po_5p73 l=9.6
xrl2 drv_p drv_n vss_drv sky130_fd_pr__res_high_po_5p73 l=9.6

* common-mode loop
* The drains' mean, taken through 10 kohm each, is lifted a third of the way
* to vdd_drv by 10 kohm and compared with two thirds of vdd_drv, so the loop
* amplifier's NMOS pair keeps its tail saturated at ss, -40 C and 1.62 V.
* Its output side is a diode of four 5 um fingers, so the PMOS pair is a 1:24
* mirror of that side's current and the loop needs no compensation cap.
* The diode's 1/gm is in series with the gate feed, so it is twice the width
* that the current alone needs.
xrcm_p drv_p cm vss_drv sky130_fd_pr__res_high_po_0p35 l=10.8
xrcm_n drv_n cm vss_drv sky130_fd_pr__res_high_po_0p35 l=10.8
xrcm_up vdd_drv cm vss_drv sky130_fd_pr__res_high_po_0p35 l=10.8
xrref1 vdd_drv ref vss_drv sky130_fd_pr__res_high_po_0p35 l=20
xrref2 ref vss_drv vss_drv sky130_fd_pr__res_high_po_0p35 l=40
* 1.8 pF keeps the rail's 2f0 ripple off the reference
xcref ref vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail from its own copy of vbd, filtered at about 35 ns so the gates'
* common-mode kick on vbd under drive does not reach it
xrtail vbd vbt vss_drv sky130_fd_pr__res_high_po_0p35 l=17
xctail vbt vss_drv sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 128 um: about 600 uA, so the balance point (about 280 uA a side) sits near
* the middle of its range. vbd idles the tail near threshold at half the
* driver's Vds, so it carries only about half the replica's current density.
xtail tail vbt vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32
+ ad=9.28 as=10.44 pd=4.64 ps=14.92
* pair at l = 0.5, because its offset is the drains' offset from mid-rail,
* and wide enough for weak inversion, whose gm per current sets the loop gain
xcm_a ca cm tail vss_drv sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32
+ ad=23.2 as=24.65 pd=9.28 ps=17.34
xcm_b pb ref tail vss_drv sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32
+ ad=23.2 as=24.65 pd=9.28 ps=17.34
xld_a ca ca vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74
xld_b pb pb vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74
* keeps the drains' 2f0 common mode off the mirror node
xcpb pb vdd_drv sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
