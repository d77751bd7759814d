"""Datasheet curves, drawn from named signoff sim runs at tt.

Usage: python3 -m design.curves RUNS OUT
RUNS holds one folder a bench, each made by
    signoff sim signoff/aegen.toml BENCH --corner tt --samples 0 --out RUNS/BENCH
(make curves does this), and OUT gets the PNG files.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench.model import PATTERNS, cycles, load_dbm  # noqa: E402
from measure.stability import rollett  # noqa: E402
from measure.waves import MeasureError, read_wrdata  # noqa: E402

SIZE = (6.4, 3.6)


def run_file(runs, bench, name):
    path = Path(runs) / bench / "spec" / bench / "tt" / name
    if not path.exists():
        raise MeasureError(f"{path} is missing: run the {bench} bench at tt first")
    return read_wrdata(path)


def sparam(runs, out):
    fig, (gain_axis, k_axis) = plt.subplots(1, 2, figsize=SIZE)
    for k in (4, 3, 2, 1):
        data = run_file(runs, "sparam", f"sparam_k{k}.txt")
        f = data["frequency"] / 1e9
        s = [data[name] for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")]
        stability_k, _ = rollett(*s)
        gain_axis.plot(f, 20 * np.log10(np.abs(s[2])), label=f"k = {k}")
        k_axis.plot(f, stability_k, label=f"k = {k}")
    gain_axis.set(xscale="log", xlabel="frequency (GHz)", ylabel="S21 (dB)", ylim=(-40, 20))
    k_axis.set(xscale="log", yscale="log", xlabel="frequency (GHz)", ylabel="Rollett K")
    k_axis.axhline(1, color="grey", linewidth=0.8)
    for axis in (gain_axis, k_axis):
        axis.axvline(2.4, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "curve_sparam.png", dpi=110)
    plt.close(fig)


def ringdown(runs, out):
    cases = [("ringdown_en4_on.txt", "stage 4 enabled at 5 ns"),
             ("ringdown_all_on.txt", "all four enabled at 5 ns"),
             ("ringdown_rf_off_k4.txt", "RF removed at 15 ns, four on")]
    fig, axes = plt.subplots(1, len(cases), figsize=SIZE, sharey=False)
    for axis, (name, title) in zip(axes, cases):
        data = run_file(runs, "ringdown", name)
        axis.plot(data["time"] * 1e9, data["v(rf_load)"] * 1e3, linewidth=0.6)
        axis.set(title=title, xlabel="time (ns)")
        axis.title.set_fontsize(8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output (mV)")
    fig.tight_layout()
    fig.savefig(Path(out) / "curve_ringdown.png", dpi=110)
    plt.close(fig)


def power(runs, out, vdd=1.8):
    """Output power and efficiency against drive, from the model bench's ramps.

    The efficiency counts every supply pad, the driver's too, because the ramp
    records their sum.
    """
    fig, (power_axis, efficiency_axis) = plt.subplots(1, 2, figsize=SIZE)
    for k in sorted(PATTERNS, reverse=True):
        pin, phasors, current = cycles(run_file(runs, "model", f"ramp_k{k}.txt"))
        pout = load_dbm(phasors)
        efficiency = 100 * 1e-3 * 10 ** (pout / 10) / (vdd * current)
        power_axis.plot(pin, pout, label=f"k = {k}")
        efficiency_axis.plot(pin, efficiency, label=f"k = {k}")
    power_axis.set(xlabel="input power (dBm)", ylabel="output power (dBm)")
    efficiency_axis.set(xlabel="input power (dBm)", ylabel="efficiency, all supplies (%)")
    for axis in (power_axis, efficiency_axis):
        axis.grid(True, linewidth=0.3)
    power_axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "curve_power.png", dpi=110)
    plt.close(fig)


def main(runs, out):
    Path(out).mkdir(parents=True, exist_ok=True)
    power(runs, out)
    sparam(runs, out)
    ringdown(runs, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"curves: {error}")
