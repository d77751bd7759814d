* Aegen drive step: settling of the bias nodes that a step of drive moves, four stages on
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice

* drive in dBm of available power from the 100 ohm source, stepped at t_step
.param p_rest = -20 p_step = 4
.param t_step = 20n t_end = 320n
.param env_rest = {sqrt(0.8*pwr(10, p_rest/10))} env_step = {sqrt(0.8*pwr(10, p_step/10))}
venv rf_env 0 pwl(0 {env_rest} {t_step} {env_rest} {t_step+100p} {env_step})

* The time step divides the carrier's period exactly, so a cycle's mean is a
* difference of the running integral taken a fixed number of samples apart.
.csparam per = {1/fin}
.csparam dt = {1/(50*fin)}
.csparam t_step = {t_step}
.csparam t_end = {t_end}

.control
set num_threads=1
save v(xdut.xdriver.gn_p) v(xdut.xdriver.gn_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.xstage1.gn_p) v(xdut.xstage1.gn_n) v(xdut.xstage1.gp_p) v(xdut.xstage1.gp_n)
tran $&dt $&t_end 0 $&dt
linearize
let n = 50
let hi = length(time) - 1
let lim = hi - n
let step_index = floor($&t_step / $&dt + 0.5)
let rest_hi = step_index - n
let rest_lo = rest_hi - 4 * n
let settled_lo = lim - 8 * n
let index = vector(lim + 1)

* cycle means, each placed at its window's centre
let gate_total = integ((v(xdut.xdriver.gn_p) + v(xdut.xdriver.gn_n)) / 2)
let drain_total = integ((v(xdut.drv_p) + v(xdut.drv_n)) / 2)
let stage_gn_total = integ((v(xdut.xstage1.gn_p) + v(xdut.xstage1.gn_n)) / 2)
let stage_gp_total = integ((v(xdut.xstage1.gp_p) + v(xdut.xstage1.gp_n)) / 2)
let gate_level = (gate_total[$&n,$&hi] - gate_total[0,$&lim]) / $&per
let drain_level = (drain_total[$&n,$&hi] - drain_total[0,$&lim]) / $&per
let stage_gn_level = (stage_gn_total[$&n,$&hi] - stage_gn_total[0,$&lim]) / $&per
let stage_gp_level = (stage_gp_total[$&n,$&hi] - stage_gp_total[0,$&lim]) / $&per
let centre = time[0,$&lim] + $&per / 2

* Each level's time constant runs from the step until its cycle mean stays
* within 1/e of its largest deviation from the final value. The final value
* is the mean of the last eight cycles, so a level still moving there is
* reported as not settled rather than timed.
let gate_rest_v = mean(gate_level[$&rest_lo,$&rest_hi])
let gate_final_v = mean(gate_level[$&settled_lo,$&lim])
let gate_error = abs(gate_level - gate_final_v)
let gate_peak = vecmax(gate_error[$&step_index,$&lim])
let gate_last = vecmax((gate_error gt (gate_peak / exp(1))) * index)
let gate_tau_ns = 1e9 * (centre[$&gate_last] - $&t_step)

let drain_rest_v = mean(drain_level[$&rest_lo,$&rest_hi])
let drain_final_v = mean(drain_level[$&settled_lo,$&lim])
let drain_error = abs(drain_level - drain_final_v)
let drain_peak = vecmax(drain_error[$&step_index,$&lim])
let drain_last = vecmax((drain_error gt (drain_peak / exp(1))) * index)
let drain_tau_ns = 1e9 * (centre[$&drain_last] - $&t_step)

let stage_gn_rest_v = mean(stage_gn_level[$&rest_lo,$&rest_hi])
let stage_gn_final_v = mean(stage_gn_level[$&settled_lo,$&lim])
let stage_gn_error = abs(stage_gn_level - stage_gn_final_v)
let stage_gn_peak = vecmax(stage_gn_error[$&step_index,$&lim])
let stage_gn_last = vecmax((stage_gn_error gt (stage_gn_peak / exp(1))) * index)
let stage_gn_tau_ns = 1e9 * (centre[$&stage_gn_last] - $&t_step)

let stage_gp_rest_v = mean(stage_gp_level[$&rest_lo,$&rest_hi])
let stage_gp_final_v = mean(stage_gp_level[$&settled_lo,$&lim])
let stage_gp_error = abs(stage_gp_level - stage_gp_final_v)
let stage_gp_peak = vecmax(stage_gp_error[$&step_index,$&lim])
let stage_gp_last = vecmax((stage_gp_error gt (stage_gp_peak / exp(1))) * index)
let stage_gp_tau_ns = 1e9 * (centre[$&stage_gp_last] - $&t_step)

echo "gate_rest_v = $&gate_rest_v"
echo "gate_final_v = $&gate_final_v"
let gate_peak_mv = 1e3 * gate_peak
echo "gate_peak_mv = $&gate_peak_mv"
if gate_last < settled_lo
  echo "gate_tau_ns = $&gate_tau_ns"
end
echo "drain_rest_v = $&drain_rest_v"
echo "drain_final_v = $&drain_final_v"
let drain_peak_mv = 1e3 * drain_peak
echo "drain_peak_mv = $&drain_peak_mv"
if drain_last < settled_lo
  echo "drain_tau_ns = $&drain_tau_ns"
end
echo "stage_gn_rest_v = $&stage_gn_rest_v"
echo "stage_gn_final_v = $&stage_gn_final_v"
let stage_gn_peak_mv = 1e3 * stage_gn_peak
echo "stage_gn_peak_mv = $&stage_gn_peak_mv"
if stage_gn_last < settled_lo
  echo "stage_gn_tau_ns = $&stage_gn_tau_ns"
end
echo "stage_gp_rest_v = $&stage_gp_rest_v"
echo "stage_gp_final_v = $&stage_gp_final_v"
let stage_gp_peak_mv = 1e3 * stage_gp_peak
echo "stage_gp_peak_mv = $&stage_gp_peak_mv"
if stage_gp_last < settled_lo
  echo "stage_gp_tau_ns = $&stage_gp_tau_ns"
end
.endc
.end
