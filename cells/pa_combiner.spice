* pa_combiner: lumped model of four transformers, secondaries in series

* one transformer: k = 0.75, Q = 12 per winding at 2.4 GHz.
* The primary has 3.9 times the secondary's inductance, so the effective
* ratio with the magnetising inductance tuned out is m = 0.38 and each primary
* sees 50 / (k m^2), 87 ohm with four stages on and 346 ohm with one.
.subckt pa_combiner_transformer p n s_top s_bottom gnd
lp p pr 2.93n
rp pr n 3.68
ls s_top sr 0.752n
rs sr sc 0.945
kt lp ls 0.75

* primary tuning, 0.51 pF, with the stage's drain and neutralisation capacitance
* Trimmed from 0.75 pF for the drain capacitance that the extracted stage adds
* (junctions and finger wiring): S21 at ss, 85 C rose 0.41 dB, P1dB and the
* step error moved by 0.12 dB or less and back-off DE at ff, -40 C fell from
* 26.8 to 25.7% (sparam, compression and function, scratch copy of 4876478)
xcp p n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* secondary tuning, 5.3 pF: the leakage (1 - k^2) Ls plus a quarter of the
* 2 nH of the rf_out and rf_gnd bond wires, so the chain stays resonant
* whatever the enable pattern
xcs1 sc s_bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xcs2 sc s_bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xcs3 sc s_bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5

* interwinding capacitance, 160 fF in all for a stacked winding of this size,
* a quarter from each primary end to each secondary end
cw1 p s_top 40f
cw2 p s_bottom 40f
cw3 n s_top 40f
cw4 n s_bottom 40f

* the series capacitors leave sc floating at DC; 100 kohm gives it a level
xrdc sc gnd gnd sky130_fd_pr__res_high_po_0p35 l=107
.ends

.subckt pa_combiner p1 n1 p2 n2 p3 n3 p4 n4 rf_out rf_gnd
xt1 p1 n1 rf_out chain1 rf_gnd pa_combiner_transformer
xt2 p2 n2 chain1 chain2 rf_gnd pa_combiner_transformer
xt3 p3 n3 chain2 chain3 rf_gnd pa_combiner_transformer
xt4 p4 n4 chain3 rf_gnd rf_gnd pa_combiner_transformer
.ends
