"""A starting state for decks of the ring and its neighbours, found at every corner.

A deck of several npn13G2 blocks often has no operating point in ngspice: the model's thermal
node goes to NaN on Newton's path, and which deck fails changes with the smallest difference
(corner, temperature, one more load). So the deck is powered up instead, from zero supplies with
every node at zero, on a copy with self-heating off (selft=0), which converges. The bandgap's
start-up circuit would take some hundred nanoseconds more, so its nodes are then replaced by its
own operating point, solved alone at the deck's own supply values with each output into a block's
bias diode, its thermal nodes included. A second run with self-heating on starts from that state,
every node held there while its operating point is found (.ic without uic, which converges at
once), the other thermal nodes at zero rise, and it settles the bias and the temperatures. Last,
the bandgap's nodes in that run's final state are replaced by its own operating point once more,
solved alone at the deck's supply with each output held at the voltage that the settled deck
gives it: its slow nodes (cascode bias, error amplifier, start-up) would otherwise still drift
for some hundred nanoseconds, so a bench started from the state is settled at once. That state
is what a bench starts its own runs from, in the same way. Letting the operating point find the
thermal nodes instead, or a step of 10 ps or more, lost an npn13G2 (timestep too small) at the
fast corner.

A bench may ask for another first guess (dc_start): the deck's own operating point with
self-heating off, which KLU finds in seconds on the soa deck where Sparse found none. It puts the
slow lines at their levels at once, where after the power-up the ring's cross-coupled line, fed by
a small difference of two currents, still rose for some 25 ns of the settling run; the settling run
is then short. Where that operating point is not found, the power-up runs as above.

Every measured run keeps the kit's self-heating; the runs with it off only give the first guess.
"""

import re
from pathlib import Path

import ringtune

RAMP = 2e-9                 # supplies rise from zero
POWER_UP = 12e-9            # ring, dividers and pulse generator are running by then
SETTLE = 30e-9              # over two time constants of the ring's filtered tail line (21 kohm, 0.6 pF)
STEP = 6.25e-12             # 20 ps and 10 ps steps lost an npn13G2 in the settling run

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*"


class StartError(RuntimeError):
    """No starting state: a run failed or its state is unusable."""


def words(line):
    return line.split(";")[0].split()


def instance_model(line):
    """The subcircuit of an x line: its last word that is not a parameter."""
    names = [w for w in words(line) if "=" not in w]
    return names[-1].lower() if names and names[0].lower().startswith("x") else None


