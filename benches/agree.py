#!/usr/bin/env python3
"""agree: the loop model against the whole loop on transistors after a 30 ps reference phase step.

A command bench (signoff sets SIGNOFF_*), run by `make agree`; it is not in CI (its cost is in
signoff/pending under kaoli:spec:model_agreement). At the corner:
  1. the lock bench's start: ring runs for the band and control voltage, the trim's step, the
     power-up of the whole deck (benches/lock.py);
  2. sessions aimed as the lock bench aims them (lock.aim_sessions): preset, alignment and the pump
     on at the alignment's trim for lock.EQ_CYCLES; in the session whose centring in lock is within
     lock.CENTRING_TOLERANCE, the reference then moves STEP later, and the loop runs STEP_CYCLES
     reference cycles with both loops on;
  3. the model (model/loop.py) from its lock state at the committed parameter set of the corner
     (tests/cases/model_<corner>.json, written by `make model`) takes the same step.
Both run the pump at the code that the parameter set's trim rule chose for 3.2 GHz (the lock bench
keeps its own fixed code).
The phase error is the ring's lead on the reference, read at the ring's last rising crossing before
each reference edge (before that cycle's pulse, as the model reads theta), against its mean over the
two cycles before the step. step_error_pct is the largest difference of the two over the
STEP_CYCLES cycles, as a share of the step.
"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import lock  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import ringtune  # noqa: E402

STEP = 30e-12
STEP_CYCLES = 40
BEFORE = 2                      # cycles before the step that set the phase it is read against
PARAMS = "tests/cases/model_{corner}.json"


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"agree: {name} is not set; run this bench through signoff")
    return value


def model_point(params, f_out):
    """The parameter set's operating point nearest f_out: (its LoopPoint, the icp code of its pump
    trim, which the transistor run also takes)."""
    points = params.get("points")
    if not points:
        raise measure.MeasureError("the parameter set has no operating points")
    point = min(points, key=lambda p: abs(p["f_out_hz"] - f_out))
    if abs(point["f_out_hz"] / f_out - 1) > 0.05:
        raise measure.MeasureError(f"no operating point of the parameter set near {f_out / 1e9:.2f} GHz")
    if "icp_code" not in point:
        raise measure.MeasureError("the operating point has no pump trim code")
    return loop.point_from(params, point), int(point["icp_code"])


def model_errors(p, step, cycles):
    """The model's phase error (s) before each pulse after the step, against its lock state."""
    errors, _ = loop.step_response(p, step, cycles)
    return errors - loop.equilibrium(p, 0.0)[0] / p.w0


def ring_leads(crossings, edges, period):
    """The ring's phase at each reference edge: its last rising crossing before the edge, less the
    edge, modulo the output period (wrapped to +-period/2)."""
    crossings = np.asarray(crossings, dtype=float)
    out = []
    for e in edges:
        k = np.searchsorted(crossings, e) - 1
        if k < 0:
            raise measure.MeasureError(f"no ring crossing before the reference edge at {e * 1e9:.2f} ns")
        out.append(lock.wrap(crossings[k] - e, period))
    return np.array(out)


def transistor_errors(crossings, before, after, period):
    """The ring's lead on the reference at each edge after the step, against its circular mean over
    the edges before it: + where the ring is ahead (the reference moved later)."""
    if len(before) < 1 or len(after) < 1:
        raise measure.MeasureError("reference edges missing around the step")
    phases = ring_leads(crossings, before, period)
    mean = np.angle(np.mean(np.exp(2j * np.pi * phases / period))) * period / (2 * np.pi)
    return lock.wrap(mean - ring_leads(crossings, after, period), period)


def step_error_pct(transistor, model, step):
    """Largest difference of the two phase-error sequences, as a percentage of the step."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if len(transistor) != len(model) or len(model) == 0:
        raise measure.MeasureError(f"{len(transistor)} transistor and {len(model)} model cycles to compare")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("a phase error is not finite")
    return float(np.max(np.abs(transistor - model)) / abs(step) * 100)


def step_session(header, netlist, folder, top, meters, bits, state, vctrl, vlogic, step_per_code, name, shift):
    """The lock bench's session up to its balance, then the step and STEP_CYCLES cycles."""
    text = lock.loop_deck(header, netlist, top, meters, bits, vlogic, state=state, vctrl0=vctrl)
    cycles = 2 + lock.SHIFT_AFTER + 4 + lock.EQ_CYCLES + STEP_CYCLES + 2
    s = lock.Session(text, folder, name, vlogic, lock.REF_START + cycles * lock.T_REF, meters, bits)
    found = {}
    try:
        found["preset"], found["preset_balance"], found["preset_detector"] = lock.preset_stage(s, vlogic)
        found["rows"] = s.rows
        if not lock.in_reach(found["preset"] + shift):
            return found
        trim, _ = lock.align_stage(s, vlogic, step_per_code)
        s.run_to(s.edge_after(s.now) + lock.LOW_STOP)
        s.set_pins({**lock.trim_bits(trim), "trk_en": 1}, s.now + 20e-12)
        lock.balance_stage(s, vlogic, found)
        if not lock.in_reach(found["error"]):
            return found
        table = s.table(("ref", "ring"))
        ref = lock.rising(table, "ref", vlogic / 2)
        found["before"] = ref[ref < s.now][-BEFORE:]
        s.move_reference(STEP)
        first = s.edge_after(s.now)
        s.run_to(first + (STEP_CYCLES - 1) * lock.T_REF + lock.HIGH_STOP)
        found["table"] = s.table(lock.NAMES + ("pump",), data="agree.txt")
        found["first"], found["trim"] = first, trim
        found["rows"] = s.rows
        return found
    finally:
        s.close()


