"""The model bench's pure functions: the pump trim rule and the loop one reference cycle at a time
(model/loop.py), the injection, filter and drift fits (benches/modelfit.py)."""

import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import loop  # noqa: E402
import modelfit  # noqa: E402

N = 16
F_OUT = 3.2e9


# ---------------------------------------------------------------------------------------- trim rule

def test_nominal_icp_is_the_pumps_design_law():
    assert loop.nominal_icp(0) == pytest.approx(18.846e-6, rel=1e-3)
    assert loop.nominal_icp(16) == pytest.approx(45.769e-6, rel=1e-3)
    assert loop.nominal_icp(31) == pytest.approx(109.04e-6, rel=1e-3)
    steps = [loop.nominal_icp(c + 1) / loop.nominal_icp(c) for c in range(31)]
    assert min(steps) > 1.02 and max(steps) < 1.08
    for bad in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            loop.nominal_icp(bad)


def test_count_difference_is_128_df_over_f_ref():
    # 3.125 and 3.26875 GHz at 200 MHz: counts 2000 and 2092
    assert loop.count_difference(3.125e9, 3.26875e9, 200e6) == 92
    assert loop.count_difference(3.26875e9, 3.125e9, 200e6) == -92
    assert loop.count_difference(3.125e9, 3.125e9 + 1e6, 200e6) == 0
    with pytest.raises(ValueError):
        loop.count_difference(3.2e9, 3.3e9, 0)


def test_trim_code_puts_the_crossover_near_2_mhz():
    kvco = 288e6                       # Hz/V, the plan's 0.09 f at 3.2 GHz
    dn = loop.count_difference(3.2e9 - kvco / 4, 3.2e9 + kvco / 4, 200e6)
    code = loop.trim_code(dn, 200e6)
    assert code == 13
    bw = loop.unity_gain_frequency(loop.nominal_icp(code), 2 * math.pi * kvco, N, loop.R, loop.C1, loop.C2)
    assert bw / (2 * math.pi) == pytest.approx(2e6, rel=0.04)


def test_trim_code_follows_one_over_dn_f_ref():
    # twice the count difference asks for half the current: not the same code, and about a factor 2 apart
    one = loop.trim_code(92, 200e6)
    two = loop.trim_code(184, 200e6)
    assert loop.nominal_icp(one) / loop.nominal_icp(two) == pytest.approx(2, rel=0.08)
    # the same ring at 150 MHz counts 4/3 as many: the rule picks the same current (DR4)
    assert loop.trim_code(123, 150e6) == one


def test_trim_code_refuses_a_missing_or_garbled_count():
    for dn, f_ref in ((0, 200e6), (-5, 200e6), (None, 200e6), (92, 0), (92, None), (float("nan"), 200e6)):
        with pytest.raises(ValueError):
            loop.trim_code(dn, f_ref)


# ------------------------------------------------------------------------------- the cycle-by-cycle loop

def plan_point(h=0.0053):
    return loop.LoopPoint(F_OUT, h, 288e6, 46e-6, 18e3, 20e-12, 1e-12)


def test_filter_cycle_keeps_charge_and_relaxes_to_the_mean():
    v1, v2, area = loop.filter_cycle(0.0, 0.0, 1e-15, 1e-3, 18e3, 20e-12, 1e-12)
    assert 20e-12 * v1 + 1e-12 * v2 == pytest.approx(1e-15, rel=1e-9)
    assert v1 == pytest.approx(v2, rel=1e-9)
    assert area == pytest.approx(1e-15 / 21e-12 * 1e-3, rel=1e-3)


def test_a_small_step_decays_by_one_less_2_pi_n_h_a_cycle():
    for h in (0.004, 0.008):
        p = plan_point(h)
        errors, _ = loop.step_response(p, 1e-12, 5)
        assert errors[0] == pytest.approx(1e-12, rel=1e-9)
        # the tracking loop's proportional path adds about 1 % in the first cycle
        assert errors[1] / errors[0] == pytest.approx(1 - 2 * math.pi * N * h, abs=0.02)


def test_equilibrium_with_a_pulse_that_overcorrects():
    # 2 pi N h = 1.2: the error changes sign each cycle and still decays; the lock state joins theta = 0
    p = plan_point(1.2 / (2 * math.pi * N))
    theta, v1, v2 = loop.equilibrium(p, 2e-12)
    assert theta - p.a * math.sin(theta) == pytest.approx(p.w0 * 2e-12, abs=1e-12)
    assert theta * 2e-12 < 0 and abs(theta) < 0.3
    errors, _ = loop.step_response(p, 1e-12, 6)
    assert errors[1] < 0 < errors[2] and abs(errors[2]) < abs(errors[1]) < errors[0]
    with pytest.raises(ValueError):
        loop.equilibrium(plan_point(2.1 / (2 * math.pi * N)), 0.0)


