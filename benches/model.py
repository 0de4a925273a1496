#!/usr/bin/env python3
"""model: the loop model's parameters measured on the schematic at this corner, then the model.

Every parameter is measured in this command at signoff's corner (no shared result, no cache):

1. Ring, at 2.4, 2.8 and 3.2 GHz (ring_points: the osc bench's sweep deck, the ring on its real
   loads, biased from the bandgap, the pulse generator's outputs held at the real cell's levels with
   injection off, each run from its own operating point): the band, f at vctrl Vmid -/+ 0.25 V (the
   logic's count difference dN for the pump trim, design review DR4), and runs 30 mV either side of
   the lock point, which give its vctrl and Kvco local to it (which the model uses).
2. Injection, at each point: the ring's deck with the real pulse generator and injection on, the
   real filter on vctrl (set through 10 kohm) and the reference (f_out/16, 100 ps edges, 50 ohm)
   through the real reference buffer, 40 steps a ring cycle as the hold bench. The ring starts from
   a phase that its start and the first edge set (START_SHIFT), and the reference steps 0.3 output
   cycle late at the 3rd pulse and back at the 7th (STEPS; 10 pulses, 6400 steps). theta is read at the last ring edge before
   each pulse (measure.injection_phases, as the hold bench, DR12), and h = K/w0 is fitted to the
   sampled first-order loop theta_{k+1} = theta_k - 2 pi N h sin(theta_k - theta_0) + b over the
   pulses within 0.3 cycle of the lock point (modelfit.injection_fit). The same runs give the
   injection pulse's width (v(inj_p) - v(inj_n) above zero) and the sampler clock's offset from the
   pulse's centre (clks_offset, which the pulsegen bench reads from the injector's current; here from
   the drive's own crossings, the same for both edges).
3. Pump: its output current with up held on and with dn held on, from operating points of the cp
   cell swept over vctrl 0.6-1.6 V (as benches/cp.sp), read at each lock point's vctrl, at the codes
   the trim chooses and at codes 0 and 31 (each code's sweeps cost about 1.5 s of CPU at tt; all 32
   would add about 1.5 minutes); Icp is the mean of the up and dn currents there.
4. Filter: R, C1, C2 fitted to the impedance of circuits/filter.spice from an AC run.
5. Detector: its reset delay (the up and dn pulses at zero offset; kit drivers and the pump's input
   gates as in benches/pfd.sp), which turns the pump's up/dn mismatch into an offset of its zero.
6. Reference delay: the trim's delay at codes 0, 63, 64, 127, 128, 191, 192 and 255 (benches/refdelay.sp's
   deck): the centring loop's step (the larger of the mean step and the three carries' steps) and reach.
The dividers' delays are not measured: the model's detector compares phases, and a fixed delay in
the divided clock's path is a constant that the reference delay's fixed part and the centring trim
take out (it adds 2 pi f delay of phase lag at the crossover, 0.2 deg at 2 MHz for 300 ps).

Then the pump trim (model/loop.trim_code, the rule the logic copies: from dN and the f_ref
register, the code that puts the crossover nearest 2 MHz) and model/loop.py at each point: bw_mhz
(the crossover farthest from 2 MHz as a ratio), pm_deg (least), step_settle_us and step_slips (a
30 ps reference step in lock, both loops, worst), spur_24_dbc and spur_32_dbc (the centring loop's
settled spur, design review DR14), and param_drift_pct (DR11): the largest relative difference of
the parameters against tests/cases/model_<corner>.json, which `make model` writes (MODEL_WRITE=1).

Agreement with the hold bench (schematic, tt): that bench's three-offset fit of the settled phase
over +-0.4 % gave h = 0.5318 % at 3.2 GHz (CI run of 59c0417); this bench's per-pulse fit of the
decay over +-0.3 cycle of the lock point gave 0.5654 % at 3.2 GHz (6 % more; model bench at tt,
2026-12-22). The two experiments read different parts of the ring's phase response (the settled
phase across the hold range against the correction a pulse makes), which is not a sine: at 2.4 and
2.8 GHz the per-pulse fit leaves 2 to 3 ps rms (k_fit_rms_*_ps). At slow, where the hold bench's
+0.4 % run slips (hold_up and hold_down pending), this bench reads h_32_pct = 0.3445 %.

Figures come from the schematic (block figures) and the model (loop figures). Any failed
simulation or measurement exits non-zero. run_minutes is the CPU of this script and its ngspice runs.
"""

import datetime
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import cp  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import ringtune  # noqa: E402
import start  # noqa: E402

N = 16
TARGETS = ((2.4e9, "24"), (2.8e9, "28"), (3.2e9, "32"))
KVCO_SPAN = 0.25           # the logic's counts at Vmid -/+ 0.25 V (DR4)
LOCAL_SPAN = 0.03          # Kvco local to the lock point: vctrl -/+ 30 mV about it

