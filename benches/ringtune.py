"""Short free-running runs of the ring with its real loads: deck, simulation, frequency.

The osc bench sweeps every band with these functions, and the lock bench can use tune() to find
the band and control voltage that put the free-running ring at a target frequency at its corner.

With injection off, the pulse generator and the bandgap only hold a static state, yet they cost
over half of a run's time. So held() solves the whole deck once at the operating point with the
real pulse generator, and a sweep holds inj_p, inj_n and clk_s at those levels through the pulse
generator's own 350 ohm output resistance, biased through rppd from vdd. Runs that toggle inj_en,
and tune(), keep the real pulse generator.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# usable control window (the pump's compliance) and its middle
VCTRL_LOW, VCTRL_HIGH, VMID = 0.6, 1.6, 1.1

# band grid at tt and VMID, only to size the time step
F_BAND0, F_BAND31 = 1.87e9, 4.41e9

SETTLE_CYCLES = 10
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 50
HELD_NETS = ("inj_p", "inj_n", "clk_sp", "clk_sn")

# The npn13G2 model's thermal node goes to NaN on some Newton paths, at the operating point or in the
# first switching edges, and which gmin avoids it changes with the deck. A failed run is retried alone
# with the next value.
GMIN_TRIES = (1e-9, 1e-10, 1e-8, 1e-11, 1e-7)

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such vector|is not a valid|undefined parameter|too (few|many) parameters",
                    re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or its output can't give the figure."""


def nominal_frequency(band, vctrl=VMID):
    """Geometric guess between the end bands with a 12 %/V fine slope, for the time step only."""
    return F_BAND0 * (F_BAND31 / F_BAND0) ** (band / 31) * (1 + 0.12 * (vctrl - VMID))


