#!/usr/bin/env python3
"""logic: kaoli_logic in Verilator closed around the loop model (tb/logic_tb.cpp), then its Icarus reset test.

The harness reads each corner's parameter set (tests/cases/model_<corner>.json, written by `make model`)
flattened here into key = value lines, with the nominal filter of the pump trim from model/loop.py and,
under transistors.*, where the lock bench found the detector's zero, the sampler's clock and the trim step
(tests/cases/lock_<corner>.json, written with LOCK_WRITE=1). Prints failures (failed checks over all
cases), measured_zero_failures (those of the cold starts with the transistors' placement) and
reset_unknowns. A failed build or run, or an output that does not parse, exits non-zero.
"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

CORNERS = ("tt", "slow", "fast")
# flops start at random (the harness seeds them) so that the cases run from reset as on silicon
VERILATOR = ["verilator", "--cc", "--exe", "--build", "-j", "2", "--top-module", "kaoli_logic",
             "--x-assign", "unique", "--x-initial", "unique", "-o", "logic_tb"]

CHECK = re.compile(r"^  (PASS|FAIL) \S.*$")
CASE = re.compile(r"^case (\w+)$")
CASE_END = re.compile(r"^case (\w+): (PASS|FAIL)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")
VERDICT = re.compile(r"^logic bench: (PASS|FAIL)$")
PLACEMENT_KEYS = ("generator", "corner", "detector_zero_s", "sampler_offset_s", "sampler_free_offset_s", "trim_step_s")


class BenchError(Exception):
    pass


def flatten(params, prefix=""):
    """key = value lines of a parameter set, nested keys joined by dots and lists by index."""
    if isinstance(params, dict):
        items = params.items()
    elif isinstance(params, list):
        items = enumerate(params)
    else:
        if isinstance(params, bool) or not isinstance(params, (int, float, str)):
            raise BenchError(f"{prefix}: {params!r} is not a number or a name")
        if isinstance(params, float) and not math.isfinite(params):
            raise BenchError(f"{prefix}: {params} is not finite")
        if isinstance(params, str) and ("\n" in params or " = " in params):
            raise BenchError(f"{prefix}: a name of more than one line")
        return [f"{prefix} = {params!r}" if isinstance(params, float) else f"{prefix} = {params}"]
    lines = []
    for key, value in items:
        lines += flatten(value, f"{prefix}.{key}" if prefix else str(key))
    return lines


def placement_lines(placement, params):
    """transistors.* lines of the lock bench's placement at the parameter set's corner."""
    try:
        corner = params["corner"]
        half_period = 0.5 / min(float(point["f_out_hz"]) for point in params["points"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as err:
        raise BenchError(f"the parameter set gives no corner or output period ({err!r})") from err
    if not isinstance(placement, dict):
        raise BenchError("the lock bench's placement is not a table")
    missing = [key for key in PLACEMENT_KEYS if key not in placement]
    if missing:
        raise BenchError(f"the lock bench's placement has no {', '.join(missing)}")
    if placement["corner"] != corner:
        raise BenchError(f"the lock bench's placement is of corner {placement['corner']!r}, the parameter set's "
                         f"{corner!r}")
    for key in PLACEMENT_KEYS[2:]:
        value = placement[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"transistors.{key}: {value!r} is not a finite number")
    if placement["trim_step_s"] <= 0:
        raise BenchError("transistors.trim_step_s: the trim step must be positive")
    if abs(placement["detector_zero_s"]) > half_period:
        raise BenchError("transistors.detector_zero_s: not within half an output period")
    return flatten(placement, "transistors")


def parameter_file(params, placement):
    """The harness's file of one corner: the parameter set, the trim rule's nominal filter and the
    transistors' placement."""
    nominal = {"r_ohm": loop.R, "c1_f": loop.C1, "c2_f": loop.C2, "target_hz": loop.TRIM_TARGET_HZ,
               "count_gain": loop.COUNT_GAIN, "kvco_span_v": loop.KVCO_SPAN_V}
    return "\n".join(flatten(params) + flatten(nominal, "nominal") + placement_lines(placement, params)) + "\n"


