"""Real-number model: fitted to transistor ramps at this corner, then checked against the staircase."""

import os
import subprocess
from pathlib import Path

import numpy as np

from bench.compression import compression_point as staircase_point
from bench.compression import output_dbm, steps
from bench.figures import FIN, R_LOAD, emit, main, run_dir
from measure import rapp
from measure.compression import at_output, p1db
from measure.waves import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "aegen_pa.sv"

# enables of each k, stages switched off from the top as the sequencer does
PATTERNS = {4: (1, 1, 1, 1), 3: (1, 1, 1, 0), 2: (1, 1, 0, 0), 1: (1, 0, 0, 0)}
BACKOFF_K = 2
BACKOFF_DB = 6.0

# Drive ramp, linear in dB, after a lead at the lowest drive that is not fitted
# because the output takes a few cycles to build up from rest. The ramp is not
# static, because the driver's envelope-following bias lags the drive, so its
# P1dB falls short of the static one. The model's P1dB is therefore judged
# against the compression bench's staircase, and the ramp's is printed only
# for comparison. 150 ns is what the CI budget allows.
P_LOW = -25.0
P_HIGH = 10.0
T_LEAD = 2e-9
T_RAMP = 150e-9
MAX_STEP = "8p"

# model sweeps
MODEL_STEP_DB = 0.05
TONE_SAMPLES = 1024

# the staircase runs at the compression bench's own time step
STAIRCASE_STEP = "4p"

SUPPLIES = ["vsup_pa1", "vsup_pa2", "vsup_pa3", "vsup_pa4", "vsup_drv", "vsup_bias"]

DECK = """\
* Aegen model bench: drive ramped from {p_low} to {p_high} dBm with {k} stages on
.include {header}
.include {netlist}
.include {root}/bench/package.spice
.include {root}/cells/aegen_pa.spice
.param p_low = {p_low} p_high = {p_high} t_lead = {t_lead} t_ramp = {t_ramp}
benv rf_env 0 v = sqrt(0.8*pwr(10, min(p_low + (p_high - p_low)*max(time - t_lead, 0)/t_ramp, p_high)/10))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{enables}
save v(rf_load) {saves}
tran {step} {t_stop} 0 {step}
let idd = -({currents})
wrdata ramp_k{k}.txt v(rf_load) idd
.endc
.end
"""

# The staircase comes first, so that a dwell set in the header overrides its own.
STAIRCASE_DECK = """\
* Aegen model bench: compression bench's drive staircase with four stages on
.include {root}/bench/staircase.spice
.include {header}
.include {netlist}
.include {root}/bench/package.spice
.include {root}/cells/aegen_pa.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_env) v(rf_load)
tran {step} $&t_stop 0 {step}
wrdata staircase_k4.txt v(rf_env) v(rf_load)
.endc
.end
"""

TESTBENCH = """\
`timescale 1ns / 1ps
module aegen_pa_bench;
  real in_i, in_q, out_i, out_q, idd;
  logic [3:0] enables;
  integer stimulus, result, count, mask;
  reg [8*256-1:0] line;
  string stimulus_path, result_path;

  aegen_pa dut (.rf_in_i(in_i), .rf_in_q(in_q), .en1(enables[0]), .en2(enables[1]),
                .en3(enables[2]), .en4(enables[3]), .rf_out_i(out_i), .rf_out_q(out_q), .idd(idd));

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("result=%s", result_path))
      $fatal(1, "give +stimulus=FILE and +result=FILE");
    stimulus = $fopen(stimulus_path, "r");
    result = $fopen(result_path, "w");
    if (stimulus == 0 || result == 0) $fatal(1, "can't open %0s or %0s", stimulus_path, result_path);
    while ($fgets(line, stimulus) != 0) begin
      count = $sscanf(line, "%d %f %f", mask, in_i, in_q);
      if (count <= 0) continue;
      if (count != 3) $fatal(1, "%0s: a row needs an enable mask and two numbers", stimulus_path);
      enables = mask[3:0];
      #1;
      $fdisplay(result, "%.12e %.12e %.12e", out_i, out_q, idd);
    end
    $fclose(result);
    $finish;
  end
endmodule
"""


