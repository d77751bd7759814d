import pytest

from measure.netlist import open_gate
from measure.waves import MeasureError

SCHEMATIC = """.subckt other a b
xm1 fn dn tn vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt pa_bias vbn vdd vss
xrep dn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
xinb fn dn tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
xina an vbp tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
.ends
"""

# Magic lists drain and source either way round
EXTRACTED = """.subckt pa_bias vbn vdd vss
X0 tn dn fn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X1 fn dn tn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X2 dn vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
C0 dn vss 1f
.ends
"""


def body(text, name):
    start = text.index(f".subckt {name}")
    return text[start:text.index(".ends", start)]


def test_amplifier_gate_moves_to_probe():
    opened = body(open_gate(SCHEMATIC, "pa_bias", "dn", "fn", "vprobe_n"), "pa_bias")
    assert "xinb fn dn_sense tn vss" in opened
    assert "xrep dn vbn vss vss" in opened
    assert "vprobe_n dn_sense dn 0" in opened


def test_other_subcircuits_untouched():
    opened = open_gate(SCHEMATIC, "pa_bias", "dn", "fn", "vprobe_n")
    assert "xm1 fn dn tn vss" in body(opened, "other")
    assert opened.count("vprobe_n") == 1


def test_either_channel_order_and_parasitics_stay():
    opened = body(open_gate(EXTRACTED, "pa_bias", "dn", "fn", "vprobe_n"), "pa_bias")
    assert "X0 tn dn_sense fn vss" in opened
    assert "X1 fn dn_sense tn vss" in opened
    assert "X2 dn vbn vss vss" in opened
    assert "C0 dn vss 1f" in opened


def test_drain_gate_swap_is_not_taken():
    # the replica has its drain, not its gate, on dn
    with pytest.raises(MeasureError):
        open_gate(SCHEMATIC, "pa_bias", "vbn", "fn", "vprobe_n")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        open_gate(SCHEMATIC, "pa_nothing", "dn", "fn", "vprobe_n")


def test_empty_netlist_fails():
    with pytest.raises(MeasureError):
        open_gate("", "pa_bias", "dn", "fn", "vprobe_n")
