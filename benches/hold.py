#!/usr/bin/env python3
"""hold: the injection hold range of the ring at 3.2 GHz, up and down, on transistors.

The deck is the injected ring as it sits in the loop: bandgap, reference buffer, pulse generator,
ring, sampler, output buffer and first divider, wired as in circuits/kaoli.spice, with the real
filter on vctrl and the pump off. The reference comes from a 50 ohm source with 100 ps edges
through the reference buffer. Every run starts from one state, start.initial_state of the band
chosen (the bandgap at its own operating point, the rest settled), and every tuning and hold run
takes the same step, 40 steps a cycle of 3.2 GHz: the step moves the ring's frequency (-0.28 %
from 40 to 25 steps a cycle), so the ring is tuned at the step that the hold runs use. At 25 steps
a cycle the run at +0.4 % stopped at tt (an npn13G2 thermal node went to NaN 0.6 ns after a
reference edge, with every gmin), where 40 steps a cycle ran on.

  1. tune: the band from ringtune's law of the ring, scaled by this deck's frequency at the
     window's middle, and steps on vctrl (the first by the ring's fine slope, then secant),
     injection enabled and no reference edge, put the ring within 0.05 % of 3.2 GHz on this deck;
  2. hold: the reference at f_free/16 x (1 + x) for x = +0.4 % and -0.4 %, 30 reference cycles
     each in one ngspice session. theta is read at the last ring edge before each injection pulse
     over the last 20 cycles, and K/w0 is fitted to theta = asin(dw/K) at the two offsets;
     up_pct and down_pct are that figure where both runs lock with no slip, else 0.
With HOLD_SWEEP=1 (make hold) a sweep follows in one more session: x at 0.9 and 1.1 times the
fitted range on each side, 30 reference cycles each.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringtune  # noqa: E402
import start  # noqa: E402

F_OUT = 3.2e9
N_DIV = 16
STEPS_PER_CYCLE = 40            # 7.8 ps, tuning and hold runs alike (25 lost an npn13G2 at tt); theta from interpolated crossings
EDGE = 100e-12                  # reference source rise and fall time
SOURCE_OHMS = 50
TUNE_TOLERANCE = 5e-4           # the specification's 0.05 %
TUNE_AIM = 2e-4
TUNE_STEPS = 4
BAND_TRIES = 3
STEP = 1 / F_OUT / STEPS_PER_CYCLE
FREE_SETTLE = 8e-9              # four time constants of the ring's fine bias after a vctrl change
FREE_MEASURED = 4e-9
LEAD = 2e-9                     # ring settled from the start before the first reference edge
LATE = 1.0                      # reference delay for runs with no reference edge
END = 0.4                       # runs end this far into a reference period, clear of the source's breakpoints
OFFSET = 4e-3                   # the specification's +-0.4 %
CYCLES = 30                     # the specification's least, the last 20 read
READ = 20
SWEEP_SCALES = (0.9, 1.1)       # of the fitted range, each side

BLOCKS = ("xbg", "xrb", "xpg", "xring", "xsmp", "xob", "xdv1")
# outputs of blocks left out, each into its next stage's input or a stand-in for it
LOADS = [
    "* bias diodes of the blocks left out (second divider, cml2cmos, pump, window comparator)",
    *[line for net in ("ibias_dv2", "ibias_c2c", "ibias_cp", "ibias_vwin")
      for line in (f"xq_{net} {net} {net} e_{net} 0 npn13G2 Nx=1", f"xr_{net} e_{net} 0 0 rppd w=0.5u l=9.35u")],
    "* the second divider's follower bases",
    "cd1p d1p 0 10f",
    "cd1n d1n 0 10f",
    "* logic inputs",
    "xl_early nc_early early vbench 0 sg13g2_inv_1",
    "xl_vbg_ok nc_vbg_ok vbg_ok vbench 0 sg13g2_inv_1",
    "* pads",
    "cpad_p ckout_p 0 100f",
    "cpad_n ckout_n 0 100f",
    "* the loop filter on vctrl, the pump off; vctrl set through 1 kohm, the loop's slow states held",
    "xlf vctrl 0 filter",
    "rset vset vctrl 1k",
]
VECTORS = ("v(o1p)-v(o1n)", "v(inj_p)-v(inj_n)")


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"hold: {name} is not set; run this bench through signoff")
    return value


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(netlist_text):
    ports = {}
    for m in re.finditer(r"(?im)^\.subckt\s+(\S+)([^\n]*)", joined(netlist_text)):
        ports[m.group(1).lower()] = [p for p in m.group(2).split() if "=" not in p]
    return ports


def block_lines(kaoli_text, ports, names=BLOCKS):
    """Instance lines of the named blocks as circuits/kaoli.spice connects them, vss on ground.

    Raises MeasureError where a block is missing or its line does not match its cell's ports.
    """
    found = {}
    for line in joined(kaoli_text).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in names:
            cell = words[-1].lower()
            if cell not in ports:
                raise measure.MeasureError(f"{words[0]}: no subcircuit {cell} in the netlist")
            if len(ports[cell]) != len(words) - 2:
                raise measure.MeasureError(f"{words[0]}: kaoli.spice gives {len(words) - 2} nets for the "
                                           f"{len(ports[cell])} ports of {cell}")
            nets = ["0" if w.lower() == "vss" else w for w in words[1:-1]]
            found[words[0].lower()] = " ".join([words[0], *nets, cell])
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"kaoli.spice has no {', '.join(missing)}")
    return [found[name] for name in names]


def deck_lines(blocks, band, vctrl, vlogic, ref_delay, period):
    """Sources, blocks and loads of the hold deck: supplies {vdd} and {vlogic}, injection enabled."""
    lines = ["vsup vdd 0 {vdd}", "vlog vlogic 0 {vlogic}", "vbench vbench 0 {vlogic}",
             f"vvctrl vset 0 {vctrl:.5f}",
             "* codes through kit buffers"]
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits["inj_en"] = 1
    for pin, level in bits.items():
        lines += [f"vc_{pin} c_{pin} 0 {{vlogic*{level}}}", f"xd_{pin} {pin} c_{pin} vbench 0 sg13g2_buf_1"]
    lines += ["* reference through the source's 50 ohm, 100 ps edges",
              f"vrefsrc refsrc 0 {reference(vlogic, ref_delay, period)}",
              f"rsrc refsrc ref {SOURCE_OHMS}", *blocks, *LOADS]
    return lines


def reference(vlogic, delay, period):
    return f"pulse(0 {vlogic:.4g} {delay:.6e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.6e} {period:.6e})"


def filter_at(vctrl):
    """The filter's nodes at vctrl, for the start: the power-up is too short to charge C1."""
    return lambda state: {name: vctrl for name in state if name in ("vctrl", "vset") or name.startswith("xlf.")}