def plot(transistor, model, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3))
    k = np.arange(len(model))
    ax.plot(k, np.asarray(transistor) * 1e12, "o-", ms=3, lw=0.8, label="transistors (schematic)")
    ax.plot(k, np.asarray(model) * 1e12, "s-", ms=3, lw=0.8, label="model")
    ax.set_xlabel("reference cycle after the step")
    ax.set_ylabel("ring's lead (ps)")
    ax.legend(fontsize=8)
    fig.suptitle(f"agree bench, {corner}: 30 ps reference step", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vlogic = float(env("SIGNOFF_VLOGIC"))
    started = time.time()
    source = Path(PARAMS.format(corner=corner))
    if not source.exists():
        raise measure.MeasureError(f"no committed parameter set {source}: run make model")
    params = json.loads(source.read_text())
    p, icp_code = model_point(params, lock.F_OUT)

    ports = lock.subckt_ports(Path(netlist).read_text())
    top, meters = lock.metered_top(Path("circuits/kaoli.spice").read_text(), ports)
    lock.stage(1, "band and control voltage from ring runs, and the trim's step")
    band, vctrl_ring, _ = ringtune.tune(header, netlist, folder, lock.F_OUT)
    step_per_code = lock.trim_step(header, netlist, folder)
    bits = lock.code_bits(band, lock.TRIM_NOMINAL, 0, 0)
    bits.update({f"icp{k}": (icp_code >> k) & 1 for k in range(5)})
    lock.stage(2, "power-up of the whole deck", lock.T_POWER_UP / lock.STEP)
    state = lock.starting_state(header, netlist, folder, top, meters, bits, vctrl_ring, vlogic)

    def run(attempt, vctrl, shift):
        lock.stage(3, f"session {attempt + 1} at vctrl {vctrl:.4f} V: preset, align, balance, step")
        return step_session(header, netlist, folder, top, meters, bits, state, vctrl, vlogic, step_per_code,
                            f"session_{attempt}", shift)

    found, tries = lock.aim_sessions(run, vctrl_ring, lock.LOCK_SHIFT.get(corner, lock.LOCK_SHIFT_OTHER))
    table = found["table"]
    ref = lock.rising(table, "ref", vlogic / 2)
    after = ref[ref > found["first"] - lock.EDGE][:STEP_CYCLES]
    if len(after) < STEP_CYCLES:
        raise measure.MeasureError(f"{len(after)} reference edges after the step, {STEP_CYCLES} needed")
    ring = lock.rising(table, "ring", 0.0)
    transistor = transistor_errors(ring, found["before"], after, lock.T_OUT)
    model = model_errors(p, STEP, STEP_CYCLES)
    error = step_error_pct(transistor, model, STEP)

    Path(folder, "agree.csv").write_text("cycle,transistor_ps,model_ps\n" + "".join(
        f"{k},{a * 1e12:.3f},{b * 1e12:.3f}\n" for k, (a, b) in enumerate(zip(transistor, model))))
    print(f"step_error_pct = {error:.2f}")
    print(f"transistor_first_ps = {transistor[0] * 1e12:.2f}")
    print(f"model_first_ps = {model[0] * 1e12:.2f}")
    print(f"transistor_fifth_ps = {transistor[4] * 1e12:.2f}")
    print(f"model_fifth_ps = {model[4] * 1e12:.2f}")
    print(f"transistor_last_ps = {transistor[-1] * 1e12:.2f}")
    print(f"model_last_ps = {model[-1] * 1e12:.2f}")
    print(f"centring_signed_ppm = {found['error'] * 1e6:.0f}")
    print(f"trim_code = {found['trim']}")
    print(f"icp_code = {icp_code}")
    print(f"sessions = {len(tries)}")
    print(f"model_h = {p.h:.5f}")
    print(f"run_minutes = {ringtune.cpu_minutes():.1f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.1f}")
    plot(transistor, model, Path(folder) / "agree.png", corner)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ringtune.SimulationError, ValueError) as failure:
        sys.exit(f"agree: {failure}")
