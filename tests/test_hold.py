import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

T_OUT = 1 / 3.2e9


def locked_ring(theta, cycles=32, n_div=16, jump=None):
    """Ring edges locked to pulses every n_div periods, the last edge before each pulse at theta.

    With jump = (k, cycles), the ring's phase moves by that many cycles from pulse k on (a slip).
    """
    pulses = 1e-9 + np.arange(cycles) * n_div * T_OUT
    edges = []
    for k, pulse in enumerate(pulses):
        shift = jump[1] if jump and k >= jump[0] else 0.0
        first = pulse + (theta / (2 * math.pi) + shift) * T_OUT
        edges.extend(first + np.arange(n_div) * T_OUT)
    return np.array(edges), pulses


def test_phase_read_at_last_edge_before_pulse():
    edges, pulses = locked_ring(-0.25 * 2 * math.pi)
    phase, _ = measure.injection_phases(edges, pulses, T_OUT)
    assert phase == pytest.approx(np.full(len(pulses), -0.25), abs=1e-9)


def test_phase_not_the_edge_after_the_pulse():
    # an edge 10 % of a period after each pulse must not be read: the last one before is at -0.9
    edges, pulses = locked_ring(0.1 * 2 * math.pi)
    edges = np.concatenate(([edges[0] - T_OUT], edges))
    phase, _ = measure.injection_phases(edges, pulses, T_OUT)
    assert phase == pytest.approx(np.full(len(pulses), -0.9), abs=1e-9)


def test_phase_refuses_pulse_before_ring():
    edges, pulses = locked_ring(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.injection_phases(edges[5:], pulses, T_OUT)


def test_phase_refuses_stopped_ring():
    edges, pulses = locked_ring(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.injection_phases(edges[: 16 * 10], pulses, T_OUT)


def test_lock_found_and_theta_kept():
    edges, pulses = locked_ring(-1.2)
    phase, cycles = measure.injection_phases(edges, pulses, T_OUT)
    locked, theta, spread, trend = measure.injection_lock(phase, cycles, 16)
    assert locked
    assert theta == pytest.approx(-1.2, abs=1e-6)
    assert spread < 1e-6 and trend < 1e-6


def test_slip_in_read_window_is_not_lock():
    edges, pulses = locked_ring(-1.2, jump=(25, 1.0))
    phase, cycles = measure.injection_phases(edges, pulses, T_OUT)
    locked, _, spread, _ = measure.injection_lock(phase, cycles, 16)
    assert not locked
    assert spread == pytest.approx(1.0, abs=1e-6)


def test_slip_before_read_window_is_lock():
    edges, pulses = locked_ring(-1.2, jump=(5, -1.0))
    phase, cycles = measure.injection_phases(edges, pulses, T_OUT)
    assert measure.injection_lock(phase, cycles, 16)[0]


def test_beat_is_not_lock():
    # reference 0.8 % above a free ring with no injection: the phase walks 0.128 cycles a pulse
    pulses = 1e-9 + np.arange(32) * 16 * T_OUT / 1.008
    edges = 0.9e-9 + np.arange(16 * 33) * T_OUT
    phase, cycles = measure.injection_phases(edges, pulses, T_OUT / 1.008)
    assert not measure.injection_lock(phase, cycles, 16)[0]


def test_lock_needs_thirty_pulses():
    edges, pulses = locked_ring(-1.2, cycles=25)
    phase, cycles = measure.injection_phases(edges, pulses, T_OUT)
    with pytest.raises(measure.MeasureError):
        measure.injection_lock(phase, cycles, 16)


def test_fit_symmetric_known():
    h, x = 6e-3, 4e-3
    theta0 = -2.0
    up, down = theta0 + math.asin(x / h), theta0 - math.asin(x / h)
    fitted, zero = measure.hold_fit(x, up, -x, down)
    assert fitted == pytest.approx(h, rel=1e-6)
    assert zero == pytest.approx(theta0, abs=1e-6)


def test_fit_unequal_offsets_either_order():
    h, theta0 = 8e-3, 0.5
    x1, x2 = 5e-3, -2e-3
    t1, t2 = theta0 + math.asin(x1 / h), theta0 + math.asin(x2 / h)
    assert measure.hold_fit(x1, t1, x2, t2)[0] == pytest.approx(h, rel=1e-6)
    assert measure.hold_fit(x2, t2, x1, t1)[0] == pytest.approx(h, rel=1e-6)


def test_fit_across_the_wrap():
    h, x = 5e-3, 4e-3
    up, down = math.pi - 0.1, math.pi - 0.1 - 2 * math.asin(x / h)
    up = up + 0.5 - 2 * math.pi
    down = down + 0.5
    assert measure.hold_fit(x, up, -x, down)[0] == pytest.approx(h, rel=1e-6)


def test_fit_refuses_swapped_sign():
    with pytest.raises(measure.MeasureError):
        measure.hold_fit(4e-3, -0.5, -4e-3, 0.5)


def test_fit_refuses_more_than_a_sine():
    with pytest.raises(measure.MeasureError):
        measure.hold_fit(4e-3, 2.0, -4e-3, -2.0)


def test_fit_refuses_equal_offsets():
    with pytest.raises(measure.MeasureError):
        measure.hold_fit(4e-3, 0.1, 4e-3, 0.2)


def test_tune_refuses_a_band_far_out_of_reach_without_a_run():
    # 2.01 GHz at the window's middle (the ring at tt on 2026-12-21, band 31): no vctrl can reach 3.2 GHz
    import hold
    with pytest.raises(measure.MeasureError):
        hold.tune(None, None, None, None, None, 31, 2.01e9)
