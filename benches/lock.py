#!/usr/bin/env python3
"""lock: the whole loop on transistors at 3.2 GHz from a 200 MHz reference.

A command bench (signoff sets SIGNOFF_*). Every run is at the corner's models, supplies and
temperature, on circuits/kaoli.spice with each block's supplies metered:
  1. tune: short ring runs on the ring's real loads pick the band and a first control voltage;
  2. preset: short runs of the whole deck with no reference edge finish the control voltage, so
     that its own free-running frequency is within 0.02 % of 16 f_ref;
  3. align: injection on, pump off; finds the ring's injection-locked phase, the divided clock's
     place against it, and the reference delay trim that centres the phase detector there;
  4. equilibrium: one short run from the locked phase, pump on, at the centring trim and 24 codes
     from it, gives the detector offset at which the pump's net charge per cycle is zero, and so the
     trim at which the ring is centred and the tracking loop is at rest (the loop's equilibrium,
     design review DR2; the pump's zero is not 0 ps, row pump_zero);
  5. lock: the same start at that trim with the reference 50 ps off the locked phase, pump and
     injection on, for 42 reference cycles.
The preset's spur, static error and centring are printed as *_preset_* figures: the rows on those
figures need the settling run of the fitted model, which is not built yet.
"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringtune  # noqa: E402

F_REF = 200e6
N_DIV = 16
F_OUT = N_DIV * F_REF
T_OUT = 1 / F_OUT
T_REF = 1 / F_REF
STEP = T_OUT / 50
EDGE = 100e-12                  # reference source rise and fall time
PHASE_ERROR = 50e-12            # ring behind its locked phase at the first reference edge
RAMP = 2e-9                     # supplies rise from zero at power-up
T_POWER_UP = 30e-9              # the ring and dividers are running by then
FREE_RUN = 12e-9                # preset runs from the starting state
FREE_MEASURED = 6e-9
PRESET_TOLERANCE = 2e-4         # the hold range is about 5e-3
PRESET_STEPS = 4
DECK_ERROR_LIMIT = 1e-3
REF_START = 12e-9               # ring, dividers and self-heating settle before the first reference edge
ALIGN_CYCLES = 10
LOCK_CYCLES = 42
SETTLED_CYCLES = 10
EQ_CYCLES = 4                   # reference cycles at each of the two trims of the equilibrium run
EQ_TRIM_STEP = 24               # codes between them, about 24 ps at the detector
ICP_CODE = 16                   # about 46 uA
TRIM_NOMINAL = 64
TRIM_CODES = 128

STAGES = 6

SUPPLY_PORTS = ("vdd", "vlogic")
SUPPLIES = (("vsupply vdd 0", "vdd"), ("vlogic vlogic 0", "vlogic"), ("vbench vbench 0", "vlogic"))
TOP_PINS = ("vdd vlogic vss ref band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 "
            "trim0 trim1 trim2 trim3 trim4 trim5 trim6 preset0 preset1 trk_en inj_en div_rst_n "
            "slip_clr div early slip vwin_hi vwin_lo vbg_ok vctrl ckout_p ckout_n").split()
PUMP_TAP = (("cp", "vctrl"),)   # the pump's output, metered into the filter's net
PUMP_OUT = "vctrl_cp"
LOGIC_LOADS = ("div", "early", "slip", "vwin_hi", "vwin_lo", "vbg_ok")
VECTORS = ("v(xdut.ref_d)", "v(div)", "v(xdut.o1p)-v(xdut.o1n)", "v(ckout_p)-v(ckout_n)",
           "v(vctrl)", "v(early)", "v(slip)", "v(ref)")


def stage(number, what, t_stop=None):
    """Progress on stderr as the bench goes: which run, how many of how many, its step count."""
    steps = f", {t_stop / STEP:.0f} steps" if t_stop else ""
    print(f"lock: stage {number} of {STAGES}: {what}{steps}", file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"lock: {name} is not set; run this bench through signoff")
    return value


def subckt_ports(netlist_text):
    """Port names of every subcircuit in a netlist, continuation lines joined."""
    ports = {}
    text = re.sub(r"\n\+", " ", netlist_text)
    for m in re.finditer(r"(?im)^\.subckt\s+(\S+)([^\n]*)", text):
        ports[m.group(1).lower()] = [p for p in m.group(2).split() if "=" not in p]
    return ports


def metered_top(kaoli_text, ports, taps=PUMP_TAP):
    """kaoli.spice as kaoli_metered: every block's vdd and vlogic brought out as a port of its own.

    Each (cell, port) in taps is brought out too, as port_instance after the supplies, so that a
    meter at the top reads that block's current into its net (the pump's output into the filter).
    Returns the subcircuit text and the list of (block, supply) pairs in port order.
    """
    text = re.sub(r"\n\+", " ", kaoli_text)
    body, meters, tapped, head = [], [], [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            head = words[2:]
        elif key == ".ends":
            break
        elif key.startswith("x"):
            inst, nodes, cell = words[0][1:], words[1:-1], words[-1].lower()
            names = ports.get(cell)
            if names is None or len(names) != len(nodes):
                raise measure.MeasureError(f"x{inst}: the ports of {cell} do not match kaoli.spice")
            for k, port in enumerate(names):
                if port.lower() in SUPPLY_PORTS:
                    nodes[k] = f"{port.lower()}_{inst}"
                    meters.append((inst, port.lower()))
                elif (cell, port.lower()) in taps:
                    nodes[k] = f"{port.lower()}_{inst}"
                    tapped.append(nodes[k])
            body.append(" ".join(["x" + inst] + nodes + [cell]))
        else:
            raise measure.MeasureError(f"kaoli.spice holds a device of its own: {line}")
    if head is None:
        raise measure.MeasureError("kaoli.spice has no .subckt line")
    pins = [p for p in head if p not in SUPPLY_PORTS] + [f"{s}_{b}" for b, s in meters] + tapped
    return ".subckt kaoli_metered " + " ".join(pins) + "\n" + "\n".join(body) + "\n.ends\n", meters


def code_bits(band, trim, inj_en, trk_en):
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"icp{k}": (ICP_CODE >> k) & 1 for k in range(5)})
    bits.update({f"trim{k}": (trim >> k) & 1 for k in range(7)})
    bits.update(preset0=0, preset1=0, trk_en=trk_en, inj_en=inj_en, div_rst_n=1)
    return bits


def loop_deck(header, netlist, top, meters, bits, ref_delay, t_stop, vctrl0, data, start=None, track_at=None,
              clear_at=None, power_up=False, changes=None):
    """The whole loop: supplies through meters, reference through 50 ohm, codes through kit buffers.

    With start, a dict of node voltages, every node is held there for the operating point, which
    then converges at once; the filter's nodes are set to vctrl0 in every case. With power_up, the
    supplies rise from zero instead, every other node starts at zero, and the last time point's
    node voltages are written as .ic lines.

    With track_at, the pump is enabled and the slip flag cleared at that time, as the logic does on
    entering tracking; before the first reference edge the detector sees only divided-clock edges.
    With clear_at, the slip flag is cleared once more then, so that it shows only later slips.
    With changes, a dict of pin: (time, level), those code pins step to a new level at that time.
    """
    bits = dict(bits)
    if track_at is not None:
        bits.pop("trk_en")
    pins = ["0" if p == "vss" else p for p in TOP_PINS if p not in SUPPLY_PORTS]
    lines = [f"kaoli whole loop on transistors ({data})",
             f".include {header}", f".include {netlist}", top,
             ".option method=trap gmin=1e-9"]
    for source, level in SUPPLIES:
        lines.append(f"{source} pwl(0 0 {RAMP:.1e} {{{level}}})" if power_up else f"{source} {{{level}}}")
    for block, supply in meters:
        lines.append(f"vm_{supply}_{block} {supply} {supply}_{block} 0")
    lines += [f"vrefsrc refsrc 0 pulse(0 {{vlogic}} {ref_delay:.6e} {EDGE:.1e} {EDGE:.1e} "
              f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
              "rsrc refsrc ref 50"]
    for pin, level in bits.items():
        if changes and pin in changes and changes[pin][1] != level:
            at, after = changes[pin]
            drive = (f"pwl(0 {{vlogic*{level}}} {at:.4e} {{vlogic*{level}}} {at + 0.1e-9:.4e} "
                     f"{{vlogic*{after}}})")
        else:
            drive = f"{{vlogic*{level}}}"
        lines += [f"vc_{pin} c_{pin} 0 {drive}", f"xd_{pin} {pin} c_{pin} vbench 0 sg13g2_buf_1"]

    clear = 2e-9 if track_at is None else track_at
    again = "" if clear_at is None else (f" {clear_at:.4e} 0 {clear_at + 0.1e-9:.4e} {{vlogic}}"
                                         f" {clear_at + 0.3e-9:.4e} {{vlogic}} {clear_at + 0.4e-9:.4e} 0")
    lines += [f"vc_slip_clr c_slip_clr 0 pwl(0 {{vlogic}} {clear:.4e} {{vlogic}} {clear + 0.2e-9:.4e} 0{again})",
              "xd_slip_clr slip_clr c_slip_clr vbench 0 sg13g2_buf_1"]
    if track_at is not None:
        lines += [f"vc_trk_en c_trk_en 0 pwl(0 0 {track_at:.4e} 0 {track_at + 0.1e-9:.4e} {{vlogic}})",
                  "xd_trk_en trk_en c_trk_en vbench 0 sg13g2_buf_1"]
    for pin in LOGIC_LOADS:
        lines.append(f"xl_{pin} nc_{pin} {pin} vbench 0 sg13g2_inv_1")
    lines += ["cpad_p ckout_p 0 100f", "cpad_n ckout_n 0 100f",
              f"vm_pump {PUMP_OUT} vctrl 0",
              "xdut " + " ".join(pins + [f"{s}_{b}" for b, s in meters] + [PUMP_OUT]) + " kaoli_metered"]
    nodes = dict(start or {})
    nodes.update({name: vctrl0 for name in filter_nodes(Path(netlist).read_text())})
    lines += [f".ic v({name})={float(value):.6g}" for name, value in nodes.items()]
    lines += ["ikick xdut.o1n 0 pulse(0 50u 0 50p 50p 100p 1)",
              ".control",
              f"tran {STEP:.4e} {t_stop:.6e} 0 {STEP:.4e}" + (" uic" if power_up else ""),
              f"wrdata {data} " + " ".join(VECTORS + tuple(f"i(vm_{s}_{b})" for b, s in meters) + ("i(vm_pump)",))]
    if power_up:
        lines.append(f"wrnodev {Path(data).stem}_state.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_nodes(netlist_text):
    """Every node of the filter at its control voltage: vctrl, its inner nets, and the cap_cmim plates.

    The kit's cap_cmim has its plate behind 55 mohm on a node of its own ("1"), which must start
    at the same voltage, or it pulls vctrl there within the first time step.
    """
    body = re.search(r"(?ims)^\.subckt\s+filter\s+(.*?)$(.*?)^\.ends", re.sub(r"\n\+", " ", netlist_text))
    if body is None:
        raise measure.MeasureError("the netlist has no filter subcircuit")
    ports = body[1].split()
    nodes = {"vctrl"}
    for line in body[2].splitlines():
        words = [w for w in line.split(";")[0].split() if "=" not in w]
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes.update(f"xdut.xlf.{net}" for net in words[1:-2] if net not in ports)
        if words[-1].lower() == "cap_cmim":
            nodes.add(f"xdut.xlf.{words[0].lower()}.1")
    return sorted(nodes)


def node_voltages(path):
    """Node voltages from a wrnodev file; device-internal nodes (with '#') are left out."""
    return dict(re.findall(r"(?m)^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)", Path(path).read_text()))


def solve(deck, folder, name):
    """Node voltages of a deck's operating point."""
    deck = re.sub(r"(?s)\.control.*\.endc", f".control\nop\nwrnodev {name}.txt\n.endc", deck)
    ringtune.run_ngspice(deck, folder, name)
    return node_voltages(Path(folder) / f"{name}.txt")


