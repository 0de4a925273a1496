#!/usr/bin/env python3
"""hold: the injection hold range of the ring at 3.2 GHz, up and down, on transistors.

The deck is the injected ring as it sits in the loop: bandgap, reference buffer, pulse generator,
ring, sampler, output buffer and first divider, wired as in circuits/kaoli.spice, with the real
filter on vctrl and the pump off. The reference comes from a 50 ohm source with 100 ps edges
through the reference buffer; the control bits are DC levels through 1 kohm. Every run takes the
same step, STEPS_PER_CYCLE steps a cycle of 3.2 GHz: the step moves the ring's frequency, so the
ring is tuned at the step that the hold runs use.

  1. start: start.initial_state of the band and vctrl that tuned this deck at the corner before
     (FIRST_GUESS), the filter at that vctrl, the reference running and inj_en low; a band that
     can't reach 3.2 GHz is replaced by one from ringtune's law scaled by the frequency found;
  2. tune: the reference running at 200 MHz and inj_en low, so the sampler's latch is clocked as in
     the hold runs; f_free is read over whole reference periods after the ring's fine bias has
     settled, and secant steps on vctrl put it within 0.05 % of 3.2 GHz. The final state of the
     run kept is the state that every hold run starts from;
  3. hold: injection on, the reference at f_free/16 x (1 + x) for x = 0 (20 reference cycles, the
     last 10 read) and +-0.4 % (30, the last 20 read), one ngspice session. theta is read at the
     last ring edge before each injection pulse; h = K/w0, the range's centre x0 and theta0 are
     fitted to theta = theta0 + asin((x - x0)/h) through the three; up_pct = 100 (h + x0) and
     down_pct = 100 (h - x0) where both runs at +-0.4 % lock with no slip, else 0.
With HOLD_SWEEP=1 (make hold) a sweep follows in one more session: each side at 0.9 and 1.1 of its
own range, 30 reference cycles each.

Cost: every transient (the start's settling run, each tuning run, each hold run) begins with an
operating point in which the state's 977 nodes are held by .ic. ngspice clears each held node's
row at every Newton iteration of that operating point by a search over every equation of the deck,
so an iteration there costs 20 to 60 times one of the transient. These runs take KLU and noopiter
(SOLVER): the same Newton iterations and waveforms as Sparse, the operating point in a fifth of the
time and a transient step 24 % cheaper. The hold runs' 52 k steps stay: the specification fixes
their cycles, and 32 steps a cycle moved h by 3.3 % (docs/hold.md).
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
STEPS_PER_CYCLE = 40            # 7.8 ps; 25 lost an npn13G2 at tt; theta from interpolated crossings
EDGE = 100e-12                  # reference source rise and fall time
SOURCE_OHMS = 50
CODE_OHMS = 1000                # control bits: a logic output's resistance
TUNE_TOLERANCE = 5e-4           # the specification's 0.05 %
TUNE_AIM = 3e-4                # f_free is measured, and the offsets are taken from it
TUNE_STEPS = 4
BAND_TRIES = 3
STEP = 1 / F_OUT / STEPS_PER_CYCLE
LEAD = 1e-9                     # first reference edge
FREE_SETTLE = 8e-9              # four time constants of the ring's fine bias after a vctrl change
FIRST_SETTLE = 4e-9             # at the start's own vctrl, settled with the reference running
FREE_PERIODS = 2                # whole reference periods read for f_free (the latch's load changes within one)
END = 0.4                       # runs end this far into a reference period, clear of the source's breakpoints
OFFSET = 4e-3                   # the specification's +-0.4 %
CYCLES, READ = 30, 20           # the specification's least at +-0.4 %
CENTRE_CYCLES, CENTRE_READ = 20, 10   # and at x = 0
SWEEP_SCALES = (0.9, 1.1)       # of each side's own range

# band and vctrl that tuned this deck at each corner (ring md5 bce1f11b, 2026-12-21), by MOS section;
# a guess from ringtune's law at 1.1 V missed by 3 to 11 bands, each miss a start more
FIRST_GUESS = {"tt": (14, 1.240), "ss": (26, 1.120), "ff": (6, 1.295)}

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
CODES = tuple(f"band{k}" for k in range(5)) + ("inj_en",)
SAVED = ("o1p", "o1n", "inj_p", "inj_n")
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


def deck_lines(blocks, band, vctrl, vlogic, inj_en=0):
    """Sources, blocks and loads of the hold deck: supplies {vdd} and {vlogic}, the reference at F_OUT/N_DIV.

    The reference runs in the start too, so the state is settled with the sampler's latch clocked.
    """
    lines = ["vsup vdd 0 {vdd}", "vlog vlogic 0 {vlogic}", "vbench vbench 0 {vlogic}",
             f"vvctrl vset 0 {vctrl:.5f}",
             f"* codes as DC levels through {CODE_OHMS} ohm"]
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits["inj_en"] = inj_en
    for pin, level in bits.items():
        lines += [f"vc_{pin} c_{pin} 0 {{vlogic*{level}}}", f"rc_{pin} c_{pin} {pin} {CODE_OHMS}"]
    lines += ["* reference through the source's 50 ohm, 100 ps edges",
              f"vrefsrc refsrc 0 {reference(vlogic, LEAD, N_DIV / F_OUT)}",
              f"rsrc refsrc ref {SOURCE_OHMS}", *blocks, *LOADS]
    return lines


def reference(vlogic, delay, period):
    return f"pulse(0 {vlogic:.4g} {delay:.6e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.6e} {period:.6e})"


def filter_at(vctrl):
    """The filter's nodes at vctrl, for the start: the power-up is too short to charge C1."""
    return lambda state: {name: vctrl for name in state if name in ("vctrl", "vset") or name.startswith("xlf.")}


