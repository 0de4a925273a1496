"""The logic bench's own Python: the parameter sets flattened for the harness, and the parsing of its output."""

import json
import os
import sys
from pathlib import Path

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import logic  # noqa: E402
import loop  # noqa: E402

CASES = Path(HERE) / "cases"

OUTPUT = """case cold_start_tt_200
  PASS LOCKED after 266.0 us (53213 reference cycles)
  PASS band 15, the model's nearest 15 (counts 2065.4 and 2065.4 at Vmid)
state_search_us = 131.060
lock_us = 265.980
case cold_start_tt_200: PASS
case no_band
  PASS the ring at half its frequency: the nearest band 351 counts off
  FAIL FAIL with cause 5 (no band is 3)
case no_band: FAIL
cases = 2
checks = 4
failures = 1
logic bench: FAIL
"""


def test_flatten_joins_keys_and_keeps_every_digit():
    lines = logic.flatten({"n": 16, "r_ohm": 1 / 3, "icp_vmid_a": {"5": 2.5e-5},
                           "points": [{"tag": "24", "h": 0.0075}]})
    assert lines == ["n = 16", f"r_ohm = {1 / 3!r}", "icp_vmid_a.5 = 2.5e-05", "points.0.tag = 24",
                     "points.0.h = 0.0075"]
    assert float(lines[1].split(" = ")[1]) == 1 / 3


@pytest.mark.parametrize("bad", [{"h": float("nan")}, {"h": None}, {"on": True}, {"name": "two\nlines"},
                                 {"name": "a = b"}])
def test_flatten_refuses_what_the_harness_cannot_read(bad):
    with pytest.raises(logic.BenchError):
        logic.flatten(bad)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_parameter_file_of_each_committed_set(corner):
    text = logic.corner_file(CASES, corner)
    pairs = dict(line.split(" = ", 1) for line in text.splitlines())
    assert pairs["corner"] == corner
    for key in ("n", "r_ohm", "c1_f", "c2_f", "pfd_reset_s", "trim_step_s", "points.2.kvco_hz_per_v",
                "points.2.clks_offset_s", "points.0.pump_offset_s"):
        float(pairs[key])
    assert float(pairs["nominal.r_ohm"]) == loop.R
    assert float(pairs["nominal.target_hz"]) == loop.TRIM_TARGET_HZ
    assert any(key.startswith("icp_vmid_a.") for key in pairs)
    placement = json.loads((CASES / f"lock_{corner}.json").read_text())
    assert pairs["transistors.corner"] == corner
    for key in ("detector_zero_s", "sampler_offset_s", "sampler_free_offset_s", "trim_step_s"):
        assert float(pairs[f"transistors.{key}"]) == placement[key]


def sets(corner="tt"):
    return (json.loads((CASES / f"model_{corner}.json").read_text()),
            json.loads((CASES / f"lock_{corner}.json").read_text()))


def test_missing_lock_file_fails(tmp_path):
    (tmp_path / "model_tt.json").write_text((CASES / "model_tt.json").read_text())
    with pytest.raises(logic.BenchError):
        logic.corner_file(tmp_path, "tt")


def test_unreadable_lock_file_fails(tmp_path):
    (tmp_path / "model_tt.json").write_text((CASES / "model_tt.json").read_text())
    (tmp_path / "lock_tt.json").write_text('{"corner": "tt", "detector_zero_s": ')
    with pytest.raises(logic.BenchError):
        logic.corner_file(tmp_path, "tt")


@pytest.mark.parametrize("key", logic.PLACEMENT_KEYS)
def test_lock_file_without_a_key_fails(key):
    params, placement = sets()
    del placement[key]
    with pytest.raises(logic.BenchError):
        logic.parameter_file(params, placement)


@pytest.mark.parametrize("change", [
    {"detector_zero_s": float("nan")},
    {"sampler_offset_s": float("inf")},
    {"detector_zero_s": "40 ps"},
    {"sampler_offset_s": None},
    {"sampler_free_offset_s": float("nan")},
    {"trim_step_s": True},
    {"trim_step_s": 0.0},
    {"detector_zero_s": 1e-9},                                # not wrapped to half an output period
    {"corner": "slow"},                                       # another corner's placement
    {"generator": "two\nlines"},
])
def test_garbled_lock_values_fail(change):
    params, placement = sets()
    placement.update(change)
    with pytest.raises(logic.BenchError):
        logic.parameter_file(params, placement)


def test_lock_file_that_is_not_a_table_fails():
    params, placement = sets()
    with pytest.raises(logic.BenchError):
        logic.parameter_file(params, list(placement.values()))


def test_known_output_parses():
    figures = logic.parse_harness(OUTPUT)
    assert figures == {"state_search_us": 131.06, "lock_us": 265.98, "cases": 2, "checks": 4, "failures": 1}


@pytest.mark.parametrize("change", [
    ("failures = 1\n", ""),                                   # a total missing
    ("failures = 1", "failures = 0"),                         # totals against the checks
    ("checks = 4", "checks = 3"),
    ("logic bench: FAIL\n", ""),                              # no verdict
    ("logic bench: FAIL", "logic bench: PASS"),               # verdict against the checks
    ("case no_band: FAIL\n", ""),                             # a case without its result
    ("case no_band: FAIL", "case no_band: PASS"),             # a case result against its checks
    ("  PASS LOCKED", "  PAS LOCKED"),                        # garbled lines
    ("lock_us = 265.980", "lock_us = nan"),
    ("case cold_start_tt_200\n", ""),
])
def test_garbled_or_missing_lines_fail(change):
    old, new = change
    assert old in OUTPUT
    with pytest.raises(logic.BenchError):
        logic.parse_harness(OUTPUT.replace(old, new, 1))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_harness("")


def test_reset_unknowns_parse():
    assert logic.parse_reset("reset test\nreset_unknowns = 0\nRESET TEST PASS\n") == 0
    assert logic.parse_reset("reset_unknowns = 12\n") == 12
    for bad in ("", "reset_unknowns = \n", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 2\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_reset(bad)