def emf(pin_dbm):
    """Source EMF amplitude for an available power, 100 ohm differential."""
    return np.sqrt(8 * 100.0 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def load_dbm(amplitude):
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * R_LOAD) / 1e-3)


def power_gain_db(voltage_gain):
    """Load power over available source power, for a load peak over EMF peak."""
    return 20 * np.log10(voltage_gain) + 10 * np.log10(8 * 100.0 / (2 * R_LOAD))


def drive_dbm(t):
    ramp = P_LOW + (P_HIGH - P_LOW) * np.maximum(t - T_LEAD, 0) / T_RAMP
    return np.minimum(ramp, P_HIGH)


def compression_point(pin_dbm, pout_dbm):
    """(pin, pout) at 1 dB below the gain at the lowest drive."""
    reference = rapp.reference_gain_db(pin_dbm, pout_dbm - pin_dbm)
    return p1db(pin_dbm, pout_dbm, reference)


# transistors

def write_deck(folder, k):
    enables = []
    for stage, on in enumerate(PATTERNS[k], 1):
        if not on:
            enables += [f"alterparam en{stage}_from = 0", f"alterparam en{stage}_to = 0"]
    if enables:
        enables.append("reset")
    deck = DECK.format(
        k=k, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        p_low=P_LOW, p_high=P_HIGH, t_lead=T_LEAD, t_ramp=T_RAMP, step=MAX_STEP,
        t_stop=f"{(T_LEAD + T_RAMP) * 1e9:g}n", enables="\n".join(enables),
        saves=" ".join(f"i({name})" for name in SUPPLIES),
        currents=" + ".join(f"i({name})" for name in SUPPLIES))
    path = folder / f"ramp_k{k}.sp"
    path.write_text(deck)
    return path


def run(command, folder, log, timeout):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    return result.returncode, output


def ngspice(folder, deck, name):
    code, output = run(["ngspice", "-b", deck.name], folder, f"{name}.log", 1800)
    errors = [line for line in output.splitlines()
              if line.strip().lower().startswith("error") or "timestep too small" in line.lower()]
    if code != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck.name}: {errors[:3] or code}")
    return read_wrdata(folder / f"{name}.txt")


def simulate(folder, k):
    return ngspice(folder, write_deck(folder, k), f"ramp_k{k}")


def staircase(folder):
    """P1dB of the transistors on the compression bench's staircase, four stages on."""
    deck = folder / "staircase_k4.sp"
    deck.write_text(STAIRCASE_DECK.format(
        root=ROOT, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        step=STAIRCASE_STEP))
    wave = ngspice(folder, deck, "staircase_k4")
    pin, ends = steps(wave)
    _, pin_1db, pout_1db = staircase_point(pin, output_dbm(wave, ends))
    return pin_1db, pout_1db


def cycles(wave):
    """Per-cycle drive (dBm), complex load amplitude against the input, and supply current."""
    period = 1.0 / FIN
    count = int(np.floor(T_RAMP / period))
    centres, phasors, currents = rapp.per_cycle(
        wave["time"], wave["v(rf_load)"], wave["idd"], FIN, T_LEAD, count)
    # the EMF is env sin(w t), whose phasor is -j, so the phase is referred to it by j
    return drive_dbm(centres), 1j * phasors, currents


# model

def compile_model(folder):
    (folder / "model_bench.sv").write_text(TESTBENCH)
    code, output = run(["iverilog", "-g2012", "-o", "model.vvp", "model_bench.sv", str(MODEL)],
                       folder, "iverilog.log", 120)
    if code != 0:
        raise MeasureError(f"iverilog failed: {output.strip().splitlines()[:3]}")