def test_settle_time_on_a_known_decay():
    period = 5e-9
    errors = 30e-12 * 0.5 ** np.arange(40)
    # 30 ps halving each cycle: 0.469 ps at cycle 6 is the last outside 0.3 ps
    assert loop.settle_time(errors, period, 0.3e-12) == pytest.approx(7 * period)
    assert loop.settle_time(-errors, period, 0.3e-12) == pytest.approx(7 * period)
    assert loop.settle_time(errors + 5e-12, period, 0.3e-12) == pytest.approx(7 * period)
    assert loop.settle_time(np.full(10, 1e-12), period, 0.3e-12) == 0.0
    for bad in ([1e-12], [1e-12, float("nan")]):
        with pytest.raises(ValueError):
            loop.settle_time(bad, period, 0.3e-12)


def test_step_response_settles_fast_without_slips_and_a_large_step_slips():
    p = plan_point()
    start = loop.equilibrium(p, 0.0)[0]
    errors, state = loop.step_response(p, 30e-12, 2000)
    settle = loop.settle_time(errors, p.period, 0.3e-12)
    assert 3 * p.period < settle < 20 * p.period
    assert loop.slips(np.concatenate([[start], errors * p.w0, [state[0]]])) == 0
    # 0.7 cycle: the injection takes the ring to the next lock point, and the tracking loop, whose detector
    # sees a whole output cycle, drags it back: a slip each way
    for step in (0.7 / F_OUT, -0.7 / F_OUT):
        errors, state = loop.step_response(p, step, 4000)
        assert loop.slips(np.concatenate([[start], errors * p.w0, [state[0]]])) >= 1
    assert loop.slips([0.0, 2 * math.pi, 2 * math.pi, 0.1]) == 2
    assert loop.slips([0.0, 3.0, -3.0]) == 0
    assert loop.slips([0.0, 3.5, 6.0]) == 1
    with pytest.raises(ValueError):
        loop.slips([0.0, float("nan")])
    with pytest.raises(ValueError):
        loop.slips([0.0])


def test_centring_settles_the_sampler_offset_into_its_spur():
    p = plan_point()
    offset, step = 20e-12, 0.5e-12
    df, code, clipped = loop.centring(p, offset, step)
    expected = loop.spur(p.h * F_OUT * math.sin(p.w0 * offset), F_OUT, N)
    assert loop.spur(df, F_OUT, N) == pytest.approx(expected, abs=1.0)
    assert code > loop.TRIM_CODES // 2 and not clipped
    df_neg, code_neg, _ = loop.centring(p, -offset, step)
    assert code_neg < loop.TRIM_CODES // 2 and df_neg * df < 0
    quiet, _, _ = loop.centring(p, 0.0, step)
    assert loop.spur(quiet, F_OUT, N) < expected - 15
    with pytest.raises(ValueError):
        loop.centring(p, offset, 0.0)


def test_loop_point_and_figures_refuse_missing_or_garbled_parameters():
    with pytest.raises(ValueError):
        loop.LoopPoint(F_OUT, 0.0053, 288e6, -46e-6, 18e3, 20e-12, 1e-12)
    with pytest.raises(ValueError):
        loop.LoopPoint(F_OUT, float("nan"), 288e6, 46e-6, 18e3, 20e-12, 1e-12)
    params = {"r_ohm": 18e3, "c1_f": 20e-12, "c2_f": 1e-12, "trim_step_s": 1e-12,
              "points": [{"tag": "32", "f_out_hz": F_OUT, "h": 0.0053, "kvco_hz_per_v": 288e6, "icp_a": 46e-6,
                          "clks_offset_s": 5e-12}]}
    found = loop.figures(json.loads(json.dumps(params)))
    assert found["32"]["bw_mhz"] == pytest.approx(2.24, abs=0.02)
    del params["c1_f"]
    with pytest.raises(ValueError):
        loop.figures(params)
    with pytest.raises(ValueError):
        loop.figures({"r_ohm": 18e3})


# ------------------------------------------------------------------------------------ injection fit

def injected(h, x0=0.12, b=0.002, start=0.4, cycles=12, step_at=6, step=0.3, f_out=F_OUT, sign=1):
    """Pulses and the ring's excess cycles of a sampled first-order loop with a reference step."""
    period = N / f_out
    pulses = 1e-9 + period * np.arange(cycles) + np.where(np.arange(cycles) >= step_at, step / f_out, 0.0)
    x = [start]
    for k in range(cycles - 1):
        extra = f_out * (pulses[k + 1] - pulses[k] - period)
        x.append(x[-1] - sign * N * h * math.sin(2 * math.pi * (x[-1] - x0)) + b + extra)
    return np.array(x), pulses


