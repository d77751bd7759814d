* Aegen drive staircase, shared by the compression and model benches

* Every step, the reference included, lasts one dwell. The dwell trades the
* gate bias's settling against the CI time budget, and the compression bench's
* settle_drift_db shows how much settling is left at the end of a step.
.param dwell = 10n

* levels in dBm of available power from the 100 ohm source
.param p_ref = -20
.param p_coarse = -16 coarse_db = 4 coarse = 3
.param p_fine = -6 fine_db = 0.5 fines = 33
.param steps = {1 + coarse + fines}
.csparam t_stop = {steps*dwell}
.func stair_dbm(n) {n < 1 ? p_ref : (n <= coarse ? p_coarse + coarse_db*(n - 1) : p_fine + fine_db*(n - coarse - 1))}

* The step number is held at the last step, because the final time point falls
* exactly on the next edge and would otherwise start a step of one sample.
benv rf_env 0 v = sqrt(0.8*pwr(10, stair_dbm(min(floor(time/dwell), steps - 1))/10))
