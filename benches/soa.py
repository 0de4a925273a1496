#!/usr/bin/env python3
"""soa: the largest collector-emitter voltage of any npn13G2 in the analog blocks, and the least
of those carrying a CML tail or signal current.

Every CML block runs at its top current and switching, wired as in circuits/kaoli.spice: the ring
in its fastest band at the top of the control window, the pulse generator pulsing at 200 MHz with
injection on, both dividers dividing, the pump at its top current code. The npn13G2 instances are
found by walking the cells' subcircuits in $SIGNOFF_NETLIST, and each one's v(c) - v(e) is read
through its hierarchical node names. The run starts from start.initial_state: the deck's own
operating point with self-heating off, 10 ns with self-heating on (SETTLE_RUN; where there is no
such operating point, the power-up and 30 ns), the bandgap's own operating point put back.
Prints vce_max_v over every device, and vce_min_v over the devices of the CML blocks that are not
diode-connected, each at the times it conducts; comment lines name the devices and the start's
runs. A missing cell, a failed simulation or a netlist with no npn13G2 exits non-zero.
"""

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

CELLS = ("bandgap", "pulsegen", "ring", "sampler", "cml_div2", "cml2cmos", "cp", "vwin", "outbuf")
F_REF = 200e6
F_STAND_IN = 4.3e9          # ring stand-in, top of the band range
STEP = 5e-12                # about 50 steps a cycle at the fastest band
STEPS = 2400                # 12 ns: two reference cycles, about 50 ring cycles
SETTLE = 1e-9               # kick of the first switching edges left out
VCTRL_TOP = 1.6             # top of the control window
# The start (start.initial_state, dc_start): the deck's own operating point with self-heating off puts
# every slow line at its level (the ring's and the replica's cross-coupled lines, charged by the small
# ia - iv at the top of the control window, rose some 25 ns after a power-up), then 10 ns with
# self-heating on start the oscillators and settle the temperatures (npn13G2 rth cth about 5 ns), in
# place of a 12 ns power-up and 30 ns of settling. Where no such operating point is found, the power-up
# and its 30 ns as before.
SETTLE_RUN = 10e-9
# Every transient after the first guess starts from a state held by .ic: KLU and noopiter (start.HELD_SOLVER)
# for its operating point and a cheaper step; KLU needs rshunt (1 pS at each node) beside it.
START_OPTIONS = ".option method=trap gmin=1e-9"
HELD_OPTIONS = start.HELD_OPTIONS
# blocks whose npn13G2 carry CML tail or signal current; the others' are bias and reference devices
CML_CELLS = ("ring", "sampler", "cml_div2", "cml2cmos", "outbuf")

# blocks of circuits/kaoli.spice in the run, and their cells
BLOCKS = [("xbg", "bandgap"), ("xpg", "pulsegen"), ("xring", "ring"), ("xsmp", "sampler"), ("xob", "outbuf"),
          ("xdv1", "cml_div2"), ("xdv2", "cml_div2"), ("xc2c", "cml2cmos"), ("xcp", "cp"), ("xvw", "vwin")]
# code lines at their top settings through buffered 1.2 V lines hi and lo; the pump drives a filter stand-in
CODES = {**{f"band{k}": "hi" for k in range(5)}, **{f"icp{k}": "hi" for k in range(5)},
         "inj_en": "hi", "trk_en": "hi", "preset0": "lo", "preset1": "lo", "vss": "0"}


def kaoli_instances(kaoli_text):
    """(instance, cell, nets) of BLOCKS as circuits/kaoli.spice connects them, codes on hi and lo."""
    lines = {}
    for line in re.sub(r"\n\+", " ", kaoli_text).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in dict(BLOCKS):
            lines[words[0].lower()] = words
    found = []
    for inst, cell in BLOCKS:
        if inst not in lines or lines[inst][-1].lower() != cell:
            sys.exit(f"soa: circuits/kaoli.spice has no {inst} of {cell}")
        nets = [CODES.get(net.lower(), net) for net in lines[inst][1:-1]]
        if inst == "xcp":
            nets = ["vpump" if net == "vctrl" else net for net in nets]
        found.append((inst, cell, " ".join(nets)))
    return found


# CML nets each block drives, for stand-ins while a block is missing: (p, n, frequency)
DRIVES = {
    "ring": [("o1p", "o1n", F_STAND_IN), ("o2p", "o2n", F_STAND_IN), ("o3p", "o3n", F_STAND_IN)],
    "pulsegen": [("clk_sp", "clk_sn", F_REF)],
    "cml_div2": [("d1p", "d1n", F_STAND_IN / 2), ("d2p", "d2n", F_STAND_IN / 4)],
}


