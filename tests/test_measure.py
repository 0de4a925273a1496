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
