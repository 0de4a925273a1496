import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def sine(f, t):
    return np.sin(2 * math.pi * f * t)


def test_crossings_known_times_and_direction():
    t = np.linspace(0, 0.9e-9, 9001)
    v = sine(2e9, t)
    up = measure.crossings(t, v, 0.0, rising=True)
    down = measure.crossings(t, v, 0.0, rising=False)
    assert np.allclose(up, [0.5e-9], atol=1e-14)
    assert np.allclose(down, [0.25e-9, 0.75e-9], atol=1e-14)


def test_frequency_not_off_by_two():
    t = np.linspace(0, 10e-9, 200001)
    edges = measure.crossings(t, sine(3.2e9, t), 0.0)
    assert measure.frequency(edges, 20) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_needs_enough_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([0.0, 1e-9], 5)


def test_offsets_sign_follows_divided_clock():
    ref = np.arange(12) * 5e-9
    late = ref + 30e-12
    assert np.allclose(measure.edge_offsets(ref, late), 30e-12)
    early = ref[1:] - 30e-12
    assert np.allclose(measure.edge_offsets(ref[1:], early), 5e-9 - 30e-12)


def test_settled_pp_and_static_error():
    offsets = np.array([9, 7, 5, 1, 2, 3, 2, 1, 2, 3, 2, 1, 2]) * 1e-12
    assert measure.settled_pp(offsets, 10) == pytest.approx(2e-12)
    assert measure.static_error(-offsets, 10) == pytest.approx(1.9e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_pp(offsets[:5], 10)


def test_spur_of_phase_modulated_carrier():
    f_ref, f_out = 200e6, 3.2e9
    t = np.linspace(0, 100e-9, 400001)
    beta = 0.02
    v = np.cos(2 * math.pi * f_out * t + beta * np.sin(2 * math.pi * f_ref * t))
    dbc, carrier = measure.spur_dbc(t, v, f_ref, t[-1], periods=16)
    assert carrier == pytest.approx(f_out, rel=1e-6)
    assert dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.2)


def test_spur_picks_the_larger_sideband_either_side():
    f_ref, f_out = 200e6, 3.2e9
    t = np.linspace(0, 100e-9, 400001)
    carrier = np.cos(2 * math.pi * f_out * t)
    low = 0.01 * np.cos(2 * math.pi * (f_out - f_ref) * t)
    high = 0.003 * np.cos(2 * math.pi * (f_out + f_ref) * t)
    a, _ = measure.spur_dbc(t, carrier + low + high, f_ref, t[-1])
    b, _ = measure.spur_dbc(t, carrier + high * 0.01 / 0.003 + low * 0.003 / 0.01, f_ref, t[-1])
    assert a == pytest.approx(-40, abs=0.2)
    assert b == pytest.approx(-40, abs=0.2)


def test_spur_window_longer_than_record_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, sine(3.2e9, t), 200e6, t[-1], periods=16)


def test_mean_power():
    t = np.linspace(0, 10e-9, 101)
    i = np.where(t < 5e-9, 1e-3, 3e-3)
    assert measure.mean_power(t, i, 2.5, 5e-9, 10e-9) == pytest.approx(7.5e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(t, i, 2.5, 5e-9, 20e-9)


def test_read_wrdata_refuses_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    cols = measure.read_wrdata(str(good), ["a", "b"])
    assert cols["b"][1][1] == 2.5
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 x 1e-9 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(bad), ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(good), ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"), ["a"])


T_REF, N_DIV = 5e-9, 16
T_OUT = T_REF / N_DIV


def locked_ring(cycles, phase, extra=()):
    """Ring crossings locked to reference edges at 0, T_REF, ...: `phase` after each edge, one output
    period apart, a crossing before the first edge and after the last; `extra` adds crossings."""
    crossings = phase - T_OUT + np.arange(cycles * N_DIV + 2) * T_OUT
    return np.sort(np.concatenate([crossings, np.asarray(extra, dtype=float)])), np.arange(cycles + 1) * T_REF


def test_count_errors_known_answer():
    ring, edges = locked_ring(30, 0.4 * T_OUT)
    assert measure.count_errors(ring, edges, N_DIV) == 0
    # one extra crossing in cycle 7 (the ring ran a cycle fast there), one missing in cycle 20
    fast = np.sort(np.append(ring, 7 * T_REF + 0.9 * T_OUT))
    assert measure.count_errors(fast, edges, N_DIV) == 1
    slow = np.delete(ring, np.searchsorted(ring, 20 * T_REF + 3 * T_OUT))
    assert measure.count_errors(slow, edges, N_DIV) == 1
    assert measure.count_errors(np.sort(np.append(slow, 7 * T_REF + 0.9 * T_OUT)), edges, N_DIV) == 2


def test_count_errors_not_off_by_one_at_the_reference_edge():
    # the ring crosses 0.1 ps after (or before) each reference edge: a count bounded at the edges
    # would see 16 or 17 a cycle by chance; bounded away from the crossings it counts 16 everywhere
    for phase in (0.1e-12, T_OUT - 0.1e-12, 0.5 * T_OUT):
        ring, edges = locked_ring(12, phase)
        jitter = np.random.default_rng(1).normal(0, 0.2e-12, len(ring))
        assert measure.count_errors(np.sort(ring + jitter), edges, N_DIV) == 0
    # a ring of 15 cycles a reference cycle counts every cycle wrong
    ring = -0.5 * T_REF / 15 + np.arange(12 * 15 + 3) * T_REF / 15
    assert measure.count_errors(ring, np.arange(13) * T_REF, N_DIV) == 12


def test_count_errors_refuses_missing_or_garbled_input():
    ring, edges = locked_ring(5, 0.3 * T_OUT)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(ring[ring < 4 * T_REF], edges, N_DIV)     # the record ends before the run
    with pytest.raises(measure.MeasureError):
        measure.count_errors(ring, edges[:1], N_DIV)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(ring[::-1], edges, N_DIV)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(np.where(np.arange(len(ring)) == 9, np.nan, ring), edges, N_DIV)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(ring, np.delete(edges, 2), N_DIV)       # a reference edge missing
    with pytest.raises(measure.MeasureError):
        measure.count_errors([], edges, N_DIV)


def test_wrong_corrections_known_answer_and_sign():
    # div late (+) wants positive charge (vctrl up, ring faster, div earlier); div early (-) negative
    offsets = np.array([40e-12, 10e-12, -5e-12, 1.5e-12, -1.9e-12, -13e-12])
    right = np.array([2.6e-15, 0.9e-15, -0.3e-15, -0.1e-15, 0.1e-15, 0.0])
    assert measure.wrong_corrections(offsets, right) == 0
    # within 2 ps any sign passes; a zero charge is no wrong correction
    assert measure.wrong_corrections(offsets, np.abs(right)) == 1              # -5 ps with +0.3 fC
    assert measure.wrong_corrections(offsets, -right) == 3                     # the pump's sign swapped
    # the loop settled at a detector offset of -13 ps where the pump's own zero lies: its charge grows it
    assert measure.wrong_corrections([-13.2e-12] * 10, [0.07e-15] * 10) == 10
    assert measure.wrong_corrections([-13.2e-12], [0.07e-15], least=15e-12) == 0


def test_wrong_corrections_refuses_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.wrong_corrections([1e-12, 2e-12], [1e-15])
    with pytest.raises(measure.MeasureError):
        measure.wrong_corrections([], [])
    with pytest.raises(measure.MeasureError):
        measure.wrong_corrections([1e-12, np.nan], [1e-15, 1e-15])
