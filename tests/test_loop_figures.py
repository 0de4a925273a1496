"""The behavioural loop's lock figures (benches/measure.py: read_named, nearest_offsets, loop_figures)."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

T_REF = 5e-9


def square(t, period, delay, high=1.2, edge=20e-12):
    """A clock of the given period with linear 20 ps edges whose rising edges cross mid-swing at delay + k period."""
    tau = np.mod(t - delay + period / 4, period) - period / 4   # time from the nearest rising edge, -T/4..3T/4
    rise = np.clip(tau / edge + 0.5, 0, 1)
    fall = np.clip((period / 2 - tau) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


def loop_columns(div_lag, f_free=3.2e9, cycles=20, vctrl=1.1, slip=0.0):
    t = np.arange(0, cycles * T_REF, 1e-12)
    ref = square(t, T_REF, 0.3e-9)
    div = square(t, T_REF, 0.3e-9 + div_lag)
    f3 = np.sin(2 * math.pi * f_free * t)
    return {"time": t, "ref_d": ref, "div": div, "vctrl": np.full_like(t, vctrl), "f3p": f3 / 2, "f3n": -f3 / 2,
            "slip": np.full_like(t, slip)}


def test_nearest_offsets_sign_follows_the_lagging_edge():
    ref = np.array([1e-9, 6e-9])
    assert measure.nearest_offsets(ref, ref + 20e-12) == pytest.approx([20e-12, 20e-12])
    assert measure.nearest_offsets(ref, ref - 20e-12) == pytest.approx([-20e-12, -20e-12])
    # nearest, not next: an edge 1 ns before beats one 4 ns after
    assert measure.nearest_offsets([5e-9], [4e-9, 9e-9]) == pytest.approx([-1e-9])


def test_nearest_offsets_needs_a_divided_edge():
    with pytest.raises(measure.MeasureError):
        measure.nearest_offsets([1e-9], [])


def test_loop_figures_known_lag_and_free_running_error():
    figures = measure.loop_figures(loop_columns(15e-12, f_free=3.2e9 * (1 + 400e-6)), n=16, cycles=10)
    assert figures["static_error_ps"] == pytest.approx(15, abs=0.2)
    assert figures["settled_ps"] == pytest.approx(0, abs=0.2)
    assert figures["f_free_error_ppm"] == pytest.approx(400, abs=30)
    assert figures["f_free_ghz"] == pytest.approx(3.2, rel=1e-3)


def test_loop_figures_lead_is_negative():
    assert measure.loop_figures(loop_columns(-15e-12), n=16, cycles=10)["static_error_ps"] == pytest.approx(-15, abs=0.2)


def test_loop_figures_too_few_cycles_fail():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(loop_columns(0, cycles=8), n=16, cycles=10)


def test_read_named_round_trip_and_refusals(tmp_path):
    good = tmp_path / "good.dat"
    rows = np.array([[0, 0, 0, 1.1, 0, 0, 0], [1e-12, 1.2, 0, 1.1, 0.1, -0.1, 0]])
    good.write_text(" ".join(measure.LOOP_COLUMNS) + "\n" + "\n".join(" ".join(map(str, r)) for r in rows) + "\n")
    columns = measure.read_named(good)
    assert columns["ref_d"][1] == 1.2 and columns["vctrl"][0] == 1.1
    wrong = tmp_path / "wrong.dat"
    wrong.write_text("time div ref_d vctrl f3p f3n slip\n0 0 0 0 0 0 0\n1 1 1 1 1 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_named(wrong)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" ".join(measure.LOOP_COLUMNS) + "\n0 0 0 x 0 0 0\n1 1 1 1 1 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_named(garbled)
    with pytest.raises(measure.MeasureError):
        measure.read_named(tmp_path / "missing.dat")
