* Aegen start-up: every supply ramps from 0 V in 10 us
* A second run ramps with every enable low, and enables all four at 15 us.
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
.param ramp = 10u
venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)

tran 1n 25u 0 2n
wrdata startup_on.txt i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)

alterparam t_en = 15u
alterparam en1_from = 0
alterparam en2_from = 0
alterparam en3_from = 0
alterparam en4_from = 0
reset
tran 1n 25u 0 2n
wrdata startup_enable.txt i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)
.endc
.end