def released(state):
    """The state without the nets that the deck's sources set: vctrl, the filter's nodes, codes and reference."""
    driven = {"vctrl", "vset", "refsrc", "ref", *CODES, *(f"c_{code}" for code in CODES)}
    return {name: value for name, value in state.items() if name not in driven and not name.startswith("xlf.")}


# Every transient starts from a state held by .ic: ngspice zeroes each held node's matrix row at every
# Newton iteration of the operating point, some 0.2 to 0.5 s an iteration on this deck of 977 held
# nodes against 7 to 11 ms in the transient. KLU and noopiter (straight to gmin stepping, where the
# plain Newton try failed after its 100 iterations) cut that operating point from 258 iterations and
# 127 s to 157 and 27 s, and KLU cuts the transient's factor and solve by 60 % (a step 24 % less):
# the same iterations and the same waveform to 4e-11 V as Sparse (hand decks of the tt session,
# 600 steps). KLU needs rshunt: it cannot hold a node that only OSDI resistors touch.
SOLVER = start.HELD_SOLVER
START_OPTIONS = ".option method=trap gmin=1e-9"       # start.initial_state's, for its power-up
SETTLE_OPTIONS = start.HELD_OPTIONS

# a failed run is tried again with a tighter reltol (another Newton path, no bias), then with the next
# measuring gmin (100 nS would move the bandgap and f by 0.4 %): at fast a tuning run that lost an
# npn13G2 at a reference edge at both gmin ran through at reltol 1e-4
RETRY_GMIN = ringtune.MEASURING_GMIN[:2]
RETRIES = ((RETRY_GMIN[0], 1e-4), (RETRY_GMIN[1], None))


