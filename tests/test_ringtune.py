import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import osc  # noqa: E402
import ringtune  # noqa: E402


def ring_wave(f, cycles=24, steps=50, amplitude=0.3, phase=0.3):
    t = np.arange(cycles * steps + 1) / (f * steps)
    return t, amplitude * np.sin(2 * math.pi * f * t + phase)


def test_frequency_known_and_not_off_by_two():
    t, v = ring_wave(3.2e9)
    assert ringtune.frequency(t, v) == pytest.approx(3.2e9, rel=2e-4)
    t, v = ring_wave(1.6e9)
    assert ringtune.frequency(t, v) == pytest.approx(1.6e9, rel=2e-4)


def test_frequency_same_for_inverted_output():
    t, v = ring_wave(2.7e9)
    assert ringtune.frequency(t, -v) == pytest.approx(ringtune.frequency(t, v), rel=2e-4)


def test_crossings_rise_only():
    t = np.linspace(0, 1e-9, 10001)
    edges = ringtune.rising_crossings(t, np.sin(2 * math.pi * 2e9 * t - 0.5 * math.pi))
    assert np.allclose(edges, [0.125e-9, 0.625e-9], atol=1e-14)


def test_frequency_needs_settled_and_measured_cycles():
    t, v = ring_wave(3.2e9, cycles=15)
    with pytest.raises(ValueError):
        ringtune.frequency(t, v)


def test_frequency_rejects_a_stopped_ring():
    t, v = ring_wave(3.2e9, amplitude=0.01)
    with pytest.raises(ValueError):
        ringtune.frequency(t, v)


def test_frequency_rejects_a_drifting_ring():
    t = np.arange(24 * 50 + 1) / (3.2e9 * 50)
    f = 3.2e9 * (1 + 0.2 * t / t[-1])
    v = 0.3 * np.sin(2 * math.pi * np.cumsum(f) * (t[1] - t[0]))
    with pytest.raises(ValueError):
        ringtune.frequency(t, v)


def test_overlap_both_orders_and_gap():
    bottom, top = [1.0, 1.05, 1.2], [1.1, 1.15, 1.3]
    # band 0: (1.1 - 1.05) / 0.1 = 50 %, band 1: (1.15 - 1.2) / 0.1 = -50 %
    assert osc.overlap_pct(bottom, top) == pytest.approx(-50.0)
    bottom, top = [1.0, 1.15, 1.2], [1.1, 1.25, 1.3]
    # band 0: -50 %, band 1: (1.25 - 1.2) / 0.1 = 50 %
    assert osc.overlap_pct(bottom, top) == pytest.approx(-50.0)
    assert osc.overlap_pct([1.0, 1.02], [1.1, 1.12]) == pytest.approx(80.0)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ringtune.SimulationError):
        ringtune.waveform(tmp_path, "absent")
    (tmp_path / "garbled.txt").write_text("1e-12 nan 1e-12 0\n" * 20)
    with pytest.raises(ringtune.SimulationError):
        ringtune.waveform(tmp_path, "garbled")


def test_failed_run_found_in_a_session_log():
    log = "@@start a\nok\n@@end a\n@@start b\ndoAnalyses: TRAN:  Timestep too small\n@@end b\n@@start c\n"
    assert not ringtune._run_failed(log, "a")
    assert ringtune._run_failed(log, "b")
    assert ringtune._run_failed(log, "c")


def test_overlap_undefined_for_a_flat_band():
    with pytest.raises(ValueError):
        osc.overlap_pct([1.0, 1.1], [1.0, 1.2])
