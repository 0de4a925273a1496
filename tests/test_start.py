import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import start  # noqa: E402

CASES = Path(__file__).parent / "cases"

NETLIST = """
.subckt pair vdd vss ip in op on
xq1 on ip e vss npn13G2 Nx=2   ; signal pair
xq2 op in e vss npn13G2 Nx=2 selft=1
xr1 vdd op vss rppd w=4u l=5u
.ends pair
.subckt top vdd vss a b
xp1 vdd vss a b c d pair
xq9 vdd a b vss npn13G2 Nx=1
.ends top
"""


def test_self_heating_off_on_every_npn_only():
    text = start.without_self_heating(NETLIST)
    lines = [line for line in text.splitlines() if line.startswith("x")]
    assert "selft=0" in lines[0] and lines[0].endswith("; signal pair")
    assert "selft=0" not in lines[1]          # its own setting is kept
    assert "selft=0" not in lines[2]          # a resistor
    assert "selft=0" not in lines[3]          # a subcircuit
    assert "selft=0" in lines[4]


def test_ramp_on_constant_sources_only():
    assert start.ramped("vsup vdd 0 {vdd}") == "vsup vdd 0 pwl(0 0 2.000e-09 {vdd})"
    assert start.ramped("vb b 0 dc 1.2") == "vb b 0 pwl(0 0 2.000e-09 1.2)"
    pulse = "vref ref 0 pulse(0 1.2 1n 100p 100p 2.4n 5n)"
    assert start.ramped(pulse) == pulse
    assert start.ramped("rsrc a b 50") == "rsrc a b 50"


def test_node_voltages_read_and_inner_nodes_left_out():
    found = start.node_voltages(CASES / "start_state_good.txt")
    assert found == {"vdd": 2.5, "xring.o1p": 2.31, "xring.xq1a.t": 3.2}


def test_node_voltages_refuse_nan_and_missing_file():
    with pytest.raises(start.StartError):
        start.node_voltages(CASES / "start_state_nan.txt")
    with pytest.raises(start.StartError):
        start.node_voltages(CASES / "no_such_state.txt")


def test_thermal_nodes_found_through_the_hierarchy():
    deck = "xtop vdd 0 a b top\nxq0 a b 0 0 npn13G2 Nx=1\nr1 a b 1k"
    assert start.thermal_nodes(deck, NETLIST) == {"xtop.xp1.xq1.t", "xtop.xp1.xq2.t", "xtop.xq9.t", "xq0.t"}


def test_ic_lines_with_held_nodes():
    lines = start.ic_lines({"a": 1.0, "b": 2.0}, {"b": 0.5})
    assert lines == [".ic v(a)=1", ".ic v(b)=0.5"]


def test_constant_value_of_sources_only():
    assert start.constant_value("vsup vdd 0 {vdd}") == "{vdd}"
    assert start.constant_value("vdd vdd 0 dc 2.375") == "2.375"
    assert start.constant_value("vref ref 0 pulse(0 1.2 1n 100p 100p 2.4n 5n)") is None
    assert start.constant_value("rsrc a b 50") is None


def test_bandgap_supplies_from_the_deck_not_the_header():
    # the soa deck runs its bandgap at 2.375 V: the bandgap's own operating point must be solved there
    deck = ["vdd vdd 0 2.375", "vlogic vlogic 0 1.14", "vmeter vdd vdd_x 0",
            "xbg vdd vlogic 0 vbg vbg_ok ib1 ib2 bandgap"]
    assert start.bandgap_supplies(deck, deck[3]) == {"vdd": "2.375", "vlogic": "1.14"}


def test_bandgap_supplies_follow_the_instance_nets():
    deck = ["vsup vdd 0 {vdd}", "vring vdd_bg 0 2.45", "vlog vlogic 0 {vlogic}",
            "xbg vdd_bg vlogic 0 vbg vbg_ok ib1 ib2 bandgap"]
    assert start.bandgap_supplies(deck, deck[3]) == {"vdd": "2.45", "vlogic": "{vlogic}"}


def test_bandgap_supplies_leave_out_a_ramped_supply():
    deck = ["vsup vdd 0 pwl(0 0 2n 2.5)", "vlog vlogic 0 1.2", "xbg vdd vlogic 0 vbg vbg_ok ib1 bandgap"]
    assert start.bandgap_supplies(deck, deck[2]) == {"vlogic": "1.2"}


def test_cold_op_deck_solves_the_deck_as_written_with_self_heating_off():
    lines = ["vsup vdd 0 {vdd}", "vref ref 0 pulse(0 1.2 1n 50p 50p 2n 5n)", "xq1 vdd ref e 0 npn13G2 Nx=1"]
    text = start.cold_op_deck([".include h.spice"], "cold.spice", [], lines, "st")
    body = text.splitlines()
    assert body[1:3] == [".include h.spice", ".include cold.spice"]
    assert "vsup vdd 0 {vdd}" in body                       # supplies at their values, not ramped
    assert not any("pwl(" in line for line in body)
    assert "xq1 vdd ref e 0 npn13G2 Nx=1 selft=0" in body
    assert start.HELD_SOLVER in text and "rshunt=1e12" in text
    control = body[body.index(".control"):]
    assert control[:3] == [".control", "op", "wrnodev st_op.txt"]
    assert not any(line.startswith("tran") for line in body)
