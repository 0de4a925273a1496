"""Tests of the cp bench's measurements: charge per cycle, its line against offset, switching time."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cp  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
ICP = 46e-6


def test_printed_figures_reads_last_value_and_refuses_bad_ones():
    text = "icp_mid_ua = 44.95\nnoise\nleak_na = 1.5e-3\nicp_mid_ua = 45.0\n"
    got = measure.printed_figures(text, ["icp_mid_ua", "leak_na"])
    assert got == {"icp_mid_ua": 45.0, "leak_na": 1.5e-3}
    with pytest.raises(measure.MeasureError):
        measure.printed_figures(text, ["idd_ma"])
    with pytest.raises(measure.MeasureError):
        measure.printed_figures("idd_ma = nan\n", ["idd_ma"])
    with pytest.raises(measure.MeasureError):
        measure.printed_figures("idd_ma = abc\n", ["idd_ma"])


def pulses(t, starts, widths, level, edge=10e-12):
    """Pulses with linear edges centred on each start and end: each holds exactly level x width."""
    i = np.zeros_like(t)
    for s, w in zip(starts, widths):
        i += level * (np.clip((t - s) / edge + 0.5, 0, 1) - np.clip((t - s - w) / edge + 0.5, 0, 1))
    return i


def test_cycle_charges_of_known_pulses_with_ringing():
    t = np.arange(0, 20e-9, 1e-12)
    i = pulses(t, [1e-9, 6e-9, 11e-9], [100e-12, 200e-12, 50e-12], ICP)
    i += 2.5e-6 * (-1) ** np.arange(len(t))  # trap's alternating mode in a meter current
    q = measure.cycle_charges(t, i, [0.5e-9, 5.5e-9, 10.5e-9], 5e-9)
    assert q == pytest.approx(ICP * np.array([100e-12, 200e-12, 50e-12]), abs=0.01e-15)


def test_cycle_charges_refuses_windows_outside_and_garbled_samples():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(t, np.zeros_like(t), [8e-9], 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(t, np.zeros(10), [0.0], 5e-9)
    bad = np.zeros_like(t)
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(t, bad, [0.0], 5e-9)


def test_charge_line_slope_zero_sign_and_factor_of_two():
    x = np.arange(-60, 61, 5) * 1e-12
    slope, zero, residual = measure.charge_line(x, ICP * (x - 1.5e-12))
    assert slope == pytest.approx(ICP, rel=1e-9)
    assert zero == pytest.approx(1.5e-12, abs=1e-16)
    assert residual < 1e-22
    slope, zero, _ = measure.charge_line(x, -ICP * (x + 1.5e-12))  # up and dn swapped
    assert slope == pytest.approx(-ICP, rel=1e-9)
    assert zero == pytest.approx(-1.5e-12, abs=1e-16)
    slope, _, _ = measure.charge_line(x, 2 * ICP * x)
    assert slope == pytest.approx(2 * ICP, rel=1e-9)


def test_charge_line_shows_a_dead_zone_as_residual():
    x = np.arange(-60, 61, 5) * 1e-12
    dead = np.where(np.abs(x) < 20e-12, 0.0, ICP * (x - np.sign(x) * 20e-12))
    _, zero, residual = measure.charge_line(x, dead)
    assert residual > 0.2e-15
    assert zero == pytest.approx(0.0, abs=1e-15)


def test_charge_line_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.charge_line([0, 1e-12], [0, 1e-17])
    with pytest.raises(measure.MeasureError):
        measure.charge_line([1e-12] * 5, [0, 1, 2, 3, 4])
    with pytest.raises(measure.MeasureError):
        measure.charge_line([0, 1e-12, 2e-12], [0, np.nan, 1e-17])
    with pytest.raises(measure.MeasureError):
        measure.charge_line([0, 1e-12, 2e-12], [0, 1e-17])


def test_switching_time_of_a_known_exponential():
    t = np.arange(0, 2e-9, 0.5e-12)
    t_in, delay, tau = 0.2e-9, 0.1e-9, 100e-12
    i = np.where(t > t_in + delay, ICP * (1 - np.exp(-(t - t_in - delay) / tau)), 0.0)
    got = measure.switching_time(t, i, t_in, 1.0e-9, 1.5e-9, 0.9)
    assert got == pytest.approx(delay + tau * np.log(10), abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.switching_time(t, -i, t_in, 1.0e-9, 1.5e-9, 0.9)  # a sinking current, not negated
    with pytest.raises(measure.MeasureError):
        measure.switching_time(t, i, t_in, 1.0e-9, 1.5e-9, 1.5)  # never reaches 150 %


def test_first_after():
    assert measure.first_after([1.0, 3.0, 2.0], 1.5) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.first_after([1.0], 2.0)


def ramp(t, edges_up, edges_down, vlogic=1.2, edge=20e-12):
    """A logic waveform rising at edges_up and falling at edges_down, with linear edges."""
    v = np.zeros_like(t)
    for a, b in zip(edges_up, edges_down):
        v += np.clip((t - a) / edge + 0.5, 0, 1) - np.clip((t - b) / edge + 0.5, 0, 1)
    return vlogic * v


def synthetic_sweep(folder, gain, zero, swap=False, delay=150e-12, reset=400e-12, switch=200e-12, vctrl=1.1):
    """A sweep file as the bench writes it: a pump of gain x Icp whose charge is zero at offset zero."""
    runs = cp.cycles()
    t = np.arange(0, runs[-1][0] + 1.5e-9, 1e-12)
    ref = [r for r, _ in runs]
    div = [r + o for r, o in runs]
    up_on = [r + delay for r in ref]
    dn_on = [d + delay for d in div]
    end = [max(a, b) + reset for a, b in zip(up_on, dn_on)]
    up = ramp(t, up_on, end)
    dn = ramp(t, dn_on, end)
    # the pump: each current follows its input after `switch`, reaching full at once; dn shortened by zero
    i_up = pulses(t, [a + switch for a in up_on], [e - a for a, e in zip(up_on, end)], gain * ICP)
    i_dn = pulses(t, [a + switch - zero for a in dn_on], [e - a + zero for a, e in zip(dn_on, end)], gain * ICP)
    i = i_dn - i_up if swap else i_up - i_dn
    cols = [i, up, dn, ramp(t, ref, [r + 2.5e-9 for r in ref]), ramp(t, div, [d + 2.5e-9 for d in div]),
            np.full_like(t, vctrl)]
    data = np.column_stack([c for col in cols for c in (t, col)])
    np.savetxt(folder / "sweep.txt", data)


def test_sweep_figures_known_slope_and_zero(tmp_path):
    synthetic_sweep(tmp_path, 0.95, 1.5e-12)
    got = cp.sweep_figures(tmp_path, ICP, 1.2)
    assert got["slope_err_pct"] == pytest.approx(5.0, abs=0.1)
    assert got["zero_signed_ps"] == pytest.approx(1.5, abs=0.05)  # dn 1.5 ps longer: the line crosses at +1.5 ps
    assert got["zero_ps"] == pytest.approx(1.5, abs=0.05)
    # 90 % of a 10 ps linear edge centred 200 ps after the input comes 4 ps after its centre
    assert got["switch_up_ps"] == pytest.approx(204.0, abs=0.5)
    assert got["switch_dn_ps"] == pytest.approx(202.5, abs=0.5)
    assert got["pulse_ps"] == pytest.approx(400.0, abs=0.5)
    assert got["reset_margin_ps"] == pytest.approx(196.0, abs=1.0)


def test_sweep_figures_catch_twice_the_current(tmp_path):
    synthetic_sweep(tmp_path, 2.0, 0.0)
    assert cp.sweep_figures(tmp_path, ICP, 1.2)["slope_err_pct"] == pytest.approx(100.0, abs=0.5)


def test_sweep_figures_catch_swapped_up_and_dn(tmp_path):
    synthetic_sweep(tmp_path, 1.0, 0.0, swap=True)
    with pytest.raises(measure.MeasureError):
        cp.sweep_figures(tmp_path, ICP, 1.2)  # the switching plateaus have the wrong sign


def test_sweep_figures_refuse_a_garbled_file(tmp_path):
    (tmp_path / "sweep.txt").write_text((CASES / "cp_sweep_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        cp.sweep_figures(tmp_path, ICP, 1.2)
    with pytest.raises(measure.MeasureError):
        cp.sweep_figures(tmp_path / "missing", ICP, 1.2)


def test_sweep_figures_refuse_a_lost_filter_start(tmp_path):
    synthetic_sweep(tmp_path, 1.0, 0.0, vctrl=0.406)  # the fast corner's operating point once left vctrl here
    with pytest.raises(measure.MeasureError):
        cp.sweep_figures(tmp_path, ICP, 1.2)
    synthetic_sweep(tmp_path, 1.0, 0.0, vctrl=1.14)  # within 50 mV of Vmid: a figure
    assert cp.sweep_figures(tmp_path, ICP, 1.2)["zero_ps"] == pytest.approx(0.0, abs=0.05)


def test_drivers_copies_only_the_kit_cells_the_netlist_lacks(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_and2_1 X A B VDD VSS\n.ends\n")
    text = cp.drivers(netlist, tmp_path).read_text()
    assert text.lower().count(".subckt sg13g2_buf_2 ") == 1
    assert "sg13g2_and2_1" not in text.lower()
    monkeypatch.setattr(cp, "DRIVERS", ["sg13g2_no_such_cell"])
    with pytest.raises(measure.MeasureError):
        cp.drivers(netlist, tmp_path)
