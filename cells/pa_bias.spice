* Aegen class-AB bias generator

.subckt pa_bias vbn vbp vbd vdd vss

* ctat leg
* The narrow short devices set the current through their Vgs over rc, so their
* threshold rises with the resistor at ss and falls with it at ff.
xmc1a ctat_drain ctat_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1b ctat_drain ctat_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrc ctat_ref vss vss sky130_fd_pr__res_high_po_0p69 l=190
xmpc2 ctat_ref ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc1 ctat_drain ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xmpc3 sum_n ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ctat loop closure
xmnx ctat_drain ctat_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
vloop_ctat ctat_drain ctat_sense 0
xmny ctat_gate ctat_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc0 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg ctat_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ptat leg
xmn3 ptat_n ptat_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn4 ptat_p ptat_n ptat_src vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32
+ ad=23.2 as=24.65 pd=169.28 ps=179.86
xrp ptat_src vss vss sky130_fd_pr__res_high_po_0p69 l=60
xmp3 ptat_n ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 ptat_p ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 sum_n ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
xmpu kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1 kick ctat_ref detect vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 detect ptat_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xms1 ctat_gate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 ptat_p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* summed current for the nmos side
xmsn sum_n sum_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-supply reference
xrm1 vdd mid vss sky130_fd_pr__res_high_po_0p35 l=190
xrm2 mid vss vss sky130_fd_pr__res_high_po_0p35 l=190
xcm mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* nmos replica
xmrn rep_n vbn_rep vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=31.74 ps=42.32
xmsrc1 rep_n ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=1 nf=21
+ ad=12.76 as=12.76 pd=94.38 ps=94.38
xmsrc2 rep_n ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=1 nf=21
+ ad=12.76 as=12.76 pd=94.38 ps=94.38
vloop_vbn vbn vbn_rep 0

* nmos replica loop amplifier
xmtn tail_n sum_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin1 ota_n rep_n tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmin2 vbn mid tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmln1 ota_n ota_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln2 vbn ota_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos replica
xmrp rep_p vbp_rep vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.15 nf=15
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
xmsnk rep_p sum_n vss vss sky130_fd_pr__nfet_01v8 w=84 l=1 nf=21
+ ad=12.76 as=12.76 pd=94.38 ps=94.38
vloop_vbp vbp vbp_rep 0

* pmos replica loop amplifier
xmtp tail_p sum_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmip1 ota_p rep_p tail_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmip2 vbp mid tail_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmlp1 ota_p ota_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp2 vbp ota_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* driver bias
xmvs1 vbd ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=35
+ ad=10.44 as=10.44 pd=82.44 ps=82.44
xmvs2 vbd ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=35
+ ad=10.44 as=10.44 pd=82.44 ps=82.44
xmvd vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* bias line decoupling
xcn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp1 vbp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 vbp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp3 vbp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp4 vbp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp5 vbp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
