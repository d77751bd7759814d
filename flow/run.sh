#!/bin/sh
# Places and routes the enable sequencer with the kit's ORFS and prints its slack and violations
set -eu

root=$(pwd)
work=$root/build/flow
src=$work/src
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

# fresh copy of the sources
rm -rf "$work"
mkdir -p "$src"
cp "$root/rtl/aegen_ctrl.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc" \
    "$root/flow/post_cts.tcl" "$root/flow/report.tcl" "$src/"

# flow, one thread
export AEGEN_FLOW_SRC="$src"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$src/config.mk" NUM_CORES=1 \
    WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

# timing, one corner a session
export AEGEN_RESULTS="$work/results/sky130hd/aegen_ctrl/base"
export AEGEN_CTRL_SDC="$src/constraint.sdc"
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    AEGEN_CORNER=$corner AEGEN_LIB="$libs/$lib" \
        openroad -no_init -no_splash -threads 1 -exit "$src/report.tcl" \
        > "$work/timing_$corner.log" 2>&1 || {
        tail -n 40 "$work/timing_$corner.log"
        echo "timing at $corner failed" >&2
        exit 1
    }
done

# figures
python3 - "$work" <<'PY'
import json, re, sys
from pathlib import Path

work = Path(sys.argv[1])
figures = {}
for corner in ("slow", "fast"):
    text = (work / f"timing_{corner}.log").read_text()
    for name in ("setup", "hold", "timing_violations"):
        key = f"{name}_{corner}" + ("_ns" if name != "timing_violations" else "")
        match = re.search(rf"^{key} = (\S+)$", text, re.M)
        if not match:
            sys.exit(f"{key} missing from timing_{corner}.log")
        figures[key] = float(match.group(1))

logs = work / "logs/sky130hd/aegen_ctrl/base"
route = json.loads((logs / "5_2_route.json").read_text())
drc = route.get("detailedroute__route__drc_errors")
if drc is None:
    sys.exit("no DRC count in 5_2_route.json")
route_log = (logs / "5_2_route.log").read_text()
antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
if not antenna:
    sys.exit("no antenna check in 5_2_route.log")

timing = int(figures["timing_violations_slow"] + figures["timing_violations_fast"])
for name, value in figures.items():
    if not name.startswith("timing_"):
        print(f"{name}: {value:.3f}")
print(f"timing violations: {timing}, route DRC: {drc}, antenna nets: {antenna[-1]}")
print(f"slack_slow_ns = {min(figures['setup_slow_ns'], figures['hold_slow_ns']):.3f}")
print(f"slack_fast_ns = {min(figures['setup_fast_ns'], figures['hold_fast_ns']):.3f}")
print(f"violations = {timing + int(drc) + int(antenna[-1])}")
PY

echo "flow and timing took $(( $(date +%s) - start )) s"
