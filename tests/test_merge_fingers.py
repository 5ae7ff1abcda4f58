import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from merge_fingers import merge  # noqa: E402

NETLIST = """.subckt cell A B G T VSS
X0 A G T VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X1 T G A VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0 ps=0 w=5 l=0.15
X2 B G T VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X3 A G T VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.5
X4 A B sky130_fd_pr__cap_mim_m3_1 l=6.66 w=6.66
C0 A VSS 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# MERGING

def test_fingers_with_swapped_drain_and_source_merge():
    text, count = merge(NETLIST)
    merged = [words for words in devices(text) if words[0] == "X0"][0]
    assert "w=10" in merged and "nf=2" in merged and "as=0.8" in merged and "ad=1.6" in merged
    assert count == 3


def test_other_nets_and_lengths_stay_apart():
    names = [words[0] for words in devices(merge(NETLIST)[0])]
    assert names == ["X0", "X2", "X3", "X4"]


def test_parasitics_and_other_devices_are_kept():
    text = merge(NETLIST)[0]
    assert "C0 A VSS 1.5e-15" in text
    assert "X4 A B sky130_fd_pr__cap_mim_m3_1 l=6.66 w=6.66" in text


def test_continuation_lines_are_joined():
    text = merge(NETLIST.replace(" w=5 l=0.15\nX1", "\n+ w=5 l=0.15\nX1", 1))[0]
    assert "nf=2" in [words for words in devices(text) if words[0] == "X0"][0]


# FAILURES

def test_mos_line_without_width_fails():
    with pytest.raises(SystemExit):
        merge(NETLIST.replace("w=5 l=0.5", "l=0.5"))


def test_mos_line_with_missing_node_fails():
    with pytest.raises(SystemExit):
        merge(NETLIST.replace("X2 B G T VSS", "X2 B G T"))