def starting_state(header, netlist, folder, top, meters, bits, vctrl0):
    """Node voltages to start the whole deck from.

    The whole deck has no reliable operating point: the npn13G2 model's self-heating node goes to
    NaN on ngspice's Newton path, and which decks fail changes with the smallest difference (a
    stand-in deck with resistor bias converged at tt once and failed at slow, at fast and after a
    change in the pump). So the deck is powered up from zero supplies, which converges, on a copy
    of the netlist with self-heating off (selft=0). Its bandgap and the pump's bias would take
    some hundred nanoseconds more to settle, and the ring's cross-coupled bias line (0.6 pF from
    about 50 uA) over ten, so their nodes come from their own operating points, solved alone in the
    state the power-up leaves them in (pump off, dn high): the bandgap with the ring and the pulse
    generator on its first two outputs, and the pump. The ring's signal nodes (outputs, pair
    emitters, load taps) keep their power-up values, so that it starts running. The whole deck
    then starts with every node held there for its operating point, which converges at once, and
    settles the rest before the reference starts.
    """
    cold = Path(folder) / "cells_no_self_heating.spice"
    cold.write_text(re.sub(r"(?im)^(x\S+(?:\s+\S+){4}\s+npn13G2)\b", r"\1 selft=0",
                           Path(netlist).read_text()))
    ringtune.run_ngspice(loop_deck(header, str(cold), top, meters, bits, 2 * T_POWER_UP, T_POWER_UP, vctrl0,
                                   "power_up.txt", power_up=True), folder, "power_up")
    nodes = node_voltages(Path(folder) / "power_up_state.txt")
    if len(nodes) < 100:
        raise measure.MeasureError("too few nodes in the power-up state")

    head = [f".include {header}", f".include {netlist}", ".option gmin=1e-9",
            "vsupply vdd 0 {vdd}", "vlogic vlogic 0 {vlogic}"]
    lines = ["bandgap, ring and pulse generator alone"] + head
    lines.append("xbg vdd vlogic 0 vbg vbg_ok ibias_ring ibias_pg " + " ".join(f"i{k}" for k in range(2, 9))
                 + " bandgap")
    for k in range(2, 9):
        lines += [f"xq{k} i{k} i{k} e{k} 0 npn13G2 Nx=1", f"xr{k} e{k} 0 0 rppd w=0.5u l=9.35u"]
    lines += [f"v{pin} {pin} 0 {{vlogic*{bits[pin]}}}" for pin in ("band0", "band1", "band2", "band3", "band4",
                                                                      "inj_en")]
    lines += ["vref_buf ref_buf 0 0", f"vctrl vctrl 0 {vctrl0:.4f}",
              "xring vdd vlogic 0 ibias_ring vctrl band0 band1 band2 band3 band4 inj_p inj_n o1p o1n o2p o2n o3p o3n ring",
              "xpg vdd vlogic 0 ibias_pg ref_buf inj_en band0 band1 band2 band3 band4 vctrl inj_p inj_n clk_sp clk_sn "
              "pulsegen", ".control", ".endc", ".end", ""]
    signal = re.compile(r"^xring\.(o\d[pn]|e\d|t\d)")
    for name, value in solve("\n".join(lines), folder, "bias_alone").items():
        if name.startswith(("xbg.", "xpg.")) or (name.startswith("xring.") and not signal.match(name)):
            nodes["xdut." + name] = value
        elif name in ("vbg", "ibias_ring", "ibias_pg"):
            nodes["xdut." + name] = value

    levels = dict(up=0, dn=1, en=0, preset0=0, preset1=0, **{f"icp{k}": bits[f"icp{k}"] for k in range(5)})
    lines = ["pump alone"] + head + ["xrb vdd ibias 0 rppd w=0.5u l=33.5u", f"vctrl vctrl 0 {vctrl0:.4f}"]
    lines += [f"v{pin} {pin} 0 {{vlogic*{level}}}" for pin, level in levels.items()]
    lines += ["xcp vdd vlogic 0 ibias up dn en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl cp",
              ".control", ".endc", ".end", ""]
    for name, value in solve("\n".join(lines), folder, "pump_alone").items():
        if name.startswith("xcp."):
            nodes["xdut." + name] = value
    return nodes


