* pa_bias: class-AB bias generator, CTAT plus PTAT reference and replica loops

.subckt pa_bias vbn vbp vbd vdd vss

* CTAT leg: I = Vgs(mc1) / rc, about 5 uA
* mc1 is short and narrow, so its threshold moves with process the way rc does.
* mc2 is wide and runs in weak inversion, so the stack of two Vgs fits at 1.62 V.
xmc1 cy cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 cd cy cx vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8
+ ad=11.6 as=13.3 pd=4.6 ps=15.6
xrc cx vss vss sky130_fd_pr__res_high_po_0p35 l=160
xmc3 cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.2
xmc4 cy cd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.2

* PTAT leg: I = n Vt ln(8) / rp, about 25 uA, pair in weak inversion
xmp1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.6 ps=40.6
xmp2 pb pa ps vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8
+ ad=23.2 as=26.1 pd=9.3 ps=30.4
xrp ps vss vss sky130_fd_pr__res_high_po_0p35 l=2.5
xmp3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp4 pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6

* start-up: a weak pull-up holds su high until both references conduct;
* the kick devices are long so they only nudge the mirrors and never fight them
xsu_pull su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
xsu_sense1 su cx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
xsu_sense2 su2 pa vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xsu_pull2 su2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
xsu_kick1 cd su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
xsu_kick2 pb su2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6

* sum of both legs, 50 uA, into the NMOS master: about 3/4 CTAT and 1/4 PTAT,
* the mix whose temperature slopes cancel
xsum_c sum cd vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=11.6 as=13.3 pd=4.6 ps=15.6
xsum_p sum pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xnm sum sum vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.3

* PMOS master for the sources, 50 uA
xnm_p pm sum vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.3
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3

* mid-supply reference for the replica drains
xrmid1 vdd mid vss sky130_fd_pr__res_high_po_0p35 l=40
xrmid2 mid vss vss sky130_fd_pr__res_high_po_0p35 l=40

* NMOS replica: one quarter of a stage side (6 of 24 fingers), 500 uA at vdd/2
xsrc_n dn pm vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40
+ ad=58 as=59.7 pd=23.2 ps=33.9
xrep_n dn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad=4.35 as=6.0 pd=1.7 ps=13.6

* PMOS replica: one quarter of a stage side (20 of 80 fingers), 500 uA at vdd/2
xrep_p dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24
+ ad=14.5 as=16.2 pd=5.8 ps=17.1
xsnk_p dp sum vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20
+ ad=14.5 as=16.2 pd=5.8 ps=17.1

* loop break points: zero-volt probes where the bias_loop bench injects
vprobe_n dn_sense dn 0
vprobe_p dp_sense dp 0

* loop amplifiers: out = A (drain - mid), 10 uA tails
xta_n tn sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
xina_n an_l dn_sense tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xinb_n vbn mid tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xlda_n an_l an_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xldb_n vbn an_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6

xta_p tp sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
xina_p ap_l dp_sense tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xinb_p vbp mid tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xlda_p ap_l ap_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xldb_p vbp ap_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6

* line decoupling, 20 pF each: the loops' dominant pole, and the charge that
* an enabling stage pulls through its gate resistors
xcbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn6 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn7 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn8 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn9 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn10 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn11 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=12
xcbp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp6 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp7 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp8 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp9 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp10 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp11 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=12

* driver bias: diode of the driver's fingers (4 of 128), 1/32 of 10 mA
xsrc_d vbd pm vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=1 nf=25
+ ad=36.3 as=38 pd=14.5 ps=28.8
xrep_d vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.6 pd=1.2 ps=12.1
.ends
