import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge import MergeError, merge  # noqa: E402

FINGERS = """* extracted
.subckt cell a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=1 ps=5 w=5 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=0.5 ps=3 w=5 l=0.15
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.5
X4 a g vss vss sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15
C0 a vss 2f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_become_one_device():
    merged = devices(merge(FINGERS))
    assert len(merged) == 4
    assert merged["X0"].split()[1:6] == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "w=10 " in merged["X0"] and merged["X0"].endswith("nf=2")


def test_areas_follow_their_node():
    # X1 lists vss first: its as (0.5) is a's area
    line = merge(FINGERS).splitlines()
    x0 = next(item for item in line if item.startswith("X0"))
    assert "ad=2.5 " in x0 and "as=2 " in x0
    assert "pd=13 " in x0 and "ps=10 " in x0


def test_other_drain_length_or_model_stay_apart():
    merged = devices(merge(FINGERS))
    assert "nf=1" in merged["X2"] and "nf=1" in merged["X3"] and "nf=1" in merged["X4"]
    assert "l=0.5" in merged["X3"]


def test_capacitors_pass_through():
    assert "C0 a vss 2f" in merge(FINGERS)


def test_multiplier_counts_as_fingers():
    text = FINGERS.replace("w=5 l=0.15\nX1", "w=5 l=0.15 m=3\nX1")
    x0 = devices(merge(text))["X0"]
    assert "w=20 " in x0 and x0.endswith("nf=4")


def test_garbled_parameter_fails():
    with pytest.raises(MergeError):
        merge(FINGERS.replace("ad=2 ", "ad2 "))
    with pytest.raises(MergeError):
        merge(FINGERS.replace("ad=2 ", "ad=two "))


def test_no_transistor_or_open_subcircuit_fails():
    with pytest.raises(MergeError):
        merge(".subckt cell a\nC0 a 0 1f\n.ends\n")
    with pytest.raises(MergeError):
        merge(FINGERS.replace(".ends\n", ""))
    with pytest.raises(MergeError):
        merge("")


def test_spice_suffixes_are_read():
    text = FINGERS.replace("ad=2 pd=10", "ad=2000m pd=0.01k")
    x0 = next(item for item in merge(text).splitlines() if item.startswith("X0"))
    assert "ad=2.5 " in x0 and "pd=13 " in x0
