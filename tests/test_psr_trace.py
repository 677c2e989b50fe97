import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import psr_trace  # noqa: E402


def conductances(gds1, gds2):
    """A balanced pair and mirror in siemens, with the pair's drain conductances given."""
    return {
        "xm1": {"gm": 2e-4, "gmbs": 0.0, "gds": gds1},
        "xm2": {"gm": 2e-4, "gmbs": 0.0, "gds": gds2},
        "xm3": {"gm": 1e-4, "gds": 0.0},
        "xm4": {"gm": 1e-4, "gds": 1e-6},
    }


# SUPPLY GAIN BY HAND
def test_pair_with_no_drain_conductance_follows_the_supply():
    assert psr_trace.supply_gain(conductances(0.0, 0.0)) == pytest.approx(1.0, abs=1e-12)


def test_diode_side_drain_conductance_raises_the_gain():
    # x = d1 / (diode + d1 + (g1 + d1) diode / g2), gain = 1 + (mirror + diode) x / d4
    assert psr_trace.supply_gain(conductances(1e-6, 0.0)) == pytest.approx(1.99256, abs=1e-5)


def test_output_side_drain_conductance_lowers_the_gain():
    assert psr_trace.supply_gain(conductances(0.0, 1e-6)) == pytest.approx(0.500624, abs=1e-5)


def test_m1_gds_replaces_the_drain_conductance_of_m1():
    small = conductances(5e-6, 1e-6)
    assert psr_trace.supply_gain(small, m1_gds=1e-6) == pytest.approx(psr_trace.supply_gain(conductances(1e-6, 1e-6)))
    assert psr_trace.supply_gain(small) > psr_trace.supply_gain(small, m1_gds=1e-6)


# SUPPLY TERMINALS
NETLIST = """* cells
.subckt core vdd vss a
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XM1 a g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
C1 vdd vss 1f
.ends
.subckt latch vdd vss q
XMP q q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


def test_every_supply_terminal_of_the_core_gets_a_port():
    text, supplies = psr_trace.split_supply(NETLIST)
    assert supplies == ["vdd_s_xm3", "vdd_b_xm3"]
    lines = text.splitlines()
    assert lines[0] == ".subckt core_split vdd vss a g1 g2 vdd_s_xm3 vdd_b_xm3"
    assert "XM3 a a vdd_s_xm3 vdd_b_xm3 sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "C1 vdd vss 1f" in lines
    assert not any("XMP" in line for line in lines)
    assert lines[-1] == ".ends"


def test_gates_that_are_ports_already_are_not_added_twice():
    text, _ = psr_trace.split_supply(NETLIST.replace(".subckt core vdd vss a", ".subckt core vdd vss a g2"))
    assert text.splitlines()[0] == ".subckt core_split vdd vss a g2 g1 vdd_s_xm3 vdd_b_xm3"


def test_a_missing_core_fails():
    with pytest.raises(bench.BenchError):
        psr_trace.split_supply(NETLIST.replace("core", "amplifier"))


def test_a_core_with_nothing_on_the_supply_fails():
    with pytest.raises(bench.BenchError):
        psr_trace.split_supply(NETLIST.replace("vdd vdd sky130", "vss vss sky130"))