def deck_frequency(header, netlist, folder, top, meters, bits, state, vctrl, name):
    """Free-running frequency of the whole deck from the starting state at vctrl, no reference edge."""
    text = loop_deck(header, netlist, top, meters, bits, 2 * FREE_RUN, FREE_RUN, vctrl, f"{name}.txt", state)
    ringtune.run_ngspice(text, folder, name)
    ring = rising(load(folder, f"{name}.txt", meters), "v(xdut.o1p)-v(xdut.o1n)", 0.0)
    ring = ring[ring > FREE_RUN - FREE_MEASURED]
    if len(ring) < 10:
        raise measure.MeasureError(f"{name}: the ring is not running")
    return 1 / np.polyfit(np.arange(len(ring)), ring, 1)[0]


def preset_in_deck(header, netlist, folder, top, meters, bits, state, vctrl0):
    """Control voltage that puts the whole deck's free-running frequency at F_OUT, by secant steps.

    The band and first vctrl come from ring runs (ring, pulse generator, loads and the bandgap);
    the whole deck's own loads and start move the frequency, so the preset is finished here, on the
    deck that runs (within PRESET_TOLERANCE, else the bench fails at DECK_ERROR_LIMIT).
    """
    v0, f0 = vctrl0, deck_frequency(header, netlist, folder, top, meters, bits, state, vctrl0, "preset_0")
    v1 = v0 + (0.05 if f0 < F_OUT else -0.05)
    f1 = deck_frequency(header, netlist, folder, top, meters, bits, state, v1, "preset_1")
    tries = [(v0, f0), (v1, f1)]
    for k in range(2, 2 + PRESET_STEPS):
        best = min(tries, key=lambda x: abs(x[1] / F_OUT - 1))
        if abs(best[1] / F_OUT - 1) < PRESET_TOLERANCE or f1 == f0:
            break
        v2 = min(max(v1 + (F_OUT - f1) * (v1 - v0) / (f1 - f0), ringtune.VCTRL_LOW), ringtune.VCTRL_HIGH)
        v0, f0, v1 = v1, f1, v2
        f1 = deck_frequency(header, netlist, folder, top, meters, bits, state, v1, f"preset_{k}")
        tries.append((v1, f1))
    vctrl, f_free = min(tries, key=lambda x: abs(x[1] / F_OUT - 1))
    if abs(f_free / F_OUT - 1) > DECK_ERROR_LIMIT:
        raise measure.MeasureError(f"the whole deck runs {f_free / 1e9:.5f} GHz at its best preset, "
                                   f"{abs(f_free / F_OUT - 1) * 1e6:.0f} ppm off")
    kvco = (f1 - f0) / (v1 - v0)
    return vctrl, f_free, kvco