def without_self_heating(text):
    """Every npn13G2 instance of a netlist or deck with selft=0 added.

    Used for the power-up run alone, which only has to reach a state near the running circuit.
    """
    lines = []
    for line in text.splitlines():
        if instance_model(line) == "npn13g2" and not re.search(r"(?i)\bselft\s*=", line):
            code, _, comment = line.partition(";")
            line = code.rstrip() + " selft=0" + (f"  ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def node_voltages(path):
    """Node voltages from a wrnodev file; device-internal nodes (with '#') are left out."""
    path = Path(path)
    if not path.exists():
        raise StartError(f"{path.name}: no node voltages written")
    found = dict(re.findall(r"(?m)^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)", path.read_text()))
    bad = [name for name, value in found.items() if not re.fullmatch(r"(?i)" + NUMBER, value)]
    if bad:
        raise StartError(f"{path.name}: unusable voltage at {bad[0]}")
    return {name: float(value) for name, value in found.items()}


def thermal_nodes(deck_text, netlist_text):
    """Names of every npn13G2 thermal node in the deck ('x....t')."""
    subckts, body, current = {}, [], None
    for line in netlist_text.splitlines():
        head = words(line)[:2]
        if head and head[0].lower() == ".subckt":
            current, body = head[1].lower(), []
        elif head and head[0].lower().startswith(".ends"):
            if current:
                subckts[current] = body
            current = None
        elif current is not None and instance_model(line):
            body.append((words(line)[0].lower(), instance_model(line)))

    found = set()

    def walk(path, cell, depth=0):
        for name, model in subckts.get(cell, []):
            if model == "npn13g2":
                found.add(f"{path}.{name}.t")
            elif model in subckts and depth < 8:
                walk(f"{path}.{name}", model, depth + 1)

    for line in deck_text.splitlines():
        model = instance_model(line)
        if model == "npn13g2":
            found.add(f"{words(line)[0].lower()}.t")
        elif model in subckts:
            walk(words(line)[0].lower(), model)
    return found


def constant_value(line):
    """The value of a constant voltage source line (a number or a {parameter expression}), else None."""
    parts = words(line)
    if len(parts) < 4 or not parts[0].lower().startswith("v"):
        return None
    value = parts[3:]
    if value and value[0].lower() == "dc":
        value = value[1:]
    if len(value) != 1 or not re.fullmatch(rf"(?i){NUMBER}|\{{[^}}]+\}}", value[0]):
        return None
    return value[0]


def supply_values(deck_lines, nets):
    """{net: value} of the constant voltage source from each net to ground in the deck.

    A net with no such source (a ramped or absent supply) is left out.
    """
    found = {}
    for line in deck_lines:
        parts = words(line)
        value = constant_value(line)
        if value is not None and parts[2].lower() in ("0", "gnd", "vss") and parts[1].lower() in nets:
            found.setdefault(parts[1].lower(), value)
    return found


def bandgap_alone(header, netlist, folder, line, name, *, supplies=None, outputs=None, thermal=False):
    """Node voltages of one bandgap instance, solved alone.

    supplies gives {port: value} for its supply ports (vdd, vlogic) as the deck sets them, a number
    or a {parameter}; a port not given takes the header's parameter of its name. outputs gives
    {port: volts} for bias outputs held at a voltage (the one the deck's block gives them); every
    other bias output goes into a bias diode, as every CML block has at its bias input.
    Returns {node: volts} for its inner nodes, under the instance's name (thermal nodes too with
    thermal), and for the deck's nets on its outputs other than the bias currents, whose voltage
    depends on the block they feed.
    """
    text = Path(netlist).read_text(errors="replace")
    ports = re.search(r"(?im)^\.subckt\s+bandgap\s+(.*)$", text)
    if ports is None:
        raise StartError("the netlist has no bandgap subcircuit")
    ports = [p.lower() for p in ports[1].split() if "=" not in p]
    nets = [w for w in words(line)[1:] if "=" not in w][:-1]
    if len(nets) != len(ports):
        raise StartError(f"{words(line)[0]}: {len(nets)} nets for the {len(ports)} ports of bandgap")
    supplies = {"vdd": "{vdd}", "vlogic": "{vlogic}", **(supplies or {})}
    outputs = outputs or {}
    fixed = {"vdd": "vdd", "vlogic": "vlogic", "vss": "0"}
    lines = [f"bandgap alone ({name})", f".include {header}", f".include {netlist}",
             f".option gmin=1e-9 {ringtune.OP_OPTIONS}", f"vsup vdd 0 {supplies['vdd']}", f"vlog vlogic 0 {supplies['vlogic']}"]
    for port in ports:
        if port in outputs:
            lines.append(f"vo_{port} {port} 0 {outputs[port]:.6g}")
        elif port.startswith("ibias"):
            lines += [f"xq_{port} {port} {port} e_{port} 0 npn13G2 Nx=1",
                      f"xr_{port} e_{port} 0 0 rppd w=0.5u l=9.35u"]
    lines.append(f"xbg {' '.join(fixed.get(p, p) for p in ports)} bandgap")
    lines += [".control", "op", f"wrnodev {name}.txt", ".endc", ".end", ""]
    ringtune.run_ngspice("\n".join(lines), folder, name)
    solved = node_voltages(Path(folder) / f"{name}.txt")
    instance = words(line)[0].lower()
    found = {f"{instance}.{key[4:]}": value for key, value in solved.items()
             if key.startswith("xbg.") and (thermal or not key.endswith(".t"))}
    for port, net in zip(ports, nets):
        if port not in fixed and not port.startswith("ibias") and port in solved and net != "0":
            found[net.lower()] = solved[port]
    return found


def bandgap_supplies(deck_lines, line):
    """{port: value} of the bandgap instance's supply ports, from the deck's sources on their nets."""
    ports = {"vdd": 0, "vlogic": 1}
    nets = [w.lower() for w in words(line)[1:] if "=" not in w][:-1]
    values = supply_values(deck_lines, {nets[k] for k in ports.values() if k < len(nets)})
    return {port: values[nets[k]] for port, k in ports.items() if k < len(nets) and nets[k] in values}


def ramped(line, ramp=RAMP):
    """A voltage source of constant value, rising from zero over ramp; other lines unchanged."""
    value = constant_value(line)
    if value is None:
        return line
    parts = words(line)
    return f"{parts[0]} {parts[1]} {parts[2]} pwl(0 0 {ramp:.3e} {value})"


# The solver for a run whose operating point holds a state by .ic: Sparse clears each held node's row
# at every Newton iteration by a search over every equation; KLU and noopiter find the same point in a
# fifth to a third of the time (docs/hold.md, fifth pass). KLU needs rshunt beside it: it cannot hold a
# node that only OSDI resistors touch.
HELD_SOLVER = ".option klu noopiter"
# the whole option lines of such a run (trap, the benches' gmin, rshunt of 1 pS at each node beside KLU)
HELD_OPTIONS = f".option method=trap gmin=1e-9 rshunt=1e12\n{HELD_SOLVER}"

# The operating point with self-heating off (dc_start): KLU and noopiter (the soa deck's with Sparse was
# still in source stepping after 119 s of CPU; with these, 3.8 s at tt, 2.375 V, -40 C), rshunt beside
# KLU. It gave every bias line of the soa deck within 4 mV of the state that the power-up and 30 ns of
# settling reach (hand decks, tt, 2026-12-22). gmin steps of 3 (ringtune's) first, then ngspice's own
# 10: at fast, 2.625 V, 125 C only the second found it (4 s), at slow, 2.625 V, 125 C neither, nor 2.
COLD_OP_OPTIONS = HELD_OPTIONS
COLD_OP_TRIES = (ringtune.OP_OPTIONS, "gminfactor=10")


def cold_op_deck(include, cold, stdcells, deck_lines, name, nodeset=None, op_options=COLD_OP_TRIES[0]):
    """Deck text of the operating point with self-heating off: cold is the netlist with selft=0 on every
    npn13G2, and the deck's own npn13G2 get it too; its sources keep their values (pulse and pwl
    sources their values at time zero). nodeset ({node: volts}), where given, is Newton's first guess;
    op_options are added to COLD_OP_OPTIONS. Writes the node voltages to name_op.txt."""
    body = without_self_heating("\n".join(deck_lines)).splitlines()
    guess = [f".nodeset v({node})={value:.6g}" for node, value in sorted((nodeset or {}).items())]
    lines = [f"operating point, self-heating off ({name})", *include, f".include {cold}", *stdcells,
             COLD_OP_OPTIONS, f".option {op_options}", *body, *guess, ".control", "op", f"wrnodev {name}_op.txt",
             ".endc", ".end", ""]
    return "\n".join(lines)


def cold_operating_point(include, cold, stdcells, deck_lines, folder, name, nodeset=None, tries=COLD_OP_TRIES):
    """Node voltages of the deck's own operating point with self-heating off (cold_op_deck), trying each
    of tries (option words) in turn, or None where none finds it."""
    path = folder / f"{name}_op.txt"
    for op_options in tries:
        path.unlink(missing_ok=True)
        try:
            log = ringtune.run_ngspice(cold_op_deck(include, cold, stdcells, deck_lines, name, nodeset, op_options),
                                       folder, f"{name}_op", check=False)
        except ringtune.SimulationError:
            continue
        if ringtune.ERRORS.search(log):
            continue
        try:
            state = node_voltages(path)
        except StartError:
            continue
        if len(state) >= 20:
            return state
    return None


def initial_state(header, netlist, folder, deck_lines, *, name="start", power_up=POWER_UP, settle=SETTLE,
                  step=STEP, options=".option method=trap gmin=1e-9", held=None, say=None,
                  power_up_step=None, settle_options=None, dc_start=None):
    """Node voltages to start a deck from, as {node: volts}, thermal nodes included.

    deck_lines are the deck's own lines: sources, instances and loads, with its supplies as
    voltage sources of constant value ({vdd}, {vlogic} or numbers), no .control and no .end.
    In the power-up every constant source rises from zero over RAMP; pulse and pwl sources run
    as written in both runs, so a bench that wants no reference edge here gives them a late start.
    held, a function of the power-up's node voltages, returns nodes to start the settling run at
    other values: a large capacitor (a loop filter) that the power-up could not charge.
    say, where given, is called with a line on each run (its name and step count) before it starts.
    power_up_step, where given, is the power-up's step (self-heating off, a first guess only);
    step is the settling run's, and the power-up's too without it.
    settle_options, where given, are the settling run's option lines in place of options (the
    power-up keeps options): a solver for the operating point held by .ic.
    dc_start, where given, is the settling run's length after a first guess that is the deck's own
    operating point with self-heating off (cold_operating_point) in place of the power-up; where that
    finds none, the power-up runs and settle follows as without it. From that operating point every
    slow line (a filtered bias line, a mirror at a small current) starts at its level, so the settling
    run has only the oscillators' start (from their balance, kicked by the deck's first edges) and
    the temperatures to settle.
    The bandgap's nodes of the returned state are its own operating point at the deck's supply
    (see the module's text).
    """
    say = say or (lambda text: None)
    folder = Path(folder)
    netlist_text = Path(netlist).read_text(errors="replace")
    include = [f".include {header}"]
    stdcells = []
    if not ringtune.has_cell(netlist_text, "sg13g2_buf_1") and any("sg13g2_" in line for line in deck_lines):
        stdcells = [f".include {ringtune.STDCELLS}"]

    up_step = power_up_step or step
    cold = folder / f"{name}_selft0.spice"
    cold.write_text(without_self_heating(netlist_text))
    state = None
    bandgaps = [line for line in deck_lines if instance_model(line) == "bandgap"]
    if dc_start:
        say(f"{name}: operating point, self-heating off")
        state = cold_operating_point(include, cold, stdcells, deck_lines, folder, name)
        if state is None:
            say(f"{name}: no operating point with self-heating off; power-up instead")
        else:
            settle = dc_start
    if state is None:
        body = [ramped(line) for line in without_self_heating("\n".join(deck_lines)).splitlines()]
        lines = [f"power-up from zero supplies, self-heating off ({name})", *include, f".include {cold}", *stdcells,
                 options, *body, ".control", f"tran {up_step:.4e} {power_up:.4e} 0 {up_step:.4e} uic",
                 f"wrnodev {name}_power_up.txt", ".endc", ".end", ""]
        say(f"{name}: power-up, self-heating off, {int(round(power_up / up_step))} steps")
        ringtune.run_ngspice("\n".join(lines), folder, f"{name}_power_up")
        state = node_voltages(folder / f"{name}_power_up.txt")
        if len(state) < 20:
            raise StartError(f"{name}: too few nodes in the power-up state ({len(state)})")
        if dc_start:
            # the operating point once more, Newton started from the power-up's state with the bandgap's
            # own operating point in it: at fast, 2.375 V, -40 C it found the point that steps of 3 from
            # ngspice's own guess did not (steps of 10 found the same); at slow, 2.625 V, 125 C none did
            guess = dict(state)
            for line in bandgaps:
                guess.update(bandgap_alone(header, netlist, folder, line, f"{name}_{words(line)[0].lower()}_guess",
                                           supplies=bandgap_supplies(deck_lines, line)))
            say(f"{name}: operating point, self-heating off, from the power-up's state")
            # one try: at slow, 2.625 V, 125 C each failing try from this guess cost 10 to 39 s
            found = cold_operating_point(include, cold, stdcells, deck_lines, folder, f"{name}_again", guess,
                                         tries=COLD_OP_TRIES[:1])
            if found is None:
                say(f"{name}: no operating point from the power-up's state either; settling {settle * 1e9:g} ns")
            else:
                state, settle = found, dc_start

    for line in bandgaps:
        state.update(bandgap_alone(header, netlist, folder, line, f"{name}_{words(line)[0].lower()}_alone",
                                   supplies=bandgap_supplies(deck_lines, line), thermal=True))
    if held is not None:
        state.update(held(state))

    lines = [f"settling with self-heating on ({name})", *include, f".include {netlist}", *stdcells,
             settle_options or options,
             *deck_lines, *ic_lines(state), ".control", f"tran {step:.4e} {settle:.4e} 0 {step:.4e}",
             f"wrnodev {name}_settled.txt", ".endc", ".end", ""]
    say(f"{name}: settling, self-heating on, {int(round(settle / step))} steps")
    ringtune.run_ngspice("\n".join(lines), folder, f"{name}_settle")
    state = node_voltages(folder / f"{name}_settled.txt")
    for line in bandgaps:
        state.update(bandgap_at(header, netlist, folder, deck_lines, line, state, f"{name}_{words(line)[0].lower()}_settled"))
    missing = [node for node in thermal_nodes("\n".join(deck_lines), netlist_text) if node not in state]
    if missing:
        raise StartError(f"{name}: no thermal node {missing[0]} in the settled state")
    return state


def bandgap_at(header, netlist, folder, deck_lines, line, state, name):
    """The bandgap's own operating point at the deck's supply, each bias output at its voltage in state."""
    text = Path(netlist).read_text(errors="replace")
    ports = re.search(r"(?im)^\.subckt\s+bandgap\s+(.*)$", text)
    if ports is None:
        raise StartError("the netlist has no bandgap subcircuit")
    ports = [p.lower() for p in ports[1].split() if "=" not in p]
    nets = [w.lower() for w in words(line)[1:] if "=" not in w][:-1]
    outputs = {port: state[net] for port, net in zip(ports, nets) if port.startswith("ibias") and net in state}
    return bandgap_alone(header, netlist, folder, line, name, supplies=bandgap_supplies(deck_lines, line),
                         outputs=outputs, thermal=True)


def ic_lines(state, held=None):
    """.ic lines for a state, with the nodes in held (a dict) set to their own values instead."""
    nodes = dict(state)
    nodes.update(held or {})
    return [f".ic v({node})={value:.6g}" for node, value in sorted(nodes.items())]