# injected runs: 40 steps a ring cycle (the hold bench's step); the reference through 50 ohm, 100 ps edges
STEPS_PER_CYCLE = 40
LEAD = 2e-9                # first reference edge: 5-6 ring cycles from the run's own operating point
EDGE = 100e-12
SOURCE_OHMS = 50
# the reference's first edge and its steps (pulse index, output cycles, the reference late by them). The ring's
# phase at the first pulse follows from its start (a kick at t = 0) and the first edge: in the bench's first
# runs it sat 0.3 to 0.7 cycle behind the lock point at every corner and frequency (0.5 at tt), near the
# unstable point, which the ring leaves slowly, and a step could land it there again (fast, 3.2 GHz), so the
# first edge comes START_SHIFT cycle later. Then a step of 0.3 cycle at the third pulse and one of -0.3 at
# the seventh take the ring 0.3 cycle to either side of the lock point: the decays show the phase response
# over the stable side, both ways
START_SHIFT = 0.4
STEPS = ((2, 0.3), (6, -0.3))
PULSES = 10
END = 0.5                  # runs end half a reference period after the last edge

# pump: operating points over the control window, as benches/cp.sp
PUMP_SWEEP = (0.6, 1.6, 0.1)
PUMP_RESIDUAL = 1e-5       # V: kit buffers' outputs this far from their rails: an operating point that did not converge

FILTER_BAND = (1e4, 1e8)   # Hz fitted: the loop's band and a decade past C2's pole
TRIM_CODES = (0, 63, 64, 127, 128, 191, 192, 255)

# parameters compared with the committed set (param_drift_pct); offsets in seconds are absolute, not relative
DRIFT_KEYS = ["r_ohm", "c1_f", "c2_f", "trim_step_s", "pfd_reset_s"] + [
    f"points.{tag}.{key}" for _, tag in TARGETS
    for key in ("f_out_hz", "vctrl_v", "kvco_hz_per_v", "kvco_trim_hz_per_v", "h", "icp_a")]

STARTED = time.time()


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: {name} is not set; run this bench through signoff")
    return value


def stage(text):
    print(f"# [wall_minutes {(time.time() - STARTED) / 60:.1f}, run_minutes {ringtune.cpu_minutes():.1f}] {text}",
          flush=True)


# ---------------------------------------------------------------------------------------------- ring

