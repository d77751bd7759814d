* pa_bypass: the 20 pF of de-Q'd supply bypass over the four stage rails and the driver's

* 2f0 branch, 1 pF with 14 ohm
.subckt pa_bypass_2f0 rail ground
xc rail mid sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xr1 mid ground ground sky130_fd_pr__res_high_po_5p73 l=0.45
xr2 mid ground ground sky130_fd_pr__res_high_po_5p73 l=0.45
xr3 mid ground ground sky130_fd_pr__res_high_po_5p73 l=0.45
xr4 mid ground ground sky130_fd_pr__res_high_po_5p73 l=0.45
xr5 mid ground ground sky130_fd_pr__res_high_po_5p73 l=0.45
xr6 mid ground ground sky130_fd_pr__res_high_po_5p73 l=0.45
xr7 mid ground ground sky130_fd_pr__res_high_po_5p73 l=0.45
.ends

* damping branch, 0.5 pF with 336 ohm
.subckt pa_bypass_damping rail ground
xc rail mid sky130_fd_pr__cap_mim_m3_1 w=25 l=10
xr mid ground ground sky130_fd_pr__res_high_po_5p73 l=4.65
.ends

* stage rail, 1.5 pF
* One branch of each is enough, because the stage's own devices put about
* 2 pF and 25 ohm across the rail and damp its loop.
.subckt pa_bypass_stage vdd_pa vss_pa
x2f0 vdd_pa vss_pa pa_bypass_2f0
xdamping vdd_pa vss_pa pa_bypass_damping
.ends

* driver rail, 14 pF
* The class-AB driver draws several times a stage's 4.8 GHz current, so its
* rail takes most of the 20 pF. Seven 2f0 branches give 7 pF with 2 ohm
* (4.7 ohm at 4.8 GHz); fourteen damping branches give 7 pF with 24 ohm,
* about 1.45 sqrt(L/C) of the 2 nH loop, the flattest peak with equal
* capacitance in the two.
.subckt pa_bypass_driver vdd_drv vss_drv
x2f0_1 vdd_drv vss_drv pa_bypass_2f0
x2f0_2 vdd_drv vss_drv pa_bypass_2f0
x2f0_3 vdd_drv vss_drv pa_bypass_2f0
x2f0_4 vdd_drv vss_drv pa_bypass_2f0
x2f0_5 vdd_drv vss_drv pa_bypass_2f0
x2f0_6 vdd_drv vss_drv pa_bypass_2f0
x2f0_7 vdd_drv vss_drv pa_bypass_2f0
xdamping_1 vdd_drv vss_drv pa_bypass_damping
xdamping_2 vdd_drv vss_drv pa_bypass_damping
xdamping_3 vdd_drv vss_drv pa_bypass_damping
xdamping_4 vdd_drv vss_drv pa_bypass_damping
xdamping_5 vdd_drv vss_drv pa_bypass_damping
xdamping_6 vdd_drv vss_drv pa_bypass_damping
xdamping_7 vdd_drv vss_drv pa_bypass_damping
xdamping_8 vdd_drv vss_drv pa_bypass_damping
xdamping_9 vdd_drv vss_drv pa_bypass_damping
xdamping_10 vdd_drv vss_drv pa_bypass_damping
xdamping_11 vdd_drv vss_drv pa_bypass_damping
xdamping_12 vdd_drv vss_drv pa_bypass_damping
xdamping_13 vdd_drv vss_drv pa_bypass_damping
xdamping_14 vdd_drv vss_drv pa_bypass_damping
.ends

.subckt pa_bypass vdd_pa1 vss_pa1 vdd_pa2 vss_pa2 vdd_pa3 vss_pa3 vdd_pa4 vss_pa4 vdd_drv vss_drv
xstage1 vdd_pa1 vss_pa1 pa_bypass_stage
xstage2 vdd_pa2 vss_pa2 pa_bypass_stage
xstage3 vdd_pa3 vss_pa3 pa_bypass_stage
xstage4 vdd_pa4 vss_pa4 pa_bypass_stage
xdriver vdd_drv vss_drv pa_bypass_driver
.ends
