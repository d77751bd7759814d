* Aegen S-parameters, 0.1 to 20 GHz, in each enable pattern
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp dec 40 100meg 25g
wrdata sparam_k4.txt S_1_1 S_1_2 S_2_1 S_2_2

* 10 MHz steps around the band, for the gain peak
sp lin 181 1.5g 3.3g
wrdata sparam_band.txt S_2_1

alterparam en4_from = 0
alterparam en4_to = 0
reset
sp dec 40 100meg 25g
wrdata sparam_k3.txt S_1_1 S_1_2 S_2_1 S_2_2

alterparam en3_from = 0
alterparam en3_to = 0
reset
sp dec 40 100meg 25g
wrdata sparam_k2.txt S_1_1 S_1_2 S_2_1 S_2_2

alterparam en2_from = 0
alterparam en2_to = 0
reset
sp dec 40 100meg 25g
wrdata sparam_k1.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