def released(state):
    """The state without vctrl and the filter's nodes, which the operating point sets from vset."""
    return {name: value for name, value in state.items()
            if name not in ("vctrl", "vset") and not name.startswith("xlf.")}


# a failed run is tried once more with the next measuring gmin (100 nS would move the bandgap and f by
# 0.4 %); the failures met so far came back at every gmin, so more tries only spend time
RETRY_GMIN = ringtune.MEASURING_GMIN[:2]


def deck(header, netlist, lines, state, runs, title, gmin=RETRY_GMIN[0]):
    """One ngspice session: a transient for each (name, stop, vctrl, band, reference pulse), wrdata name.txt each.

    A band of None leaves the band bits as the deck sets them.
    """
    vlogic = float(env("SIGNOFF_VLOGIC"))
    body = [title, f".include {header}", f".include {netlist}", f".option method=trap gmin={gmin:g}", *lines,
            *start.ic_lines(released(state)), ".control"]
    step = STEP
    for n, (name, stop, vctrl, band, (delay, period)) in enumerate(runs, 1):
        pulse = " ".join(reference(vlogic, delay, period)[6:-1].split())
        if band is not None:
            body += [f"alter vc_band{k} dc = {vlogic * ((band >> k) & 1)}" for k in range(5)]
        body += [f"alter vvctrl dc = {vctrl:.5f}", f"alter @vrefsrc[pulse] = [ {pulse} ]",
                 f"echo @@start {name} run {n} of {len(runs)} steps {steps(stop)} vctrl {vctrl:.4f}",
                 f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                 f"wrdata {name}.txt " + " ".join(VECTORS), f"echo @@end {name}", "destroy all"]
    body += [".endc", ".end", ""]
    return "\n".join(body)


