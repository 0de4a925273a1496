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


def test_stop_time_is_a_whole_number_of_printed_steps():
    # band 26 at slow: 1100 steps of 5.0628 ps; the stop rounded on its own (5.5691 ns) left 20 fs over
    step = 1 / 3.9504e9 / 50
    stop = float(ringtune.stop_time(step, 1100))
    printed = float(f"{step:.4e}")
    assert stop / printed == pytest.approx(1100, abs=1e-6)
    assert abs(stop - 5.5691e-9) > 1e-15
    assert float(ringtune.stop_time(6.25e-12, 1920)) == pytest.approx(12e-9, rel=1e-12)


def test_stop_time_not_off_by_a_factor():
    assert float(ringtune.stop_time(1e-11, 200)) == pytest.approx(2e-9, rel=1e-12)
    assert float(ringtune.stop_time(1e-11, 100)) != pytest.approx(2e-9, rel=1e-3)


def test_session_runs_end_on_their_steps(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.375\n.param vlogic=1.14\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a b\n.ends ring\n.subckt sg13g2_buf_1 a b c d\n.ends\n")
    text = ringtune.session(header, netlist, [], {}, [({"band": 26, "vctrl": 1.1}, 3.9504e9, 22, "r26")])
    tran = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    step, stop, _, largest = (float(x) for x in tran[0][1:5])
    assert step == largest
    assert stop / step == pytest.approx(22 * ringtune.STEPS_PER_CYCLE, abs=1e-6)
    assert ringtune.OP_OPTIONS in text


def test_next_band_by_the_law_through_the_measured_point():
    # f ~ 22 + band: band 15 at 3.5 GHz puts 3.2 GHz at 37 * 3.2 / 3.5 - 22 = 11.8, band 12
    assert ringtune.next_band(15, 3.5e9, 3.2e9) == 12
    # the other side: band 15 at 2.9 GHz puts 3.2 GHz at 18.8, band 19
    assert ringtune.next_band(15, 2.9e9, 3.2e9) == 19
    # a band on its target stays; the ends clamp
    assert ringtune.next_band(26, 3.19e9, 3.2e9) == 26
    assert ringtune.next_band(31, 2.0e9, 3.2e9) == 31
    assert ringtune.next_band(0, 3.0e9, 2.4e9) == 0


def test_next_band_rejects_no_frequency():
    with pytest.raises(ValueError):
        ringtune.next_band(10, 0.0, 3.2e9)


def test_run_minutes_count_the_childrens_cpu():
    import subprocess
    before = ringtune.cpu_minutes()
    # a child that spends about 0.3 s of CPU: counted once it has finished, as ngspice runs are
    subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"],
                   check=True)
    spent = 60 * (ringtune.cpu_minutes() - before)
    assert 0.25 < spent < 1.5



def test_session_tolerance_and_solver_options(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vlogic=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a b\n.ends ring\n.subckt sg13g2_buf_1 a b c d\n.ends\n")
    run = [({"band": 16, "vctrl": 1.1}, 3.2e9, 14, "r16")]
    # the old default: vntol 10 uV and the plain gmin options
    text = ringtune.session(header, netlist, [], {}, run)
    assert "vntol=1e-05" in text and "itl2" not in text
    # the sweep's: vntol 1 uV and 200 iterations a gmin step
    text = ringtune.session(header, netlist, [], {}, run, vntol=1e-6, op_options=ringtune.OP_OPTIONS + " itl2=200")
    option = next(line for line in text.splitlines() if line.startswith(".option method"))
    assert "vntol=1e-06" in option and "itl2=200" in option and ringtune.OP_OPTIONS in option
    # a session held at a state keeps Sparse unless the held nodes are built-in devices' (klu_held)
    held = {"xring.xq1tf.t": 1.4}
    assert ".option klu" not in ringtune.session(header, netlist, [], held, run, klu=True)
    assert ".option klu" in ringtune.session(header, netlist, [], held, run, klu=True, klu_held=True)
    assert ".option klu" in ringtune.session(header, netlist, [], {}, run, klu=True)