def deck(header, netlist, lines, state, runs, title, gmin=RETRY_GMIN[0], reltol=None):
    """One ngspice session: a transient for each run, every one from state.

    A run is a dict: name, stop, vctrl, inj_en, delay and period of the reference, and keep (write
    the final node voltages to name_end.txt). Each writes name.txt with VECTORS.
    """
    vlogic = float(env("SIGNOFF_VLOGIC"))
    # rshunt, 1 pS from every node: without it a run at fast stopped at an injection pulse (an
    # npn13G2's temperature NaN) with every gmin, and ran through with it
    tolerance = f" reltol={reltol:g}" if reltol else ""
    body = [title, f".include {header}", f".include {netlist}", f".option method=trap gmin={gmin:g} rshunt=1e12{tolerance}",
            SOLVER, *lines,
            *start.ic_lines(released(state)), ".control", "save " + " ".join(SAVED)]
    for n, entry in enumerate(runs, 1):
        pulse = " ".join(reference(vlogic, entry["delay"], entry["period"])[6:-1].split())
        body += [f"alter vc_inj_en dc = {vlogic * entry['inj_en']}", f"alter vvctrl dc = {entry['vctrl']:.5f}",
                 f"alter @vrefsrc[pulse] = [ {pulse} ]",
                 f"echo @@start {entry['name']} run {n} of {len(runs)} steps {steps(entry['stop'])} "
                 f"vctrl {entry['vctrl']:.4f} inj_en {entry['inj_en']}",
                 f"tran {STEP:.4e} {entry['stop']:.6e} 0 {STEP:.4e}",
                 f"wrdata {entry['name']}.txt " + " ".join(VECTORS)]
        if entry.get("keep"):
            body.append(f"wrnodev {entry['name']}_end.txt")
        body += [f"echo @@end {entry['name']}", "destroy all"]
    body += [".endc", ".end", ""]
    return "\n".join(body)


def run(header, netlist, folder, lines, state, runs, session):
    """Run one session and return {name: {vector: (t, v)}}.

    The npn13G2 model's thermal node can stop a transient (timestep too small) on one Newton path;
    a run that failed is run again alone with each of RETRIES in turn, and raises when every one
    fails.
    """
    log = streamed(deck(header, netlist, lines, state, runs, session), folder, session)
    tables = {}
    for entry in runs:
        name = entry["name"]
        part = re.search(rf"(?ms)^@@start {re.escape(name)} .*?^@@end {re.escape(name)}$", log)
        for gmin, reltol in RETRIES:
            if part is not None and not ringtune.ERRORS.search(part[0]):
                break
            tolerance = f" reltol {reltol:g}" if reltol else ""
            stage(f"{name}: the run failed (see {session}.log); again alone with gmin {gmin:g}{tolerance}")
            again = f"{session}_{name}_gmin{gmin:g}" + (f"_reltol{reltol:g}" if reltol else "")
            log_again = streamed(deck(header, netlist, lines, state, [entry], again, gmin, reltol), folder, again)
            part = re.search(rf"(?ms)^@@start {re.escape(name)} .*?^@@end {re.escape(name)}$", log_again)
        if part is None or ringtune.ERRORS.search(part[0]):
            raise ringtune.SimulationError(f"{name}: the run failed with every retry of {RETRIES}")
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


def cycles_at(edges, times):
    """The ring's cycle count at each time, interpolated between its edges; a time outside them raises."""
    edges, times = np.asarray(edges, dtype=float), np.asarray(times, dtype=float)
    if len(edges) < 2 or times.min() < edges[0] or times.max() > edges[-1]:
        raise measure.MeasureError("a reading time outside the ring's edges")
    return np.interp(times, edges, np.arange(len(edges)))


def referenced_frequency(edges, first, period, count):
    """The ring's mean frequency over count whole reference periods from first."""
    if count < 1 or period <= 0:
        raise measure.MeasureError("no whole reference period to read")
    times = first + period * np.arange(count + 1)
    counted = cycles_at(edges, times)
    if np.any(np.diff(counted) < 1):
        raise measure.MeasureError("the ring stopped")
    return float((counted[-1] - counted[0]) / (times[-1] - times[0]))


def free_run(header, netlist, folder, lines, state, vctrl, name, settle=FREE_SETTLE):
    """f_free at vctrl: the reference at F_OUT/N_DIV clocking the sampler, inj_en low, read from settle on.

    Returns (frequency, the run's final state).
    """
    period = N_DIV / F_OUT
    first = LEAD + math.ceil((settle - LEAD) / period) * period
    stop = first + (FREE_PERIODS + END) * period
    entry = {"name": name, "stop": stop, "vctrl": vctrl, "inj_en": 0, "delay": LEAD, "period": period, "keep": True}
    table = run(header, netlist, folder, lines, state, [entry], name)
    t, v = table[name]["v(o1p)-v(o1n)"]
    # read at the middle of each reference edge, as the latch sees it
    f = referenced_frequency(measure.crossings(t, v, 0.0), first + EDGE / 2, period, FREE_PERIODS)
    return f, start.node_voltages(Path(folder) / f"{name}_end.txt")