def ring_points(header, netlist, folder):
    """The lock point of each target and the ring's slopes there, from short free-running runs.

    The osc bench's sweep deck: the ring on its real loads, biased from the bandgap, the pulse generator's
    outputs held at the levels that the real cell gives at this corner (osc.real_state; the cell is static
    with injection off and no reference edge), each run from its own operating point with KLU, vntol 1 uV,
    200 iterations a gmin step and the bandgap's thermal nodes guided (osc.sweep_guide): on the real
    pulse generator's deck one operating point in two failed here (tt, 2026-12-22), and stepping vctrl
    inside one run needs some 30 ns to settle the ring's fine bias (its mirror nodes at tens of uA). The
    runs of each stage share one session:
      1. bands 6 and 16 at Vmid: the ring's law f = s (u + band) fitted to this corner;
      2. for each target, the band the law puts nearest it, at Vmid - 0.25 and Vmid + 0.25 V (the logic's
         counts, DR4); a band whose span misses the target is replaced by the next (at most 3 tries);
      3. the lock point's vctrl by the chord of step 2, then runs at it -/+ LOCAL_SPAN: vctrl where the ring
         runs at the target (interpolated between them) and Kvco local to it (their slope).
    Returns ([(tag, band, vctrl, f_target)], {tag: (f_lo, f_hi, f_a, f_b, (v_lo, v_hi, v_a, v_b))}, the
    bandgap's thermal nodes as a guide, the sweep deck's lines).
    """
    import osc

    netlist_text = Path(netlist).read_text(errors="replace")
    real = ringtune.deck_lines(header, netlist, 16, ringtune.VMID)
    _, levels = osc.real_state(header, netlist, folder, real, ringtune.corner_values(header)["vdd"])
    if levels is None:
        levels = ringtune.held_levels(header, netlist, folder, real, ringtune.StartingState(header, netlist, folder, real))
    lines = ringtune.deck_lines(header, netlist, 16, ringtune.VMID, levels=levels)
    state_of = ringtune.StartingState(header, netlist, folder, lines, name="start_held")
    guide = osc.sweep_guide(header, netlist, folder, lines, netlist_text)
    options = dict(klu=True, vntol=osc.SWEEP_VNTOL, op_options=osc.SWEEP_OP_OPTIONS, nodeset=guide)

    def run(points, name, **more):
        found = ringtune.run_points(header, netlist, folder, lines, state_of,
                                    [({"band": b, "vctrl": v}, g) for b, v, g in points], name=name,
                                    **options, **more)
        return [f for f, _ in found]

    law = ringtune.nominal_frequency
    guess = ringtune.FIRST_TUNE_GUESS
    f6, f16 = run([(b, ringtune.VMID, guess * law(b)) for b in (6, 16)], "scale", cycles=ringtune.FIRST_TUNE_CYCLES)
    units = (16 * f6 - 6 * f16) / (f16 - f6)             # f = s (units + band) through both
    per_band = f16 / (units + 16)
    stage(f"ring: bands 6 and 16 at {ringtune.VMID} V run {f6 / 1e9:.4f} and {f16 / 1e9:.4f} GHz")
    bands = {tag: min(range(32), key=lambda b: abs(math.log(per_band * (units + b) / f_t))) for f_t, tag in TARGETS}
    spans, tried = {}, {tag: set() for _, tag in TARGETS}
    volts = (ringtune.VMID - KVCO_SPAN, ringtune.VMID + KVCO_SPAN)
    fine = ringtune.FINE_PER_VOLT
    for attempt in range(3):
        todo = [(f_t, tag) for f_t, tag in TARGETS if tag not in spans]
        if not todo:
            break
        found = run([(bands[tag], v, per_band * (units + bands[tag]) * (1 + fine * (v - ringtune.VMID)))
                     for _, tag in todo for v in volts], f"span{attempt}")
        for k, (f_t, tag) in enumerate(todo):
            f_lo, f_hi = found[2 * k], found[2 * k + 1]
            tried[tag].add(bands[tag])
            stage(f"ring {tag}: band {bands[tag]} runs {f_lo / 1e9:.4f}-{f_hi / 1e9:.4f} GHz at {volts[0]:.2f}-{volts[1]:.2f} V")
            if f_lo <= f_t <= f_hi:
                spans[tag] = (f_lo, f_hi)
                continue
            step = 1 if f_hi < f_t else -1
            if not 0 <= bands[tag] + step <= 31 or bands[tag] + step in tried[tag]:
                raise measure.MeasureError(f"no band reaches {f_t / 1e9:.1f} GHz within Vmid +-{KVCO_SPAN} V")
            bands[tag] += step
    if len(spans) < len(TARGETS):
        raise measure.MeasureError("the band search did not end in 3 tries")
    local = []
    for f_t, tag in TARGETS:
        f_lo, f_hi = spans[tag]
        v = volts[0] + (f_t - f_lo) / (f_hi - f_lo) * (volts[1] - volts[0])
        local += [(bands[tag], v + side * LOCAL_SPAN, f_t * (1 + side * fine * LOCAL_SPAN)) for side in (-1, 1)]
    found = run(local, "local")
    points, kvco = [], {}
    for k, (f_t, tag) in enumerate(TARGETS):
        (band, v_a, _), (_, v_b, _) = local[2 * k], local[2 * k + 1]
        f_a, f_b = found[2 * k], found[2 * k + 1]
        vctrl = v_a + (f_t - f_a) / (f_b - f_a) * (v_b - v_a)
        if not ringtune.VCTRL_LOW <= vctrl <= ringtune.VCTRL_HIGH or f_b <= f_a:
            raise measure.MeasureError(f"ring {tag}: lock point at {vctrl:.3f} V from {f_a:.5g}-{f_b:.5g} Hz")
        stage(f"ring {tag}: band {band}, {f_a / 1e9:.5f}-{f_b / 1e9:.5f} GHz at {v_a:.4f}-{v_b:.4f} V, lock point {vctrl:.4f} V")
        points.append((tag, band, float(vctrl), f_t))
        kvco[tag] = spans[tag] + (f_a, f_b, volts + (v_a, v_b))
    return points, kvco, guide, lines


# ---------------------------------------------------------------------------------------- injection

def reference_pwl(vlogic, period, f_out):
    """The reference: PULSES rising edges a period apart from LEAD, each moved by the sum of the STEPS at or
    before it (output cycles late); high for half a period, EDGE rise and fall."""
    points = ["0 0"]
    for k in range(PULSES):
        t = LEAD + k * period + (START_SHIFT + sum(cycles for at, cycles in STEPS if k >= at)) / f_out
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vlogic:.4f}", f"{t + period / 2:.6e} {vlogic:.4f}",
                   f"{t + period / 2 + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def injection_lines(header, netlist, band, vctrl, f_out, vlogic, reference=True):
    """The ring's tuning deck with injection on, the real filter on vctrl and the stepped reference (held
    low where reference is False: the start's power-up)."""
    lines = ringtune.deck_lines(header, netlist, band, vctrl, inj_en=1)
    if "vref ref 0 0" not in lines:
        raise measure.MeasureError("the ring's deck has no reference source to drive (no pulse generator?)")
    source = reference_pwl(vlogic, N / f_out, f_out) if reference else "0"
    lines[lines.index("vref ref 0 0")] = f"vref refsrc 0 {source}\nrref refsrc ref {SOURCE_OHMS}"
    return lines + ["* the loop filter on vctrl, the pump off; vctrl set through the 10 kohm above", "xlf vctrl 0 filter"]


