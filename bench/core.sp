* Aegen core: one stage with its bias, from a 10 us supply ramp
* Stage 1 is enabled with the supplies and the other three stay off, so the
* drawn stage and bias generator are judged on their own, in place.
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
.include $ROOT/cells/pa_driver.spice
.include $ROOT/cells/pa_bypass.spice
.include $ROOT/cells/pa_combiner.spice
.param ramp = 10u
.param en2_from = 0 en2_to = 0 en3_from = 0 en3_to = 0 en4_from = 0 en4_to = 0
venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup_pa1)
tran 1n 20u 0 2n
wrdata core_startup.txt i(vsup_pa1)
.endc
.end