def corner(header):
    """The MOS section of signoff's header (tt, ss, ff and the like), or None."""
    found = re.search(r"(?im)cornerMOSlv\.lib\s+mos_(\w+)", Path(header).read_text(errors="replace"))
    return found[1].lower() if found else None


def choose_band(header, netlist, folder, blocks, vlogic):
    """The band for F_OUT: (band, deck lines, starting state, vctrl of the start, f there, its final state).

    The first guess is FIRST_GUESS of the corner, else ringtune's law at 1.1 V. A band is kept when
    vctrl can reach F_OUT from its frequency at the start's vctrl (ringtune's fine slope); else the
    next guess scales the law by the frequency found, or interpolates between two bands found.
    """
    fine = getattr(ringtune, "FINE_PER_VOLT", 0.12)

    def nearest(scale):
        return min(range(32), key=lambda b: abs(math.log(scale * ringtune.nominal_frequency(b) / F_OUT)))

    band, vctrl = FIRST_GUESS.get(corner(header), (nearest(1.0), ringtune.VMID))
    found = {}
    for _ in range(BAND_TRIES):
        stage(f"start: band {band} at vctrl {vctrl:.3f} V")
        lines = deck_lines(blocks, band, vctrl, vlogic)
        state = start.initial_state(header, netlist, folder, lines, held=filter_at(vctrl), name=f"start_b{band:02d}",
                                    say=stage, options=START_OPTIONS, settle_options=SETTLE_OPTIONS)
        f, end = free_run(header, netlist, folder, lines, state, vctrl, f"free_b{band:02d}", FIRST_SETTLE)
        found[band] = f / ringtune.nominal_frequency(band, vctrl) * ringtune.nominal_frequency(band)
        stage(f"band {band}: {f / 1e9:.5f} GHz at {vctrl:.3f} V")
        if abs(math.log(F_OUT / found[band])) / fine < 0.4:
            break
        if len(found) == 1:
            guess = nearest(found[band] / ringtune.nominal_frequency(band))
        else:
            (b0, f0), (b1, f1) = sorted(found.items())[:2]
            guess = int(min(max(round(b0 + (F_OUT - f0) * (b1 - b0) / (f1 - f0)), 0), 31))
        if guess in found or len(found) == BAND_TRIES:
            break
        band, vctrl = guess, ringtune.VMID
    return band, lines, state, vctrl, f, end


def tune(header, netlist, folder, lines, state, band, f_first, v_first=ringtune.VMID, end=None):
    """vctrl on this deck that puts f_free within TUNE_TOLERANCE of F_OUT, by secant steps.

    The first try is f_first at v_first, with its run's final state end. Each try starts from the
    final state of the one before (state where there is none), so the deck goes on settling: at
    slow the ring still ran 0.1 % faster a reference period later in every run from the start's
    state, its bandgap solved anew. Returns (vctrl, f_free, final state, tries). Raises when the
    best try is further off than TUNE_TOLERANCE.
    """
    # the second try by the ring's fine slope (ringtune's law), kept 1 mV to 0.3 V from the first
    fine = getattr(ringtune, "FINE_PER_VOLT", 0.14)
    move = math.log(F_OUT / f_first) / fine
    if abs(move) > 2 * (ringtune.VCTRL_HIGH - ringtune.VCTRL_LOW):
        # twice the window by the ring's law: no try on vctrl can reach F_OUT, so none is run
        raise measure.MeasureError(f"band {band}: {f_first / 1e9:.4f} GHz at {v_first:.3f} V, "
                                   f"{100 * math.log(F_OUT / f_first):.1f} % from 3.2 GHz; no band reaches it")
    tries = [(v_first, f_first, end)]
    if abs(f_first / F_OUT - 1) >= TUNE_AIM:
        v_second = v_first + math.copysign(min(max(abs(move), 0.001), 0.3), move)
        tries.append((v_second, *free_run(header, netlist, folder, lines, end or state, v_second, "tune_0")))
    for k in range(1, TUNE_STEPS + 1):
        best = min(tries, key=lambda x: abs(x[1] / F_OUT - 1))
        (v0, f0, _), (v1, f1, _) = tries[-2:] if len(tries) > 1 else (tries[0], tries[0])
        if abs(best[1] / F_OUT - 1) < TUNE_AIM or f1 == f0:
            break
        v2 = min(max(v1 + (F_OUT - f1) * (v1 - v0) / (f1 - f0), ringtune.VCTRL_LOW), ringtune.VCTRL_HIGH)
        tries.append((v2, *free_run(header, netlist, folder, lines, tries[-1][2] or state, v2, f"tune_{k}")))
    vctrl, f_free, end = min(tries, key=lambda x: abs(x[1] / F_OUT - 1))
    stage(f"tune: {len(tries)} tries, vctrl {vctrl:.4f} V, {f_free / 1e9:.6f} GHz")
    if abs(f_free / F_OUT - 1) > TUNE_TOLERANCE:
        raise measure.MeasureError(f"the ring runs {f_free / 1e9:.5f} GHz at its best vctrl {vctrl:.4f} V in band "
                                   f"{band}, {abs(f_free / F_OUT - 1) * 100:.3f} % off 3.2 GHz")
    return vctrl, f_free, end, tries


