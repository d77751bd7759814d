* pa_stage: complementary push-pull stage with enable, a common-mode loop and neutralisation

* one side: driver input to a drain on the primary
.subckt pa_stage_half drv out gn gp pb bias_on bias_off pre pre_b vbn vdd_pa vss_pa

* input coupling, 20 pF
xcin1 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin5 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin6 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin7 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin8 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin9 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin10 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin11 drv sw_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* switch nodes held at ground so the series NMOS keeps full gate drive
xrin sw_in vss_pa vss_pa sky130_fd_pr__res_high_po_0p35 l=1.1
xrout sw_out vss_pa vss_pa sky130_fd_pr__res_high_po_0p35 l=1.1

* series switch, 120 um, about 4 ohm
xsw sw_in sw_gate sw_out vss_pa sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=19.1 pd=7 ps=17.6
* 10 kohm gate feed lets the gate follow the channel, so Vgs holds over the swing
xrsw bias_on sw_gate vss_pa sky130_fd_pr__res_high_po_0p35 l=9

* dummy load for an off stage, so every pattern loads the driver alike
xcdummy1 sw_in dummy sky130_fd_pr__cap_mim_m3_1 w=30 l=11
xcdummy2 sw_in dummy sky130_fd_pr__cap_mim_m3_1 w=30 l=11
xsdummy dummy bias_off vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.6 pd=1.2 ps=12.1

* gate coupling, 5.5 pF NMOS and 11 pF PMOS
xcgn1 sw_out gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgn2 sw_out gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgn3 sw_out gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp1 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp2 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp3 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp4 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp5 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp6 sw_out gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NMOS gate bias, never switched
* The gate stays at vbn when the stage is off, so enabling moves no charge on
* the line. A mid-rail switch here would not conduct at ss, -40 C and 1.62 V.
xrbn vbn gn vss_pa sky130_fd_pr__res_high_po_0p35 l=1.1

* PMOS gate feed from the common-mode loop, 2 kohm against the RF
xrfeed pb gp vss_pa sky130_fd_pr__res_high_po_0p35 l=1.3

* precharge: the PMOS gate tied to its own drain for the pulse, while sw_out
* is held at ground so the coupling caps' charge does not return later.
* The PMOS pulls the gate node down from vdd_pa and the NMOS lifts the drain
* from ground, so between them the tie conducts at every corner.
xpcsw sw_out pre vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.5 pd=2.3 ps=13
xpcp_n out pre gp vss_pa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
+ ad=6.96 as=8.12 pd=3.48 ps=11.48
xpcp_p out pre_b gp vdd_pa sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=4.64 ps=14.64
* the loop's output takes the gate's preset level through the feed's bypass
xpcb pb pre_b gp vdd_pa sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* output devices, 5 um fingers, drains inside
* 320 um NMOS: about 15 mA at the swing peak with 0.45 V on the gate at ss, 85 C
xmn out gn vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+ ad=46.4 as=48.1 pd=18.6 ps=29.2
* 960 um PMOS as two 96-finger arrays, three times the NMOS for equal peak current
xmp1 out gp vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96
+ ad=69.6 as=71.3 pd=27.8 ps=38.4
xmp2 out gp vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96
+ ad=69.6 as=71.3 pd=27.8 ps=38.4
.ends

.subckt pa_stage drv_p drv_n out_p out_n en vbn vdd_pa vss_pa

* enable buffer
xeinvn en_off en vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xeinvp en_off en vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xebufn en_on en_off vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xebufp en_on en_off vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=3.3 pd=0.58 ps=13.3

