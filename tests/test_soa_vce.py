import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

T = np.linspace(0, 1e-9, 201)


def test_least_vce_while_conducting():
    # base high in the first half: collector at 0.9 V over an emitter at 0.5 V, so 0.4 V
    vb = np.where(T < 0.5e-9, 1.3, 0.9)
    ve = np.full_like(T, 0.5)
    vc = np.where(T < 0.5e-9, 0.9, 0.2)          # 0.2 V while off must not count
    value, when = measure.least_vce(T, vc, vb, ve)
    assert value == pytest.approx(0.4, abs=1e-9)
    assert when < 0.5e-9


def test_least_vce_either_order():
    vb = np.full_like(T, 1.3)
    ve = np.full_like(T, 0.5)
    dip = np.where((T > 0.2e-9) & (T < 0.3e-9), 0.8, 1.5)
    late = np.where((T > 0.7e-9) & (T < 0.8e-9), 0.7, 1.5)
    assert measure.least_vce(T, np.minimum(dip, late), vb, ve)[0] == pytest.approx(0.2)
    assert measure.least_vce(T, np.minimum(dip[::-1], late[::-1]), vb, ve)[0] == pytest.approx(0.2)
    assert measure.least_vce(T, dip, vb, ve)[0] == pytest.approx(0.3)


def test_least_vce_is_collector_minus_emitter():
    vb = np.full_like(T, 2.0)
    ve = np.full_like(T, 1.2)
    vc = np.full_like(T, 2.0)
    assert measure.least_vce(T, vc, vb, ve)[0] == pytest.approx(0.8)


def test_least_vce_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.least_vce(T, T[:-1], T, T)
    bad = np.full_like(T, 1.0)
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.least_vce(T, bad, T, T)
