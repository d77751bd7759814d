* placeholder
.subckt pa_combiner p1 n1 p2 n2 p3 n3 p4 n4 rf_out rf_gnd
.ends
