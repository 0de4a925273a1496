#!/usr/bin/env python3
"""pulsegen: the injection pulse's width against half the ring's period, at 2.4 and 3.2 GHz.

Operating points: ringtune.tune() finds, at signoff's corner, the band and vctrl that put the free-
running ring at 2.4 and 3.2 GHz (within 0.5 %) and the frequency f_out it reaches there, from short runs of the ring
on its real loads, biased from the bandgap cell, with this pulse generator in place and injection off.

The pulse generator then runs at each point's codes, biased from the bandgap cell as in the top level
(ibias_pg), from a state that benches/start.py finds (power-up from zero supplies, the bandgap's own
operating point, a settling run): the reference (f_out/16, 60 ps edges) drives the real refbuf through
50 ohm, band bits and inj_en come through kit buffers, vctrl through 10 kohm of rppd (as in the
tuning runs). inj_p/inj_n drive an equal copy of the ring's stage-1 injector (npn13G2 pair, 920 ohm
and a 0.38 mA tail on the ring's tail reference, fed from ibias_ring) whose steered collector current
is the measured pulse; clk_sp/clk_sn drive the real sampler. Figures come from the schematic.

Prints, for each target, the width of the injector's current pulse at half height, T_out/2 =
1/(2 f_out) and their error; width_err_pct is the larger magnitude of the two. Also the sampling
clock's offset from the pulse centre, the pulse centre's delay from ref_buf, the pulse generator's vdd
current, the injector's largest current outside the pulse and with inj_en low (as % of its tail), the largest npn13G2 VCE in the pulse generator once
the reference runs, and run_minutes. Any failed simulation or measurement exits non-zero.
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
import start  # noqa: E402

TARGETS = (2.4e9, 3.2e9)
TUNE_TOLERANCE = 5e-3    # f_out is the ring's own frequency at the point found, so 0.5 % off target costs no accuracy
N = 16
REF_CYCLES = 2           # the pulse of the last reference cycle is measured
T_EDGE = 1e-9            # first reference edge of each run, which starts from the settled state
POWER_UP_STEP = 10e-12   # start.py's power-up, self-heating off: only a first guess of the state
SETTLE = 15e-9           # start.py's settling run: 2.4 time constants of the replica's tail line (21 kohm, 0.3 pF)
OFF_SPAN = 1.5e-9         # inj_en low: the reference edge and 1.5 ns after it, past where the pulse would end
STEP = 2e-12             # largest step: 150-210 ps pulses with 30-60 ps edges, crossings interpolated
INJ_TAIL = 0.38e-3       # the ring's injection tail; a pulse under half of it is no pulse
PORTS = "vdd_pg vlogic 0 ibias_pg ref_buf inj_en band0 band1 band2 band3 band4 vctrl inj_p inj_n clk_sp clk_sn"
VECTORS = ("i(vinj)", "v(clk_sp)-v(clk_sn)", "i(vpg)", "v(ref_buf)", "v(inj_p)-v(inj_n)")
NAMES = ("inj", "clk", "ipg", "ref", "diff")
# nets driven by a source of the deck or changed between runs: never held by .ic
# the 2.5 V band lines (g<k>, gb<k> in the pulse generator and the ring) are never held either: a bit that
# changes between the points would keep its old level for microseconds behind its ~2 uA pull-up
SOURCE_NETS = re.compile(r"^(vdd|vdd_pg|vlogic|vc|vctrl|ref_src|band\d(_in)?|en_in|inj_en|si|inj_c|(\w+\.)+gb?\d)$")


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"pulsegen: {name} is not set; run this bench through signoff")
    return value


def npn_nodes(netlist_text):
    """(name, collector, emitter) of every npn13G2 in the pulsegen subcircuit, with deck-level names."""
    body = re.search(r"(?ims)^\s*\.subckt\s+pulsegen\s(.*?)^\s*\.ends", netlist_text)
    if body is None:
        raise measure.MeasureError("no pulsegen subcircuit in the netlist")
    text = re.sub(r"\n\+", " ", body[1])
    ports = text.splitlines()[0].split()
    outer = PORTS.split()
    if len(ports) != len(outer):
        raise measure.MeasureError(f"pulsegen has {len(ports)} ports, the bench drives {len(outer)}")
    rename = dict(zip(ports, outer))
    found = []
    for line in text.splitlines()[1:]:
        words = line.split(";")[0].split()
        if len(words) > 5 and words[5].lower() == "npn13g2":
            c, e = (rename.get(n, f"xpg.{n}") for n in (words[1], words[3]))
            found.append((words[0], c, e))
    if not found:
        raise measure.MeasureError("no npn13G2 in pulsegen")
    return found


def node(name):
    return "0" if name == "0" else f"v({name})"


def deck_lines(netlist_text, band, vctrl, vlogic):
    """Sources, instances and loads of the deck, without .control: start.py powers them up."""
    lines = ["vsup vdd 0 {vdd}", "vpg vdd vdd_pg 0", "vlog vlogic 0 {vlogic}", "",
             "* reference through 50 ohm into the real refbuf; its edges start with each run (alter)",
             "vref ref_src 0 pulse(0 {vlogic} 1 60p 60p 1n 2n)", "rref ref_src ref 50",
             "xrb vlogic 0 ref ref_buf refbuf", "",
             "* inj_en and band bits through kit buffers",
             f"ven en_in 0 {vlogic:.4f}", "xben inj_en en_in vlogic 0 sg13g2_buf_1"]
    for bit in range(5):
        lines += [f"vb{bit} band{bit}_in 0 {vlogic * ((band >> bit) & 1):.4f}",
                  f"xbb{bit} band{bit} band{bit}_in vlogic 0 sg13g2_buf_1"]
    lines += ["", "* vctrl through 10 kohm of rppd, the filter's stand-in in the tuning runs",
              f"vct vc 0 {vctrl:.4f}", "xrct vc vctrl 0 rppd w=0.5u l=19u", "",
              "* bias from the bandgap as in the top level; outputs without their block into a bias diode",
              ringtune.instance(netlist_text, "bandgap", "xbg", {})]
    for port in ringtune.subckt_ports(netlist_text, "bandgap"):
        if port.startswith("ibias") and port not in ("ibias_pg", "ibias_smp", "ibias_ring"):
            lines += [f"xq_{port} {port} {port} e_{port} 0 npn13G2 Nx=1", f"xr_{port} e_{port} 0 0 rppd w=0.5u l=9.35u"]
    lines += ["", f"xpg {PORTS} pulsegen", "",
              "* load: an equal copy of the ring's stage-1 injector; its steered collector current is the pulse.",
              "* Its tail line is the ring's reference on ibias_ring: one vbe and 0.2 V",
              "* collector held 0.3 V under vdd, where the ring's o1n sits", "vinj vdd inj_c 0.3",
              "xqi1 inj_c inj_p ei 0 npn13G2 Nx=1", "xqi2 vdd inj_n ei 0 npn13G2 Nx=1",
              "xrid ei ci 0 rppd w=1u l=3.3u", "xqit ci nti eit 0 npn13G2 Nx=2", "xrit eit 0 0 rppd w=1u l=1.6u",
              "xqnti ibias_ring ibias_ring nti 0 npn13G2 Nx=1", "xqrti nti nti erti 0 npn13G2 Nx=1",
              "xrrti erti 0 0 rppd w=0.5u l=3.65u", "",
              "* clk_s into the real sampler, its inputs held at a ring output's levels through rppd",
              "vsi si 0 {vdd-0.15}", "xrsp si sp 0 rppd w=2u l=2.42u", "xrsn si sn 0 rppd w=2u l=2.42u",
              "xsmp vdd vlogic 0 ibias_smp clk_sp clk_sn sp sn early sampler"]
    return lines


def deck(header, netlist, lines, state, points, npns, vlogic, gmin=ringtune.GMIN_TRIES[0]):
    """One session from the settled state: a transient for each (band, vctrl, f_out, name), then inj_en low."""
    netlist_text = Path(netlist).read_text(errors="replace")
    text = [f"pulse generator at {len(points)} ring operating points", f".include {header}", f".include {netlist}"]
    if not ringtune.has_cell(netlist_text, "sg13g2_buf_1"):
        text.append(f".include {ringtune.STDCELLS}")
    text += [f".option method=trap gmin={gmin:g} abstol=1e-10 vntol=1e-5 {ringtune.OP_OPTIONS}", *lines,
             *start.ic_lines(state),
             ".control"]
    # only what wrdata writes: saving every node at every step costs time for nothing
    saved = {"vinj#branch", "vpg#branch", "clk_sp", "clk_sn", "ref_buf", "inj_p", "inj_n"}
    saved |= {name for _, c, e in npns for name in (c, e) if name != "0"}
    text.append(f"save {' '.join(sorted(saved))}")
    vce = [f"{node(c)}-{node(e)}" for _, c, e in npns]
    for band, vctrl, f_out, name in points:
        period = N / f_out
        text += [f"alter vb{bit} dc = {vlogic * ((band >> bit) & 1):.4f}" for bit in range(5)]
        text += [f"alter vct dc = {vctrl:.4f}",
                 f"alter @vref[pulse] = [ 0 {vlogic} {T_EDGE:.4e} 60p 60p {0.5 * period - 60e-12:.4e} {period:.4e} ]",
                 f"echo @@start {name}", f"tran {2 * STEP:.3e} {T_EDGE + REF_CYCLES * period:.4e} 0 {STEP:.3e}",
                 f"wrdata {name}.txt {' '.join(VECTORS)}",
                 f"wrdata {name}_vce.txt {' '.join(vce)}", f"echo @@end {name}", "destroy all"]
    period = N / points[-1][2]
    text += ["alter ven dc = 0", "echo @@start off",
             f"tran {2 * STEP:.3e} {T_EDGE + OFF_SPAN:.4e} 0 {2 * STEP:.3e}",
             f"wrdata off.txt {' '.join(VECTORS)}", "echo @@end off", ".endc", ".end", ""]
    return "\n".join(text)


def session_failed(log, names):
    return any(ringtune._run_failed(log, name) for name in names)


def simulate(header, netlist, folder, points, npns, vlogic):
    """Start the deck at the first point's codes (start.py), then run the session, retrying it with
    the next gmin when any run fails."""
    netlist_text = Path(netlist).read_text(errors="replace")
    band, vctrl, _, _ = points[0]
    lines = deck_lines(netlist_text, band, vctrl, vlogic)
    try:
        state = start.initial_state(header, netlist, folder, lines, name="pg_start", settle=SETTLE,
                                    power_up_step=POWER_UP_STEP)
    except start.StartError as why:
        raise ringtune.SimulationError(str(why)) from None
    state = {node: value for node, value in state.items() if not SOURCE_NETS.match(node)}
    names = [name for *_, name in points] + ["off"]
    for gmin in ringtune.GMIN_TRIES:
        for name in names:
            (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
        log = ringtune.run_ngspice(deck(header, netlist, lines, state, points, npns, vlogic, gmin=gmin), folder,
                                   "pulsegen", check=False)
        if not session_failed(log, names):
            return
    raise ringtune.SimulationError(f"pulse generator runs failed with every gmin of {ringtune.GMIN_TRIES}")


def pulse_figures(folder, name, f_out, vlogic):
    """Width, centre's delay from ref_buf, clock offset from the centre, mean vdd current: last pulse."""
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", NAMES)
    period = N / f_out
    t0 = T_EDGE + (REF_CYCLES - 1) * period - 0.1e-9
    t1 = t0 + 0.5 * period
    t, i = data["inj"]
    width, centre = measure.pulse_width(t, i, t0, t1, INJ_TAIL / 2)
    clock = measure.first_after(measure.crossings(*data["clk"], 0.0, rising=True), t0)
    ref = measure.first_after(measure.crossings(*data["ref"], 0.5 * vlogic, rising=True), t0)
    t_i, i_pg = data["ipg"]
    idd = measure.mean_power(t_i, i_pg, 1.0, t0 - period + 0.1e-9, t0 + 0.1e-9)
    # from a quarter period after the last pulse's edge to just before this one's
    before = (t >= t0 - 0.75 * period) & (t <= t0)
    idle = float(np.max(i[before]))
    return width, centre - ref, clock - centre, idd, idle