def run(header, netlist, folder, lines, state, runs, session):
    """Run one session and return {name: {vector: (t, v)}}.

    The npn13G2 model's thermal node can stop a transient (timestep too small) on one Newton path;
    a run that failed is run again alone with the next gmin of RETRY_GMIN, and raises when every
    one fails.
    """
    log = streamed(deck(header, netlist, lines, state, runs, session), folder, session)
    tables = {}
    for entry in runs:
        name = entry[0]
        part = re.search(rf"(?ms)^@@start {re.escape(name)} .*?^@@end {re.escape(name)}$", log)
        for gmin in RETRY_GMIN[1:]:
            if part is not None and not ringtune.ERRORS.search(part[0]):
                break
            stage(f"{name}: the run failed (see {session}.log); again alone with gmin {gmin:g}")
            again = f"{session}_{name}_gmin{gmin:g}"
            log_again = streamed(deck(header, netlist, lines, state, [entry], again, gmin), folder, again)
            part = re.search(rf"(?ms)^@@start {re.escape(name)} .*?^@@end {re.escape(name)}$", log_again)
        if part is None or ringtune.ERRORS.search(part[0]):
            raise ringtune.SimulationError(f"{name}: the run failed with every gmin of {RETRY_GMIN}")
        tables[name] = measure.read_wrdata(str(Path(folder) / f"{name}.txt"), VECTORS)
    return tables


STARTED = time.time()


def minutes():
    """(wall, CPU) minutes since the bench started, CPU of the finished ngspice runs and this script."""
    return (time.time() - STARTED) / 60, ringtune.cpu_minutes()


def stage(text):
    wall, cpu = minutes()
    print(f"# [wall_minutes {wall:.1f}, run_minutes {cpu:.1f}] {text}", flush=True)


def streamed(text, folder, name):
    """Run one deck as ringtune.run_ngspice(check=False) does, printing each run's start as it comes."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = []
    with subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as child:
        for line in child.stdout:
            log.append(line)
            if line.startswith("@@start "):
                stage(f"{name}: {line[8:].strip()}")
    log = "".join(log)
    (folder / f"{name}.log").write_text(log)
    if child.returncode != 0 and "@@start" not in log:
        raise ringtune.SimulationError(f"{name}: ngspice failed (see {folder / (name + '.log')})")
    return log


def steps(stop):
    return int(round(stop / STEP))


def free_frequency(table, settle=FREE_SETTLE):
    """The ring's mean frequency after settle; a ring that stopped raises."""
    t, v = table["v(o1p)-v(o1n)"]
    edges = measure.crossings(t, v, 0.0)
    edges = edges[edges > settle]
    return measure.frequency(edges, len(edges) - 1)


def free_run(header, netlist, folder, lines, state, vctrl, name):
    stop = FREE_SETTLE + FREE_MEASURED
    table = run(header, netlist, folder, lines, state, [(name, stop, vctrl, None, (LATE, N_DIV / F_OUT))], name)
    return free_frequency(table[name])