def read_set(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise BenchError(f"{path.name}: {err}") from err


def corner_file(cases, corner):
    """The harness's file of a corner from model_<corner>.json and lock_<corner>.json in cases."""
    return parameter_file(read_set(cases / f"model_{corner}.json"), read_set(cases / f"lock_{corner}.json"))


def parse_harness(text):
    """Figures of the harness's output; every line must parse and the counts must agree."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not VERDICT.match(lines[-1]):
        raise BenchError("the harness printed no verdict as its last line")
    cases, figures, current, failed_checks, checks = [], {}, None, 0, 0
    for line in lines[:-1]:
        if CHECK.match(line):
            if current is None:
                raise BenchError(f"a check outside a case: {line}")
            checks += 1
            current[1] += line.startswith("  FAIL")
            failed_checks += line.startswith("  FAIL")
        elif CASE.match(line):
            if current is not None:
                raise BenchError(f"case {current[0]} has no result")
            current = [CASE.match(line)[1], 0]
        elif CASE_END.match(line):
            name, result = CASE_END.match(line).groups()
            if current is None or current[0] != name or (result == "FAIL") != (current[1] > 0):
                raise BenchError(f"case result out of place or against its checks: {line}")
            cases.append((name, result))
            current = None
        elif FIGURE.match(line):
            name, value = FIGURE.match(line).groups()
            figures[name] = float(value)
        else:
            raise BenchError(f"unparsed line: {line}")
    if current is not None:
        raise BenchError(f"case {current[0]} has no result")
    for name in ("cases", "checks", "failures"):
        if name not in figures:
            raise BenchError(f"the harness printed no {name}")
    if (figures["cases"], figures["checks"], figures["failures"]) != (len(cases), checks, failed_checks):
        raise BenchError("the harness's totals disagree with its cases")
    if (VERDICT.match(lines[-1])[1] == "PASS") != (failed_checks == 0) or not cases:
        raise BenchError("the verdict disagrees with the checks")
    return figures


def parse_reset(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def run(command, folder, name, accept=(0,)):
    done = subprocess.run(command, cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode not in accept:
        raise BenchError(f"{name} exited {done.returncode} (see {folder / (name + '.log')})")
    return done


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    try:
        if not rtl:
            raise BenchError("no rtl/*.sv")
        files = []
        for corner in CORNERS:
            files.append(folder / f"model_{corner}.txt")
            files[-1].write_text(corner_file(ROOT / "tests" / "cases", corner))

        run(VERILATOR + ["-Mdir", str(folder / "verilator")] + rtl
            + [str(ROOT / "tb" / "logic_tb.cpp"), str(ROOT / "tb" / "loop_model.cpp")], folder, "build")
        harness = run([str(folder / "verilator" / "logic_tb")] + [str(path) for path in files], folder, "harness",
                      accept=(0, 1))
        figures = parse_harness(harness.stdout)
        if (harness.returncode == 0) != (figures["failures"] == 0):
            raise BenchError("the harness's exit status disagrees with its verdict")
        if "measured_zero_failures" not in figures:
            raise BenchError("the harness printed no measured_zero_failures")
        if not 0 <= figures["measured_zero_failures"] <= figures["failures"]:
            raise BenchError("measured_zero_failures is not part of failures")

        run(["iverilog", "-g2012", "-o", str(folder / "reset_test.vvp")] + rtl + [str(ROOT / "tb" / "reset_test.sv")],
            folder, "reset_build")
        unknowns = parse_reset(run(["vvp", "-n", str(folder / "reset_test.vvp")], folder, "reset_test").stdout)
    except (BenchError, OSError, ValueError) as err:
        sys.exit(f"logic: {err}")

    print(f"failures = {int(figures.pop('failures'))}")
    print(f"measured_zero_failures = {int(figures.pop('measured_zero_failures'))}")
    print(f"reset_unknowns = {unknowns}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = os.times()
    print(f"run_minutes = {(children.children_user + children.children_system + time.process_time() - started) / 60:.3g}")


if __name__ == "__main__":
    main()
