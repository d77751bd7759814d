* Series transformer combiner, lumped

* Differential output capacitance of one pa_stage. The primary capacitors are
* sized around it, so refine this value once the stage is simulated.
.param pa_stage_cout = 0.3p

.subckt pa_combiner_transformer p n s_in s_out

* winding
.param f0 = 2.4g
.param coupling = 0.75
.param ratio = 0.53
.param q_winding = 12
.param l_primary = 1.8n
.param l_secondary = {(ratio/coupling)*(ratio/coupling)*l_primary}
.param r_primary = {2*pi*f0*l_primary/q_winding}
.param r_secondary = {2*pi*f0*l_secondary/q_winding}

* tuning
* The primary resonates at 2.45 GHz, not 2.4 GHz. Its winding resistance carries the
* load current ahead of the magnetising inductance, and exact tuning at 2.4 GHz leaves
* every primary about 9 degrees capacitive. The offset centres the phase over the patterns.
.param f_primary = 2.45g
.param l_bond_share = 0.5n
.param c_primary = {1/((2*pi*f_primary)*(2*pi*f_primary)*l_primary) - pa_stage_cout}
.param c_secondary = {1/((2*pi*f0)*(2*pi*f0)*((1 - coupling*coupling)*l_secondary + l_bond_share))}
.param c_interwinding = 0.4p

* square MIM side in um for one instance, 2 fF/um^2 and 0.19 fF/um of perimeter
.param side_primary = {(sqrt(0.5776 + 8*1e15*c_primary/2) - 0.76)/4 + 0.025}
.param side_secondary = {(sqrt(0.5776 + 8*1e15*c_secondary/3) - 0.76)/4 + 0.025}

rprim_p p p_coil {r_primary/2} $ primary loss for Q = 12, half at each end to keep it symmetric
lprim p_coil n_coil {l_primary} $ 1.8 nH sets the loss minimum near 1.2 dB with four stages on
rprim_n n_coil n {r_primary/2} $ other half of the primary loss
rsec_in s_in s_in_coil {r_secondary/2} $ secondary loss for Q = 12
lsec s_in_coil s_out_coil {l_secondary} $ (m/k)^2 L_p, so the tuned ratio is m = 0.53
rsec_out s_out_coil s_end {r_secondary/2} $ other half of the secondary loss
kwind lprim lsec {coupling} $ k = 0.75 of the stacked windings

xcprim1 p n sky130_fd_pr__cap_mim_m3_1 w={side_primary} l={side_primary} $ with the stage, tunes L_p at 2.45 GHz
xcprim2 p n sky130_fd_pr__cap_mim_m3_1 w={side_primary} l={side_primary} $ second half, keeps each instance under 30 um
xcsec1 s_end s_out sky130_fd_pr__cap_mim_m3_1 w={side_secondary} l={side_secondary} $ tunes the leakage and 0.5 nH of bond wire
xcsec2 s_end s_out sky130_fd_pr__cap_mim_m3_1 w={side_secondary} l={side_secondary} $ second third of the series capacitor
xcsec3 s_end s_out sky130_fd_pr__cap_mim_m3_1 w={side_secondary} l={side_secondary} $ last third of the series capacitor

* The windings overlap on about 4000 um^2 of met5 over met4 (68 aF/um^2) plus about
* 0.13 fF/um of edge along 1 mm of trace, about 0.4 pF in all, spread over the four
* end pairs so that only the primary common mode reaches the secondary.
ciw_ps_in p s_in {c_interwinding/4} $ interwinding, primary p to secondary input
ciw_ps_out p s_end {c_interwinding/4} $ interwinding, primary p to secondary output
ciw_ns_in n s_in {c_interwinding/4} $ interwinding, primary n to secondary input
ciw_ns_out n s_end {c_interwinding/4} $ interwinding, primary n to secondary output
.ends pa_combiner_transformer

.subckt pa_combiner p1 n1 p2 n2 p3 n3 p4 n4 rf_out rf_gnd
xt1 p1 n1 rf_out chain12 pa_combiner_transformer $ stage 1, hot end of the series chain
xt2 p2 n2 chain12 chain23 pa_combiner_transformer $ stage 2
xt3 p3 n3 chain23 chain34 pa_combiner_transformer $ stage 3
xt4 p4 n4 chain34 rf_gnd pa_combiner_transformer $ stage 4, cold end on its own pad
.ends pa_combiner
