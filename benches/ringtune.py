"""Short free-running runs of the ring with its real loads: deck, simulation, frequency.

The osc bench sweeps every band with these functions, and the lock, hold and pulse generator
benches use tune() to find the band and control voltage that put the free-running ring at a
target frequency at their corner.

The ring is biased from the bandgap cell as in circuits/kaoli.spice, and the pulse generator is
the real cell with injection held off, or its outputs held at the levels it gives. Band bits,
vctrl and the supply are changed between the runs of one session with alter, and each run starts
from its own operating point, so every tail and thermal node starts at its own settings. Such a
deck's plain Newton solve fails from ngspice's first guess, and its gmin stepping sent an npn13G2
thermal node to NaN on some paths until it stepped by 3 (OP_OPTIONS); a run that still fails is run again with other gmin values (at most 10 nS: 100 nS
moves the bandgap and f by 0.4 %), then with the bandgap's nodes held at its own operating point
(solved alone at the run's supply), and last from the deck's starting state as benches/start.py
finds it (power-up from zero supplies with self-heating off, the bandgap's operating point put in,
a settling run with self-heating on), every node held there for the operating point (.ic without
uic). That start leaves the bandgap some hundred nanoseconds from settled: in it the ring's supply
sensitivity read 24 %/V against 0.3 %/V from the deck's own operating point, so it is the last
resort, and its runs settle 30 more cycles. The osc bench's sweeps pass vntol 1 uV and 200 iterations
a gmin step (run_points' vntol and op_options): with the default 10 uV here, gmin stepping ended its
steps on states not yet solved and failed at fast. Only a netlist without the bandgap cell (the swap
series and the pulse generator bench tune the ring on a part of the top level) falls back to
rppd from vdd for each block's 100 uA.
"""

import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# usable control window (the pump's compliance) and its middle
VCTRL_LOW, VCTRL_HIGH, VMID = 0.6, 1.6, 1.1

# the ring's law at tt and VMID: f ~ (fixed units + band), only for guesses and time steps
FIXED_UNITS = 22
F_UNIT = 82.3e6
FINE_PER_VOLT = 0.14

SETTLE_CYCLES = 10
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 50
HELD_LEVELS = {"inj_p": "{vdd-0.35}", "inj_n": "{vdd}", "clk_sp": "{vdd-0.35}", "clk_sn": "{vdd}"}

# The npn13G2 model's thermal node goes to NaN on some Newton paths, and which gmin avoids it changes
# with the deck. A failed run is retried alone with the next value.
GMIN_TRIES = (1e-9, 1e-10, 1e-8, 1e-11, 1e-7)
# 100 nS to ground moves the bandgap's high-impedance nodes and f by about 0.4 %: measured runs stop at 10 nS
MEASURING_GMIN = (1e-9, 1e-10, 1e-8, 1e-11)
HELD_EXTRA_CYCLES = 30
FIRST_TUNE_GUESS, FIRST_TUNE_CYCLES = 1.2, 36
# The operating point: the plain Newton solve fails on these decks from ngspice's first guess, and
# ngspice's dynamic gmin stepping, dividing the added conductance by 10 a step, sent an npn13G2
# thermal node to NaN in 2 to 3 of 8 ring decks at slow (bands 0, 7, 31; the tune's band 7), after
# which true gmin and source stepping failed too. Steps of 3 kept every one of those 8 on its path
# (hand decks of the osc sweep at slow, 2026-12-21), at no cost in time.
OP_OPTIONS = "gminfactor=3"

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such vector|is not a valid|undefined parameter|too (few|many) parameters",
                    re.I | re.M)

# nets driven by a source of the deck, or changed between runs: never held by .ic
HELD_NETS = tuple(HELD_LEVELS)
SOURCE_NETS = re.compile(r"^(vdd|vdd_ring|vlogic|vc|vss|band\d_in|inj_en_in|ref|vctrl|h_\w+)$")


class SimulationError(RuntimeError):
    """ngspice failed, or its output can't give the figure."""


def nominal_frequency(band, vctrl=VMID):
    """The ring's law at tt: tail current and load conductance both ~ (22 + band), fine ~14 %/V."""
    return F_UNIT * (FIXED_UNITS + band) * (1 + FINE_PER_VOLT * (vctrl - VMID))


