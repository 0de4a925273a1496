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


def hold_phases(h, x0, theta0, offsets):
    return [theta0 + math.asin((x - x0) / h) for x in offsets]


@pytest.mark.parametrize("x0", [1.1e-3, -1.1e-3])
def test_centred_fit_gives_back_the_centre_with_its_sign(x0):
    import hold
    h, theta0 = 5.6e-3, 1.2
    offsets = [4e-3, 0.0, -4e-3]
    fitted, centre, zero = hold.centred_fit(offsets, hold_phases(h, x0, theta0, offsets))
    assert fitted == pytest.approx(h, rel=1e-6)
    assert centre == pytest.approx(x0, abs=1e-8)
    assert zero == pytest.approx(theta0, abs=1e-6)
    # up and down ranges as the bench prints them: the side the centre leans to holds more
    assert (fitted + centre > fitted - centre) == (x0 > 0)


def test_centred_fit_any_order_and_across_the_wrap():
    import hold
    h, x0, theta0 = 4.6e-3, 0.5e-3, math.pi - 0.2
    offsets = [-4e-3, 4e-3, 0.0]
    thetas = [hold.wrapped(t) for t in hold_phases(h, x0, theta0, offsets)]
    fitted, centre, _ = hold.centred_fit(offsets, thetas)
    assert fitted == pytest.approx(h, rel=1e-6)
    assert centre == pytest.approx(x0, abs=1e-8)


def test_centred_fit_centred_range_agrees_with_two_point_fit():
    import hold
    offsets = [4e-3, 0.0, -4e-3]
    thetas = hold_phases(5e-3, 0.0, -0.7, offsets)
    fitted, centre, _ = hold.centred_fit(offsets, thetas)
    assert fitted == pytest.approx(measure.hold_fit(4e-3, thetas[0], -4e-3, thetas[2])[0], rel=1e-6)
    assert centre == pytest.approx(0.0, abs=1e-8)


def test_centred_fit_refuses_two_offsets():
    import hold
    with pytest.raises(measure.MeasureError):
        hold.centred_fit([4e-3, -4e-3], [0.5, -0.5])
    with pytest.raises(measure.MeasureError):
        hold.centred_fit([4e-3, 4e-3, -4e-3], [0.5, 0.5, -0.5])


def test_centred_fit_refuses_phases_falling_with_offset():
    import hold
    offsets = [4e-3, 0.0, -4e-3]
    with pytest.raises(measure.MeasureError):
        hold.centred_fit(offsets, [-t for t in hold_phases(5e-3, 1e-3, 0.0, offsets)])


def test_frequency_over_whole_reference_periods():
    # the ring 0.3 % fast for the first half of each 5 ns reference period, 3.2 GHz mean otherwise
    import hold
    period, fast = 5e-9, 1.003
    t, edges = 0.0, []
    while t < 40e-9:
        edges.append(t)
        t += T_OUT / (fast if (t % period) < period / 2 else 1.0)
    edges = np.array(edges)
    expected = (np.interp(31e-9, edges, np.arange(len(edges))) - np.interp(11e-9, edges, np.arange(len(edges)))) / 20e-9
    found = hold.referenced_frequency(edges, 11e-9, period, 4)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(3.2e9 * (1 + 0.0015), rel=2e-4)


def test_frequency_refuses_a_window_past_the_ring():
    import hold
    edges = np.arange(100) * T_OUT
    with pytest.raises(measure.MeasureError):
        hold.referenced_frequency(edges, 1e-9, 5e-9, 10)
    with pytest.raises(measure.MeasureError):
        hold.referenced_frequency(edges, 1e-9, 5e-9, 0)


def test_corner_read_from_the_header(tmp_path):
    import hold
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib /pdk/models/cornerMOSlv.lib mos_ss\n.param vdd=2.375\n")
    assert hold.corner(header) == "ss"
    header.write_text("* nothing\n")
    assert hold.corner(header) is None


def test_state_released_where_the_deck_drives():
    import hold
    state = {"vctrl": 1.2, "vset": 1.2, "xlf.zero": 1.2, "inj_en": 0.0, "c_inj_en": 0.0, "band3": 1.2,
             "refsrc": 1.2, "ref": 1.1, "o1p": 1.9, "xring.xq1.t": 0.4}
    assert hold.released(state) == {"o1p": 1.9, "xring.xq1.t": 0.4}


def test_session_deck_runs_each_offset_from_the_state(monkeypatch):
    import hold
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    runs = [{"name": "hold_0", "stop": 1e-8, "vctrl": 1.25, "inj_en": 1, "delay": 1e-9, "period": 5e-9},
            {"name": "tune_0", "stop": 2e-8, "vctrl": 1.24, "inj_en": 0, "delay": 1e-9, "period": 5e-9, "keep": True}]
    text = hold.deck("h.spice", "n.spice", ["vsup vdd 0 {vdd}"], {"o1p": 1.9, "inj_en": 0.0}, runs, "t")
    assert ".ic v(o1p)=1.9" in text and "v(inj_en)" not in text
    assert text.count("tran ") == 2 and text.count("wrnodev") == 1
    assert "alter vc_inj_en dc = 1.2" in text and "alter vc_inj_en dc = 0.0" in text
    assert f"tran {hold.STEP:.4e} 2.000000e-08 0 {hold.STEP:.4e}" in text


def test_runs_held_by_ic_take_klu_with_rshunt(monkeypatch):
    # KLU cannot hold a node that only OSDI resistors touch: every deck with KLU carries rshunt
    import hold
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    runs = [{"name": "hold_0", "stop": 1e-8, "vctrl": 1.25, "inj_en": 1, "delay": 1e-9, "period": 5e-9}]
    for gmin, reltol in ((1e-9, None), *hold.RETRIES):
        text = hold.deck("h.spice", "n.spice", ["vsup vdd 0 {vdd}"], {"o1p": 1.9}, runs, "t", gmin, reltol)
        options = [line for line in text.splitlines() if line.startswith(".option")]
        assert any("klu" in line and "noopiter" in line for line in options)
        assert any("rshunt=1e12" in line for line in options)
    settle = hold.SETTLE_OPTIONS.splitlines()
    assert "klu" in hold.SETTLE_OPTIONS and any("rshunt=1e12" in line for line in settle)
    assert "klu" not in hold.START_OPTIONS