def hold_runs(header, netlist, folder, lines, state, vctrl, f_free, plan, session):
    """Injected runs at f_free/16 x (1 + x), one session from state.

    plan is a list of (x, cycles, read). Returns {x: (locked, theta, spread, trend)}.
    """
    runs = []
    for k, (x, cycles, _) in enumerate(plan):
        period = N_DIV / (f_free * (1 + x))
        runs.append({"name": f"{session}_{k}", "stop": LEAD + (cycles + END) * period, "vctrl": vctrl,
                     "inj_en": 1, "delay": LEAD, "period": period})
    total = sum(steps(entry["stop"]) for entry in runs)
    stage(f"{session}: {len(runs)} runs, {total} steps in one session, offsets "
          + " ".join(f"{100 * x:+.3f} % ({cycles} cycles)" for x, cycles, _ in plan))
    tables = run(header, netlist, folder, lines, state, runs, session)
    found = {}
    for entry, (x, cycles, read) in zip(runs, plan):
        name = entry["name"]
        t, v = tables[name]["v(o1p)-v(o1n)"]
        ring = measure.crossings(t, v, 0.0)
        t, v = tables[name]["v(inj_p)-v(inj_n)"]
        pulses = measure.crossings(t, v, 0.0)
        if len(pulses) < cycles:
            raise measure.MeasureError(f"{name}: {len(pulses)} injection pulses for {cycles} reference cycles")
        phase, counted = measure.injection_phases(ring, pulses, entry["period"] / N_DIV)
        found[x] = measure.injection_lock(phase, counted, N_DIV, read, cycles)
        locked, theta, spread, trend = found[x]
        stage(f"{name}: x {100 * x:+.3f} %, {'locked' if locked else 'not locked'}, theta {np.degrees(theta):.2f} deg, "
              f"spread {spread:.4f} cycles, trend {trend:.4f} cycles")
    return found


