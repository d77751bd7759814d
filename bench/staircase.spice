* Aegen drive staircase, shared by the compression and model benches

* Every step, the reference included, lasts one dwell, at least five time
* constants of the slowest bias node that a step of drive moves. The
* compression bench prints how much each step still moves at its end.
.param dwell = 17n

* levels in dBm of available power from the 100 ohm source
.param p_ref = -20
.param p_coarse = -16 coarse_db = 4 coarse = 3
* 1 dB steps near compression, whose crossing is interpolated, keep the
* staircase near 360 ns
.param p_fine = -6 fine_db = 1 fines = 17
.param steps = {1 + coarse + fines}
.csparam t_stop = {steps*dwell}
.func stair_dbm(n) {n < 1 ? p_ref : (n <= coarse ? p_coarse + coarse_db*(n - 1) : p_fine + fine_db*(n - coarse - 1))}

* The step number is held at the last step, because the final time point falls
* exactly on the next edge and would otherwise start a step of one sample.
benv rf_env 0 v = sqrt(0.8*pwr(10, stair_dbm(min(floor(time/dwell), steps - 1))/10))
