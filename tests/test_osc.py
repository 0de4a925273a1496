import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import osc  # noqa: E402
import ringtune  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_supply_sensitivity_known_answer():
    # 3.2 GHz moving 0.96 MHz over 20 mV: 0.03 % over 0.02 V = 1.5 %/V
    assert osc.supply_pct_per_v(3.2e9 - 0.48e6, 3.2e9 + 0.48e6, 0.01) == pytest.approx(1.5, rel=1e-3)
    # a step twice as large for the same change halves the figure
    assert osc.supply_pct_per_v(3.2e9 - 0.48e6, 3.2e9 + 0.48e6, 0.02) == pytest.approx(0.75, rel=1e-3)


def test_supply_sensitivity_is_a_magnitude_in_both_orders():
    rising = osc.supply_pct_per_v(3.2e9, 3.201e9, 0.01)
    falling = osc.supply_pct_per_v(3.201e9, 3.2e9, 0.01)
    assert rising == pytest.approx(falling) and rising > 0


def test_supply_sensitivity_rejects_bad_input():
    with pytest.raises(ValueError):
        osc.supply_pct_per_v(3.2e9, 3.2e9, 0)
    with pytest.raises(ValueError):
        osc.supply_pct_per_v(0, 3.2e9, 0.01)


def test_tail_devices_of_stage_one_only():
    signal, cross = osc.tail_devices((CASES / "osc_ring_tails.spice").read_text())
    assert signal == ["xq1tf", "xq1t4"]
    assert cross == ["xq1xf"]


def test_tail_devices_missing_fails():
    with pytest.raises(ValueError):
        osc.tail_devices(".subckt ring a b\nxq1a a b c 0 npn13G2 Nx=1\n.ends ring\n")
    with pytest.raises(ValueError):
        osc.tail_devices("* no ring here\n")


def test_measured_window_starts_after_settling_cycles():
    f = 2e9
    t = np.arange(24 * 50 + 1) / (f * 50)
    v = np.sin(2 * np.pi * f * t - 0.1)
    mask = osc.ringtune.measured_window(t, v)
    edges = ringtune.rising_crossings(t, v)
    assert t[mask][0] == pytest.approx(edges[10], abs=1 / (f * 50))
    assert t[mask][-1] <= edges[-1]
    with pytest.raises(ValueError):
        ringtune.measured_window(t[:300], v[:300])


def test_corner_values_from_header(tmp_path):
    assert ringtune.corner_values(CASES / "osc_header.spice") == {"vdd": 2.5, "vlogic": 1.2}
    garbled = tmp_path / "header.spice"
    garbled.write_text("* no parameters\n.temp 27\n")
    with pytest.raises(ringtune.SimulationError):
        ringtune.corner_values(garbled)


def test_instance_wires_ports_by_name():
    text = ".subckt pulsegen vdd vlogic vss ibias ref_buf inj_en band0 vctrl inj_p\n+ inj_n clk_sp clk_sn\n.ends\n"
    line = ringtune.instance(text, "pulsegen", "xpg", {"ibias": "ibias_pg"})
    assert line == "xpg vdd vlogic 0 ibias_pg ref_buf inj_en band0 vctrl inj_p inj_n clk_sp clk_sn pulsegen"
    with pytest.raises(ringtune.SimulationError):
        ringtune.instance(text, "ring", "xring", {})


def test_nominal_law_follows_tail_units():
    # tail current and load conductance both ~ (22 + band): band 31 is 53/22 of band 0
    assert ringtune.nominal_frequency(31) / ringtune.nominal_frequency(0) == pytest.approx(53 / 22)
    assert ringtune.nominal_frequency(16, 1.6) > ringtune.nominal_frequency(16, 0.6)


def test_table_rejects_short_rows(tmp_path):
    (tmp_path / "short.txt").write_text("0 1 0 2\n" * 20)
    with pytest.raises(ringtune.SimulationError):
        ringtune.table(tmp_path, "short", columns=4)
    assert ringtune.table(tmp_path, "short", columns=2).shape == (20, 3)


def test_settings_lines_set_band_bits_supply_and_enable():
    values = {"vdd": 2.5, "vlogic": 1.2}
    lines = ringtune.settings_lines({"band": 13, "vctrl": 1.1}, values)
    # 13 = 0b01101: bits 0, 2 and 3 high; the corner's vdd where none is given; no inj_en line
    assert lines[:5] == ["alter vb0 dc = 1.2000", "alter vb1 dc = 0.0000", "alter vb2 dc = 1.2000",
                         "alter vb3 dc = 1.2000", "alter vb4 dc = 0.0000"]
    assert lines[5:] == ["alter vct dc = 1.1000", "alter vsup dc = 2.50000"]
    lines = ringtune.settings_lines({"band": 0, "vctrl": 0.6, "vdd": 2.49, "inj_en": 1}, values)
    assert lines[-2:] == ["alter vsup dc = 2.49000", "alter vie dc = 1.2000"]
    with pytest.raises(KeyError):
        ringtune.settings_lines({"vctrl": 1.1}, values)


def test_last_frequency_reads_the_last_cycles_only():
    # 12 cycles at 2.02 GHz, then 31 at 2 GHz: the last 30 read 2 GHz, the first edges don't count
    t = np.linspace(0, 12 / 2.02e9 + 31 / 2e9, 40001)
    phase = np.where(t < 12 / 2.02e9, 2.02e9 * t, 12 + 2e9 * (t - 12 / 2.02e9))
    v = np.sin(2 * np.pi * phase - 0.1)
    assert ringtune.last_frequency(t, v, 30) == pytest.approx(2e9, rel=2e-5)
    # counted from the first edge, ten settling cycles leave fast ones in the window
    assert ringtune.frequency(t, v, settle=10, measured=30) > 2e9 * (1 + 3e-4)
    with pytest.raises(ValueError):
        ringtune.last_frequency(t, v, 35)


def test_session_writes_nodesets_beside_held_nodes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vlogic=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 a x vdd vss\n.ends\n")
    text = ringtune.session(str(header), str(netlist), ["vsup vdd 0 {vdd}"], {"inj_p": 2.1},
                            [({"band": 3, "vctrl": 1.1}, 3e9, 20, "run")], klu=True, klu_held=True,
                            nodeset={"xring.xq1t0.t": 0.03})
    lines = text.splitlines()
    assert ".ic v(inj_p)=2.1" in lines and ".nodeset v(xring.xq1t0.t)=0.03" in lines
    assert ".option klu" in lines
    # without nodeset, none is written
    plain = ringtune.session(str(header), str(netlist), ["vsup vdd 0 {vdd}"], {}, [], klu=True)
    assert ".nodeset" not in plain