def wrapped(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def centred_fit(offsets, thetas, points=4001):
    """h = K/w0, the range's centre x0 and theta0 from theta = theta0 + asin((x - x0)/h).

    Three or more offsets (relative, + above f_free) and their settled phases in radians. For each
    x0 the outer two give h and theta0 (measure.hold_fit); x0 is where the inner ones' residual
    sums to zero, found on a grid over three spans either side and refined by bisection. Returns
    (h, x0, theta0). Raises with fewer than three distinct offsets or where no x0 fits.
    """
    x = np.asarray(offsets, dtype=float)
    theta = np.asarray(thetas, dtype=float)
    if len(x) != len(theta) or len(set(x.tolist())) < 3:
        raise measure.MeasureError("three distinct offsets needed")
    order = np.argsort(x)
    x, theta = x[order], theta[order]
    span = x[-1] - x[0]

    def residual(x0):
        h, theta0 = measure.hold_fit(x[-1] - x0, theta[-1], x[0] - x0, theta[0])
        return sum(wrapped(theta0 + math.asin((xm - x0) / h) - tm) for xm, tm in zip(x[1:-1], theta[1:-1]))

    values = []
    for x0 in np.linspace(x[0] - 2 * span, x[-1] + 2 * span, points):
        try:
            values.append((x0, residual(x0)))
        except measure.MeasureError:
            continue
    # a change of sign across a wrap of the residual (a jump near 2 pi) is no root
    brackets = [(a, b) for (a, ra), (b, rb) in zip(values, values[1:])
                if ra == 0 or (ra * rb < 0 and abs(ra - rb) < math.pi)]
    if not brackets:
        raise measure.MeasureError("no centre of the range fits the phases")
    if len(brackets) > 1:
        raise measure.MeasureError(f"{len(brackets)} centres of the range fit the phases")
    low, high = brackets[0]
    for _ in range(60):
        middle = (low + high) / 2
        if residual(low) * residual(middle) <= 0:
            high = middle
        else:
            low = middle
    x0 = (low + high) / 2
    h, theta0 = measure.hold_fit(x[-1] - x0, theta[-1], x[0] - x0, theta[0])
    return h, x0, theta0


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    vlogic = float(env("SIGNOFF_VLOGIC"))
    netlist_text = Path(netlist).read_text(errors="replace")
    blocks = block_lines(Path("circuits/kaoli.spice").read_text(), subckt_ports(netlist_text))

    band, lines, state, v_start, f_start, end = choose_band(header, netlist, folder, blocks, vlogic)
    vctrl, f_free, state, tries = tune(header, netlist, folder, lines, state, band, f_start, v_start, end)

    plan = [(0.0, CENTRE_CYCLES, CENTRE_READ), (OFFSET, CYCLES, READ), (-OFFSET, CYCLES, READ)]
    found = hold_runs(header, netlist, folder, lines, state, vctrl, f_free, plan, "hold")
    (lock_mid, theta_mid, *_), (lock_up, theta_up, *_), (lock_down, theta_down, *_) = (
        found[0.0], found[OFFSET], found[-OFFSET])
    try:
        h, x0, theta0 = centred_fit([x for x, *_ in plan], [found[x][1] for x, *_ in plan])
        fit_note = "" if lock_mid else "the run at x = 0 did not lock"
    except measure.MeasureError as why:
        h, x0, theta0, fit_note = 0.0, 0.0, float("nan"), str(why)
    # the fit needs the settled phases: where a run at +-0.4 % does not lock, both figures are 0
    valid = lock_up and lock_down and not fit_note
    if not valid:
        stage(f"fit: {fit_note or 'a run at +-0.4 % did not lock'}; both figures are 0")

    print(f"up_pct = {100 * (h + x0) if valid else 0.0:.4f}")
    print(f"down_pct = {100 * (h - x0) if valid else 0.0:.4f}")
    print(f"fit_pct = {100 * h:.4f}")
    print(f"centre_pct = {100 * x0:.4f}")
    print(f"locked_up = {int(lock_up)}")
    print(f"locked_down = {int(lock_down)}")
    print(f"locked_centre = {int(lock_mid)}")
    print(f"theta_up_deg = {np.degrees(theta_up):.3f}")
    print(f"theta_centre_deg = {np.degrees(theta_mid):.3f}")
    print(f"theta_down_deg = {np.degrees(theta_down):.3f}")
    print(f"f_free_ghz = {f_free / 1e9:.6f}")
    print(f"free_error_ppm = {abs(f_free / F_OUT - 1) * 1e6:.0f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"tune_runs = {len(tries)}")

    if os.environ.get("HOLD_SWEEP") == "1" and h > 0:
        # each side's own edge approached from inside and passed, in one session
        offsets = [side * scale * (h + side * x0) for side in (1, -1) for scale in SWEEP_SCALES]
        swept = hold_runs(header, netlist, folder, lines, state, vctrl, f_free,
                          [(x, CYCLES, READ) for x in offsets], "sweep")
        for x, (locked, theta, spread, trend) in sorted(swept.items()):
            predicted = theta0 + math.asin((x - x0) / h) if abs(x - x0) <= h else float("nan")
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
