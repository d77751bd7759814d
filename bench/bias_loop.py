"""Phase margins of the two replica loops, from the bias_loop bench."""

from bench.figures import emit, main, table
from measure.loop import phase_margin


def figures():
    margins = []
    for side in ("n", "p"):
        data = table(f"bias_loop_{side}.txt")
        pm, ugf = phase_margin(data["frequency"], data[f"loop_{side}"])
        emit(f"pm_vb{side}_deg", pm)
        emit(f"ugf_vb{side}_mhz", ugf / 1e6)
        margins.append(pm)
    emit("pm_deg", min(margins))


if __name__ == "__main__":
    main(figures)
