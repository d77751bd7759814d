"""Phase margins of the vbn loop of pa_bias and of the driver's and first stage's common-mode loops."""

import os
import subprocess
from pathlib import Path

from bench.figures import emit, main, run_dir, table
from measure.loop import closed_loop_tau, phase_margin
from measure.netlist import open_gate
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# per loop: cell, sensed node, and the loop amplifier node on the sensing device's channel
LOOPS = {"n": ("pa_bias", "dn_lift", "fn"),
         "drv": ("pa_driver", "cm", "ca"),
         "stage": ("pa_stage", "cm", "ca")}


def build_deck(folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for name, (cell, sensed, amplifier) in LOOPS.items():
        netlist = open_gate(netlist, cell, sensed, amplifier, f"vprobe_{name}")
    (folder / "cells_open.spice").write_text(netlist)

    template = (ROOT / "bench" / "bias_loop.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = template.split("\n", 1)
    header = os.environ["SIGNOFF_HEADER"]
    deck = f"{title}\n.include {header}\n.include cells_open.spice\n{body}"
    (folder / "bias_loop_run.sp").write_text(deck)


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", "bias_loop_run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    (folder / "bias_loop_run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed: {errors[:3] or result.returncode}")


def figures():
    folder = run_dir()
    build_deck(folder)
    simulate(folder)
    margins = []
    for name in LOOPS:
        data = table(f"bias_loop_{name}.txt")
        pm, ugf = phase_margin(data["frequency"], data[f"loop_{name}"])
        label = {"drv": "drv_cm", "stage": "stage_cm"}.get(name, f"vb{name}")
        emit(f"pm_{label}_deg", pm)
        emit(f"ugf_{label}_mhz", ugf / 1e6)
        emit(f"tau_{label}_ns", 1e9 * closed_loop_tau(data["frequency"], data[f"loop_{name}"]))
        margins.append(pm)
    emit("pm_deg", min(margins))


if __name__ == "__main__":
    main(figures)