def rising(table, name, level):
    t, v = table[name]
    return measure.crossings(t, v, level, rising=True)


def load(folder, data, meters):
    names = list(VECTORS) + [f"{s}_{b}" for b, s in meters] + ["pump"]
    return measure.read_wrdata(str(Path(folder) / data), names)


def ref_edges(ref_delay, t_stop):
    """Mid-points of the reference source's rising edges."""
    k = np.arange(int((t_stop - ref_delay) / T_REF) + 1)
    return ref_delay + EDGE / 2 + k * T_REF


def wrap(x, period):
    return (x + period / 2) % period - period / 2


def locked_phase(crossings, edges):
    """Ring crossing against the reference edge, modulo T_out, mean over the given edges."""
    phases = []
    for e in edges:
        nxt = crossings[np.searchsorted(crossings, e)]
        phases.append(nxt - e)
    phases = np.array(phases)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / T_OUT)))
    return (angle % (2 * np.pi)) * T_OUT / (2 * np.pi)


def pfd_offsets(table, vlogic):
    refd = rising(table, "v(xdut.ref_d)", vlogic / 2)
    div = rising(table, "v(div)", vlogic / 2)
    return refd, measure.edge_offsets(refd, div)


def trim_step(header, netlist, folder):
    """Delay per trim code of refdelay at this corner, from two codes in one short run."""
    lines = ["refdelay step", f".include {header}", f".include {netlist}", ".option method=trap",
             "vlog vlogic 0 {vlogic}", "vin in 0 pulse(0 {vlogic} 1n 100p 100p 2.4n 5n)",
             "xb ref_buf in vlogic 0 sg13g2_buf_2"]
    for name, code in (("lo", TRIM_NOMINAL - 32), ("hi", TRIM_NOMINAL + 32)):
        for k in range(7):
            lines.append(f"vt{name}{k} t{name}{k} 0 {{vlogic*{(code >> k) & 1}}}")
        lines.append(f"xrd{name} vlogic 0 ref_buf " + " ".join(f"t{name}{k}" for k in range(7))
                     + f" d{name} refdelay")
        lines.append(f"xl{name} nc{name} d{name} vlogic 0 sg13g2_inv_1")
    lines += [".control", "tran 1p 12n", "wrdata trim.txt v(ref_buf) v(dlo) v(dhi)", ".endc", ".end", ""]
    ringtune.run_ngspice("\n".join(lines), folder, "trim")
    table = measure.read_wrdata(str(Path(folder) / "trim.txt"), ["in", "lo", "hi"])
    vl = float(env("SIGNOFF_VLOGIC")) / 2
    return delay_per_code(rising(table, "lo", vl), rising(table, "hi", vl), 64)