def choose_band(header, netlist, folder, blocks, vlogic):
    """The band for F_OUT, its deck lines, starting state and frequency at the window's middle.

    The first guess follows ringtune's law of the ring. A band is kept when vctrl can reach F_OUT
    from its frequency at the window's middle (ringtune's fine slope, inside 0.7-1.5 V); else the
    next guess scales the law by the frequency found, or interpolates between two bands found.
    """
    fine = getattr(ringtune, "FINE_PER_VOLT", 0.12)

    def nearest(scale):
        return min(range(32), key=lambda b: abs(math.log(scale * ringtune.nominal_frequency(b) / F_OUT)))

    band, found = nearest(1.0), {}
    for _ in range(BAND_TRIES):
        stage(f"start: band {band} at vctrl {ringtune.VMID} V")
        lines = deck_lines(blocks, band, ringtune.VMID, vlogic, LATE, N_DIV / F_OUT)
        state = start.initial_state(header, netlist, folder, lines, held=filter_at(ringtune.VMID),
                                    name=f"start_b{band:02d}", say=stage)
        found[band] = free_run(header, netlist, folder, lines, state, ringtune.VMID, f"free_b{band:02d}")
        stage(f"band {band}: {found[band] / 1e9:.4f} GHz at {ringtune.VMID} V")
        if abs(math.log(F_OUT / found[band])) / fine < 0.4:
            break
        if len(found) == 1:
            guess = nearest(found[band] / ringtune.nominal_frequency(band))
        else:
            (b0, f0), (b1, f1) = sorted(found.items())[:2]
            guess = int(min(max(round(b0 + (F_OUT - f0) * (b1 - b0) / (f1 - f0)), 0), 31))
        if guess in found or len(found) == BAND_TRIES:
            break
        band = guess
    return band, lines, state, found[band]


def tune(header, netlist, folder, lines, state, band, f_mid):
    """vctrl on this deck that puts f_free within TUNE_TOLERANCE of F_OUT, by secant steps from VMID.

    Returns (vctrl, f_free, tries). Raises when the best try is further off than TUNE_TOLERANCE.
    """
    # the second try by the ring's fine slope (ringtune's law), kept 20 mV to 0.3 V from the first
    fine = getattr(ringtune, "FINE_PER_VOLT", 0.14)
    move = math.log(F_OUT / f_mid) / fine
    if abs(move) > 2 * (ringtune.VCTRL_HIGH - ringtune.VCTRL_LOW):
        # twice the window by the ring's law: no try on vctrl can reach F_OUT, so none is run
        raise measure.MeasureError(f"band {band}: {f_mid / 1e9:.4f} GHz at {ringtune.VMID} V, "
                                   f"{100 * math.log(F_OUT / f_mid):.1f} % from 3.2 GHz; no band reaches it")
    v_second = ringtune.VMID + math.copysign(min(max(abs(move), 0.02), 0.3), move)
    tries = [(ringtune.VMID, f_mid), (v_second, free_run(header, netlist, folder, lines, state, v_second, "tune_0"))]
    for k in range(1, TUNE_STEPS + 1):
        (v0, f0), (v1, f1) = tries[-2], tries[-1]
        best = min(tries, key=lambda x: abs(x[1] / F_OUT - 1))
        if abs(best[1] / F_OUT - 1) < TUNE_AIM or f1 == f0:
            break
        v2 = min(max(v1 + (F_OUT - f1) * (v1 - v0) / (f1 - f0), ringtune.VCTRL_LOW), ringtune.VCTRL_HIGH)
        tries.append((v2, free_run(header, netlist, folder, lines, state, v2, f"tune_{k}")))
    vctrl, f_free = min(tries, key=lambda x: abs(x[1] / F_OUT - 1))
    stage(f"tune: {len(tries)} tries, vctrl {vctrl:.4f} V, {f_free / 1e9:.6f} GHz")
    if abs(f_free / F_OUT - 1) > TUNE_TOLERANCE:
        raise measure.MeasureError(f"the ring runs {f_free / 1e9:.5f} GHz at its best vctrl {vctrl:.4f} V in band "
                                   f"{band}, {abs(f_free / F_OUT - 1) * 100:.3f} % off 3.2 GHz")
    return vctrl, f_free, tries