def test_injection_fit_recovers_h_and_is_not_off_by_two():
    for h in (0.005, 0.01):
        x, pulses = injected(h)
        fit = modelfit.injection_fit(x, pulses, F_OUT, N)
        assert fit["h"] == pytest.approx(h, rel=1e-6)
        assert fit["rms"] < 1e-9
        # the lock point: sin(2 pi (x* - x0)) = b/c, and the local gain is h cos of it
        assert fit["h_local"] == pytest.approx(h * math.cos(math.asin(0.002 / (N * h))), rel=1e-6)


def test_injection_fit_refuses_an_unstable_map_short_flat_or_garbled_phases():
    # an offset past the hold range: the ring never locks
    x, pulses = injected(0.005, b=0.1)
    with pytest.raises(ValueError):
        modelfit.injection_fit(x, pulses, F_OUT, N)
    x, pulses = injected(0.005)
    with pytest.raises(ValueError):
        modelfit.injection_fit(x[:5], pulses[:5], F_OUT, N)
    with pytest.raises(ValueError):
        modelfit.injection_fit(np.full(12, 0.1), pulses, F_OUT, N)
    bad = x.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        modelfit.injection_fit(bad, pulses, F_OUT, N)
    with pytest.raises(ValueError):
        modelfit.injection_fit(x, pulses[::-1], F_OUT, N)


# --------------------------------------------------------------------------------------- filter fit

def test_filter_fit_recovers_r_c1_c2():
    f = np.logspace(4, 8, 41)
    for r in (18e3, 36e3):
        z = modelfit.filter_impedance(f, r, 20e-12, 1e-12)
        fit_r, c1, c2, rms = modelfit.filter_fit(f, z)
        assert fit_r == pytest.approx(r, rel=1e-5)
        assert c1 == pytest.approx(20e-12, rel=1e-5)
        assert c2 == pytest.approx(1e-12, rel=1e-5)
        assert rms < 1e-6
    # C1 and C2 swapped is another network, and the fit says which
    _, c1, c2, _ = modelfit.filter_fit(f, modelfit.filter_impedance(f, 18e3, 1e-12, 20e-12), guess=(18e3, 1e-12, 20e-12))
    assert c1 == pytest.approx(1e-12, rel=1e-4) and c2 == pytest.approx(20e-12, rel=1e-4)


def test_filter_fit_refuses_garbled_or_foreign_impedances():
    f = np.logspace(4, 8, 41)
    z = modelfit.filter_impedance(f, 18e3, 20e-12, 1e-12)
    bad = z.copy()
    bad[4] = np.nan
    for freqs, values in ((f, bad), (f[:5], z[:5]), (f, z[:-1]), (f, np.zeros_like(z))):
        with pytest.raises(ValueError):
            modelfit.filter_fit(freqs, values)
    # a plain resistor in series with a capacitor and an inductor is not this network
    s = 2j * math.pi * f
    with pytest.raises(ValueError):
        modelfit.filter_fit(f, 18e3 + 1 / (s * 20e-12) + s * 1e-3)


# ------------------------------------------------------------------------------- slope, pump, drift

def test_slope_pump_current_and_drift():
    assert modelfit.slope(3.1e9, 1.0, 3.2e9, 1.5) == pytest.approx(200e6)
    with pytest.raises(ValueError):
        modelfit.slope(3.1e9, 1.0, 3.2e9, 1.0)
    v = np.array([0.6, 1.1, 1.6])
    assert modelfit.pump_current(v, [40e-6, 42e-6, 43e-6], 0.85) == pytest.approx(41e-6)
    with pytest.raises(ValueError):
        modelfit.pump_current(v, [40e-6, 42e-6, 43e-6], 1.7)
    old = {"r_ohm": 18e3, "points": [{"tag": "24", "h": 0.005}, {"tag": "32", "h": 0.006}]}
    new = {"r_ohm": 18.9e3, "points": [{"tag": "24", "h": 0.005}, {"tag": "32", "h": 0.0066}]}
    drift, key = modelfit.drift_pct(new, old, ["r_ohm", "points.24.h", "points.32.h"])
    assert drift == pytest.approx(10.0) and key == "points.32.h"
    with pytest.raises(ValueError):
        modelfit.drift_pct(new, old, ["points.28.h"])
    with pytest.raises(ValueError):
        modelfit.drift_pct(new, {"r_ohm": 0}, ["r_ohm"])