def delay_per_code(lo, hi, codes):
    """Delay per code between two delayed copies of one clock, from each lo edge and the hi edge
    nearest it (at slow the late copy's last edge falls past the run's end, so the lists' last
    edges are not a pair); the median of at least two pairs."""
    lo, hi = np.asarray(lo, dtype=float), np.asarray(hi, dtype=float)
    if len(lo) < 2 or len(hi) < 2:
        raise measure.MeasureError("refdelay gave no edges")
    pairs = hi[np.argmin(np.abs(hi[None, :] - lo[:, None]), axis=1)] - lo
    return float(np.median(pairs)) / codes


def first_edge(free, t_free, phi, phase_error, n_last, wanted):
    """Delay of the first reference edge: phase_error ahead of the locked phase phi on the ring
    crossing that the divider, once aligned, counts as its first (wanted, modulo N_DIV)."""
    for j in range(1, 64):
        t_cross = free[-1] + j * t_free
        delay = t_cross - phi - phase_error - EDGE / 2
        if delay >= REF_START and (n_last + j - wanted) % N_DIV == 0:
            return delay
    raise measure.MeasureError("no ring crossing to place the first reference edge on")


def equilibrium_trim(header, netlist, folder, top, meters, band, trim, step_per_code, vctrl0, state, ref_delay,
                     vlogic):
    """The centring trim at the loop's equilibrium, from one short run of the whole deck.

    The run starts at the ring's locked phase (no phase error), injection and pump on, at the
    trim that centres the detector (pump on from half a cycle after the first reference edge), and
    steps the trim by EQ_TRIM_STEP codes after EQ_CYCLES cycles.
    The pump's output current is integrated over each reference cycle (windows centred on the
    reference edges, the pump quiet at their ends) and fitted against the detector's offset at the
    same edge, leaving the first cycle after each start or step: the zero of that line is the
    offset at which the net pump charge per cycle is zero. The trim that puts the detector there
    with the ring centred is the tracking loop's and the centring loop's joint equilibrium.
    Returns (trim, zero offset, fitted charge slope in A).
    """
    other = trim + EQ_TRIM_STEP if trim + EQ_TRIM_STEP < TRIM_CODES else trim - EQ_TRIM_STEP
    edges = ref_edges(ref_delay, ref_delay + 2 * EQ_CYCLES * T_REF)
    t_step = edges[EQ_CYCLES] + T_REF / 4
    t_stop = edges[2 * EQ_CYCLES] + T_REF / 2 + 0.1e-9
    bits = code_bits(band, trim, 1, 1)
    changes = {f"trim{k}": (t_step, (other >> k) & 1) for k in range(7)}
    text = loop_deck(header, netlist, top, meters, bits, ref_delay, t_stop, vctrl0, "equilibrium.txt", state,
                     track_at=ref_delay + T_REF / 2, changes=changes)
    stage(5, f"equilibrium: pump on at trims {trim} and {other}, {2 * EQ_CYCLES} reference cycles", t_stop)
    ringtune.run_ngspice(text, folder, "equilibrium")
    offsets, charges = equilibrium_points(load(folder, "equilibrium.txt", meters), edges, vlogic)
    slope, zero, _ = measure.charge_line(offsets, charges)
    at_trim, at_other = offsets[:EQ_CYCLES - 1], offsets[EQ_CYCLES - 1:]
    return equilibrium_code(trim, other, at_trim, at_other, zero, step_per_code), zero, slope


