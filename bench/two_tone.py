"""Two-tone IM3 of the transistors with two stages on (the 6 dB back-off code)."""

import argparse
import os
import subprocess
from pathlib import Path

import numpy as np

from bench.figures import FIN, R_LOAD, emit, main, run_dir
from measure.power import harmonic
from measure.waves import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# Tones 10 MHz apart around 2.4 GHz. The record is two beat periods, so the
# tones and the third-order products all fall on whole cycles of it, and the
# lead lets the driver's envelope-following bias settle first.
SPACING = 10e6
T_LEAD = 100e-9
T_RECORD = 2 / SPACING
MAX_STEP = "8p"

DECK = """\
* Aegen two-tone IM3: stages 1 and 2 on, {pin_dbm} dBm in two equal tones
.include {header}
.include {netlist}
.include {root}/bench/package.spice
.include {root}/cells/aegen_pa.spice
.param spacing = {spacing} tone = {tone}
benv rf_env 0 v = 2*tone*cos(pi*spacing*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
save v(rf_load)
tran {step} {t_stop} 0 {step}
wrdata two_tone.txt v(rf_load)
.endc
.end
"""


def write_deck(folder, pin_dbm):
    # Each tone carries half the power, and rf_env is the EMF amplitude on 100 ohm.
    tone = np.sqrt(8 * 100.0 * 1e-3 * 10 ** (pin_dbm / 10) / 2)
    deck = DECK.format(pin_dbm=pin_dbm, header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, spacing=SPACING,
                       tone=f"{tone:.6g}", step=MAX_STEP, t_stop=f"{(T_LEAD + T_RECORD) * 1e9:g}n")
    (folder / "two_tone.sp").write_text(deck)


def simulate(folder):
    try:
        result = subprocess.run(["ngspice", "-b", "two_tone.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise MeasureError("ngspice ran past an hour") from None
    output = result.stdout + result.stderr
    (folder / "two_tone.log").write_text(output)
    errors = [line for line in output.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed: {errors[:3] or result.returncode}")


def figures():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pin-dbm", type=float, required=True,
                        help="total available input power of the two tones")
    pin_dbm = parser.parse_args().pin_dbm

    folder = run_dir()
    write_deck(folder, pin_dbm)
    simulate(folder)
    wave = read_wrdata(folder / "two_tone.txt")

    # components over the record, in whole cycles of its own length
    t_end = T_LEAD + T_RECORD
    centre = round(FIN * T_RECORD)
    offset = round(SPACING * T_RECORD / 2)

    def component(bin_offset):
        return abs(harmonic(wave["time"], wave["v(rf_load)"], 1 / T_RECORD,
                            centre + bin_offset, t_end, 1))

    lower, upper = component(-offset), component(offset)
    products = [component(-3 * offset) / lower, component(3 * offset) / upper]
    emit("pin_dbm", pin_dbm)
    emit("pout_dbm", 10 * np.log10((lower**2 + upper**2) / (2 * R_LOAD) / 1e-3))
    emit("im3_lower_dbc", 20 * np.log10(products[0]))
    emit("im3_upper_dbc", 20 * np.log10(products[1]))
    emit("im3_dbc", 20 * np.log10(max(products)))


if __name__ == "__main__":
    main(figures)
