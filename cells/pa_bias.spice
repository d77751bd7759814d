* pa_bias: class-AB bias generator, CTAT plus PTAT reference and replica loops

.subckt pa_bias vbn vbp vbd vdd vss

* CTAT leg: I = Vgs(mc1) / rc, about 6.5 uA
* mc1 is short, so its threshold moves with process. It is four times the
* minimum width, because at minimum width the stage current spread by -19% to
* +13% over 20 mismatch samples, and by -8% to +9% at this width.
* Its drain current comes from the PTAT mirror (mc4), not from cd, because a
* cd-fed load closes a positive loop through mc2 that oscillates.
* mc2 is a common-source stage, not a follower, so no two Vgs are stacked at 1.62 V.
xmc1 cy cx vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.49 as=0.49 pd=3.9 ps=3.9
xmc2 cd cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc cx vss vss sky130_fd_pr__res_high_po_0p35 l=132
xmc3 cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.2
xmc4 cy pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5 cx cd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.2
* Miller compensation of the mc1-mc2 loop
xccy cy cx sky130_fd_pr__cap_mim_m3_1 w=20 l=20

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
xsu_sense1 su cx vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xsu_sense2 su2 pa vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xsu_pull2 su2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
xsu_kick1 cd su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
xsu_kick2 pb su2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6

* sum into the NMOS master, about 40 uA: nearly all CTAT, with a small PTAT trim
* that flattens the temperature slope left by mc1 running on PTAT current.
* The trim is doubled to hold the stage current, and so the gain, at ss and 85 C.
xsum_c sum cd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6
+ ad=11.6 as=13.3 pd=4.6 ps=15.6
xsum_p sum pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xnm sum sum vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.3

* PMOS master for the sources
xnm_p pm sum vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.6 ps=11.3
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3

* mid-supply reference for the PMOS replica's drain
xrmid1 vdd mid vss sky130_fd_pr__res_high_po_0p35 l=40
xrmid2 mid vss vss sky130_fd_pr__res_high_po_0p35 l=40

* NMOS replica: 8 of a stage side's 64 fingers, about 420 uA
* Its drain is held at vbp, the Vsg below vdd at which the stages' self-biased
* PMOS sits, so the replica sees the stages' own drain level at every corner.
xsrc_n dn pm vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=42
+ ad=34.8 as=36.5 pd=14 ps=24.6
xrep_n dn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.5 pd=2.3 ps=13

* PMOS replica: 24 of a stage side's 192 fingers, about 420 uA at vdd/2
xrep_p dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=19.1 pd=7 ps=17.6
xsnk_p dp sum vss vss sky130_fd_pr__nfet_01v8 w=105 l=1 nf=21
+ ad=8.7 as=10.4 pd=3.5 ps=14.1

* loop amplifiers, 10 uA tails: each output steers its line's feeder
* Wide input pairs run in weak inversion, to keep the tails saturated at 1.62 V and -40 C.
xta_n tn sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
xina_n an_l vbp tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3
xinb_n fn dn tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3
xlda_n an_l an_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xldb_n fn an_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6

xta_p tp sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
xina_p ap_l mid tp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3
xinb_p fp dp tp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3
xlda_p ap_l ap_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xldb_p fp ap_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6

* line drivers: a diode on each line makes it a few tens of ohms, so the
* charge that the stage gates pull when RF starts or a stage enables does not
* move it; the loop trims the diode's current through its feeder
* vbn: 16-finger NMOS diode, fed by a PMOS the loop steers (about 1 mA)
xfeed_n vbn fn vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16
+ ad=23.2 as=24.9 pd=9.3 ps=19.9
xline_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.3 pd=4.6 ps=15.6
* feeder gate compensation, 7 pF: the loop's dominant pole
xcfn1 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn2 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn3 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn4 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vbp: 64-finger PMOS diode, fed by an NMOS the loop steers (about 1 mA)
xfeed_p vbp fp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3
xline_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64
+ ad=46.4 as=48.1 pd=18.6 ps=29.2
* feeder gate compensation, 3.6 pF. With the layout's wiring the vbp loop
* kept only 35 degrees at tt on half of this, so the second cap halves its
* crossover.
xcfp fp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp2 fp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* line decoupling, 20 pF each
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

* driver bias: diode of the driver's fingers (4 of 160), 1/40 of about 10 mA
xsrc_d vbd pb vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=13
+ ad=36.3 as=38 pd=14.5 ps=28.8
xrep_d vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.6 pd=1.2 ps=12.1
.ends