def equilibrium_points(table, edges, vlogic):
    """(detector offsets, pump charges) of the equilibrium run's cycles, the first cycle at each
    trim left out: edge 0 meets the pump still off, edge 1's window the pump's enable (0.6 fC
    against 1.6-1.9 fC in the cycles after it at tt), edge EQ_CYCLES + 1 the trim's step."""
    refd = rising(table, "v(xdut.ref_d)", vlogic / 2)
    div = rising(table, "v(div)", vlogic / 2)
    t, i = table["pump"]
    offsets, charges = [], []
    for k, e in enumerate(edges[:2 * EQ_CYCLES + 1]):
        if k in (0, 1, EQ_CYCLES + 1):
            continue
        near = refd[(refd > e) & (refd < e + T_REF / 2)]
        if len(near) == 0:
            raise measure.MeasureError(f"equilibrium: no detector reference edge after {e * 1e9:.2f} ns")
        offsets.append(measure.nearest_offsets(near[:1], div)[0])
        charges.append(measure.cycle_charges(t, i, [e - T_REF / 2], T_REF)[0])
    return offsets, charges


def equilibrium_code(trim, other, offsets_trim, offsets_other, zero, step_per_code):
    """Trim code that puts the detector's offset at zero (the pump's zero), by the line through the
    mean offsets measured at the codes trim and other; refused when the trim moved the detector by
    under half the step that the refdelay run gives, or when the code is outside the trim."""
    at_trim = np.mean(offsets_trim)
    per_code = (np.mean(offsets_other) - at_trim) / (other - trim)     # the detector's offset per code, this run
    if abs(per_code) < 0.5 * abs(step_per_code):
        raise measure.MeasureError(f"equilibrium: the trim moved the detector {per_code * 1e12:.2f} ps a code, "
                                   f"against {step_per_code * 1e12:.2f} ps from the refdelay run")
    new = trim + int(round((zero - at_trim) / per_code))
    if not 0 <= new < TRIM_CODES:
        raise measure.MeasureError(f"the trim at the loop's equilibrium, {new}, is outside 0-{TRIM_CODES - 1}")
    return new