def hold_runs(header, netlist, folder, lines, state, vctrl, f_free, offsets, cycles, session):
    """Injected runs at f_free/16 x (1 + x) for each x, one session; {x: (locked, theta, spread, trend)}."""
    runs = []
    for k, x in enumerate(offsets):
        period = N_DIV / (f_free * (1 + x))
        runs.append((f"{session}_{k}", LEAD + (cycles + END) * period, vctrl, None, (LEAD, period)))
    total = sum(steps(run[1]) for run in runs)
    stage(f"{session}: {len(runs)} runs of {cycles} reference cycles, {total} steps in one session, offsets "
          + " ".join(f"{100 * x:+.2f} %" for x in offsets))
    tables = run(header, netlist, folder, lines, state, runs, session)
    found = {}
    for (name, _, _, _, (_, period)), x in zip(runs, offsets):
        t, v = tables[name]["v(o1p)-v(o1n)"]
        ring = measure.crossings(t, v, 0.0)
        t, v = tables[name]["v(inj_p)-v(inj_n)"]
        pulses = measure.crossings(t, v, 0.0)
        if len(pulses) < cycles:
            raise measure.MeasureError(f"{name}: {len(pulses)} injection pulses for {cycles} reference cycles")
        phase, counted = measure.injection_phases(ring, pulses, period / N_DIV)
        found[x] = measure.injection_lock(phase, counted, N_DIV, READ, cycles)
        locked, theta, spread, trend = found[x]
        stage(f"{name}: x {100 * x:+.3f} %, {'locked' if locked else 'not locked'}, theta {np.degrees(theta):.2f} deg, "
              f"spread {spread:.4f} cycles, trend {trend:.4f} cycles")
    return found


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    vlogic = float(env("SIGNOFF_VLOGIC"))
    netlist_text = Path(netlist).read_text(errors="replace")
    blocks = block_lines(Path("circuits/kaoli.spice").read_text(), subckt_ports(netlist_text))

    band, lines, state, f_mid = choose_band(header, netlist, folder, blocks, vlogic)
    vctrl, f_free, tries = tune(header, netlist, folder, lines, state, band, f_mid)

    found = hold_runs(header, netlist, folder, lines, state, vctrl, f_free, (OFFSET, -OFFSET), CYCLES, "hold")
    (lock_up, theta_up, *_), (lock_down, theta_down, *_) = found[OFFSET], found[-OFFSET]
    try:
        h, theta0 = measure.hold_fit(OFFSET, theta_up, -OFFSET, theta_down)
        fit_note = ""
    except measure.MeasureError as why:
        h, theta0, fit_note = 0.0, float("nan"), str(why)
    # the fit needs both settled phases: where either run does not lock, both figures are 0
    valid = lock_up and lock_down and not fit_note
    if not valid:
        stage(f"fit: {fit_note or 'a run at +-0.4 % did not lock'}; both figures are 0")

    print(f"up_pct = {100 * h if valid else 0.0:.4f}")
    print(f"down_pct = {100 * h if valid else 0.0:.4f}")
    print(f"fit_pct = {100 * h:.4f}")
    print(f"locked_up = {int(lock_up)}")
    print(f"locked_down = {int(lock_down)}")
    print(f"theta_up_deg = {np.degrees(theta_up):.3f}")
    print(f"theta_down_deg = {np.degrees(theta_down):.3f}")
    print(f"f_free_ghz = {f_free / 1e9:.6f}")
    print(f"free_error_ppm = {abs(f_free / F_OUT - 1) * 1e6:.0f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"tune_runs = {len(tries)}")

    if os.environ.get("HOLD_SWEEP") == "1" and h > 0:
        # each edge of the fitted range approached from inside and passed, in one session
        offsets = [side * scale * h for side in (1, -1) for scale in SWEEP_SCALES]
        swept = hold_runs(header, netlist, folder, lines, state, vctrl, f_free, offsets, CYCLES, "sweep")
        for x, (locked, theta, spread, trend) in sorted(swept.items()):
            predicted = theta0 + math.asin(x / h) if abs(x) <= h else float("nan")
            print(f"# sweep x {100 * x:+.3f} %: {'locked' if locked else 'not locked'}, theta {np.degrees(theta):.2f} "
                  f"deg, fit {np.degrees(predicted):.2f} deg, spread {spread:.4f}, trend {trend:.4f} cycles")
    wall, cpu = minutes()
    print(f"steps_per_cycle = {STEPS_PER_CYCLE}")
    print(f"run_minutes = {cpu:.1f}")
    print(f"wall_minutes = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ringtune.SimulationError, start.StartError, ValueError) as err:
        sys.exit(f"hold: {err}")
