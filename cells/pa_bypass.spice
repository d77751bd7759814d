* pa_bypass: de-Q'd supply bypass, 4 pF in two series R-C branches

.subckt pa_bypass vdd_pa vss_pa

* 2f0 branch, 3 pF in series with 6 ohm: carries the stage's 4.8 GHz supply current
xc2f1 vdd_pa mid_2f sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xc2f2 vdd_pa mid_2f sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xr2f1 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f2 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f3 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f4 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f5 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f6 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f7 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f8 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f9 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f10 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f11 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f12 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f13 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xr2f14 mid_2f vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3

* damping branch, 1 pF in series with 30 ohm: near sqrt(L/C) of the loop
* that the two 1 nH bond wires close through the bypass
xcd vdd_pa mid_d sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xrd1 mid_d vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xrd2 mid_d vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
xrd3 mid_d vss_pa vss_pa sky130_fd_pr__res_high_po_5p73 l=0.3
.ends
