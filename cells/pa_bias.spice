* pa_bias: class-AB bias generator, CTAT plus PTAT reference, NMOS replica loop

.subckt pa_bias vbn vbd vdd vss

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

* PMOS master for the sources, 0.92 of the NMOS master: the replica then sets
* about 5 mA a stage with the drains at mid-rail
xnm_p pm sum vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=1 nf=2
+ ad=1.33 as=2.67 pd=0.58 ps=10.5
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3

* NMOS replica: 8 of a stage side's 64 fingers, about 300 uA
* The loop holds its drain at mid-rail, where the stages' common-mode loops
* hold their drains.
xsrc_n dn pm vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=42
+ ad=34.8 as=36.5 pd=14 ps=24.6
xrep_n dn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.5 pd=2.3 ps=13

* replica drain lifted a third of the way to vdd, compared with two thirds of vdd
* The loop amplifier's inputs then sit near 2/3 vdd, which keeps its tail
* saturated at 1.62 V and -40 C. The lift feeds about 5 uA (1.3%) into the
* replica's drain, so the replica carries 1.3% more than xsrc_n gives it.
xrlift_a dn dn_lift vss sky130_fd_pr__res_high_po_0p35 l=60
xrlift_b dn_lift vdd vss sky130_fd_pr__res_high_po_0p35 l=120
* 0.5 pF across the lower bar, so the lift passes the loop's signal flat:
* without it the tap's own capacitance cost the loop 18 degrees at ss_cold
xcff dn_lift dn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrref_a vdd ref vss sky130_fd_pr__res_high_po_0p35 l=60
xrref_b ref vss vss sky130_fd_pr__res_high_po_0p35 l=120
* the reference's ripple filter, 1.8 pF
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* loop amplifier, 10 uA tail: its output steers the vbn line's feeder
* Wide input pair in weak inversion, so the tail keeps its Vds at 1.62 V and -40 C.
xta_n tn sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.6 ps=4.6
xina_n an_l ref tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3
xinb_n fn dn_lift tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=7.5 pd=2.3 ps=13.3
xlda_n an_l an_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xldb_n fn an_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6

* line driver: a diode on the line makes it a few tens of ohms, so the
* charge that the stage gates pull when RF starts or a stage enables does not
* move it; the loop trims the diode's current through its feeder
* vbn: 16-finger NMOS diode, fed by a PMOS the loop steers (about 0.7 mA)
* The feeder is short and wide so its gate sits above the loop amplifier's
* tail: at ss_cold, 160/0.5 needed 1.31 V of Vsg and left fn under tn.
xfeed_n vbn fn vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=64
+ ad=106 as=109 pd=661 ps=682
xline_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.3 pd=4.6 ps=15.6
* feeder gate compensation, 7 pF: the loop's dominant pole
xcfn1 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn2 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn3 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn4 fn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* line decoupling, 20 pF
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

* driver bias: diode of 20 of the driver's 5 um fingers, about 100 ohm, since
* the driver's termination mid-point sits on vbd; 28 feed fingers hold the
* driver's idle current near 13.7 mA at tt, where 26 gave 12.5 mA
xsrc_d vbd pb vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=1 nf=28
+ ad=46.2 as=49.5 pd=289 ps=310
xrep_d vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+ ad=16.5 as=18.2 pd=107 ps=117
.ends
