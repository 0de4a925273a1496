import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agree  # noqa: E402
import measure  # noqa: E402

T = 1 / 3.2e9


def ring(lead_by_cycle, edges):
    """Rising crossings every T, each reference cycle's crossings shifted so that the last one before
    the edge sits lead seconds ahead of the locked place (phase 0.3 T before the edge)."""
    out = []
    for e, lead in zip(edges, lead_by_cycle):
        base = e - 0.3 * T - lead
        out += [base - k * T for k in range(3, -1, -1)]
    return np.array(out)


def test_errors_read_the_lead_after_a_step():
    edges = np.arange(6) * 16 * T + 1e-9
    leads = [0, 0, 30e-12, 15e-12, 7e-12, 3e-12]
    crossings = ring(leads, edges)
    errors = agree.transistor_errors(crossings, edges[:2], edges[2:], T)
    assert errors == pytest.approx([30e-12, 15e-12, 7e-12, 3e-12], abs=1e-15)


def test_a_ring_behind_reads_negative():
    edges = np.arange(3) * 16 * T + 1e-9
    crossings = ring([0, 0, -20e-12], edges)
    assert agree.transistor_errors(crossings, edges[:2], edges[2:], T)[0] == pytest.approx(-20e-12, abs=1e-15)


def test_lead_wraps_at_the_output_period():
    edges = np.arange(3) * 16 * T + 1e-9
    crossings = ring([0, 0, 0.45 * T], edges)
    # 0.45 T ahead moves the last crossing before the edge past the locked place: still read as +0.45 T
    assert agree.transistor_errors(crossings, edges[:2], edges[2:], T)[0] == pytest.approx(0.45 * T, rel=1e-6)


def test_step_error_is_the_largest_difference_as_a_share_of_the_step():
    assert agree.step_error_pct([30e-12, 10e-12, 1e-12], [30e-12, 13e-12, 0], 30e-12) == pytest.approx(10)
    assert agree.step_error_pct([30e-12, 13e-12, 0], [30e-12, 10e-12, 1e-12], 30e-12) == pytest.approx(10)
    assert agree.step_error_pct([30e-12], [-30e-12], 30e-12) == pytest.approx(200)


def test_step_error_refuses_unequal_or_garbled_sequences():
    with pytest.raises(measure.MeasureError):
        agree.step_error_pct([1e-12, 2e-12], [1e-12], 30e-12)
    with pytest.raises(measure.MeasureError):
        agree.step_error_pct([], [], 30e-12)
    with pytest.raises(measure.MeasureError):
        agree.step_error_pct([np.nan], [0.0], 30e-12)


def test_no_crossing_before_an_edge_fails():
    with pytest.raises(measure.MeasureError):
        agree.ring_leads([5e-9], [1e-9], T)


def test_model_point_takes_the_nearest_point_and_its_pump_code():
    params = {"r_ohm": 18e3, "c1_f": 20e-12, "c2_f": 1e-12, "n": 16,
              "points": [{"f_out_hz": 2.4e9, "h": 0.007, "kvco_hz_per_v": 2e8, "icp_a": 30e-6, "icp_code": 9},
                         {"f_out_hz": 3.2e9, "h": 0.005, "kvco_hz_per_v": 3e8, "icp_a": 25e-6, "icp_code": 5}]}
    p, code = agree.model_point(params, 3.2e9)
    assert (p.h, p.icp, code) == (0.005, 25e-6, 5)
    p, code = agree.model_point(params, 2.45e9)
    assert code == 9
    with pytest.raises(measure.MeasureError):
        agree.model_point(params, 2.8e9)
    with pytest.raises(measure.MeasureError):
        agree.model_point({**params, "points": []}, 3.2e9)
    with pytest.raises(measure.MeasureError):
        agree.model_point({**params, "points": [{"f_out_hz": 3.2e9, "h": 0.005}]}, 3.2e9)
