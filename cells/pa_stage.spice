* pa_stage: complementary push-pull stage with enable, gate switches and neutralisation

* one side: driver input to a drain on the primary
.subckt pa_stage_half drv out gn gp en_on en_off vbn vbp vdd_pa vss_pa

* input coupling, 4 pF
xcin1 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xcin2 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xcin3 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=17

* switch nodes held near ground so the series NMOS keeps full gate drive
xrin sw_in vss_pa vss_pa sky130_fd_pr__res_high_po_0p35 l=10
xrout sw_out vss_pa vss_pa sky130_fd_pr__res_high_po_0p35 l=10

* series switch, 60 um: about 8 ohm at 0 V, opens when the stage is off
xsw sw_in sw_gate sw_out vss_pa sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=10.4 pd=3.5 ps=14.8
* 10 kohm gate feed lets the gate follow the channel, so Vgs holds over the swing
xrsw en_on sw_gate vss_pa sky130_fd_pr__res_high_po_0p35 l=9

* dummy load: an off stage shunts sw_in with the gates' share, so the driver
* sees the same load in every enable pattern and every active stage gets equal drive
xcdummy1 sw_in dummy sky130_fd_pr__cap_mim_m3_1 w=30 l=13
xcdummy2 sw_in dummy sky130_fd_pr__cap_mim_m3_1 w=30 l=13
xsdummy dummy en_off vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.6 pd=1.2 ps=12.1

* gate coupling: 1.5 pF on the NMOS gate, 4 pF on the PMOS gate
xcgn1 sw_out gn sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xcgp1 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xcgp2 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xcgp3 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=17

* gate bias through a switch, so an off stage draws nothing from vbn and vbp
xsbn vbn en_on bn_sw vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbn bn_sw gn vss_pa sky130_fd_pr__res_high_po_0p35 l=2
xsbpn vbp en_on bp_sw vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbpp vbp en_off bp_sw vdd_pa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.64 pd=0.58 ps=11.3
xrbp bp_sw gp vss_pa sky130_fd_pr__res_high_po_0p35 l=2

* off clamps: NMOS gate to vdd_pa (on, shorts the primary), PMOS gate to vdd_pa (off)
xcln gn en_on vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=3.3 pd=0.58 ps=13.3
xclp gp en_on vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=3.3 pd=0.58 ps=13.3

* output devices, 5 um fingers, drains inside
xmn out gn vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=19.1 pd=7 ps=17.6
xmp out gp vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96
+ ad=69.6 as=71.3 pd=27.8 ps=38.5

* wire estimates: drain strap to the primary, gate straps
cw_out out vss_pa 40f
cw_gn gn vss_pa 10f
cw_gp gp vss_pa 20f
.ends

.subckt pa_stage drv_p drv_n out_p out_n en vbn vbp vdd_pa vss_pa

* enable buffer: en_off = not en, en_on = en
xeinvn en_off en vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xeinvp en_off en vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xebufn en_on en_off vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xebufp en_on en_off vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=3.3 pd=0.58 ps=13.3

* two sides, drv_p drives out_p
xhalf_p drv_p out_p gn_p gp_p en_on en_off vbn vbp vdd_pa vss_pa pa_stage_half
xhalf_n drv_n out_n gn_n gp_n en_on en_off vbn vbp vdd_pa vss_pa pa_stage_half

* neutralisation: each drain to the opposite gates, near the devices' Cgd
xneut_np out_p gn_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xneut_nn out_n gn_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xneut_pp out_p gp_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xneut_pn out_n gp_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends
