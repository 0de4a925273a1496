#!/usr/bin/env python3
"""lock: the whole loop on transistors at 3.2 GHz from a 200 MHz reference.

A command bench (signoff sets SIGNOFF_*). Every run is at the corner's models, supplies and
temperature, on circuits/kaoli.spice with each block's supplies metered; the static codes are DC
levels through 1 kohm (a logic output), the logic's inputs their estimated load.
  1. tune: short ring runs on the ring's real loads pick the band and a first control voltage,
     and a short refdelay run gives the trim's step;
  2. start: a power-up of the whole deck from zero supplies (self-heating off; one reference
     pulse with injection on starts the ring), then the bandgap's and the pump's own operating
     points;
  3. ngspice sessions from that state (every node held for its operating point, paid once a session),
     stopped and resumed at each stage with the reference running throughout:
     preset   injection and pump off: the ring's signed error over one whole reference cycle,
              the latch and the pulse line working as in the loop (design review RL5); the
              preset's error plus a shift (LOCK_SHIFT at first, then as sessions read it) predicts the
              centring in lock, and where that is outside CENTRING_TOLERANCE the session ends here
              and the next starts aimed by the presets' secant;
     align    injection on, pump off, SHIFT_AFTER cycles; the reference then moves by whole
              output periods so that the divided clock meets it (the ring keeps its locked
              phase), and the trim centres the rest. The detector's offset with the ring on the
              injection's null, at the trim where the logic's ALIGN search would end on the
              preset's sampler balance and detector offset, is inject_offset_ps;
     balance  pump on, EQ_CYCLES cycles at that trim: over the last CENTRING_CYCLES, the ring's
              period between pulses (its centring in lock, the control voltage / C1 state) must
              be within CENTRING_TOLERANCE, or the session ends, the shift is taken from its
              reading, and the next session starts aimed by the presets' secant (the first
              session starts LOCK_SHIFT below the ring runs' control voltage); the sampler's
              balance (its clock's edge against the ring's crossing, whose sign is its early/late
              decision) is read beside it. Then
              EQ_OTHER_CYCLES at EQ_TRIM_STEP codes away: the line of the pump's net charge per
              cycle against the detector's offset gives the trim at which that charge is zero
              (the centring trim state; design review DR2);
     lock     at that trim, the reference moved START_OFFSET ahead of the locked phase, pump and
              injection on, LOCK_CYCLES cycles, the last SETTLED_CYCLES read; over all of them,
              count_errors (cycles in which the ring does not make N_DIV cycles) and
              wrong_corrections (cycles whose detector error passes WRONG_LEAST while the pump's net
              charge, from its meter, has the sign that would grow it).
The search centres the ring rather than null the sampler's balance: at tt the sampler balances only
with the ring about 0.24 % slow, far off the centre of its hold range (docs/failures.md). So the
lock run does not start at the loop's own equilibrium, and its spur, static error and centring keep
the *_preset_* names.
"""

import json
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

F_REF = 200e6
N_DIV = 16
F_OUT = N_DIV * F_REF
T_OUT = 1 / F_OUT
T_REF = 1 / F_REF
STEP = T_OUT / 50
EDGE = 100e-12                  # reference source rise and fall time; a code pin's edge too
PHASE_ERROR = 50e-12            # least start off the locked phase that the run accepts
START_OFFSET = 58e-12           # reference moved ahead of the locked phase at the lock's start
RAMP = 2e-9                     # supplies rise from zero at power-up
T_POWER_UP = 20e-9              # the ring and dividers are running by then
KICK_AT = 6e-9                  # the power-up's one reference pulse, injection on
REF_START = 1.5e-9              # first reference edge of a session
CENTRING_TOLERANCE = 2.5e-4     # the ring's centring in lock, against row centring's 500 ppm
PRESET_SESSIONS = 6
# the ring runs this much faster between pulses in lock than free-running with the reference running
# (the sampler's load with the latch holding, design review RL1): the first session's guess at each
# corner, from whole sessions' readings (lock runs of 2026-12-22, schematic: slow 2.24, 2.32, 2.37,
# 2.47e-3; fast 1.30e-3); tt keeps 2.1e-3, from which its first session read -158 ppm in lock (its
# shift read 1.70e-3); each whole session reads the shift again
LOCK_SHIFT = {"tt": 2.1e-3, "slow": 2.3e-3, "fast": 1.3e-3}
LOCK_SHIFT_OTHER = 2.1e-3
SHIFT_AFTER = 6                 # pulses, pump off, before the reference moves to meet the divided clock;
                                # the phase converges by about 0.75 a cycle, here and in the balance
CENTRING_CYCLES = 3             # the balance's last whole cycles at its first trim, read for the centring
LOCK_CYCLES = 30
SETTLED_CYCLES = 10
WRONG_LEAST = 2e-12             # detector error above which a cycle's pump charge must shrink it (lock.wrong_corrections)
EQ_CYCLES = 6                   # cycles of the balance run at the first trim (the first left out)
EQ_OTHER_CYCLES = 2             # cycles at the second trim, all read
EQ_TRIM_STEP = 24               # codes between them, about 24 ps at the detector
ICP_CODE = 16                   # about 46 uA
TRIM_NOMINAL = 128
TRIM_CODES = 256
PIECE = 3                       # most output periods the reference moves at one stop
HIGH_STOP, LOW_STOP = 1.3e-9, 3.8e-9   # stops after a rising edge, inside both old and moved levels
MISMATCH_MINUTES = 5 * 14       # five whole-loop runs at about 14 CPU-minutes each under CI load (tt)

STAGES = 3
# A session starts from an operating point with every node held by .ic (about 1200): ngspice clears
# each held node's matrix row at every Newton iteration of it by a search over every equation, so
# that operating point cost 136 s of CPU under load with Sparse and 43 s with KLU and noopiter (tt
# session deck, 48 steps after it; as the hold bench found). KLU needs rshunt (1 pS at each node): it
# cannot hold a node that only OSDI resistors touch. The first session at tt read the same with both
# (ring -1856 ppm in the preset, -158 ppm in lock, sampler +23.63 ps), and whole runs at tt, slow and fast
# read the lock as before (settled 0.073 / 0.854 / 0.021 ps; hand runs, schematic, 2026-12-22).
SESSION_OPTIONS = start.HELD_OPTIONS   # KLU, noopiter and rshunt, as above

SUPPLY_PORTS = ("vdd", "vlogic")
SUPPLIES = (("vsupply vdd 0", "vdd"), ("vlogic vlogic 0", "vlogic"))
TOP_PINS = ("vdd vlogic vss ref band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 "
            "trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 preset0 preset1 trk_en inj_en div_rst_n "
            "slip_clr div early slip vwin_hi vwin_lo vbg_ok vctrl ckout_p ckout_n").split()
PUMP_TAP = (("cp", "vctrl"),)   # the pump's output, metered into the filter's net
PUMP_OUT = "vctrl_cp"
LOGIC_LOADS = ("div", "early", "slip", "vwin_hi", "vwin_lo", "vbg_ok")
CHANGING = ("inj_en", "trk_en", "slip_clr") + tuple(f"trim{k}" for k in range(8))
OUTPUTS = ("div", "early", "slip", "vwin_hi", "vwin_lo", "vbg_ok", "ckout_p", "ckout_n")
VECTORS = ("v(ref)", "v(xdut.ref_d)", "v(div)", "v(xdut.o1p)-v(xdut.o1n)", "v(ckout_p)-v(ckout_n)",
           "v(vctrl)", "v(early)", "v(slip)", "v(xdut.clk_sp)-v(xdut.clk_sn)")
NAMES = ("ref", "ref_d", "div", "ring", "ckout", "vctrl", "early", "slip", "clk")
STEERING = ("ref", "ref_d", "div", "ring", "vctrl", "clk")     # written at the stops between stages


def stage(number, what, steps=None):
    """Progress on stderr as the bench goes: which stage, its step count."""
    count = f", {steps:.0f} steps" if steps else ""
    print(f"lock: stage {number} of {STAGES}: {what}{count}", file=sys.stderr, flush=True)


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
    bits.update({f"trim{k}": (trim >> k) & 1 for k in range(8)})
    bits.update(preset0=0, preset1=0, trk_en=trk_en, inj_en=inj_en, div_rst_n=1, slip_clr=0)
    return bits


def trim_bits(trim):
    return {f"trim{k}": (trim >> k) & 1 for k in range(8)}


def pwl_levels(points, vlogic):
    """A code pin's pwl values: [(time, level 0/1)], each change a ramp of EDGE from the level before."""
    values = [0.0, vlogic * points[0][1]]
    for at, level in points[1:]:
        values += [at, values[-1], at + EDGE, vlogic * level]
    return "[ " + " ".join(f"{v:.6g}" for v in values) + " ]"


def loop_deck(header, netlist, top, meters, bits, vlogic, data=None, state=None, vctrl0=None, power_up=False):
    """The whole loop: supplies through meters, reference through 50 ohm, codes through 1 kohm.

    With power_up, the supplies and codes rise from zero, one reference pulse with injection on
    starts the ring, and the last time point's node voltages are written as .ic lines (a deck with
    its own .control). Else a deck for a session (no .control): every node of state held for the
    operating point, the filter's nodes at vctrl0, the reference from REF_START.
    """
    pins = ["0" if p == "vss" else p for p in TOP_PINS if p not in SUPPLY_PORTS]
    lines = ["kaoli whole loop on transistors", f".include {header}", f".include {netlist}", top,
             ".option method=trap gmin=1e-9" if power_up else SESSION_OPTIONS]
    for source, level in SUPPLIES:
        lines.append(f"{source} pwl(0 0 {RAMP:.1e} {{{level}}})" if power_up else f"{source} {{{level}}}")
    for block, supply in meters:
        lines.append(f"vm_{supply}_{block} {supply} {supply}_{block} 0")
    if power_up:
        lines.append(f"vrefsrc refsrc 0 pwl(0 0 {KICK_AT:.3e} 0 {KICK_AT + EDGE:.3e} {vlogic} "
                     f"{KICK_AT + T_REF / 2:.3e} {vlogic} {KICK_AT + T_REF / 2 + EDGE:.3e} 0)")
    else:
        lines.append(f"vrefsrc refsrc 0 pulse(0 {vlogic} {REF_START:.6e} {EDGE:.1e} {EDGE:.1e} "
                     f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})")
    lines.append("rsrc refsrc ref 50")
    lines.append("* static codes: DC levels through 1 kohm, a logic output's resistance; changing pins as pwl")
    for pin, level in bits.items():
        if power_up:
            drive = f"pwl(0 0 {RAMP:.1e} {vlogic * level:.4f})"
        elif pin in CHANGING:
            drive = f"pwl(0 {vlogic * level:.4f})"
        else:
            drive = f"{vlogic * level:.4f}"
        lines += [f"vc_{pin} c_{pin} 0 {drive}", f"rc_{pin} c_{pin} {pin} 1k"]
    lines.append("* the logic's inputs: about 3 fF each (a kit inv_1's gate and its wire)")
    lines += [f"cl_{pin} {pin} 0 3f" for pin in LOGIC_LOADS]
    lines += ["cpad_p ckout_p 0 100f", "cpad_n ckout_n 0 100f",
              f"vm_pump {PUMP_OUT} vctrl 0",
              "xdut " + " ".join(pins + [f"{s}_{b}" for b, s in meters] + [PUMP_OUT]) + " kaoli_metered"]
    if power_up:
        lines += [".control", f"tran {STEP:.4e} {T_POWER_UP:.6e} 0 {STEP:.4e} uic",
                  f"wrnodev {data}", ".endc", ".end", ""]
        return "\n".join(lines)
    nodes = dict(state or {})
    nodes.update({name: vctrl0 for name in filter_nodes(Path(netlist).read_text())})
    lines += [f".ic v({name})={float(value):.6g}" for name, value in sorted(nodes.items())]
    lines += [".end", ""]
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


def device_counts(netlist_text, top_text, cell="kaoli_metered"):
    """(MOS, npn13G2) devices under one subcircuit, kit standard cells and every level expanded."""
    text = re.sub(r"\n\+", " ", netlist_text + "\n" + top_text)
    bodies, current = {}, None
    for line in text.splitlines():
        words = [w for w in line.split(";")[0].split() if "=" not in w]
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies[current] = []
        elif key.startswith(".ends"):
            current = None
        elif current is not None and key.startswith("x"):
            bodies[current].append(words[-1].lower())
    if cell not in bodies:
        raise measure.MeasureError(f"no subcircuit {cell} to count")

    def count(name, depth=0):
        mos = npn = 0
        for model in bodies.get(name, []):
            if re.fullmatch(r"sg13_(lv|hv)_[np]mos", model):
                mos += 1
            elif model == "npn13g2":
                npn += 1
            elif model in bodies and depth < 12:
                m, n = count(model, depth + 1)
                mos, npn = mos + m, npn + n
        return mos, npn

    return count(cell)


def node_voltages(path):
    """Node voltages from a wrnodev file; device-internal nodes (with '#') are left out."""
    return dict(re.findall(r"(?m)^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)", Path(path).read_text()))


def held_nodes(nodes):
    """The state's nodes that a session holds: inside the loop or its outputs, never a bench source's net."""
    return {name: value for name, value in nodes.items() if name.startswith("xdut.") or name in OUTPUTS}


def solve(deck, folder, name):
    """Node voltages of a deck's operating point."""
    deck = re.sub(r"(?s)\.control.*\.endc", f".control\nop\nwrnodev {name}.txt\n.endc", deck)
    ringtune.run_ngspice(deck, folder, name)
    return node_voltages(Path(folder) / f"{name}.txt")


def starting_state(header, netlist, folder, top, meters, bits, vctrl0, vlogic):
    """Node voltages to start the whole deck from, and the power-up's step count.

    The whole deck has no reliable operating point: the npn13G2 model's self-heating node goes to
    NaN on ngspice's Newton path. So the deck is powered up from zero supplies, which converges,
    on a copy of the netlist with self-heating off (selft=0); one reference pulse with injection on
    starts the ring (no kick of the bench's own). The bandgap and the pump's bias would take some
    hundred nanoseconds more to settle, and the ring's cross-coupled bias line over ten, so their
    nodes come from their own operating points, solved alone in the state the power-up leaves
    them in (pump off, dn high): the bandgap with the ring and the pulse generator on its first
    two outputs, and the pump. The ring's signal nodes keep their power-up values, so that it
    keeps running.
    """
    cold = Path(folder) / "cells_no_self_heating.spice"
    cold.write_text(re.sub(r"(?im)^(x\S+(?:\s+\S+){4}\s+npn13G2)\b", r"\1 selft=0",
                           Path(netlist).read_text()))
    kick = dict(bits, inj_en=1)
    ringtune.run_ngspice(loop_deck(header, str(cold), top, meters, kick, vlogic, data="power_up_state.txt",
                                   power_up=True), folder, "power_up")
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
    return held_nodes(nodes)


class Session:
    """One ngspice process in pipe mode: one transient, stopped and resumed at each stage.

    The operating point (every node held at the starting state) is paid once; between stops the
    bench alters sources (a code pin's pwl, the reference's pulse) and resumes from the circuit's
    own state.
    """

    def __init__(self, text, folder, name, vlogic, t_stop, meters, initial):
        self.folder, self.name, self.vlogic = Path(folder), name, vlogic
        self.meters, self.initial = meters, initial
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.proc = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                     text=True, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.count, self.started, self.now = 0, False, 0.0
        self.t_stop = t_stop
        self.td = REF_START
        self.pins = {}
        self.rows = 0
        save = ["ref", "xdut.ref_d", "div", "xdut.o1p", "xdut.o1n", "ckout_p", "ckout_n", "vctrl", "early", "slip",
                "xdut.clk_sp", "xdut.clk_sn"]
        self.send([f"save {' '.join(save)} vm_pump#branch " + " ".join(f"vm_{s}_{b}#branch" for b, s in meters)])

    def send(self, commands):
        self.count += 1
        marker = f"@@done{self.count}"
        for command in commands:
            self.proc.stdin.write(command + "\n")
        self.proc.stdin.write(f"echo {marker}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.write("".join(out))
                self.log.flush()
                raise ringtune.SimulationError(f"{self.name}: ngspice ended (see {self.log.name})")
            if line.strip() == marker:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        plain = re.sub(r"(?m)^ngspice \d+ -> ", "", text)
        if ringtune.ERRORS.search(plain):
            raise ringtune.SimulationError(f"{self.name}: ngspice failed (see {self.log.name})")
        return text

    def run_to(self, t):
        """Run (or resume) the transient until just past t."""
        if t > self.t_stop:
            raise measure.MeasureError(f"{self.name}: a stop at {t * 1e9:.2f} ns is past the run's end")
        begin = [f"tran {STEP:.4e} {self.t_stop:.6e} 0 {STEP:.4e}"] if not self.started else ["resume"]
        self.send(["delete all", f"stop when time > {t:.6e}"] + begin)
        self.started = True
        self.now = t

    def table(self, names=STEERING, data=None):
        """The run so far: {name: (t, v)} for names of NAMES, and the meters' and pump's currents."""
        data = data or f"{self.name}_so_far.txt"
        vectors = [VECTORS[NAMES.index(n)] for n in names if n in NAMES]
        extra = [n for n in names if n not in NAMES]
        currents = {"pump": "i(vm_pump)", **{f"{s}_{b}": f"i(vm_{s}_{b})" for b, s in self.meters}}
        self.send([f"wrdata {data} " + " ".join(vectors + [currents[n] for n in extra])])
        table = measure.read_wrdata(str(self.folder / data), [n for n in names if n in NAMES] + extra)
        self.rows = len(next(iter(table.values()))[0])
        return table

    def set_pins(self, levels, at):
        """Code pins to new levels (0/1) with an EDGE ramp from time at."""
        for pin, level in levels.items():
            history = self.pins.setdefault(pin, [(0.0, self.initial[pin])])
            if history[-1][1] == level:
                continue
            history.append((at, level))
            self.send([f"alter @vc_{pin}[pwl] = {pwl_levels(history, self.vlogic)}"])

    def pulse_pin(self, pin, at, width=0.3e-9):
        history = self.pins.setdefault(pin, [(0.0, self.initial[pin])])
        low = history[-1][1]
        history += [(at, 1 - low), (at + width, low)]
        self.send([f"alter @vc_{pin}[pwl] = {pwl_levels(history, self.vlogic)}"])

    def move_reference(self, d):
        """The reference later by d from now on (|d| within PIECE output periods), at a stop inside
        both the old and the moved waveform's flat parts."""
        self.td = (self.td + d) % T_REF
        self.send([f"alter @vrefsrc[pulse] = [ 0 {self.vlogic} {self.td:.6e} {EDGE:.1e} {EDGE:.1e} "
                   f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e} ]"])

    def next_stop(self):
        """The next stop inside a flat part of the reference: the low part of this cycle, or the
        high part of the next."""
        r = self.td + np.floor((self.now - self.td) / T_REF) * T_REF
        return r + LOW_STOP if self.now - r < (HIGH_STOP + LOW_STOP) / 2 else r + T_REF + HIGH_STOP

    def edge_after(self, t):
        """The reference source's first rising edge (its start) after t, as it runs now."""
        k = np.ceil((t - self.td) / T_REF)
        return self.td + k * T_REF

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.proc.communicate()[0]
        self.log.write(rest or "")
        self.log.close()


def shift_pieces(k, most=PIECE):
    """Whole output periods to move the reference, split in pieces of at most `most` each."""
    pieces = []
    while k:
        piece = max(-most, min(most, k))
        pieces.append(piece)
        k -= piece
    return pieces


def mean_period(crossings, e0, e1):
    """The ring's mean period over the whole reference cycles between edges e0 and e1."""
    a, b = np.searchsorted(crossings, [e0, e1])
    if b - a < 2 or b >= len(crossings):
        raise measure.MeasureError("the ring is not running in the preset's window")
    return (crossings[b] - crossings[a]) / (b - a)


def centring_signed_ppm(crossings, edges):
    """The ring's free-running error between pulses, + for a ring running fast: crossings in the
    middle 60 % of each reference cycle, their mean period against T_out."""
    periods = []
    for e in edges:
        c = crossings[(crossings > e + 0.2 * T_REF) & (crossings < e + 0.8 * T_REF)]
        if len(c) > 3:
            periods.append((c[-1] - c[0]) / (len(c) - 1))
    if not periods:
        raise measure.MeasureError("no ring crossings between pulses")
    return (T_OUT / np.mean(periods) - 1) * 1e6


def sampler_balance(ring, clock, edges):
    """The sampler's balance in each reference cycle: its clock's rising edge (the first after the
    edge) less the ring's nearest rising crossing, + when the ring came first (early = 1)."""
    out = []
    for e in edges:
        c = clock[(clock > e) & (clock < e + T_REF / 2)]
        if len(c) == 0 or len(ring) == 0:
            raise measure.MeasureError(f"no sampler clock edge after {e * 1e9:.2f} ns")
        out.append(c[0] - ring[np.argmin(np.abs(ring - c[0]))])
    return np.array(out)


def settled_level(values, most=10e-3):
    """Where three samples a cycle apart settle, for a geometric approach (Aitken's step); the last
    sample where they do not approach one level or the step would exceed `most`."""
    a, b, c = values[-3:]
    if b == a or not 0 < (c - b) / (b - a) < 1:
        return float(c)
    level = c - (c - b) ** 2 / ((c - b) - (b - a))
    return float(level) if abs(level - c) <= most else float(c)


def rising(table, name, level):
    t, v = table[name]
    return measure.crossings(t, v, level, rising=True)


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


def detector_offsets(table, vlogic, before):
    """(ref_d edges, signed div - ref_d offsets) for the ref_d edges at least T_ref/2 before `before`."""
    refd = rising(table, "ref_d", vlogic / 2)
    refd = refd[refd < before - T_REF / 2]
    div = rising(table, "div", vlogic / 2)
    if len(refd) == 0 or len(div) == 0:
        raise measure.MeasureError("no edges at the phase detector")
    return refd, measure.nearest_offsets(refd, div)


def cycle_corrections(edges, refd, offsets, t, i):
    """(offset, charge) of each reference cycle [edges[k], edges[k+1]): the detector's one comparison
    in it (ref_d edge and its signed offset) and the pump's net charge into the filter over the whole
    cycle, by its meter. A cycle with no detector edge, or with two, is refused."""
    edges, refd, offsets = (np.asarray(a, dtype=float) for a in (edges, refd, offsets))
    if len(refd) != len(offsets):
        raise measure.MeasureError("one offset for each detector edge needed")
    picked = []
    for e0, e1 in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((refd >= e0) & (refd < e1))[0]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} detector edges in the cycle from {e0 * 1e9:.2f} ns, one needed")
        picked.append(offsets[inside[0]])
    return np.array(picked), measure.cycle_charges(t, i, edges[:-1], T_REF)