def has_cell(netlist_text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", netlist_text) is not None


def subckt_ports(netlist_text, name):
    """Port names of a subcircuit, continuation lines included, or None."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+(.*)$", text)
    return None if found is None else [p.lower() for p in found[1].split() if "=" not in p]


def instance(netlist_text, cell, name, nets):
    """An instance line of cell, each port on the net that nets names for it, else on its own name."""
    ports = subckt_ports(netlist_text, cell)
    if ports is None:
        raise SimulationError(f"the netlist has no {cell} subcircuit")
    wired = {"vss": "0", **nets}
    return f"{name} {' '.join(wired.get(port, port) for port in ports)} {cell}"


def corner_values(header):
    """vdd and vlogic of signoff's header (.param lines)."""
    text = Path(header).read_text(errors="replace")
    values = {}
    for key in ("vdd", "vlogic"):
        found = re.search(rf"(?im)^\s*\.param\s+{key}\s*=\s*([-+0-9.eE]+)", text)
        if found is None:
            raise SimulationError(f"{header}: no .param {key}")
        values[key] = float(found[1])
    return values


def _bias_lines(netlist_text):
    """The bandgap as in the top level, or rppd from vdd where the netlist has no bandgap cell."""
    if has_cell(netlist_text, "bandgap"):
        lines = ["* bias from the bandgap; outputs without their block go into an ibias-like diode",
                 instance(netlist_text, "bandgap", "xbg", {})]
        fed = {"ibias_ring", "ibias_pg", "ibias_smp", "ibias_dv1", "ibias_ob"}
        for port in subckt_ports(netlist_text, "bandgap"):
            if port.startswith("ibias") and port not in fed:
                lines += [f"xq_{port} {port} {port} e_{port} 0 npn13G2 Nx=1",
                          f"xr_{port} e_{port} 0 0 rppd w=0.5u l=9.35u"]
        return lines
    lines = ["* no bandgap cell in this netlist: 15.7 kohm of rppd from vdd, about 100 uA into each ibias"]
    for net in ("ibias_ring", "ibias_pg", "ibias_smp", "ibias_dv1", "ibias_ob"):
        lines.append(f"xr_{net} vdd {net} 0 rppd w=0.5u l=30u")
    return lines


def _load_lines(netlist_text):
    lines = []
    if has_cell(netlist_text, "sampler"):
        lines.append(instance(netlist_text, "sampler", "xsmp", {"ibias": "ibias_smp", "ip": "o1p", "in": "o1n"}))
    else:
        lines += ["* stand-in for the sampler: its input bases and its ibias diode",
                  "cs_p o1p 0 10f", "cs_n o1n 0 10f", "cs_ck clk_sp clk_sn 10f",
                  "xq_smp ibias_smp ibias_smp e_smp 0 npn13G2 Nx=1", "xr_smp e_smp 0 0 rppd w=0.5u l=9.35u"]
    if has_cell(netlist_text, "outbuf"):
        lines += [instance(netlist_text, "outbuf", "xob", {"ibias": "ibias_ob", "ip": "o2p", "in": "o2n"}),
                  "cl_p ckout_p 0 100f", "cl_n ckout_n 0 100f"]
    else:
        lines += ["* stand-in for the output buffer", "cb_p o2p 0 10f", "cb_n o2n 0 10f",
                  "xq_ob ibias_ob ibias_ob e_ob 0 npn13G2 Nx=1", "xr_ob e_ob 0 0 rppd w=0.5u l=9.35u"]
    if has_cell(netlist_text, "cml_div2"):
        lines += [instance(netlist_text, "cml_div2", "xdv1",
                           {"ibias": "ibias_dv1", "ip": "o3p", "in": "o3n", "op": "d1p", "on": "d1n"}),
                  "* the second divider's input", "cd_p d1p 0 10f", "cd_n d1n 0 10f"]
    else:
        lines += ["* stand-in for the divider", "cd_p o3p 0 10f", "cd_n o3n 0 10f",
                  "xq_dv ibias_dv1 ibias_dv1 e_dv 0 npn13G2 Nx=1", "xr_dv e_dv 0 0 rppd w=0.5u l=9.35u"]
    return lines


def _injection_lines(netlist_text, inj_en, vlogic, levels=None):
    """The real pulse generator with no reference edge, or held levels behind 350 ohm.

    levels are the pulse generator's outputs solved with the real cell (held_levels); without the
    cell, its planned levels stand in.
    """
    if levels is not None:
        lines = ["* the pulse generator's held levels, solved with the real cell at this corner"]
        for net in HELD_LEVELS:
            lines += [f"vh_{net} h_{net} 0 {levels[net]:.6f}", f"xrh_{net} h_{net} {net} 0 rppd w=2u l=2.42u"]
        return lines + ["xq_pg ibias_pg ibias_pg e_pg 0 npn13G2 Nx=1", "xr_pg e_pg 0 0 rppd w=0.5u l=9.35u"]
    if has_cell(netlist_text, "pulsegen"):
        return [f"vie inj_en_in 0 {vlogic * inj_en:.4f}", "xbie inj_en inj_en_in vlogic 0 sg13g2_buf_1",
                "vref ref 0 0",
                "xrb vlogic 0 ref ref_buf refbuf" if has_cell(netlist_text, "refbuf")
                else "xbref ref_buf ref vlogic 0 sg13g2_buf_1",
                instance(netlist_text, "pulsegen", "xpg", {"ibias": "ibias_pg"})]
    lines = ["* no pulse generator in this netlist: inj_p low and inj_n high at its 350 mV swing"]
    for net, level in HELD_LEVELS.items():
        lines += [f"vh_{net} h_{net} 0 {level}", f"xrh_{net} h_{net} {net} 0 rppd w=2u l=2.42u"]
    lines += ["xq_pg ibias_pg ibias_pg e_pg 0 npn13G2 Nx=1", "xr_pg e_pg 0 0 rppd w=0.5u l=9.35u"]
    return lines


def deck_lines(header, netlist, band=16, vctrl=VMID, inj_en=0, levels=None):
    """The ring on its real loads and bias, without .control: sources, instances, loads.

    Band bits and vctrl come through rppd (vctrl through 10 kohm, the filter's stand-in). With
    levels, the pulse generator is replaced by its held outputs (injection off).
    """
    netlist_text = Path(netlist).read_text(errors="replace")
    vlogic = corner_values(header)["vlogic"]
    lines = ["vsup vdd 0 {vdd}", "vlog vlogic 0 {vlogic}", "",
             "* band bits are static here: each through 1 kohm of rppd, a logic output's resistance"]
    for bit in range(5):
        lines += [f"vb{bit} band{bit}_in 0 {vlogic * ((band >> bit) & 1):.4f}",
                  f"xbb{bit} band{bit}_in band{bit} 0 rppd w=1u l=3.6u"]
    lines += ["", "* control voltage through 10 kohm of rppd, the filter's stand-in",
              f"vct vc 0 {vctrl:.4f}", "xrct vc vctrl 0 rppd w=0.5u l=19u", ""]
    lines += _bias_lines(netlist_text) + [""]
    lines += ["vmring vdd vdd_ring 0", instance(netlist_text, "ring", "xring", {"ibias": "ibias_ring", "vdd": "vdd_ring"}),
              ""]
    lines += _injection_lines(netlist_text, inj_en, vlogic, levels) + [""]
    lines += _load_lines(netlist_text) + [""]
    lines += ["* start-up kick into stage 1, over long before the settling cycles end",
              "ikick o1n 0 pulse(0 50u 0 50p 50p 100p 1)"]
    return lines


def starting_state(header, netlist, folder, lines, name="start"):
    """Node voltages to start every run of this deck from (benches/start.py), source nets left out."""
    import start

    try:
        state = start.initial_state(header, netlist, folder, lines, name=name)
    except start.StartError as why:
        raise SimulationError(str(why)) from None
    return {node: value for node, value in state.items() if not SOURCE_NETS.match(node)}


def bandgap_nodes(header, netlist, folder, lines, vdd=None):
    """The bandgap's own operating point at this supply, as {node: volts} for .ic, or {} without one.

    The cell is solved alone with each output into a bias diode (as benches/start.py does); holding
    only its nodes leaves every other node to the deck's own operating point.
    """
    import start

    line = next((entry for entry in lines if start.instance_model(entry) == "bandgap"), None)
    if line is None:
        return {}
    name = f"bandgap_alone_{'nominal' if vdd is None else f'{vdd:.4f}'.replace('.', 'p')}"
    with_supply = header
    if vdd is not None:
        with_supply = Path(folder) / f"{name}_header.spice"
        with_supply.write_text(re.sub(r"(?im)^(\s*\.param\s+vdd\s*=\s*)[-+0-9.eE]+", rf"\g<1>{vdd:.5f}",
                                      Path(header).read_text(errors="replace")))
    try:
        return start.bandgap_alone(str(with_supply), netlist, folder, line, name)
    except start.StartError as why:
        raise SimulationError(str(why)) from None


def held_levels(header, netlist, folder, lines, state_of):
    """The pulse generator's outputs at the deck's operating point with injection off, as {net: volts}.

    Tries a plain operating point with each gmin, then one held at the deck's starting state.
    """
    for gmin, held in [(value, False) for value in GMIN_TRIES[:3]] + [(GMIN_TRIES[0], True)]:
        solve = "tran 1p 2p" if held else "op"
        echoes = [f"let held_{net} = mean(v({net}))\necho held_{net} $&held_{net}" for net in HELD_NETS]
        text = session(header, netlist, lines, state_of() if held else {}, [], gmin=gmin).replace(
            ".control", "\n".join([".control", solve, *echoes]), 1)
        try:
            log = run_ngspice(text, folder, "held", check=False)
        except SimulationError:
            continue
        found = {net: re.search(rf"(?m)^held_{net}\s+([-+0-9.eE]+)\s*$", log) for net in HELD_NETS}
        if not ERRORS.search(log) and all(found.values()):
            return {net: float(value[1]) for net, value in found.items()}
    raise SimulationError("held levels: no operating point of the deck")


def stop_time(step, steps):
    """A transient's stop time, written as exactly steps times step (both as ngspice reads them)."""
    return f"{round(steps) * float(f'{step:.4e}'):.10g}"


def session(header, netlist, lines, state, runs, *, gmin=GMIN_TRIES[0], probes=(), klu=False, vntol=1e-5,
            op_options=OP_OPTIONS, klu_held=False, nodeset=None):
    """One ngspice session of free-running runs from the starting state, as deck text.

    runs is a list of (settings, f_guess, cycles, name); settings is a dict with band, vctrl and
    optionally vdd and inj_en, applied with alter before each transient. Each transient writes
    name.txt with v(o1p)-v(o1n), i(vsup), v(o1p), the ring's own supply current and the probes.
    nodeset ({node: volts}) guides each operating point (.nodeset): held for its first iterations only,
    so the runs still start from their own operating points.
    """
    netlist_text = Path(netlist).read_text(errors="replace")
    values = corner_values(header)
    text = [f"ring free-running, {len(runs)} runs", f".include {header}", f".include {netlist}"]
    if not has_cell(netlist_text, "sg13g2_buf_1"):
        text.append(f".include {STDCELLS}")
    # abstol 0.1 nA and vntol 10 uV moved f by 1e-4 and saved a tenth of the Newton iterations; vntol 1 uV
    # (the osc bench's SWEEP_VNTOL) costs 0.4 % more transient iterations and moves f by 3e-7, and the operating points need it
    text += [f".option method=trap gmin={gmin:g} abstol=1e-10 vntol={vntol:g} {op_options}", *lines]
    if klu and (not state or klu_held):
        # KLU: 18 % less time than Sparse on 8 sweep runs of the held-level deck at slow (hand decks), all
        # solved; with the real pulse generator one operating point in two failed with KLU at tt (osc,
        # supply pair), so it is the sweep's choice. KLU can't hold a node that only OSDI resistors
        # touch (.ic), so a session started from a state keeps Sparse unless its held nodes are all
        # touched by a built-in device (klu_held: npn13G2 thermal nodes and the pulse generator's outputs).
        text.append(".option klu")
    text += [f".ic v({node})={value:.6g}" for node, value in sorted(state.items())]
    text += [f".nodeset v({node})={value:.6g}" for node, value in sorted((nodeset or {}).items())]
    # only what wrdata writes: saving every node of the deck at every step costs time for nothing
    text += [".control", f"save {' '.join(['o1p', 'o1n', 'vsup#branch', 'vmring#branch', *probes])}"]
    vectors = ["v(o1p)-v(o1n)", "i(vsup)", "v(o1p)", "i(vmring)", *probes]
    for settings, f_guess, cycles, name in runs:
        # the step as printed, and a stop time a whole number of those steps: a stop rounded apart from
        # the steps left a last step of 20 fs, which ngspice rejected (timestep too small) at slow, band 26
        step = float(f"{1 / f_guess / STEPS_PER_CYCLE:.4e}")
        text += settings_lines(settings, values)
        text += [f"echo @@start {name}", f"tran {step:.4e} {stop_time(step, cycles * STEPS_PER_CYCLE)} 0 {step:.4e}",
                 f"wrdata {name}.txt {' '.join(vectors)}", f"echo @@end {name}", "destroy all"]
    text += [".endc", ".end", ""]
    return "\n".join(text)


def settings_lines(settings, values):
    """alter lines that set band, vctrl, vdd (the corner's where not given) and inj_en (where given)."""
    band = settings["band"]
    lines = [f"alter vb{bit} dc = {values['vlogic'] * ((band >> bit) & 1):.4f}" for bit in range(5)]
    lines += [f"alter vct dc = {settings['vctrl']:.4f}", f"alter vsup dc = {settings.get('vdd', values['vdd']):.5f}"]
    if "inj_en" in settings:
        lines.append(f"alter vie dc = {values['vlogic'] * settings['inj_en']:.4f}")
    return lines


def operating_point(header, netlist, folder, lines, settings, *, name="op", klu=False, gmins=MEASURING_GMIN):
    """Every node voltage of the deck's own operating point at settings, thermal nodes included.

    settings as for session(). Tries each of gmins in turn (a failed try costs up to a minute on the
    real pulse generator's deck); raises SimulationError when none solves it.
    """
    import start

    values = corner_values(header)
    for gmin in gmins:
        text = session(header, netlist, lines, {}, [], gmin=gmin, klu=klu).replace(
            ".control", "\n".join([".control", *settings_lines(settings, values), "op", f"wrnodev {name}.txt"]), 1)
        (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
        log = run_ngspice(text, folder, name, check=False)
        if ERRORS.search(log) or not (Path(folder) / f"{name}.txt").exists():
            continue
        try:
            return start.node_voltages(Path(folder) / f"{name}.txt")
        except start.StartError:
            continue
    raise SimulationError(f"{name}: no operating point with any gmin of {gmins}")


def cpu_minutes():
    """CPU minutes of this process and its finished children (the ngspice runs): a bench's run_minutes."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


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


def table(folder, name, columns=2):
    """The wrdata table of one transient: time, then one value column for each vector."""
    data = Path(folder) / f"{name}.txt"
    if not data.exists():
        raise SimulationError(f"{name}: no waveform written")
    try:
        values = np.loadtxt(data, ndmin=2)
    except ValueError as why:
        raise SimulationError(f"{name}: unreadable waveform ({why})") from None
    if values.shape[0] < 10 or values.shape[1] < 2 * columns or not np.all(np.isfinite(values)):
        raise SimulationError(f"{name}: no usable waveform")
    return np.column_stack([values[:, 0], values[:, 1::2]])


def waveform(folder, name):
    """(t, v, i) of one transient: v(o1p)-v(o1n) and the supply current."""
    values = table(folder, name)
    return values[:, 0], values[:, 1], values[:, 2]


def rising_crossings(t, v):
    """Times where v crosses zero upwards, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def measured_window(t, v, settle=SETTLE_CYCLES):
    """Time span of the cycles after the first settle ones, as a boolean mask over t."""
    edges = rising_crossings(t, v)
    if len(edges) < settle + 2:
        raise ValueError(f"{len(edges)} rising crossings, {settle + 2} needed")
    t = np.asarray(t)
    return (t >= edges[settle]) & (t <= edges[-1])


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


def last_frequency(t, v, last, settle=SETTLE_CYCLES):
    """Mean frequency over the last whole cycles of a run, at least settle cycles after its first edge.

    Runs of one length that are compared start their window at the same time this way, whichever
    run shows an extra crossing in its first nanosecond: counted from the first edge, one such edge
    moved a supply run's window a cycle into the settling and its frequency by 4e-5 (osc at tt).
    Raises ValueError as frequency() does, or when fewer than settle cycles come before the last ones.
    """
    edges = rising_crossings(t, v)
    if len(edges) - 1 - last < settle:
        raise ValueError(f"{len(edges)} rising crossings, {settle + last + 1} needed")
    return frequency(t, v, settle=len(edges) - 1 - last, measured=last)


def run_points(header, netlist, folder, lines, state_of, points, *, name="sweep", cycles=None, probes=(),
               gmin=GMIN_TRIES[0], settle=SETTLE_CYCLES, measured=MEASURED_CYCLES, klu=False, vntol=1e-5,
               op_options=OP_OPTIONS, nodeset=None):
    """Free-running runs at points [(settings, f_guess or None)], one ngspice session.

    Returns one (frequency in Hz, table) a point; the table has time, v(o1p)-v(o1n), i(vsup), v(o1p),
    the ring's supply current and the probes. Each run starts from its own operating point, which
    holds every tail and thermal node at its own settings. A run that failed is run again alone
    with the other gmin values, then with every node held at the deck's starting state (state_of(),
    found once) for its operating point; a run whose guess was too far off for its cycles is run
    again alone with the step it showed.
    nodeset guides the operating points of the session and of a run again with its step (session());
    the runs again with other gmin values or held nodes are as without it.
    """
    cycles = cycles or settle + measured + 2
    runs = []
    for settings, f_guess in points:
        tag = "_".join(f"{key}{value:g}".replace(".", "p").replace("-", "m") for key, value in settings.items())
        guess = f_guess or nominal_frequency(settings["band"], settings["vctrl"])
        runs.append((settings, guess, cycles, f"{name}_{tag}"))
    for run in runs:
        for suffix in ("", "_again", "_step"):
            (Path(folder) / f"{run[3]}{suffix}.txt").unlink(missing_ok=True)
    columns = 4 + len(probes)
    log = run_ngspice(session(header, netlist, lines, {}, runs, gmin=gmin, probes=probes, klu=klu, vntol=vntol,
                              op_options=op_options, nodeset=nodeset), folder, name, check=False)
    found = []
    state = {}
    for run in runs:
        how = (gmin, False)
        failed = _run_failed(log, run[3]) or not (Path(folder) / f"{run[3]}.txt").exists()
        tries = ([(other, False) for other in MEASURING_GMIN if other != gmin] + [(gmin, "bandgap"), (gmin, True)]
                 if failed else ())
        for other, held in tries:
            again = run[3] + "_again"
            if held is True and not state:
                state = state_of()
            start_nodes = {} if not held else state if held is True else bandgap_nodes(
                header, netlist, folder, lines, run[0].get("vdd"))
            log_again = run_ngspice(session(header, netlist, lines, start_nodes, [run[:3] + (again,)],
                                            gmin=other, probes=probes, vntol=vntol, op_options=op_options),
                                    folder, again, check=False)
            if not _run_failed(log_again, again) and (Path(folder) / f"{again}.txt").exists():
                run, how = run[:3] + (again,), (other, held)
                break
        else:
            if tries:
                raise SimulationError(f"{run[3]}: failed with every gmin of {MEASURING_GMIN} and from the starting state")
        values = table(folder, run[3], columns)
        try:
            found.append((frequency(values[:, 0], values[:, 1], settle=settle, measured=measured), values))
            continue
        except ValueError as why:
            edges = rising_crossings(values[:, 0], values[:, 1])
            if len(edges) < 4:
                raise SimulationError(f"{run[3]}: {why}") from None
        # guess too far off, or still settling: the step it showed and more settling cycles, 30 more from
        # the starting state, whose fine-control mirror takes about 20 cycles to leave another band's state
        again, extra = run[3] + "_step", HELD_EXTRA_CYCLES if how[1] is True else 10
        start_nodes = {} if not how[1] else state if how[1] is True else bandgap_nodes(
            header, netlist, folder, lines, run[0].get("vdd"))
        run_ngspice(session(header, netlist, lines, start_nodes,
                            [(run[0], 1 / np.median(np.diff(edges[len(edges) // 2:])), cycles + extra + 2, again)],
                            gmin=how[0], probes=probes, vntol=vntol, op_options=op_options,
                            nodeset=nodeset if how == (gmin, False) else None), folder, again)
        values = table(folder, again, columns)
        try:
            found.append((frequency(values[:, 0], values[:, 1], settle=settle + extra, measured=measured), values))
        except ValueError as why:
            raise SimulationError(f"{run[3]}: {why}") from None
    return found


def run_matched(header, netlist, folder, lines, state_of, points, *, name="matched", cycles=None, probes=(),
                start=None, last=None, klu_first=False):
    """Runs at points that are compared with each other: one session, one gmin and start for all.

    With start ({node: volts}, or a list of one a point: a few nodes, such as the thermal ones), every
    run's operating point is first found with those nodes held there (.ic), each run in a session of
    its own (in one session of the real pulse generator's deck at fast, the runs after the first lost
    their operating point though each solved alone), with the first two gmin of MEASURING_GMIN. Then
    (or without start) tries every run from its own operating point and with the bandgap's nodes held
    at its own operating point at each run's supply, over the gmin of MEASURING_GMIN, then the deck's
    starting state, until every run passes. Returns one (frequency, table) a point: with last, each
    over its last cycles (last_frequency), else over the cycles after the first SETTLE_CYCLES.
    """
    cycles = cycles or SETTLE_CYCLES + MEASURED_CYCLES + 2
    runs = []
    for k, (settings, f_guess) in enumerate(points):
        runs.append((settings, f_guess or nominal_frequency(settings["band"], settings["vctrl"]), cycles,
                     f"{name}_{k}"))
    columns = 4 + len(probes)
    order = [(MEASURING_GMIN[0], False), (MEASURING_GMIN[0], "bandgap")]
    order += [(value, False) for value in MEASURING_GMIN[1:]] + [(MEASURING_GMIN[1], "bandgap"), (MEASURING_GMIN[0], True)]
    if start:
        order = [(value, "given") for value in MEASURING_GMIN[:2]] + order
        if klu_first:
            # with KLU a held operating point costs 6 ms an iteration against 84 ms with Sparse (the supply
            # pair's 173 held nodes, hand decks at slow, 2026-12-22), but it found none at tt: Sparse follows
            order = [(MEASURING_GMIN[0], "given_klu")] + order
    for gmin, held in order:
        extra = HELD_EXTRA_CYCLES if held is True else 0
        for run in runs:
            (Path(folder) / f"{run[3]}.txt").unlink(missing_ok=True)
        if held in ("given", "given_klu"):
            logs = []
            for run, nodes in zip(runs, start if isinstance(start, list) else [start] * len(runs)):
                logs.append(run_ngspice(session(header, netlist, lines, nodes, [run], gmin=gmin, probes=probes,
                                                klu=held == "given_klu", klu_held=True),
                                        folder, f"{run[3]}_held", check=False))
                if _run_failed(logs[-1], run[3]):
                    break
            log = "".join(logs)
        elif held == "bandgap":
            # each run in a session of its own, its bandgap solved at its own supply
            logs = [run_ngspice(session(header, netlist, lines,
                                        bandgap_nodes(header, netlist, folder, lines, run[0].get("vdd")), [run],
                                        gmin=gmin, probes=probes), folder, f"{run[3]}_bandgap", check=False)
                    for run in runs]
            log = "".join(logs)
        else:
            log = run_ngspice(session(header, netlist, lines, state_of() if held else {},
                                      [(s, f, c + extra, n) for s, f, c, n in runs], gmin=gmin, probes=probes),
                              folder, name, check=False)
        if any(_run_failed(log, run[3]) or not (Path(folder) / f"{run[3]}.txt").exists() for run in runs):
            continue
        found = []
        for run in runs:
            values = table(folder, run[3], columns)
            try:
                found.append((last_frequency(values[:, 0], values[:, 1], last, settle=SETTLE_CYCLES + extra) if last
                              else frequency(values[:, 0], values[:, 1], settle=SETTLE_CYCLES + extra), values))
            except ValueError as why:
                raise SimulationError(f"{run[3]}: {why}") from None
        return found
    raise SimulationError(f"{name}: some run failed with every gmin of {MEASURING_GMIN} and from the starting state")


def sweep(header, netlist, folder, lines, state_of, points, **options):
    """Free-running frequencies in Hz at points [(band, vctrl, f_guess or None)], one session."""
    found = run_points(header, netlist, folder, lines, state_of,
                       [({"band": band, "vctrl": vctrl}, f_guess) for band, vctrl, f_guess in points], **options)
    return [f for f, _ in found]


def free_running(header, netlist, folder, lines, state_of, band, vctrl, *, f_guess=None, name=None, **options):
    """Free-running frequency in Hz at one band and control voltage."""
    name = name or f"ring_b{band:02d}_v{vctrl:.3f}".replace(".", "p")
    return sweep(header, netlist, folder, lines, state_of, [(band, vctrl, f_guess)], name=name, **options)[0]


class StartingState:
    """The deck's starting state, found on first use only (a power-up costs about 3500 steps)."""

    def __init__(self, header, netlist, folder, lines, name="start"):
        self.arguments = (header, netlist, folder, lines, name)
        self.state = None

    def __call__(self):
        if self.state is None:
            self.state = starting_state(*self.arguments)
        return self.state


def tune(header, netlist, folder, f_target, *, temp=None, tolerance=1e-3, bandgap=True):
    """Band and control voltage that give f_free = f_target at this corner, from short ring runs.

    The runs use the deck of deck_lines() (the bandgap and the real pulse generator where the
    netlist has them), each from its own operating point. temp and bandgap are kept for callers of the
    first cut: the corner's temperature is the header's, and the bandgap is used where it exists.

    The band is the one whose frequency at VMID is nearest f_target: each measured band gives the
    next by the ring's law (f follows FIXED_UNITS + band) taken through its own measured point, so
    2 or 3 runs find it where a bisection took 5 or 6; vctrl then follows, the first step by the
    law's fine slope and then by secant steps inside the window. Returns (band, vctrl, f).
    """
    del temp, bandgap
    band0 = min(range(32), key=lambda b: abs(nominal_frequency(b) - f_target))
    lines = deck_lines(header, netlist, band0, VMID)
    state_of = StartingState(header, netlist, folder, lines, name="tune_start")
    cache = {}
    # the law's frequencies scaled by the last measured run's own ratio: the law is for tt, and a run
    # sized by it alone at slow held too few cycles and ran again (a second operating point and run)
    scale = [1.0]

    def at(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in cache:
            law = nominal_frequency(band, vctrl)
            # the first run, sized by the law alone, keeps 50 steps a cycle for a ring 20 % faster than the law
            # and enough cycles for one 20 % slower (slow runs at about 0.8 of it, fast at 1.1)
            first = {} if cache else {"cycles": FIRST_TUNE_CYCLES}
            cache[key] = free_running(header, netlist, folder, lines, state_of, band, vctrl,
                                      f_guess=(scale[0] if cache else FIRST_TUNE_GUESS) * law,
                                      name=f"tune_{len(cache):02d}", **first)
            scale[0] = cache[key] / law
        return cache[key]

    band = next_band(band0, at(band0, VMID), f_target)
    measured = {band0}
    while band not in measured:
        measured.add(band)
        band = next_band(band, at(band, VMID), f_target)
    band = min(measured, key=lambda b: abs(math.log(at(b, VMID) / f_target)))
    v0, f0 = VMID, at(band, VMID)
    if abs(f0 / f_target - 1) < tolerance:
        return band, v0, f0
    step = (f_target / f0 - 1) / FINE_PER_VOLT
    v1 = min(max(VMID + math.copysign(min(max(abs(step), 0.05), 0.4), step), VCTRL_LOW), VCTRL_HIGH)
    f1 = at(band, v1)
    for _ in range(6):
        if abs(f1 / f_target - 1) < tolerance or f1 == f0:
            break
        v2 = min(max(v1 + (f_target - f1) * (v1 - v0) / (f1 - f0), VCTRL_LOW), VCTRL_HIGH)
        v0, f0, v1, f1 = v1, f1, v2, at(band, v2)
    return band, v1, f1


def next_band(band, f_band, f_target):
    """The band that the ring's law, taken through the measured point (band, f_band), puts nearest f_target.

    f follows FIXED_UNITS + band at a given vctrl; the result stays in 0-31.
    """
    if f_band <= 0 or f_target <= 0:
        raise ValueError("next_band needs positive frequencies")
    wanted = FIXED_UNITS + band
    return min(range(32), key=lambda b: abs(math.log((FIXED_UNITS + b) / wanted * f_band / f_target)))
