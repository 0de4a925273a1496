"""The lock bench's session aiming replayed on the sessions of a CI run, and the first-cut review's
FC6 case: a deck whose ring carries an offset bias that the ring runs did not see must make the
bench fail where the control window cannot centre it (tests/cases/lock_sessions.toml)."""

import os
import sys
import tomllib

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lock  # noqa: E402
import measure  # noqa: E402

with open(os.path.join(os.path.dirname(__file__), "cases", "lock_sessions.toml"), "rb") as f:
    CASES = tomllib.load(f)


def replay(sessions):
    """A session runner that gives the recorded readings in order, and the control voltages asked for."""
    asked = []

    def run(attempt, vctrl, shift):
        asked.append(vctrl)
        found = {"preset": sessions[attempt]["preset"]}
        if "lock" in sessions[attempt]:
            found["error"] = sessions[attempt]["lock"]
            if lock.in_reach(found["error"]):
                found["table"] = {}
        return found

    return run, asked


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_sessions_aim_as_the_ci_run_did(corner):
    case = CASES[corner]
    run, asked = replay(case["sessions"])
    found, tries = lock.aim_sessions(run, case["vctrl_ring"], case["shift"])
    assert "table" in found and len(tries) == len(case["sessions"])
    # the run printed its control voltages to 0.1 mV and its ring runs' control voltage too
    assert asked == pytest.approx([s["vctrl"] for s in case["sessions"]], abs=1.5e-4)


def offset_deck(offset):
    """The slow deck of the case file with the ring's free-running frequency moved by `offset`."""
    sessions = CASES["slow"]["sessions"]
    slope, intercept = np.polyfit([s["vctrl"] for s in sessions], [s["preset"] for s in sessions], 1)
    shift = sessions[-1]["lock"] - sessions[-1]["preset"]
    asked = []

    def run(attempt, vctrl, predicted_shift):
        asked.append(vctrl)
        found = {"preset": slope * vctrl + intercept + offset}
        if lock.in_reach(found["preset"] + predicted_shift):
            found["error"] = found["preset"] + shift
            if lock.in_reach(found["error"]):
                found["table"] = {}
        return found

    return run, asked


@pytest.mark.parametrize("offset", CASES["offset"]["must_fail"])
def test_an_offset_bias_past_the_window_makes_the_bench_fail(offset):
    run, asked = offset_deck(offset)
    with pytest.raises(measure.MeasureError, match="window's end"):
        lock.aim_sessions(run, CASES["slow"]["vctrl_ring"], CASES["slow"]["shift"])
    # it stops once the aim repeats the window's end, before the sessions are spent
    assert asked[-1] in (lock.ringtune.VCTRL_LOW, lock.ringtune.VCTRL_HIGH)
    assert len(asked) < lock.PRESET_SESSIONS


@pytest.mark.parametrize("offset", CASES["offset"]["must_lock"])
def test_an_offset_bias_the_window_reaches_is_centred(offset):
    run, asked = offset_deck(offset)
    found, tries = lock.aim_sessions(run, CASES["slow"]["vctrl_ring"], CASES["slow"]["shift"])
    assert "table" in found and lock.in_reach(tries[-1][1])
    assert lock.ringtune.VCTRL_LOW < asked[-1] < lock.ringtune.VCTRL_HIGH


def test_a_control_that_does_not_move_the_ring_fails_after_the_last_session():
    def run(attempt, vctrl, shift):
        return {"preset": -5e-3}                 # the ring's error whatever the control voltage
    with pytest.raises(measure.MeasureError, match=f"in {lock.PRESET_SESSIONS} sessions"):
        lock.aim_sessions(run, 1.1, 2.1e-3)