def trim_step(header, netlist, folder):
    """Delay per trim code of refdelay at this corner, from two codes in one short run, each copy
    fed by the reference buffer as in the loop and loaded as the detector loads it."""
    lines = ["refdelay step", f".include {header}", f".include {netlist}", ".option method=trap",
             "vlog vlogic 0 {vlogic}", f"vin in 0 pulse(0 {{vlogic}} 1n {EDGE:.1e} {EDGE:.1e} 2.4n 5n)",
             "rin in ref 50", "xrb vlogic 0 ref ref_buf refbuf"]
    for name, code in (("lo", TRIM_NOMINAL - 32), ("hi", TRIM_NOMINAL + 32)):
        for k in range(8):
            lines += [f"vt{name}{k} c{name}{k} 0 {{vlogic*{(code >> k) & 1}}}", f"rt{name}{k} c{name}{k} t{name}{k} 1k"]
        lines.append(f"xrd{name} vlogic 0 ref_buf " + " ".join(f"t{name}{k}" for k in range(8))
                     + f" d{name} refdelay")
        lines.append(f"cl{name} d{name} 0 3f")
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
    t, v = table["vctrl"]
    ax1.plot(t * 1e9, v, lw=0.8)
    ax1.set_ylabel("vctrl (V)")
    ax2.plot(refd[:len(offsets)] * 1e9, wrap(offsets, T_REF) * 1e12, "o-", ms=3, lw=0.8)
    ax2.set_ylabel("ref_d to div (ps)")
    ax2.set_xlabel("time (ns)")
    fig.suptitle(f"lock bench, {corner}, band {band}: whole loop, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def session_end(preset_cycles):
    """The latest time a session can reach: every stage at its most stops."""
    cycles = preset_cycles + SHIFT_AFTER + 4 + EQ_CYCLES + EQ_OTHER_CYCLES + 2 + LOCK_CYCLES + 2
    return REF_START + cycles * T_REF


def preset_stage(s, vlogic):
    """Injection and pump off, reference running: the ring's signed error over one whole cycle, and
    at the second reference edge the sampler's balance and the detector's offset (divided clock less
    delayed reference), which ALIGN's search works from."""
    s.run_to(REF_START + 2 * T_REF + HIGH_STOP)
    table = s.table()
    ref = rising(table, "ref", vlogic / 2)
    ring = rising(table, "ring", 0.0)
    if len(ref) < 3:
        raise measure.MeasureError("preset: the reference did not reach the deck")
    balance = sampler_balance(ring, rising(table, "clk", 0.0), ref[1:2])[0]
    refd, offsets = detector_offsets(table, vlogic, s.now)
    after = np.nonzero(refd > ref[1])[0]
    if len(after) == 0:
        raise measure.MeasureError("preset: no delayed reference edge after the second reference edge")
    return T_OUT / mean_period(ring, ref[1], ref[2]) - 1, balance, offsets[after[0]]


def align_code(balance, detector, step_per_code, codes=TRIM_CODES, nominal=TRIM_NOMINAL):
    """The trim at which ALIGN's search ends, from one reading with injection and pump off at the
    nominal trim: the sampler's balance and the detector's offset there.

    Tracking moves the ring by the detector's offset, so the balance becomes balance + detector; a
    code more moves the ring one step later and the balance one step down. The search keeps each
    bit, most significant first, while the sampler reads early (balance above zero), as rtl/ does.
    """
    tracked = balance + detector
    code = 0
    for bit in reversed(range(int(np.log2(codes)))):
        trial = code | (1 << bit)
        if wrap(tracked - (trial - nominal) * step_per_code, T_OUT) > 0:
            code = trial
    return code


def in_reach(error):
    """Whether a centring in lock (read, or predicted by a preset and the shift) is within CENTRING_TOLERANCE."""
    return abs(error) <= CENTRING_TOLERANCE


def first_aim(vctrl_ring, shift):
    """The first session's control voltage: the ring runs' control voltage less the shift that lock
    adds, by the ring's law, inside the control window."""
    return min(max(vctrl_ring - shift / ringtune.FINE_PER_VOLT, ringtune.VCTRL_LOW), ringtune.VCTRL_HIGH)


def next_aim(tries, shift, kp):
    """The next session's control voltage and the slope that aims it, from the sessions so far.

    tries: (vctrl, error in lock or None, preset error) of each session, in order. The slope is the
    presets' secant through the last two sessions (where their control voltages differ) within half
    and twice the ring's law, else kp as it was; the step takes the last preset plus the shift to
    zero; the result stays inside the control window. Returns (vctrl, kp).
    """
    if len(tries) >= 2 and tries[-1][0] != tries[-2][0]:
        secant = (tries[-1][2] - tries[-2][2]) / (tries[-1][0] - tries[-2][0])
        kp = min(max(secant, ringtune.FINE_PER_VOLT / 2), 2 * ringtune.FINE_PER_VOLT)
    vctrl, _, preset = tries[-1]
    return min(max(vctrl - (preset + shift) / kp, ringtune.VCTRL_LOW), ringtune.VCTRL_HIGH), kp


def sessions_verdict(tries, vctrl_next, sessions=PRESET_SESSIONS):
    """Why the bench must stop without a lock run, or None while another session may centre the ring.

    It stops after `sessions` sessions, or earlier where the next aim is the last session's own
    control voltage (held at the window's end): that session would run again as it did and read the
    same. The deck's free-running error is then outside what the control window reaches (an offset
    bias, first-cut review FC6), and no figure may come from it.
    """
    readings = ", ".join(f"preset {p * 1e6:+.0f} ppm" + (f", lock {e * 1e6:+.0f} ppm" if e is not None else "")
                         + f" at {v:.4f} V" for v, e, p in tries)
    if len(tries) >= sessions:
        return (f"the ring's centring in lock was not brought within {CENTRING_TOLERANCE * 1e6:.0f} ppm in "
                f"{sessions} sessions: " + readings)
    if vctrl_next == tries[-1][0]:
        return (f"the ring's centring in lock is out of reach at the control window's end ({vctrl_next:.4f} V) "
                f"after {len(tries)} sessions: " + readings)
    return None


def aim_sessions(run, vctrl_ring, shift, sessions=PRESET_SESSIONS):
    """The sessions of stage 3, each aimed by the ones before it, until one reaches the lock run.

    run(attempt, vctrl, shift) runs one session and returns what it found: the preset's error
    ('preset'), and where the session went on, the centring read in lock ('error'), and where that
    was within the tolerance, the lock run ('table'). Each whole session reads the shift again
    (error less preset). Returns (found of the session that locked, tries); raises MeasureError with
    sessions_verdict's reason where no session locks.
    """
    tries = []
    kp = ringtune.FINE_PER_VOLT
    vctrl = first_aim(vctrl_ring, shift)
    while True:
        found = run(len(tries), vctrl, shift)
        tries.append((vctrl, found.get("error"), found["preset"]))
        if "error" in found:
            shift = found["error"] - found["preset"]
        if "table" in found:
            return found, tries
        vctrl, kp = next_aim(tries, shift, kp)
        reason = sessions_verdict(tries, vctrl, sessions)
        if reason:
            raise measure.MeasureError(reason)


def run_session(header, netlist, folder, top, meters, bits, state, vctrl, vlogic, step_per_code, name,
                shift):
    """One session at control voltage vctrl: the preset, then (where the preset's error plus the
    expected shift, its prediction of the centring in lock, is within CENTRING_TOLERANCE) alignment,
    and then (the ring centred in lock within the tolerance) balance and lock.

    Returns a dict of what the stages found; without 'error' when the session ended after its preset,
    and without 'table' when the ring's centring in lock is outside the tolerance.
    """
    text = loop_deck(header, netlist, top, meters, bits, vlogic, state=state, vctrl0=vctrl)
    s = Session(text, folder, name, vlogic, session_end(2), meters, bits)
    found = {}
    try:
        found["preset"], found["preset_balance"], found["preset_detector"] = preset_stage(s, vlogic)
        found["rows"] = s.rows
        if not in_reach(found["preset"] + shift):
            return found
        trim, found["null"] = align_stage(s, vlogic, step_per_code)
        # one reference edge at the new place first, so that the detector meets the pump's enable
        # with its edges paired (a pending down pulse gave 0.5 pC and -23 mV of vctrl at slow)
        s.run_to(s.edge_after(s.now) + LOW_STOP)
        s.set_pins({**trim_bits(trim), "trk_en": 1}, s.now + 20e-12)
        return balance_and_lock(s, vlogic, step_per_code, trim, found)
    finally:
        s.close()


def align_stage(s, vlogic, step_per_code):
    """Injection on from now, pump off; after SHIFT_AFTER pulses the reference moves by whole output
    periods so that the divided clock meets it at the detector (the ring keeps its locked phase), in
    pieces at stops inside both levels. Returns the balance's first trim, which centres the rest, and
    the detector's offset and the sampler's balance where the ring settles on the injection's null,
    at the nominal trim."""
    s.set_pins({"inj_en": 1}, s.now + 20e-12)
    s.run_to(s.edge_after(s.now) + (SHIFT_AFTER - 1) * T_REF + HIGH_STOP)
    table = s.table()
    refd, offsets = detector_offsets(table, vlogic, s.now)
    if len(offsets) < 3:
        raise measure.MeasureError("no divided clock at the phase detector in the alignment")
    s_align = wrap(offsets[-1], T_REF)
    k = int(round(s_align / T_OUT))
    # the balance's first trim: the phase may still be pulling in (slow), so it is kept inside the
    # range; the trim at the pump's zero, found from it, is refused outside the range, never clipped
    trim = TRIM_NOMINAL + int(round((s_align - k * T_OUT) / step_per_code))
    trim = min(max(trim, 0), TRIM_CODES - 1)

    # where the ring settles against the detector and the sampler, read from the last three pulses
    residues = [wrap(offsets[-1], T_OUT) + wrap(x - offsets[-1], T_OUT) for x in offsets[-3:]]
    settled = settled_level(residues, most=T_OUT / 4)
    ref = rising(table, "ref", vlogic / 2)
    edge = ref[ref < s.now - T_REF / 2][-1]
    balance = sampler_balance(rising(table, "ring", 0.0), rising(table, "clk", 0.0), [edge])[0]
    null = {"detector": settled, "sampler": balance - (settled - residues[-1])}

    for n, piece in enumerate(shift_pieces(k)):
        if n:
            s.run_to(s.next_stop())
        s.move_reference(piece * T_OUT)
    return trim, null


def balance_stage(s, vlogic, found):
    """Pump on at the trim set, EQ_CYCLES cycles: the ring's centring in lock over the last
    CENTRING_CYCLES (found['error'], at the level vctrl settles to, by the ring's law) and the
    sampler's balance beside it (found['balance']). Returns the stage's first reference edge."""
    s.pulse_pin("slip_clr", s.now + 20e-12)
    first = s.edge_after(s.now)
    s.run_to(first + (EQ_CYCLES - 1) * T_REF + LOW_STOP)
    table = s.table()
    ref = rising(table, "ref", vlogic / 2)
    ring = rising(table, "ring", 0.0)
    read = ref[ref < first + (EQ_CYCLES - 1) * T_REF - EDGE][-CENTRING_CYCLES:]
    levels = np.interp(read + T_REF / 2, *table["vctrl"])
    found["vctrl_align"] = settled_level(levels)
    moved = np.mean(levels) - found["vctrl_align"]
    found["error"] = centring_signed_ppm(ring, read) * 1e-6 - ringtune.FINE_PER_VOLT * moved
    clock = rising(table, "clk", 0.0)
    found["balance"] = float(np.mean(sampler_balance(ring, clock, read)))
    found["rows"] = s.rows
    return first


def balance_and_lock(s, vlogic, step_per_code, trim, found):
    """Pump on at trim for EQ_CYCLES, then at EQ_TRIM_STEP codes away for EQ_OTHER_CYCLES; the
    ring's period between pulses over the last CENTRING_CYCLES at the first trim is its centring in
    lock, which the sampler's early/late balance follows. The filter still settles from the
    injection's start (C2 into C1), so the centring is read at the level vctrl settles to, by the
    ring's law. Outside the tolerance the session ends; else the lock run follows at the trim of the
    pump's zero."""
    first = balance_stage(s, vlogic, found)
    if not in_reach(found["error"]):
        return found
    other = trim + EQ_TRIM_STEP if trim + EQ_TRIM_STEP < TRIM_CODES else trim - EQ_TRIM_STEP
    s.set_pins(trim_bits(other), s.now + 20e-12)
    s.run_to(s.edge_after(s.now) + (EQ_OTHER_CYCLES - 1) * T_REF + LOW_STOP)
    table = s.table(STEERING + ("pump",))
    ref = rising(table, "ref", vlogic / 2)
    eq_edges = ref[ref > first - EDGE]
    if len(eq_edges) < EQ_CYCLES + EQ_OTHER_CYCLES:
        raise measure.MeasureError("balance: reference edges missing")
    eq_edges = eq_edges[:EQ_CYCLES + EQ_OTHER_CYCLES]
    refd, offsets = detector_offsets(table, vlogic, s.now + T_REF)
    t, i = table["pump"]
    points = []
    for n, e in enumerate(eq_edges):
        if n == 0:
            continue            # the pump's first cycle after its enable
        near = refd[(refd > e) & (refd < e + T_REF / 2)]
        if len(near) == 0:
            raise measure.MeasureError(f"balance: no detector reference edge after {e * 1e9:.2f} ns")
        offset = offsets[np.searchsorted(refd, near[0])]
        charge = measure.cycle_charges(t, i, [e - T_REF / 2], T_REF)[0]
        points.append((n, offset, charge))
    xs = [p[1] for p in points]
    qs = [p[2] for p in points]
    slope, zero, _ = measure.charge_line(xs, qs)
    at_trim = [p[1] for p in points if p[0] < EQ_CYCLES][-2:]
    at_other = [p[1] for p in points if p[0] >= EQ_CYCLES]
    trim_eq = equilibrium_code(trim, other, at_trim, at_other, zero, step_per_code)
    found.update(trim_centred=trim, trim=trim_eq, zero=zero, slope=slope,
                 eq_points=[(x * 1e12, q * 1e15) for x, q in zip(xs, qs)])

    # lock: at the equilibrium trim, the reference START_OFFSET ahead of the locked phase
    ring = rising(table, "ring", 0.0)
    phi = locked_phase(ring, eq_edges[-2:])
    s.move_reference(-START_OFFSET)
    s.set_pins(trim_bits(trim_eq), s.now + 20e-12)
    s.pulse_pin("slip_clr", s.now + 20e-12)
    lock_first = s.edge_after(s.now)
    t_end = lock_first + LOCK_CYCLES * T_REF
    s.pulse_pin("slip_clr", lock_first + (LOCK_CYCLES - SETTLED_CYCLES - 0.5) * T_REF)
    found.update(phi_before=phi, lock_first=lock_first,
                 clear_at=lock_first + (LOCK_CYCLES - SETTLED_CYCLES - 0.5) * T_REF)
    s.run_to(t_end + HIGH_STOP)
    found["table"] = s.table(NAMES + ("pump",) + tuple(f"{sup}_{b}" for b, sup in s.meters), data="lock.txt")
    found["rows"] = s.rows
    return found


def free_sampler(balance, detector, null_detector):
    """The sampler's clock less the free-running ring's crossing (injection off) when the ring is where
    the injection's null puts it: tracking moves the ring by the detector's offset, and the null lies
    null_detector from the detector's zero."""
    return wrap(balance + detector - null_detector, T_OUT)


def write_cases(corner, null, free, step_per_code):
    """With LOCK_WRITE=1, tests/cases/lock_<corner>.json for the logic bench's loop model: where the
    detector's zero and the sampler's clock (injection on, and injection off) sit against the
    injection's null on transistors; else the difference against the committed set is printed."""
    path = Path(__file__).resolve().parent.parent / "tests" / "cases" / f"lock_{corner}.json"
    found = {"detector_zero_s": -null["detector"], "sampler_offset_s": null["sampler"],
             "sampler_free_offset_s": free, "trim_step_s": step_per_code}
    if os.environ.get("LOCK_WRITE") == "1":
        text = {"generator": f"make lock-cases: benches/lock.py (LOCK_WRITE=1 signoff sim signoff/kaoli.toml lock "
                             f"--corner {corner}), {time.strftime('%Y-%m-%d')}, schematic", "corner": corner, **found}
        path.write_text(json.dumps(text, indent=1) + "\n")
        print(f"lock: wrote {path}", file=sys.stderr)
    elif path.exists():
        committed = json.loads(path.read_text())
        drift = max(abs(found[key] - committed[key])
                    for key in ("detector_zero_s", "sampler_offset_s", "sampler_free_offset_s"))
        print(f"cases_drift_ps = {drift * 1e12:.2f}")


def main():
    if os.environ.get("SIGNOFF_SEED"):
        # the only row with mismatch samples is spur_mismatch
        sys.exit(f"lock: mismatch samples of the whole loop are not run: five runs would take about "
                 f"{MISMATCH_MINUTES} CPU-minutes, over the CI budget; no figure is printed")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd, vlogic = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VLOGIC"))
    started = time.time()

    ports = subckt_ports(Path(netlist).read_text())
    kaoli = Path("circuits/kaoli.spice").read_text()
    top, meters = metered_top(kaoli, ports)
    mos, npn = device_counts(Path(netlist).read_text(), top)

    # 1. tune: band and a first control voltage from ring runs
    stage(1, "band and control voltage from ring runs, and the trim's step")
    band, vctrl_ring, f_ring = ringtune.tune(header, netlist, folder, F_OUT)
    step_per_code = trim_step(header, netlist, folder)
    if abs(step_per_code) < 0.1e-12:
        raise measure.MeasureError("refdelay trim does not move the delay")

    # 2. starting state
    bits = code_bits(band, TRIM_NOMINAL, 0, 0)
    cpu0 = ringtune.cpu_minutes()
    stage(2, "power-up of the whole deck, then the bandgap's and pump's own operating points", T_POWER_UP / STEP)
    state = starting_state(header, netlist, folder, top, meters, bits, vctrl_ring, vlogic)
    steps = T_POWER_UP / STEP
    deck_minutes = ringtune.cpu_minutes() - cpu0

    # 3. sessions: preset, then align, balance and lock in the one whose preset is within tolerance
    # the presets aim each session: the preset's free-running error follows the control voltage closely
    # (slope kp, the presets' secant within half and twice the ring's law), and the centring in lock is
    # that error plus a shift (LOCK_SHIFT at first, then as a session reads it). A session whose preset predicts a
    # centring outside the tolerance ends after its preset (2 of its 14 cycles before the lock), so a
    # whole session runs only where its start is aimed (aim_sessions); the bench fails where none centres
    # the ring in lock (sessions_verdict)
    def run(attempt, vctrl, shift):
        nonlocal deck_minutes, steps
        stage(3, f"session {attempt + 1} at vctrl {vctrl:.4f} V: preset, align, balance, lock",
              (session_end(2) - REF_START) / STEP)
        cpu0 = ringtune.cpu_minutes()
        found = run_session(header, netlist, folder, top, meters, bits, state, vctrl, vlogic, step_per_code,
                            f"session_{attempt}", shift)
        deck_minutes += ringtune.cpu_minutes() - cpu0
        steps += found["rows"]
        preset = found["preset"]
        if "error" in found:
            print(f"lock: session {attempt + 1} at vctrl {vctrl:.4f} V: ring {preset * 1e6:+.0f} ppm in the preset; "
                  f"in lock {found['error'] * 1e6:+.0f} ppm between pulses, sampler {found['balance'] * 1e12:+.2f} ps",
                  file=sys.stderr, flush=True)
        else:
            print(f"lock: session {attempt + 1} at vctrl {vctrl:.4f} V: ring {preset * 1e6:+.0f} ppm in the preset, "
                  f"{(preset + shift) * 1e6:+.0f} ppm in lock predicted; ended after the preset",
                  file=sys.stderr, flush=True)
        return found

    found, tries = aim_sessions(run, vctrl_ring, LOCK_SHIFT.get(corner, LOCK_SHIFT_OTHER))
    preset = found["preset"]
    first_read = next(e for _, e, _ in tries if e is not None)

    table = found["table"]
    ref = rising(table, "ref", vlogic / 2)
    edges = ref[ref > found["lock_first"] - EDGE]
    if len(edges) < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"the lock run has {len(edges)} reference edges, {LOCK_CYCLES + 1} needed")
    edges = edges[:LOCK_CYCLES + 1]
    refd, offsets = detector_offsets(table, vlogic, edges[-1] + T_REF)
    offsets = offsets[refd > edges[0]]
    refd = refd[refd > edges[0]]
    ring = rising(table, "ring", 0.0)
    phi_lock = locked_phase(ring, edges[-SETTLED_CYCLES - 1:-1])
    phase_error = wrap(found["phi_before"] + START_OFFSET - phi_lock, T_OUT)
    if abs(phase_error) < PHASE_ERROR:
        raise measure.MeasureError(f"the lock run started {abs(phase_error) * 1e12:.1f} ps off its locked phase, "
                                   f"under {PHASE_ERROR * 1e12:.0f} ps")

    settled = measure.settled_pp(offsets, SETTLED_CYCLES)
    static = measure.static_error(offsets, SETTLED_CYCLES)
    t_end = edges[-1]
    t0 = t_end - SETTLED_CYCLES * T_REF
    power = 0.0
    currents = {}
    for block, supply in meters:
        t, i = table[f"{supply}_{block}"]
        watts = measure.mean_power(t, i, vdd if supply == "vdd" else vlogic, t0, t_end)
        currents[(block, supply)] = watts / (vdd if supply == "vdd" else vlogic)
        power += watts
    t, v = table["ckout"]
    spur, f_carrier = measure.spur_dbc(t, v, F_REF, t_end, periods=16)
    centring = centring_signed_ppm(ring, edges[-SETTLED_CYCLES - 1:-1])
    te, early = table["early"]
    decisions = np.interp(edges[:-1] - 0.1e-9, te, early) > vlogic / 2
    sampler = sampler_balance(ring, rising(table, "clk", 0.0), edges[-SETTLED_CYCLES - 1:-1])
    ts, slip = table["slip"]
    slip_late = float(np.max(slip[ts > found["clear_at"] + 0.5e-9]) > vlogic / 2)
    # over the whole lock run: the ring's count in each reference cycle, and each cycle's detector error
    # against the sign of the pump's net charge in it
    count_errors = measure.count_errors(ring, edges, N_DIV)
    t, i = table["pump"]
    cycle_offsets, cycle_charges = cycle_corrections(edges, refd, offsets, t, i)
    wrong = measure.wrong_corrections(cycle_offsets, cycle_charges, WRONG_LEAST)

    # INJECT's first trim, where the logic's ALIGN search ends on this deck's preset readings; at an end
    # of the range the logic fails (cause 6), so no offset is printed
    null = found["null"]
    inject_trim = align_code(found["preset_balance"], found["preset_detector"], step_per_code)
    inject_offset = wrap(null["detector"] - (inject_trim - TRIM_NOMINAL) * step_per_code, T_OUT)
    free = free_sampler(found["preset_balance"], found["preset_detector"], null["detector"])
    write_cases(corner, null, free, step_per_code)

    print(f"settled_ps = {settled * 1e12:.3f}")
    print(f"phase_error_ps = {abs(phase_error) * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.2f}")
    # the sampler's balance is not nulled (its clock sits late of the ring's crossing at centre, and
    # the trim would leave its range: docs/failures.md), so these keep the preset's names
    print(f"spur_preset_dbc = {spur:.1f}")
    print(f"static_error_preset_ps = {static * 1e12:.2f}")
    print(f"centring_preset_ppm = {abs(centring):.0f}")
    print(f"centring_signed_ppm = {centring:.0f}")
    print(f"slip_in_lock = {slip_late:.0f}")
    print(f"count_errors = {count_errors}")
    print(f"wrong_corrections = {wrong}")
    print(f"sampler_balance_ps = {np.mean(sampler) * 1e12:.2f}")
    print(f"early_first5 = {int(decisions[:5].sum())}")
    print(f"late_first5 = {int(5 - decisions[:5].sum())}")
    print(f"early_last10 = {int(decisions[-10:].sum())}")
    print(f"late_last10 = {int(10 - decisions[-10:].sum())}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {tries[-1][0]:.4f}")
    print(f"preset_sessions = {len(tries)}")
    print(f"whole_sessions = {sum(e is not None for _, e, _ in tries)}")
    print(f"ring_tune_vctrl_v = {vctrl_ring:.4f}")
    print(f"ring_tune_error_ppm = {abs(f_ring / F_OUT - 1) * 1e6:.0f}")
    print(f"preset_signed_ppm = {preset * 1e6:.0f}")
    print(f"balance_centring_signed_ppm = {found['error'] * 1e6:.0f}")
    print(f"balance_sampler_ps = {found['balance'] * 1e12:.2f}")
    print(f"first_balance_centring_signed_ppm = {first_read * 1e6:.0f}")
    if 0 < inject_trim < TRIM_CODES - 1:
        print(f"inject_offset_ps = {abs(inject_offset) * 1e12:.2f}")
        print(f"inject_offset_signed_ps = {inject_offset * 1e12:.2f}")
    else:
        print(f"lock: ALIGN's search ends at trim {inject_trim}, an end of its range, where the logic fails",
              file=sys.stderr)
    print(f"inject_trim_code = {inject_trim}")
    print(f"null_detector_ps = {null['detector'] * 1e12:.2f}")
    print(f"null_sampler_ps = {null['sampler'] * 1e12:.2f}")
    print(f"free_sampler_ps = {free * 1e12:.2f}")
    print(f"preset_sampler_ps = {found['preset_balance'] * 1e12:.2f}")
    print(f"preset_detector_ps = {found['preset_detector'] * 1e12:.2f}")
    print(f"trim_code = {found['trim']}")
    print(f"trim_centred_code = {found['trim_centred']}")
    print(f"pump_zero_in_loop_ps = {found['zero'] * 1e12:.2f}")
    print(f"pump_slope_in_loop_ua = {found['slope'] * 1e6:.2f}")
    print(f"carrier_ghz = {f_carrier / 1e9:.4f}")
    for (block, supply), amps in currents.items():
        print(f"i_{block}_{supply}_ma = {amps * 1e3:.3f}")
    print(f"mos_count = {mos}")
    print(f"npn_count = {npn}")
    print(f"total_steps = {steps:.0f}")
    print(f"ms_per_step = {deck_minutes * 60e3 / steps:.1f}")
    print(f"run_minutes = {ringtune.cpu_minutes():.1f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.1f}")
    print("lock: balance points (ps, fC): " + ", ".join(f"({x:.1f}, {q:.2f})" for x, q in found["eq_points"]),
          file=sys.stderr)
    print("lock: lock run cycles (detector ps, pump fC): " + ", ".join(
        f"({x * 1e12:.1f}, {q * 1e15:.3f})" for x, q in zip(cycle_offsets, cycle_charges)), file=sys.stderr)
    plot(table, refd, offsets, Path(folder) / "lock.png", corner, band)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ringtune.SimulationError, ValueError) as err:
        sys.exit(f"lock: {err}")