def env(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"soa: {name} is not set; run this bench through signoff")
    return value


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """{name: (ports, instance lines)} for every .subckt in the netlist."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head.startswith("x"):
            subckts[current][1].append([w.lower() for w in words])
    return subckts


def instance_parts(words):
    """(nodes, model) of an x line: the model is the last word before the parameters."""
    names = [w for w in words[1:] if "=" not in w]
    return names[:-1], names[-1]


def find_npn(subckts, cell, path, netmap, found):
    """Append (device path, collector, emitter, base, cell) for every npn13G2 under cell."""
    ports, body = subckts[cell]

    def net(node):
        if node in netmap:
            return netmap[node]
        return f"{path}.{node}"

    for words in body:
        nodes, model = instance_parts(words)
        name = f"{path}.{words[0]}"
        if model == "npn13g2":
            found.append((name, net(nodes[0]), net(nodes[2]), net(nodes[1]), cell))
        elif model in subckts:
            child_ports = subckts[model][0]
            child_map = {port: net(node) for port, node in zip(child_ports, nodes)}
            for node in ("0", "gnd"):
                child_map[node] = "0"
            find_npn(subckts, model, name, child_map, found)


def top_npn(subckts, instances):
    found = []
    for inst, cell, nets in instances:
        ports = subckts[cell][0]
        netmap = dict(zip(ports, nets.split()))
        netmap.update({"0": "0", "gnd": "0"})
        find_npn(subckts, cell, inst, netmap, found)
    return found


def cml_stand_in(p, n, freq, vdd):
    """A CML pair at (vdd, vdd - 0.3 V) behind a 300 ohm rppd, 50 ps edges."""
    period = 1 / freq
    high = period / 2 - 50e-12
    return [
        f"* stand-in for a missing cell: CML {p}/{n} at {freq / 1e9:.2f} GHz",
        f"vs_{p} s_{p} 0 pulse({vdd} {vdd - 0.3} 0 50p 50p {high:.4g} {period:.4g})",
        f"vs_{n} s_{n} 0 pulse({vdd - 0.3} {vdd} 0 50p 50p {high:.4g} {period:.4g})",
        f"xrs_{p} s_{p} {p} 0 rppd w=2u l=2.2u",
        f"xrs_{n} s_{n} {n} 0 rppd w=2u l=2.2u",
    ]


def deck_lines(vdd, vlogic, present, instances):
    """Sources, blocks and stand-ins of the soa deck, for start.initial_state and the run."""
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vlogic vlogic 0 {vlogic}",
        "",
        "* code lines through kit buffers: every band and pump bit high, presets released",
        f"vcode_hi code_hi 0 {vlogic}",
        "xcode_hi hi code_hi vlogic 0 sg13g2_buf_1",
        "xcode_lo lo 0 vlogic 0 sg13g2_buf_1",
        "",
        "* 200 MHz reference through a kit buffer, 50 ps edges",
        f"vref ref 0 pulse(0 {vlogic} 0.5n 50p 50p 2.45n 5n)",
        "xref ref_buf ref vlogic 0 sg13g2_buf_1",
        "",
        "* control voltage at the top of the window, stand-in for the filter behind 1 kohm",
        f"vvctrl vctrl_src 0 {VCTRL_TOP}",
        "xrvctrl vctrl_src vctrl 0 rppd w=1u l=3.6u",
        "",
        "* pump pulses, up leading down by 100 ps as in lock, into a stand-in for the filter",
        f"vup up_src 0 pulse(0 {vlogic} 1n 50p 50p 300p 5n)",
        f"vdn dn_src 0 pulse(0 {vlogic} 1.1n 50p 50p 200p 5n)",
        "xup up up_src vlogic 0 sg13g2_buf_1",
        "xdn dn dn_src vlogic 0 sg13g2_buf_1",
        "",
    ]
    if "cp" in present:
        lines += ["* stand-in for the filter", "cpump vpump 0 21p"]
    if "outbuf" in present:
        lines += ["* stand-in for the pads", "cpad_p ckout_p 0 100f", "cpad_n ckout_n 0 100f"]
    if "cml2cmos" in present:
        lines += ["* stand-in for the TSPC divider's clock input", "cd4 d4 0 5f"]
    for inst, cell, nets in instances:
        bias = [net for net in nets.split() if net.startswith("ibias_")]
        if cell not in present and bias:
            lines += ["* stand-in for a missing cell: its bias input",
                      f"xrl_{inst} {bias[0]} 0 0 rppd w=0.5u l=19u"]
    if "pulsegen" not in present:
        lines += ["* stand-in for a missing cell: injection off",
                  "xrinj_p vdd inj_p 0 rppd w=2u l=2.2u",
                  "xrinj_n inj_n 0 0 rppd w=1u l=20u"]
    for cell, pairs in DRIVES.items():
        if cell in present:
            continue
        for p, n, freq in pairs:
            lines += cml_stand_in(p, n, freq, vdd)
    lines.append("")
    for inst, cell, nets in instances:
        if cell in present:
            lines.append(f"{inst} {nets} {cell}")
    return lines


def stdcells(netlist):
    """The kit's cell library where the netlist does not carry the bench's buffers."""
    if ringtune.has_cell(open(netlist).read(), "sg13g2_buf_1"):
        return []
    return [f".include {ringtune.STDCELLS}"]


def deck(header, netlist, lines, state, probes, data_path):
    """The measured run: every node starts from state, self-heating on."""
    nodes = sorted({node for probe in probes for node in probe[1:4] if node != "0"})
    saves = " ".join(f"v({node})" for node in nodes)
    text = [
        "soa: every CML block at its top current and switching",
        f".include {header}",
        f".include {netlist}",
        *HELD_OPTIONS.splitlines(),
        *stdcells(netlist),
        *lines,
        *start.ic_lines(state),
        f".save {saves}",
        ".control",
        f"tran {STEP:g} {ringtune.stop_time(STEP, STEPS)} 0 {STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_path} {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n", nodes


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = str(ringtune.prepare(env("SIGNOFF_DIR")))
    vdd = float(env("SIGNOFF_VDD"))
    vlogic = float(os.environ.get("SIGNOFF_VLOGIC", "1.2"))
    started = time.time()

    subckts = parse_subckts(open(netlist).read())
    present = [cell for cell in CELLS if cell in subckts and os.path.exists(f"circuits/{cell}.spice")]
    missing = [cell for cell in CELLS if cell not in present]
    every = kaoli_instances(open("circuits/kaoli.spice").read())
    instances = [entry for entry in every if entry[1] in present]
    for inst, cell, nets in instances:
        if len(subckts[cell][0]) != len(nets.split()):
            sys.exit(f"soa: {inst} has {len(nets.split())} nets for the {len(subckts[cell][0])} ports of {cell}")
    probes = top_npn(subckts, instances)
    if not probes:
        sys.exit("soa: no npn13G2 instance found in the netlist")

    lines = deck_lines(vdd, vlogic, present, every)
    print(f"# start at vdd {vdd} V, {env('SIGNOFF_TEMP')} C", flush=True)
    try:
        state = start.initial_state(header, netlist, work, lines, step=STEP, dc_start=SETTLE_RUN,
                                    options=START_OPTIONS, settle_options=HELD_OPTIONS,
                                    say=lambda text: print(f"# {text}", flush=True))
    except (start.StartError, ringtune.SimulationError) as why:
        sys.exit(f"soa: {why}")

    data_path = os.path.join(work, "soa.dat")
    deck_path = os.path.join(work, "soa.sp")
    log_path = os.path.join(work, "soa.log")
    text, nodes = deck(header, netlist, lines, state, probes, data_path)
    with open(deck_path, "w") as handle:
        handle.write(text)
    if os.path.exists(data_path):
        os.remove(data_path)
    print(f"# run: {STEPS} steps, {len(probes)} npn13G2", flush=True)
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                              cwd=work)
    text = open(log_path).read()
    if proc.returncode != 0 or ringtune.ERRORS.search(text) or not os.path.exists(data_path):
        sys.exit(f"soa: ngspice failed; see {log_path}")

    with open(data_path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(data_path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        sys.exit("soa: the run returned too few points or non-finite values")
    column = {name.lower(): index for index, name in enumerate(names)}
    keep = data[:, 0] >= SETTLE
    time_kept = data[keep, 0]

    def wave(node):
        if node == "0":
            return np.zeros(keep.sum())
        key = f"v({node})"
        if key not in column:
            key = node
        if key not in column:
            sys.exit(f"soa: node {node} is missing from the run's output")
        return data[keep, column[key]]

    worst, least, by_instance = None, None, {}
    for device, collector, emitter, base, cell in probes:
        vce = wave(collector) - wave(emitter)
        index = int(np.argmax(vce))
        if worst is None or vce[index] > worst[0]:
            worst = (vce[index], device, time_kept[index])
        instance = device.split(".")[0]
        if vce[index] > by_instance.get(instance, (-1.0, ""))[0]:
            by_instance[instance] = (vce[index], device)
        if cell in CML_CELLS and base != collector:
            try:
                value, when = measure.least_vce(time_kept, wave(collector), wave(base), wave(emitter))
            except measure.MeasureError as why:
                sys.exit(f"soa: {device}: {why}")
            if least is None or value < least[0]:
                least = (value, device, when)
    for instance, (value, device) in by_instance.items():
        print(f"# {instance}: {value:.3f} V in {device}")
    print(f"# worst device {worst[1]} at {worst[2] * 1e9:.3f} ns, {len(probes)} npn13G2 checked "
          f"in {' '.join(present)}")
    if least is None:
        sys.exit("soa: no npn13G2 of a CML block found for vce_min_v")
    print(f"# least conducting vce: {least[1]} at {least[2] * 1e9:.3f} ns")
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"vce_min_v = {least[0]:.4f}")
    print(f"run_minutes = {ringtune.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    if missing:
        print(f"# missing cells: {' '.join(missing)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