def off_current(folder, period):
    """Largest injector current over a reference edge and what follows it, with inj_en low."""
    data = measure.read_wrdata(Path(folder) / "off.txt", NAMES)
    t, i = data["inj"]
    late = t >= T_EDGE
    if not np.any(late):
        raise measure.MeasureError("the inj_en-low run is shorter than its window")
    return float(np.max(i[late]))


def vce_max(folder, names):
    """Largest npn13G2 VCE in the pulse generator once the reference runs, over the runs."""
    worst = -np.inf
    for name in names:
        try:
            table = np.loadtxt(Path(folder) / f"{name}_vce.txt", ndmin=2)
        except (OSError, ValueError) as why:
            raise measure.MeasureError(f"{name}_vce.txt: {why}") from why
        if table.size == 0 or not np.all(np.isfinite(table)):
            raise measure.MeasureError(f"{name}_vce.txt: no usable samples")
        worst = max(worst, float(table[:, 1::2].max()))
    return worst


def main():
    started = time.time()
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vlogic = float(os.environ.get("SIGNOFF_VLOGIC", "1.2"))
    try:
        npns = npn_nodes(Path(netlist).read_text(errors="replace"))
        points = []
        for f_target in TARGETS:
            band, vctrl, f_out = ringtune.tune(header, netlist, folder, f_target, tolerance=TUNE_TOLERANCE)
            points.append((band, float(vctrl), float(f_out), f"w{f_target / 1e8:.0f}"))
        simulate(header, netlist, folder, points, npns, vlogic)
        errors, offsets, currents, idles = [], [], [], []
        for band, vctrl, f_out, name in points:
            width, delay, offset, idd, idle = pulse_figures(folder, name, f_out, vlogic)
            error = measure.width_error_pct(width, f_out)
            errors.append(error)
            offsets.append(offset)
            currents.append(idd)
            idles.append(idle)
            tag = name[1:]
            print(f"band_{tag} = {band}")
            print(f"vctrl_{tag}_v = {vctrl:.4f}")
            print(f"f_out_{tag}_ghz = {f_out / 1e9:.4f}")
            print(f"width_{tag}_ps = {width * 1e12:.2f}")
            print(f"half_period_{tag}_ps = {0.5e12 / f_out:.2f}")
            print(f"width_err_{tag}_signed_pct = {error:.2f}")
            print(f"clks_offset_{tag}_signed_ps = {offset * 1e12:.2f}")
            print(f"delay_{tag}_ps = {delay * 1e12:.2f}")
        off = off_current(folder, N / points[-1][2])
        vce = vce_max(folder, [name for *_, name in points])
    except (ringtune.SimulationError, measure.MeasureError) as why:
        sys.exit(f"pulsegen: {why}")
    print(f"width_err_pct = {measure.worst_magnitude(errors):.2f}")
    print(f"clks_offset_ps = {measure.worst_magnitude(offsets) * 1e12:.2f}")
    print(f"idd_ma = {1e3 * max(currents):.3f}")
    print(f"inj_idle_pct = {100 * max(idles) / INJ_TAIL:.3f}")
    print(f"inj_off_pct = {100 * off / INJ_TAIL:.3f}")
    print(f"vce_max_v = {vce:.3f}")
    # CPU of this script and of every ngspice it ran, the bench-economy measure; wall time beside it
    print(f"run_minutes = {ringtune.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