def has_cell(netlist_text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", netlist_text) is not None


def _bias_lines(netlist_text, bandgap):
    """The real bandgap, or an rppd from vdd for about 100 uA into each block's ibias diode."""
    if bandgap and has_cell(netlist_text, "bandgap"):
        lines = ["* bias from the bandgap; outputs without their block go into an ibias-like diode",
                 "xbg vdd vlogic 0 vbg vbg_ok ibias_ring ibias_pg ibias_smp ibias_dv1 ibias_dv2 ibias_c2c "
                 "ibias_cp ibias_vwin ibias_ob bandgap"]
        for net in ("ibias_dv2", "ibias_c2c", "ibias_cp", "ibias_vwin"):
            lines += [f"xq_{net} {net} {net} e_{net} 0 npn13G2 Nx=1", f"xr_{net} e_{net} 0 0 rppd w=0.5u l=9.35u"]
        return lines
    lines = ["* bias: 15.7 kohm of rppd from vdd, about 100 uA into each block's ibias diode"]
    for net in ("ibias_ring", "ibias_pg", "ibias_smp", "ibias_dv1", "ibias_ob"):
        lines.append(f"xr_{net} vdd {net} 0 rppd w=0.5u l=30u")
    return lines


def _load_lines(netlist_text):
    lines = []
    if has_cell(netlist_text, "sampler"):
        lines.append("xsmp vdd vlogic 0 ibias_smp clk_sp clk_sn o1p o1n early sampler")
    else:
        lines += ["* stand-in for the sampler until its cell exists: its input bases and its ibias diode",
                  "cs_p o1p 0 10f", "cs_n o1n 0 10f", "cs_ck clk_sp clk_sn 10f",
                  "xq_smp ibias_smp ibias_smp e_smp 0 npn13G2 Nx=1", "xr_smp e_smp 0 0 rppd w=0.5u l=9.35u"]
    if has_cell(netlist_text, "outbuf"):
        lines += ["xob vdd 0 ibias_ob o2p o2n ckout_p ckout_n outbuf", "cl_p ckout_p 0 100f", "cl_n ckout_n 0 100f"]
    else:
        lines += ["* stand-in for the output buffer until its cell exists",
                  "cb_p o2p 0 10f", "cb_n o2n 0 10f",
                  "xq_ob ibias_ob ibias_ob e_ob 0 npn13G2 Nx=1", "xr_ob e_ob 0 0 rppd w=0.5u l=9.35u"]
    if has_cell(netlist_text, "cml_div2"):
        lines += ["xdv1 vdd 0 ibias_dv1 o3p o3n d1p d1n cml_div2",
                  "* stand-in for the second divider's input", "cd_p d1p 0 10f", "cd_n d1n 0 10f"]
    else:
        lines += ["* stand-in for the divider until its cell exists",
                  "cd_p o3p 0 10f", "cd_n o3n 0 10f",
                  "xq_dv ibias_dv1 ibias_dv1 e_dv 0 npn13G2 Nx=1", "xr_dv e_dv 0 0 rppd w=0.5u l=9.35u"]
    return lines


def _injection_lines(netlist_text, inj_en, levels):
    """The real pulse generator with no reference edge, or its held levels behind its 350 ohm loads."""
    if levels is None and has_cell(netlist_text, "pulsegen"):
        return [f"vie inj_en_in 0 {{vlogic*{inj_en}}}",
                "xbie inj_en inj_en_in vlogic 0 sg13g2_buf_1",
                "vref ref 0 0",
                "xrb vlogic 0 ref ref_buf refbuf" if has_cell(netlist_text, "refbuf")
                else "xbref ref_buf ref vlogic 0 sg13g2_buf_1",
                "xpg vdd vlogic 0 ibias_pg ref_buf inj_en band0 band1 band2 band3 band4 inj_p inj_n clk_sp clk_sn "
                "pulsegen"]
    if levels is None:
        # no pulse generator yet: inj_p low and inj_n high at its planned 350 mV swing
        levels = {"inj_p": "{vdd-0.35}", "inj_n": "{vdd}", "clk_sp": "{vdd-0.35}", "clk_sn": "{vdd}"}
        lines = ["* the pulse generator's held state (inj_p low, inj_n high) until its cell exists"]
    else:
        lines = ["* the pulse generator's held levels, solved with the real cell at this corner"]
    for net in HELD_NETS:
        lines += [f"vh_{net} h_{net} 0 {levels[net]}", f"xrh_{net} h_{net} {net} 0 rppd w=2u l=2.42u"]
    lines += ["xq_pg ibias_pg ibias_pg e_pg 0 npn13G2 Nx=1", "xr_pg e_pg 0 0 rppd w=0.5u l=9.35u"]
    return lines


def deck(header, netlist, runs, *, inj_en=0, levels=None, bandgap=False, temp=None, operating_point=False,
         gmin=GMIN_TRIES[0]):
    """Free-running runs of the ring on its real loads, one transient each in one ngspice session.

    runs is a list of (band, vctrl, f_guess, cycles, name); band bits come through kit buffers and
    vctrl through rppd. Each transient writes name.txt with v(o1p)-v(o1n) and the supply current.
    """
    netlist_text = Path(netlist).read_text(errors="replace")
    vlogic = float(os.environ.get("SIGNOFF_VLOGIC", "1.2"))
    band, vctrl = runs[0][:2]
    lines = [f"ring free-running, {len(runs)} runs from band {band} at vctrl {vctrl:.3f} V, inj_en {inj_en}",
             f".include {header}", f".include {netlist}"]
    if not has_cell(netlist_text, "sg13g2_buf_1"):
        lines.append(f".include {STDCELLS}")
    if temp is not None:
        lines.append(f".temp {temp}")
    # abstol and vntol: 0.1 nA and 10 uV move f by 1e-4 and save a tenth of the Newton iterations
    lines += [f".option method=trap gmin={gmin:g} abstol=1e-10 vntol=1e-5", "",
              "vsup vdd 0 {vdd}", "vlog vlogic 0 {vlogic}", "",
              "* band bits through kit buffers"]
    for bit in range(5):
        lines += [f"vb{bit} band{bit}_in 0 {vlogic * ((band >> bit) & 1)}",
                  f"xbb{bit} band{bit} band{bit}_in vlogic 0 sg13g2_buf_1"]
    lines += ["", "* control voltage through 10 kohm of rppd, the filter's stand-in",
              f"vct vc 0 {vctrl:.4f}", "xrct vc vctrl 0 rppd w=0.5u l=19u", ""]
    lines += _bias_lines(netlist_text, bandgap) + [""]
    lines += ["xring vdd vlogic 0 ibias_ring vctrl band0 band1 band2 band3 band4 inj_p inj_n o1p o1n o2p o2n o3p o3n "
              "ring", ""]
    lines += _injection_lines(netlist_text, inj_en, levels) + [""]
    lines += _load_lines(netlist_text) + [""]
    lines += ["* start-up kick into stage 1, over long before the settling cycles end",
              "ikick o1n 0 pulse(0 50u 0 50p 50p 100p 1)", "", ".control"]
    if operating_point:
        lines.append("op")
        for net in HELD_NETS:
            lines += [f"let held_{net} = v({net})", f"echo held_{net} $&held_{net}"]
    for band, vctrl, f_guess, cycles, name in ([] if operating_point else runs):
        step = 1 / f_guess / STEPS_PER_CYCLE
        lines += [f"alter vb{bit} dc = {vlogic * ((band >> bit) & 1)}" for bit in range(5)]
        lines += [f"alter vct dc = {vctrl:.4f}", f"echo @@start {name}",
                  f"tran {step:.4e} {cycles * STEPS_PER_CYCLE * step:.4e} 0 {step:.4e}",
                  f"wrdata {name}.txt v(o1p)-v(o1n) i(vsup)", f"echo @@end {name}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def prepare(folder):
    """The run folder, with the kit's start-up file beside the decks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = os.environ.get("SPICE_USERINIT_DIR")
    if init and Path(init, ".spiceinit").exists() and Path(init).resolve() != folder.resolve():
        shutil.copy(Path(init, ".spiceinit"), folder / ".spiceinit")
    if not (folder / ".spiceinit").exists():
        raise SimulationError(f"no .spiceinit for ngspice in {folder} or $SPICE_USERINIT_DIR")
    return folder


def run_ngspice(text, folder, name, check=True):
    """Write and run one deck in folder; return its log, or raise SimulationError.

    With check=False only a crash raises, and the caller judges each run's part of the log.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    # line-buffered, with stderr in the same stream, so that each error lands inside its own run's part
    done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    if (check and ERRORS.search(log)) or (done.returncode != 0 and "@@start" not in log):
        raise SimulationError(f"{name}: ngspice failed (see {folder / (name + '.log')})")
    return log


def _run_failed(log, name):
    """Whether one run of a session failed: its part of the log shows an error, or it never ended."""
    part = re.search(rf"(?ms)^@@start {re.escape(name)}$(.*?)^@@end {re.escape(name)}$", log)
    return part is None or ERRORS.search(part[1]) is not None


def waveform(folder, name):
    """(t, v, i) of one transient: v(o1p)-v(o1n) and the supply current."""
    data = Path(folder) / f"{name}.txt"
    if not data.exists():
        raise SimulationError(f"{name}: no waveform written")
    table = np.loadtxt(data, ndmin=2)
    if table.shape[0] < 10 or table.shape[1] < 4 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{name}: no usable waveform")
    return table[:, 0], table[:, 1], table[:, 3]


def held(header, netlist, folder, band=16, vctrl=VMID, *, inj_en=0, bandgap=False, temp=None):
    """The pulse generator's held output levels at the operating point, and the gmin that solved it.

    Levels are None without the cell. The gmin is the one to try first in runs of the same deck.
    """
    if not has_cell(Path(netlist).read_text(errors="replace"), "pulsegen"):
        return None, GMIN_TRIES[0]
    runs = [(band, vctrl, nominal_frequency(band), 1, "held")]
    for gmin in GMIN_TRIES:
        try:
            log = run_ngspice(deck(header, netlist, runs, inj_en=inj_en, bandgap=bandgap, temp=temp, gmin=gmin,
                                   operating_point=True), folder, f"held_inj{inj_en}", check=False)
        except SimulationError:
            continue
        levels = {net: re.search(rf"(?m)^held_{net}\s+([-+0-9.eE]+)\s*$", log) for net in HELD_NETS}
        if not ERRORS.search(log) and all(levels.values()):
            return {net: f"{float(found[1]):.6f}" for net, found in levels.items()}, gmin
    raise SimulationError(f"held levels: no operating point with any gmin of {GMIN_TRIES}")


def probe(header, netlist, folder, band=16, vctrl=VMID, *, gmin=GMIN_TRIES[0], **options):
    """A rough frequency from a short run, to size the time steps of a sweep at this corner."""
    runs = [(band, vctrl, nominal_frequency(band), 10, "probe")]
    (Path(folder) / "probe.txt").unlink(missing_ok=True)
    for other in (gmin, *(value for value in GMIN_TRIES if value != gmin)):
        if not _run_failed(run_ngspice(deck(header, netlist, runs, gmin=other, **options), folder, "probe",
                                       check=False), "probe"):
            break
    else:
        raise SimulationError(f"probe: failed with every gmin of {GMIN_TRIES}")
    t, v, _ = waveform(folder, "probe")
    edges = rising_crossings(t, v)
    if len(edges) < 6:
        raise SimulationError("probe: the ring did not start")
    return 1 / np.median(np.diff(edges[len(edges) // 2:]))


def rising_crossings(t, v):
    """Times where v crosses zero upwards, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def frequency(t, v, settle=SETTLE_CYCLES, measured=MEASURED_CYCLES, min_swing=0.1):
    """Mean frequency over the whole cycles after the first settle cycles.

    Raises ValueError when fewer than measured cycles follow the settling ones, when the
    differential swing is below min_swing, or when the periods still drift by over 2 %.
    """
    edges = rising_crossings(t, v)
    if len(edges) < settle + measured + 1:
        raise ValueError(f"{len(edges)} rising crossings, {settle + measured + 1} needed")
    edges = edges[settle:]
    periods = np.diff(edges)
    window = (np.asarray(t) >= edges[0]) & (np.asarray(t) <= edges[-1])
    swing = np.ptp(np.asarray(v)[window])
    if swing < min_swing:
        raise ValueError(f"differential swing {swing:.3f} V: not oscillating")
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise ValueError("periods still drift by more than 2 %")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def sweep(header, netlist, folder, points, *, name="sweep", inj_en=0, levels=None, bandgap=False, temp=None,
          cycles=None, gmin=GMIN_TRIES[0]):
    """Free-running frequencies in Hz at points [(band, vctrl, f_guess or None)], one ngspice session.

    A run that failed is run again alone with the next gmin; a run whose guess was too far off for
    its cycles is run again alone with the step it showed.
    """
    cycles = cycles or SETTLE_CYCLES + MEASURED_CYCLES + 2
    runs = [(band, vctrl, f_guess or nominal_frequency(band, vctrl), cycles,
             f"{name}_b{band:02d}_v{vctrl:.3f}".replace(".", "p")) for band, vctrl, f_guess in points]
    options = dict(inj_en=inj_en, levels=levels, bandgap=bandgap, temp=temp)
    for run in runs:
        for suffix in ("", "_again", "_step"):
            (Path(folder) / f"{run[4]}{suffix}.txt").unlink(missing_ok=True)
    log = run_ngspice(deck(header, netlist, runs, gmin=gmin, **options), folder, name, check=False)
    found = []
    for run in runs:
        failed = _run_failed(log, run[4]) or not (Path(folder) / f"{run[4]}.txt").exists()
        tries = [other for other in GMIN_TRIES if other != gmin] if failed else ()
        for other in tries:
            again = run[4] + "_again"
            log_again = run_ngspice(deck(header, netlist, [run[:4] + (again,)], gmin=other, **options), folder, again,
                                    check=False)
            if not _run_failed(log_again, again) and (Path(folder) / f"{again}.txt").exists():
                run = run[:4] + (again,)
                break
        else:
            if tries:
                raise SimulationError(f"{run[4]}: failed with every gmin of {GMIN_TRIES}")
        t, v, _ = waveform(folder, run[4])
        try:
            found.append(frequency(t, v))
            continue
        except ValueError as why:
            edges = rising_crossings(t, v)
            if len(edges) < 4:
                raise SimulationError(f"{run[4]}: {why}") from None
        again = run[4] + "_step"
        run_ngspice(deck(header, netlist, [run[:2] + (1 / np.median(np.diff(edges)), cycles + 2, again)],
                         gmin=gmin, **options), folder, again)
        t, v, _ = waveform(folder, again)
        try:
            found.append(frequency(t, v))
        except ValueError as why:
            raise SimulationError(f"{run[4]}: {why}") from None
    return found


def free_running(header, netlist, folder, band, vctrl, *, f_guess=None, name=None, **options):
    """Free-running frequency in Hz at one band and control voltage."""
    name = name or f"ring_b{band:02d}_v{vctrl:.3f}".replace(".", "p")
    return sweep(header, netlist, folder, [(band, vctrl, f_guess)], name=name, **options)[0]


def tune(header, netlist, folder, f_target, *, temp=None, tolerance=1e-3, bandgap=False):
    """Band and control voltage that give f_free = f_target at this corner, from short ring runs.

    These runs keep the real pulse generator. With bandgap=True they keep the real bandgap too, whose
    deck found no operating point at the fast corner; through rppd the tails move by about a quarter
    of ibias's relative error (widlar), so f by about 0.05 of it.

    The band is the one whose frequency at VMID is nearest f_target, found by bisection (frequency
    rises with band); vctrl then follows by secant steps inside the window. Returns (band, vctrl, f).
    """
    _, gmin = held(header, netlist, folder, bandgap=bandgap, temp=temp)
    cache = {}

    def at(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in cache:
            cache[key] = free_running(header, netlist, folder, band, vctrl, bandgap=bandgap, temp=temp, gmin=gmin,
                                      name=f"tune_{len(cache):02d}")
        return cache[key]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, VMID) > f_target:
            high = middle
        else:
            low = middle
    band = min((low, high), key=lambda b: abs(math.log(at(b, VMID) / f_target)))
    v0, f0 = VMID, at(band, VMID)
    v1 = VMID + (0.2 if f0 < f_target else -0.2)
    f1 = at(band, v1)
    for _ in range(6):
        if abs(f1 / f_target - 1) < tolerance or f1 == f0:
            break
        v2 = min(max(v1 + (f_target - f1) * (v1 - v0) / (f1 - f0), VCTRL_LOW), VCTRL_HIGH)
        v0, f0, v1, f1 = v1, f1, v2, at(band, v2)
    return band, v1, f1