* precharge pulse, pre = en_on and not en_late
* The delay is a kit resistor into a MIM cap, so it follows the res and cap corners.
* At 10.5 um the loop's release came 8.5 ns after the step at ss_cold and the
* output still rang at 10 ns; 9.5 um was not enough either.
xrdel en_on en_slow vss_pa sky130_fd_pr__res_high_po_0p35 l=20
xcdel en_slow vss_pa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xdinvn en_late_b en_slow vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdinvp en_late_b en_slow vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnand_n1 pre_b en_on pnand vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnand_n2 pnand en_late_b vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnand_p1 pre_b en_on vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnand_p2 pre_b en_late_b vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpinvn pre pre_b vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpinvp pre pre_b vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=3.3 pd=0.58 ps=13.3

* bias_on = en_on and en_late, so the switches open at once when en falls
xbnor_n1 bias_on en_off vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnor_n2 bias_on en_late_b vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnor_p1 bnor en_off vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=0.58 ps=9.16
xbnor_p2 bias_on en_late_b bnor vdd_pa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=0.58 ps=9.16
xbinvn bias_off bias_on vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbinvp bias_off bias_on vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* two sides, drv_p drives out_p
xhalf_p drv_p out_p gn_p gp_p pb bias_on bias_off pre pre_b vbn vdd_pa vss_pa pa_stage_half
xhalf_n drv_n out_n gn_n gp_n pb bias_on bias_off pre pre_b vbn vdd_pa vss_pa pa_stage_half

* common-mode loop
* The drains' mean is lifted a third of the way to the loop's supply and
* compared with two thirds of it, so the NMOS pair's tail keeps its
* saturation at ss, -40 C and 1.62 V. The loop's output pb integrates on the
* PMOS gate nodes behind their feeds, so it needs no compensation cap. All
* of it is switched with the stage: the PMOS switch takes both dividers' current.
xlsw vdd_loop en_off vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=1.74

* sense, three equal 30 kohm bars
xrcm_p out_p cm vss_pa sky130_fd_pr__res_high_po_0p35 l=26.5
xrcm_n out_n cm vss_pa sky130_fd_pr__res_high_po_0p35 l=26.5
xrcm_up vdd_loop cm vss_pa sky130_fd_pr__res_high_po_0p35 l=26.5
* 0.1 pF keeps the drains' 2f0 common mode off the pair
xccm cm vss_pa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* reference, three equal bars; the caps split as the bars do, so the
* reference is two thirds of the supply from the moment it switches on
xrref1 vdd_loop ref vss_pa sky130_fd_pr__res_high_po_0p35 l=30
xrref2 ref ref_mid vss_pa sky130_fd_pr__res_high_po_0p35 l=30
xrref3 ref_mid vss_pa vss_pa sky130_fd_pr__res_high_po_0p35 l=30
xcref_up vdd_loop ref sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcref_dn ref vss_pa sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* tail from vbn, six output fingers, 135 to 180 uA: crossover 19 to 31 MHz
* over the corners when extracted, highest at ss, -40 C
xtail tail tail_gate vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=1.74 ps=2.32
xtail_on vbn bias_on tail_gate vss_pa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_off tail_gate bias_off vss_pa vss_pa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair at l = 0.5, because its offset is the drains' offset from mid-rail
xcm_a ca cm tail vss_pa sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=2.32 ps=11.8
xcm_b pb ref tail vss_pa sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=2.32 ps=11.8
* mirror load of 5 um fingers at l = 0.15, since l = 0.5 needs 1.3 V of Vsg at ss, -40 C
xld_a ca ca vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=1.74 ps=2.32
xld_b pb ca vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=1.74 ps=2.32

* off clamp on the loop's side of the gate feeds, so no DC flows in them
xclp pb en_on vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=1.16

* primary short for an off stage
* 160 um across the primary gives about 3 ohm, as two 320 um NMOS at full
* gate drive did. The NMOS gates stay biased, so the drains sit at ground.
xshort out_p en_off out_n vss_pa sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 as=24.9 pd=9.3 ps=20.3

* neutralisation, each drain to the opposite gates
xneut_np out_p gn_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xneut_nn out_n gn_p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xneut_pp out_p gp_n sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xneut_pn out_n gp_p sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
.ends