def injection_deck(header, netlist, lines, f_out, name, options, guide, state=None, later=0):
    """One injected run: lines (injection_lines), options (.option lines), guide (.nodeset) and, where
    given, every node of state held for the operating point (.ic); the stop later steps after the last
    pulse's END."""
    netlist_text = Path(netlist).read_text(errors="replace")
    period = N / f_out
    step = float(f"{1 / f_out / STEPS_PER_CYCLE:.4e}")
    stop = LEAD + (PULSES - 1 + END) * period + (START_SHIFT + max(0.0, *(cycles for _, cycles in STEPS))) / f_out
    text = [f"injected ring, phase steps ({name})", f".include {header}", f".include {netlist}"]
    if not ringtune.has_cell(netlist_text, "sg13g2_buf_1"):
        text.append(f".include {ringtune.STDCELLS}")
    text += [options, *lines, *[f".nodeset v({node})={value:.6g}" for node, value in sorted((guide or {}).items())],
             *(start.ic_lines(state) if state else []),
             ".control", "save o1p o1n inj_p inj_n clk_sp clk_sn", f"echo @@start {name}",
             f"tran {step:.4e} {ringtune.stop_time(step, round(stop / step) + later)} 0 {step:.4e}",
             f"wrdata {name}.txt v(o1p)-v(o1n) v(inj_p)-v(inj_n) v(clk_sp)-v(clk_sn)",
             f"echo @@end {name}", ".endc", ".end", ""]
    return "\n".join(text)


# the injected run's tries: its own operating point with the ring's runs' options at two gmin, then with 1 pS
# from every node (rshunt) and with a tighter reltol (another Newton path), then with KLU, then from the deck's
# started state (start.initial_state: power-up with self-heating off, the bandgap's own operating point, a
# settling run), every node held for the operating point as the hold bench does. At fast, 2.4 GHz, the
# transient stopped (time step too small in an npn13G2 of the ring, at the pulse after the first step) with
# either gmin and with its stop moved, and the started state's settling run stopped in the first divider;
# the hold bench met the same at fast and ran through with rshunt or reltol 1e-4 (benches/hold.py)
OWN_OPTIONS = ".option method=trap gmin={gmin:g} abstol=1e-10 vntol=1e-6 " + ringtune.OP_OPTIONS + " itl2=200"
TRIES = tuple((OWN_OPTIONS.format(gmin=gmin) + extra, 0) for gmin, extra in (
    (1e-9, ""), (1e-10, ""), (1e-9, " rshunt=1e12"), (1e-9, " reltol=1e-4"), (1e-10, " rshunt=1e12 reltol=1e-4")))
TRIES += ((OWN_OPTIONS.format(gmin=1e-9) + "\n.option rshunt=1e12 klu", 0), ("started", 0))