def plot(table, refd, offsets, path, corner, band):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    t, v = table["v(vctrl)"]
    ax1.plot(t * 1e9, v, lw=0.8)
    ax1.set_ylabel("vctrl (V)")
    ax2.plot(refd[:len(offsets)] * 1e9, wrap(offsets, T_REF) * 1e12, "o-", ms=3, lw=0.8)
    ax2.set_ylabel("ref_d to div (ps)")
    ax2.set_xlabel("time (ns)")
    fig.suptitle(f"lock bench, {corner}, band {band}: whole loop, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    if os.environ.get("SIGNOFF_SEED"):
        # the only row with mismatch samples is spur_mismatch, whose figure needs the settling run
        sys.exit("lock: a mismatch sample needs the spur from the settling run of the fitted model, "
                 "which is not built yet; no figure is printed")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd, vlogic = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VLOGIC"))
    started = time.time()

    ports = subckt_ports(Path(netlist).read_text())
    kaoli = Path("circuits/kaoli.spice").read_text()
    top, meters = metered_top(kaoli, ports)

    # 1. tune: band and a first control voltage from ring runs
    stage(1, "band and control voltage from ring runs, and the trim's step")
    band, vctrl_ring, f_ring = ringtune.tune(header, netlist, folder, F_OUT)
    step_per_code = trim_step(header, netlist, folder)
    if abs(step_per_code) < 0.1e-12:
        raise measure.MeasureError("refdelay trim does not move the delay")

    # 2. starting state, then the preset finished on the whole deck
    bits = code_bits(band, TRIM_NOMINAL, 1, 0)
    stage(2, "power-up of the whole deck, then the bandgap's and pump's own operating points", T_POWER_UP)
    state = starting_state(header, netlist, folder, top, meters, bits, vctrl_ring)
    stage(3, f"preset by secant steps on the whole deck, up to {PRESET_STEPS + 2} runs each", FREE_RUN)
    vctrl0, f_deck, kvco = preset_in_deck(header, netlist, folder, top, meters, bits, state, vctrl_ring)

    # 3. align: injection on, pump off
    t_align = REF_START + ALIGN_CYCLES * T_REF
    text = loop_deck(header, netlist, top, meters, bits, REF_START, t_align, vctrl0, "align.txt", state)
    stage(4, f"alignment, injection on and pump off, {ALIGN_CYCLES} reference cycles", t_align)
    ringtune.run_ngspice(text, folder, "align")
    table = load(folder, "align.txt", meters)
    ring = rising(table, "v(xdut.o1p)-v(xdut.o1n)", 0.0)
    edges = ref_edges(REF_START, t_align)
    phi = locked_phase(ring, edges[-6:-1])
    free = ring[(ring > REF_START - 4e-9) & (ring < REF_START)]
    if len(free) < 8:
        raise measure.MeasureError("the ring is not running before the first reference edge")
    t_free = np.polyfit(np.arange(len(free)), free, 1)[0]
    deck_error = abs(1 / (t_free * F_OUT) - 1)
    refd, offsets = pfd_offsets(table, vlogic)
    if len(offsets) < 6:
        raise measure.MeasureError("no divided clock at the phase detector in the alignment run")
    s_align = wrap(np.mean(offsets[-4:]), T_REF)
    # ring crossing locked to the last full reference edge in the alignment run
    e_last = edges[-2]
    n_align = int(np.searchsorted(ring, e_last + phi - T_OUT / 2))

    # the crossing that the first pulse meets (divider aligned) and the trim that centres the detector
    shift = int(round(s_align / T_OUT))
    residual = s_align - shift * T_OUT
    trim = TRIM_NOMINAL + int(round(residual / step_per_code))
    if not 0 <= trim < TRIM_CODES:
        raise measure.MeasureError(f"the trim that centres the detector, {trim}, is outside 0-{TRIM_CODES - 1}")
    n_last = int(np.searchsorted(ring, free[-1]))
    wanted = (n_align + shift) % N_DIV

    # 4. equilibrium: the trim at which the pump's net charge per cycle is zero with the ring centred
    trim_centred = trim
    trim, zero, charge_slope = equilibrium_trim(header, netlist, folder, top, meters, band, trim, step_per_code,
                                                vctrl0, state, first_edge(free, t_free, phi, 0.0, n_last, wanted),
                                                vlogic)

    # 5. lock
    ref_delay = first_edge(free, t_free, phi, PHASE_ERROR, n_last, wanted)
    start_phase = phi + PHASE_ERROR
    t_stop = ref_delay + LOCK_CYCLES * T_REF + T_REF / 2
    clear_at = ref_delay + (LOCK_CYCLES - SETTLED_CYCLES - 0.5) * T_REF
    text = loop_deck(header, netlist, top, meters, code_bits(band, trim, 1, 1), ref_delay, t_stop, vctrl0,
                     "lock.txt", state, track_at=ref_delay + T_REF / 2, clear_at=clear_at)
    stage(6, f"lock, pump and injection on, {LOCK_CYCLES} reference cycles", t_stop)
    ringtune.run_ngspice(text, folder, "lock")
    table = load(folder, "lock.txt", meters)
    refd, offsets = pfd_offsets(table, vlogic)
    edges = ref_edges(ref_delay, t_stop)
    ring = rising(table, "v(xdut.o1p)-v(xdut.o1n)", 0.0)
    phi_lock = locked_phase(ring, edges[-SETTLED_CYCLES - 1:-1])
    phase_error = wrap(start_phase - phi_lock, T_OUT)
    if abs(phase_error) < PHASE_ERROR:
        raise measure.MeasureError(f"the lock run started {abs(phase_error) * 1e12:.1f} ps off its locked phase, "
                                   f"under {PHASE_ERROR * 1e12:.0f} ps")

    # wrapped to +-T_ref/2: a lock with div just ahead of ref_d must not read as 5 ns peak to peak
    settled = measure.settled_pp(wrap(offsets, T_REF), SETTLED_CYCLES)
    static = measure.static_error(wrap(offsets, T_REF), SETTLED_CYCLES)
    t_end = edges[-1]
    t0 = t_end - SETTLED_CYCLES * T_REF
    power = 0.0
    currents = {}
    for block, supply in meters:
        t, i = table[f"{supply}_{block}"]
        watts = measure.mean_power(t, i, vdd if supply == "vdd" else vlogic, t0, t_end)
        currents[(block, supply)] = watts / (vdd if supply == "vdd" else vlogic)
        power += watts
    t, v = table["v(ckout_p)-v(ckout_n)"]
    spur, f_carrier = measure.spur_dbc(t, v, F_REF, t_end, periods=16)
    # free-running period away from the pulses: crossings in the middle 60 % of each reference cycle
    periods = []
    for e in edges[-SETTLED_CYCLES - 1:-1]:
        c = ring[(ring > e + 0.2 * T_REF) & (ring < e + 0.8 * T_REF)]
        if len(c) > 3:
            periods.append((c[-1] - c[0]) / (len(c) - 1))
    if not periods:
        raise measure.MeasureError("no ring crossings between pulses")
    centring = abs(T_OUT / np.mean(periods) - 1) * 1e6
    te, early = table["v(early)"]
    decisions = np.interp(edges[:-1] - 0.1e-9, te, early) > vlogic / 2
    ts, slip = table["v(slip)"]
    slip_late = float(np.max(slip[ts > clear_at + 0.5e-9]) > vlogic / 2)

    print(f"settled_ps = {settled * 1e12:.3f}")
    print(f"phase_error_ps = {abs(phase_error) * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"spur_preset_dbc = {spur:.1f}")
    print(f"static_error_preset_ps = {static * 1e12:.2f}")
    print(f"centring_preset_ppm = {centring:.0f}")
    print(f"slip_in_lock = {slip_late:.0f}")
    print(f"early_first5 = {int(decisions[:5].sum())}")
    print(f"late_first5 = {int(5 - decisions[:5].sum())}")
    print(f"early_last10 = {int(decisions[-10:].sum())}")
    print(f"late_last10 = {int(10 - decisions[-10:].sum())}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl0:.4f}")
    print(f"ring_tune_vctrl_v = {vctrl_ring:.4f}")
    print(f"ring_tune_error_ppm = {abs(f_ring / F_OUT - 1) * 1e6:.0f}")
    print(f"preset_error_ppm = {abs(f_deck / F_OUT - 1) * 1e6:.0f}")
    print(f"deck_free_error_ppm = {deck_error * 1e6:.0f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"trim_code = {trim}")
    print(f"trim_centred_code = {trim_centred}")
    print(f"pump_zero_in_loop_ps = {zero * 1e12:.2f}")
    print(f"pump_slope_in_loop_ua = {charge_slope * 1e6:.2f}")
    print(f"carrier_ghz = {f_carrier / 1e9:.4f}")
    for (block, supply), amps in currents.items():
        print(f"i_{block}_{supply}_ma = {amps * 1e3:.3f}")
    print(f"run_minutes = {ringtune.cpu_minutes():.1f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.1f}")
    plot(table, refd, offsets, Path(folder) / "lock.png", corner, band)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ringtune.SimulationError, ValueError) as err:
        sys.exit(f"lock: {err}")