def write_params(path, fits):
    rows = ["# k gain phase_deg v_sat smoothness am_pm_deg i_idle i_linear i_square"]
    for k, fit in sorted(fits.items()):
        values = (fit.gain, fit.phase_deg, fit.v_sat, fit.smoothness, fit.am_pm_deg,
                  fit.i_idle, fit.i_linear, fit.i_square)
        rows.append(f"{k} " + " ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def run_model(folder, name, k, envelope):
    """Envelope samples through the model with k stages on; returns (output, current)."""
    mask = sum(on << bit for bit, on in enumerate(PATTERNS[k]))
    envelope = np.asarray(envelope, dtype=complex)
    rows = [f"{mask} {value.real:.12e} {value.imag:.12e}" for value in envelope]
    (folder / f"{name}_in.txt").write_text("\n".join(rows) + "\n")
    code, output = run(["vvp", "-n", "model.vvp", "+aegen_params=model_params.txt",
                        f"+stimulus={name}_in.txt", f"+result={name}_out.txt"],
                       folder, f"{name}.log", 300)
    if code != 0 or "FATAL" in output or "error" in output.lower():
        raise MeasureError(f"the model run {name} failed: {output.strip().splitlines()[-3:]}")
    try:
        table = np.loadtxt(folder / f"{name}_out.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"the model run {name} left no readable result ({error})") from None
    if table.shape != (len(envelope), 3) or not np.all(np.isfinite(table)):
        raise MeasureError(f"the model run {name} gave {table.shape[0]} rows for {len(envelope)} inputs")
    return table[:, 0] + 1j * table[:, 1], table[:, 2]


def model_ramp(folder, k):
    pin = np.arange(P_LOW, P_HIGH + MODEL_STEP_DB / 2, MODEL_STEP_DB)
    output, _ = run_model(folder, f"model_ramp_k{k}", k, emf(pin))
    return pin, load_dbm(output)


def two_tone(folder, k, pin_dbm):
    """Worst IM3 against its neighbouring tone, in dBc, for two equal tones of total power pin_dbm.

    The tones sit one bin either side of the carrier over one beat period, so
    the third-order products land three bins out.
    """
    phase = 2 * np.pi * np.arange(TONE_SAMPLES) / TONE_SAMPLES
    tone = emf(pin_dbm) / np.sqrt(2)
    envelope = tone * (np.exp(1j * phase) + np.exp(-1j * phase))
    output, _ = run_model(folder, f"model_two_tone_k{k}", k, envelope)
    tones = np.abs(np.fft.fft(output)[[1, -1]]) / TONE_SAMPLES
    return rapp.im3_dbc(output), float(10 * np.log10(np.sum(tones**2) / (2 * R_LOAD) / 1e-3))


def figures():
    folder = run_dir()

    # one transistor ramp and fit per k
    fits = {}
    for k in sorted(PATTERNS, reverse=True):
        pin, response, current = cycles(simulate(folder, k))
        fits[k] = rapp.fit(emf(pin), response, current)
        if k == 4:
            _, p1db_ramp = compression_point(pin, load_dbm(response))

        emit(f"gain_k{k}_db", power_gain_db(fits[k].gain))
        emit(f"psat_k{k}_dbm", load_dbm(fits[k].v_sat))
        emit(f"smoothness_k{k}", fits[k].smoothness)
        emit(f"am_pm_k{k}_deg", fits[k].am_pm_deg)
        emit(f"idle_k{k}_ma", 1e3 * fits[k].i_idle)
        emit(f"fit_k{k}_db", fits[k].error_db)

    # model against the transistors' staircase, k = 4
    pin_transistor, p1db_transistor = staircase(folder)
    compile_model(folder)
    write_params(folder / "model_params.txt", fits)
    pin, pout = model_ramp(folder, 4)
    _, p1db_model = compression_point(pin, pout)
    emit("p1db_transistor_dbm", p1db_transistor)
    emit("pin_p1db_transistor_dbm", pin_transistor)
    emit("p1db_ramp_dbm", p1db_ramp)
    emit("p1db_model_dbm", p1db_model)
    emit("p1db_offset_db", p1db_model - p1db_transistor)
    emit("p1db_error_db", abs(p1db_model - p1db_transistor))

    # two tones at 6 dB back-off, two stages on
    pin, pout = model_ramp(folder, BACKOFF_K)
    target = p1db_model - BACKOFF_DB
    pin_backoff = at_output(pin, pout, target)
    im3, pout_two_tone = two_tone(folder, BACKOFF_K, pin_backoff)
    emit("pin_backoff_dbm", pin_backoff)
    emit("pout_backoff_dbm", pout_two_tone)
    emit("im3_backoff_dbc", im3)


if __name__ == "__main__":
    main(figures)