def injection_run(header, netlist, folder, tag, band, vctrl, f_out, vlogic, guide):
    """The injected run at one point, tried with each of TRIES; returns {name: (t, v)}."""
    name = f"inject_{tag}"
    lines = injection_lines(header, netlist, band, vctrl, f_out, vlogic)
    for options, later in TRIES:
        state = None
        if options == "started":
            quiet = injection_lines(header, netlist, band, vctrl, f_out, vlogic, reference=False)
            try:
                # the power-up can't charge C1: the filter starts at vctrl (as the hold bench's start)
                found = start.initial_state(header, netlist, folder, quiet, name=f"kstart_{tag}", say=stage,
                                            settle_options=start.HELD_OPTIONS,
                                            held=lambda got: {node: vctrl for node in got if node.startswith("xlf.")})
            except start.StartError as why:
                raise ringtune.SimulationError(f"{name}: no started state ({why})") from None
            state = {node: v for node, v in found.items() if not ringtune.SOURCE_NETS.match(node)
                     and node not in ("refsrc", "vc") and not node.startswith("xlf.")}
            options = start.HELD_OPTIONS
        (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
        log = ringtune.run_ngspice(injection_deck(header, netlist, lines, f_out, name, options, guide, state, later),
                                   folder, name, check=False)
        if not ringtune._run_failed(log, name) and (Path(folder) / f"{name}.txt").exists():
            return measure.read_wrdata(str(Path(folder) / f"{name}.txt"), ("ring", "inj", "clk"))
        stage(f"{name}: failed with {' '.join(options.split())}, stop {later} steps later; again")
    raise ringtune.SimulationError(f"{name}: failed with every try")


def injection_figures(data, f_out):
    """h fit, pulse width and the sampler clock's offset from the pulse centre, from one injected run."""
    ring = measure.crossings(*data["ring"], 0.0)
    rises = measure.crossings(*data["inj"], 0.0)
    falls = measure.crossings(*data["inj"], 0.0, rising=False)
    clocks = measure.crossings(*data["clk"], 0.0)
    count = PULSES
    if len(rises) < count:
        raise measure.MeasureError(f"{len(rises)} injection pulses for {count} reference edges")
    rises = rises[:count]
    phase, counted = measure.injection_phases(ring, rises, 1 / f_out)
    excess = counted - N * np.arange(len(counted))
    fit = modelfit.injection_fit(excess, rises, f_out, N)
    widths, offsets = [], []
    for rise in rises[2:]:
        fall = measure.first_after(falls, rise)
        centre = (rise + fall) / 2
        clock = clocks[np.argmin(np.abs(clocks - centre))] if len(clocks) else math.nan
        widths.append(fall - rise)
        offsets.append(clock - centre)
    if not np.all(np.isfinite(offsets)) or max(np.abs(offsets)) > 0.5 / f_out:
        raise measure.MeasureError("no sampler clock edge within half an output period of a pulse's centre")
    return fit, float(np.median(widths)), float(np.median(offsets)), excess


# ---------------------------------------------------------------------------------------------- pump

def pump_deck(header, netlist, cells, vlogic, codes):
    """One dc sweep of vctrl over PUMP_SWEEP for each code with up held on, and one with dn held on.
    Each sweep's first operating point starts from scratch (gmin or source stepping, then ngspice's
    transient op: about 1.5 s a sweep at tt); the rest follow by continuation."""
    lo, hi, step = PUMP_SWEEP
    text = [f"pump current at codes {' '.join(map(str, codes))}, up or dn held (model bench)", f".include {header}",
            f".include {netlist}", f".include {cells}", "vdd vdd 0 {vdd}", "vlogic vlogic 0 {vlogic}"]
    for k in range(5):
        text += [f"vb{k} b{k}_in 0 dc 0", f"xb{k} b{k} b{k}_in vlogic 0 sg13g2_buf_2"]
    text += ["ven en_in 0 dc {vlogic}", "xben en en_in vlogic 0 sg13g2_buf_2",
             "* bias: 100 ua from vdd, as the bandgap's output (as benches/cp.sp)", "xrb vdd ibias 0 rppd w=0.5u l=33.5u",
             "vup up_in 0 dc 0", "vdn dn_in 0 dc 0", "xbup up up_in vlogic 0 sg13g2_buf_2",
             "xbdn dn dn_in vlogic 0 sg13g2_buf_2", "* presets released", "vp p_in 0 dc 0",
             "xbp0 p0 p_in vlogic 0 sg13g2_buf_2", "xbp1 p1 p_in vlogic 0 sg13g2_buf_2",
             "xdut vdd vlogic 0 ibias up dn en b0 b1 b2 b3 b4 p0 p1 out cp", "vmeter out vctrl 0",
             "xf vctrl 0 filter", "cring vctrl 0 50f  ; the ring's control input", "rhold vctrl hold 1",
             "vhold hold 0 1.1", cp.NODESET, ".options method=trap rshunt=1e12", ".options reltol=1e-4", ".control"]
    for code in codes:
        text += [f"alter vb{k} dc = {vlogic * ((code >> k) & 1):.4f}" for k in range(5)]
        for side, up, dn in (("up", vlogic, 0), ("dn", 0, vlogic)):
            # a sweep whose buffers did not settle on their rails is repeated 0.1, 0.3, 1 and 2 mV away (as cp.sp)
            text += [f"alter vup dc = {up:.4f}", f"alter vdn dc = {dn:.4f}", "let r = 1",
                     "foreach dv 0 1e-4 3e-4 1e-3 2e-3", f"  let lo = {lo} + $dv", f"  let hi = {hi} + $dv",
                     f"  dc vhold $&lo $&hi {step}",
                     f"  let r = vecmax(abs(v(up) - {up:.4f}) + abs(v(dn) - {dn:.4f}) + abs(v(xdut.presetgate)))",
                     f"  if r < {PUMP_RESIDUAL:g}", "    break", "  end", "end",
                     f"echo @@residual {code} {side} $&r", f"wrdata pump_{side}_{code} i(vmeter)", "destroy all"]
    text += ["echo @@done", ".endc", ".end", ""]
    return "\n".join(text)


def pump_currents(header, netlist, folder, vlogic, codes):
    """{code: (vctrl sweep, up current, dn current)} in A at each of codes; the dn current is positive."""
    cells = cells_file(netlist, folder, ("sg13g2_buf_2",), "pump_cells.spice")
    log = ringtune.run_ngspice(pump_deck(header, netlist, cells, vlogic, codes), folder, "pump", check=False)
    if "@@done" not in log or cp.ERRORS.search(log):
        raise ringtune.SimulationError(f"pump: ngspice failed (see {Path(folder) / 'pump.log'})")
    residuals = [float(r) for r in re.findall(r"(?m)^@@residual \d+ \w+ (\S+)$", log)]
    if len(residuals) != 2 * len(codes) or max(residuals) > PUMP_RESIDUAL:
        raise measure.MeasureError(f"pump: {len(residuals)} sweeps, worst residual {max(residuals or [math.inf]):.3g} V:"
                                   " an operating point did not converge")
    out = {}
    for code in codes:
        sides = []
        for side in ("up", "dn"):
            table = np.loadtxt(Path(folder) / f"pump_{side}_{code}", ndmin=2)
            if table.shape[0] < 5 or not np.all(np.isfinite(table)):
                raise measure.MeasureError(f"pump_{side}_{code}: no usable sweep")
            sides.append(table)
        # the sweep variable is vhold; vctrl sits 1 ohm x the current from it
        out[code] = (sides[0][:, 0] - sides[0][:, 1], sides[0][:, 1], -sides[1][:, 1])
    return out


# -------------------------------------------------------------------------------- filter, pfd, refdelay

def filter_values(header, netlist, folder):
    text = "\n".join([
        "loop filter impedance (model bench)", f".include {header}", f".include {netlist}",
        "* a small-signal current into vctrl; 1 pS from each node gives the capacitors' nodes a dc path",
        "iac 0 vctrl dc 0 ac 1", "xf vctrl 0 filter", ".options rshunt=1e12", ".control", "ac dec 20 1k 1g",
        "wrdata filter_z.txt real(v(vctrl)) imag(v(vctrl))", "echo @@done", ".endc", ".end", ""])
    log = ringtune.run_ngspice(text, folder, "filter", check=False)
    if "@@done" not in log or ringtune.ERRORS.search(log):
        raise ringtune.SimulationError(f"filter: ngspice failed (see {Path(folder) / 'filter.log'})")
    table = np.loadtxt(Path(folder) / "filter_z.txt", ndmin=2)
    f, z = table[:, 0], table[:, 1] + 1j * table[:, 3]
    band = (f >= FILTER_BAND[0]) & (f <= FILTER_BAND[1])
    return modelfit.filter_fit(f[band], z[band])


def cells_file(netlist, folder, names, name):
    """The kit cells that the netlist lacks, copied from the kit's library into one file."""
    text = Path(netlist).read_text(errors="replace")
    library = ringtune.STDCELLS.read_text(errors="replace")
    found = []
    for cell in names:
        if ringtune.has_cell(text, cell):
            continue
        body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", library)
        if body is None:
            raise measure.MeasureError(f"{cell} is not in {ringtune.STDCELLS}")
        found.append(body[0])
    path = Path(folder) / name
    path.write_text("\n".join(found) + "\n")
    return path


def pfd_reset(header, netlist, folder, vlogic):
    """The detector's pulse at zero offset (the shorter of up and dn), second reference cycle: its reset delay."""
    cells = cells_file(netlist, folder, ("sg13g2_buf_2", "sg13g2_and2_1", "sg13g2_nand2_2"), "pfd_cells.spice")
    text = "\n".join([
        "detector reset delay at zero offset (model bench); drivers and loads as benches/pfd.sp",
        f".include {header}", f".include {netlist}", f".include {cells}",
        "vs vlogic 0 {vlogic}", "vr sr 0 pulse(0 {vlogic} 1n 50p 50p 2.45n 5n)",
        "vd sd 0 pulse(0 {vlogic} 1n 50p 50p 2.45n 5n)", "vc sc 0 {vlogic}",
        "xgr gr sr vlogic vlogic 0 sg13g2_and2_1", "xgd gd sd vlogic vlogic 0 sg13g2_and2_1",
        "xdr ref_d gr vlogic 0 sg13g2_buf_2", "xdd div gd vlogic 0 sg13g2_buf_2", "xdc slip_clr sc vlogic 0 sg13g2_buf_2",
        "xdut vlogic 0 ref_d div slip_clr up dn slip pfd",
        "* the pump's input gates (sg13g2_nand2_2 on up and dn in circuits/cp.spice), enabled",
        "ve pe 0 {vlogic}", "xbe en_cp pe vlogic 0 sg13g2_buf_2", "xcu upe up en_cp vlogic 0 sg13g2_nand2_2",
        "xcd dne dn en_cp vlogic 0 sg13g2_nand2_2", "csl slip 0 3f", ".ic v(up)=0 v(dn)=0",
        ".control", "tran 5p 9n 0 5p", "wrdata pfd.txt v(up) v(dn)", "echo @@done", ".endc", ".end", ""])
    log = ringtune.run_ngspice(text, folder, "pfd", check=False)
    if "@@done" not in log or ringtune.ERRORS.search(log):
        raise ringtune.SimulationError(f"pfd: ngspice failed (see {Path(folder) / 'pfd.log'})")
    data = measure.read_wrdata(str(Path(folder) / "pfd.txt"), ("up", "dn"))
    widths = []
    for side in ("up", "dn"):
        t, v = data[side]
        rise = measure.first_after(measure.crossings(t, v, vlogic / 2), 5.5e-9)
        widths.append(measure.first_after(measure.crossings(t, v, vlogic / 2, rising=False), rise) - rise)
    return min(widths)


def trim_steps(header, netlist, folder, vlogic):
    """(step, early reach, late reach) of the reference delay's trim in seconds, from TRIM_CODES."""
    body = (HERE / "refdelay.sp").read_text().splitlines()
    end = next(k for k, line in enumerate(body) if line.lower().startswith(".tran"))
    netlist_text = Path(netlist).read_text(errors="replace")
    text = [body[0], f".include {header}", f".include {netlist}"]
    if not ringtune.has_cell(netlist_text, "sg13g2_buf_1"):
        text.append(f".include {ringtune.STDCELLS}")
    text += body[1:end + 1] + [".control"]
    for code in TRIM_CODES:
        text += [f"alter vc{k} dc = {vlogic * ((code >> k) & 1):.4f}" for k in range(8)]
        text += ["run", f"meas tran d trig v(ref_buf) val={vlogic / 2:.4f} rise=1 targ v(ref_d) val={vlogic / 2:.4f} rise=1",
                 "let dps = d*1e12", f"echo @@trim {code} $&dps", "destroy all"]
    text += ["echo @@done", ".endc", ".end", ""]
    log = ringtune.run_ngspice("\n".join(text), folder, "trim", check=False)
    found = {int(c): float(d) for c, d in re.findall(r"(?m)^@@trim (\d+) (\S+)$", log)}
    if "@@done" not in log or sorted(found) != sorted(TRIM_CODES):
        raise ringtune.SimulationError(f"trim: ngspice failed (see {Path(folder) / 'trim.log'})")
    d = {code: value * 1e-12 for code, value in found.items()}
    mean = (d[255] - d[0]) / 255
    carries = [d[64] - d[63], d[128] - d[127], d[192] - d[191]]
    if mean <= 0 or min(carries) <= 0:
        raise measure.MeasureError("the reference delay's trim is not monotonic at its carries")
    return max(mean, *carries), d[128] - d[0], d[255] - d[128]


# ---------------------------------------------------------------------------------------------- main

def parameter_set(corner, points, kvco, trims, pump, filt, reset, trim, injected):
    r, c1, c2, rms = filt
    step, early, late = trim
    params = {"generator": "make model: benches/model.py (signoff sim signoff/kaoli.toml model --corner "
                           f"{corner}), {datetime.date.today().isoformat()}, schematic",
              "corner": corner, "n": N, "r_ohm": r, "c1_f": c1, "c2_f": c2, "filter_fit_rms": rms,
              "pfd_reset_s": reset, "trim_step_s": step, "trim_reach_early_s": early, "trim_reach_late_s": late,
              "icp_vmid_a": {str(c): float(np.interp(ringtune.VMID, pump[c][0], (pump[c][1] + pump[c][2]) / 2))
                             for c in sorted(pump)},
              "points": []}
    for tag, band, vctrl, f in points:
        f_lo, f_hi, f_lm, f_lp, volts = kvco[tag]
        f_ref, dn, code = trims[tag]
        v, up, down = pump[code]
        i_up, i_dn = modelfit.pump_current(v, up, vctrl), modelfit.pump_current(v, down, vctrl)
        icp = (i_up + i_dn) / 2
        fit, width, offset, _ = injected[tag]
        params["points"].append({
            "tag": tag, "f_out_hz": f, "f_ref_hz": f_ref, "band": band, "vctrl_v": vctrl,
            "kvco_hz_per_v": modelfit.slope(f_lm, volts[2], f_lp, volts[3]),
            "kvco_trim_hz_per_v": modelfit.slope(f_lo, volts[0], f_hi, volts[1]),
            "dn": dn, "icp_code": code, "icp_a": icp, "icp_up_a": i_up, "icp_dn_a": i_dn,
            "pump_offset_s": (i_up - i_dn) / icp * reset,
            "h": fit["h"], "h_local": fit["h_local"], "k_fit_rms_cycles": fit["rms"], "k_fit_span_cycles": fit["span"],
            "clks_offset_s": offset, "pulse_width_s": width})
    return params


def main():
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    vlogic = ringtune.corner_values(header)["vlogic"]
    committed = ROOT / "tests" / "cases" / f"model_{corner}.json"

    points, kvco, guide, _ = ring_points(header, netlist, folder)
    injected = {}
    for tag, band, vctrl, f in points:
        stage(f"inject {tag}: {PULSES * N * STEPS_PER_CYCLE} steps")
        data = injection_run(header, netlist, folder, tag, band, vctrl, f, vlogic, guide)
        injected[tag] = injection_figures(data, f)
        fit = injected[tag][0]
        stage(f"inject {tag}: h {100 * fit['h']:.4f} %, local {100 * fit['h_local']:.4f} %, rms "
              f"{fit['rms'] * 1e12 / f:.3f} ps, span {fit['span']:.3f} cycles; excess "
              + " ".join(f"{x:.4f}" for x in injected[tag][3]))
    # the pump trim (DR4): the logic's counts at Vmid -/+ 0.25 V and its f_ref register (the reference that
    # puts the lock point on 16 f_ref), then Icp measured at the codes chosen and at the range's ends
    trims = {}
    for tag, band, vctrl, f in points:
        f_ref = f / N
        dn = loop.count_difference(kvco[tag][0], kvco[tag][1], f_ref)
        trims[tag] = (f_ref, dn, loop.trim_code(dn, f_ref))
    codes = sorted({0, 31} | {code for *_, code in trims.values()})
    stage(f"pump: codes {' '.join(map(str, codes))}, up and dn")
    pump = pump_currents(header, netlist, folder, vlogic, codes)
    filt = filter_values(header, netlist, folder)
    reset = pfd_reset(header, netlist, folder, vlogic)
    trim = trim_steps(header, netlist, folder, vlogic)
    params = parameter_set(corner, points, kvco, trims, pump, filt, reset, trim, injected)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    stage("model")
    found = loop.figures(params)
    rows = loop.worst(found)

    for point in params["points"]:
        tag = point["tag"]
        print(f"band_{tag} = {point['band']}")
        print(f"vctrl_{tag}_v = {point['vctrl_v']:.4f}")
        print(f"f_out_{tag}_ghz = {point['f_out_hz'] / 1e9:.5f}")
        print(f"kvco_{tag}_mhz_per_v = {point['kvco_hz_per_v'] / 1e6:.2f}")
        print(f"kvco_trim_{tag}_mhz_per_v = {point['kvco_trim_hz_per_v'] / 1e6:.2f}")
        print(f"dn_{tag} = {point['dn']}")
        print(f"icp_code_{tag} = {point['icp_code']}")
        print(f"icp_{tag}_ua = {point['icp_a'] * 1e6:.3f}")
        print(f"pump_offset_{tag}_ps = {point['pump_offset_s'] * 1e12:.2f}")
        print(f"h_{tag}_pct = {100 * point['h']:.4f}")
        print(f"h_local_{tag}_pct = {100 * point['h_local']:.4f}")
        print(f"k_fit_rms_{tag}_ps = {point['k_fit_rms_cycles'] / point['f_out_hz'] * 1e12:.3f}")
        print(f"clks_offset_{tag}_signed_ps = {point['clks_offset_s'] * 1e12:.2f}")
        print(f"pulse_width_{tag}_ps = {point['pulse_width_s'] * 1e12:.2f}")
        for name, value in found[tag].items():
            print(f"{name}_{tag} = {value:.5g}")
    for code, icp in params["icp_vmid_a"].items():
        print(f"icp_code{code}_vmid_ua = {icp * 1e6:.3f}")
    print(f"r_kohm = {params['r_ohm'] / 1e3:.4f}")
    print(f"c1_pf = {params['c1_f'] * 1e12:.4f}")
    print(f"c2_pf = {params['c2_f'] * 1e12:.4f}")
    print(f"filter_fit_rms_pct = {100 * params['filter_fit_rms']:.3g}")
    print(f"pfd_reset_ps = {params['pfd_reset_s'] * 1e12:.1f}")
    print(f"trim_step_ps = {params['trim_step_s'] * 1e12:.4f}")
    print(f"trim_reach_early_ps = {params['trim_reach_early_s'] * 1e12:.2f}")
    print(f"trim_reach_late_ps = {params['trim_reach_late_s'] * 1e12:.2f}")
    for name, value in rows.items():
        print(f"{name} = {value:.5g}")
    print(f"spur_24_dbc = {found['24']['spur_dbc']:.4g}")
    print(f"spur_32_dbc = {found['32']['spur_dbc']:.4g}")

    if os.environ.get("MODEL_WRITE") == "1":
        committed.write_text(json.dumps(params, indent=1) + "\n")
        stage(f"wrote {committed.relative_to(ROOT)}")
    elif committed.exists():
        drift, key = modelfit.drift_pct(params, json.loads(committed.read_text()), DRIFT_KEYS)
        print(f"param_drift_pct = {drift:.4g}")
        stage(f"largest drift against {committed.relative_to(ROOT)}: {key}")
    else:
        # no figure: the param_drift row fails as unmeasured
        stage(f"no {committed.relative_to(ROOT)} to compare with: run make model; param_drift_pct not printed")
    print(f"run_minutes = {ringtune.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - STARTED) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ringtune.SimulationError, start.StartError, ValueError, OSError) as err:
        sys.exit(f"model: {err}")
