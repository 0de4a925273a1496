#!/usr/bin/env python3
"""osc: the ring's band grid, fine range, Kvco, tail currents and supply sensitivity on its real loads.

Every band runs free at both ends of the control window at 50 steps a cycle (the four ends 10
settling and at least 10 measured cycles, the other bands 7 and 5 with one spare, one ngspice session
a sweep), the ring biased from the bandgap cell as in the top level and injection held off: the pulse
generator's outputs are held at the levels the real cell gives at this corner (real_state), through
its output resistance, since the cell is static with no reference edge and costs a third of each
step. Each sweep run starts from its own operating point (ringtune.run_points), with vntol 1 uV and
200 iterations a gmin step (SWEEP_VNTOL, SWEEP_OP_OPTIONS), the bandgap's thermal nodes guided by
.nodeset from one solved operating point (sweep_guide). A run whose operating point fails (NaN at
xbg.xqa's thermal node) runs again in a session of its own: 4 of the 64 at tt unguided, none guided,
but 2 at slow and 3 at fast guided.

A band does not start from the previous band's state. A band bit that turns off releases its switches
through a 2 uA pull-up: in one transient stepped from band 1 to 4 at 0.6 V the ring ran at band 3's
frequency for band 2 and at band 7's for band 4 over all 20 cycles of each (tt, hand deck); one
transient also keeps one step, not 50 a cycle at each band; and ngspice's `tran uic` from a written
state lacks the devices' inner nodes (time step too small at once). An operating point is a sixth of
an inner run (0.6 s of 3.7 s at tt), and from it a band's periods are within 0.12 % of their end
value from the fourth cycle but still 250 to 50 ppm off from the seventh to the fifteenth (band 2 at
0.6 V, tt, hand deck), which the settling cycles take out: the sweep's cost is its steps.

The band nearest 3.2 GHz then runs with the real pulse generator at VMID, with vdd 10 mV below and above
the corner's value for the supply sensitivity (the whole deck's supply, bandgap included), and with
inj_en low and high (no reference edge) for the shift of f_free that enabling injection causes. That
deck's own operating point fails at some corners, so these runs start from the sweep deck's solved
operating point of the same band: its thermal nodes, with the pulse generator's, and the pulse
generator's outputs are held for each run's operating point (pair_start), every other node solved at
the run's own settings: with KLU first (6 ms an iteration against 84 ms with Sparse, whose .ic rows
cost most of a held operating point), then with Sparse where KLU finds none. Guiding the ring's and
loads' thermal nodes by .nodeset instead of holding them halved that operating point at tt but found
none for the supply pair at slow and for both pairs at fast, which then ran again held (docs/failures.md).

Figures come from the schematic at signoff's corner. Writes tuning.png and bands.csv (each band's
frequencies, Kvco and stage-1 tail currents) into $SIGNOFF_DIR. Any failed simulation or
measurement exits non-zero.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringtune  # noqa: E402
import start  # noqa: E402

F_CENTRE = 3.2e9
BANDS = range(32)
SHIFT_CYCLES = 20
SUPPLY_STEP = 0.01
SUPPLY_CYCLES = 30
# the pairs are read over their last cycles with 10 before them: 4 more than those, since a pair run
# showed 42 edges in 42 cycles of its guess (osc at tt and fast), one above the least that serves
PAIR_SPARE = 4
GUESS_HIGH = 1.35
ENDS_CYCLES = 44
# the inner bands: 8 settling and 6 measured cycles gave every band's frequency within 1.6e-4 of 10 and 10
# (8 and 8 within 1.2e-4; osc at slow, 2026-12-21, bands 1-11 and the four ends); 7 and 5 within 4.1e-4 of
# 8 and 6 (0.3 points of overlap at a 14 % fine range; the 60 runs of osc at tt and fast), for 12 % fewer steps
BAND_SETTLE = 7
BAND_MEASURED = 5
# each inner run lasts BAND_SETTLE + BAND_MEASURED + BAND_SPARE cycles of its guess. With 2 spare, each of
# the 60 runs at tt showed 15 edges, the first 0.29 to 0.46 of a period in and the 13th (the last that
# serves) 2.16 periods or more before the end, the guesses 4.7 % low to 0.2 % high (osc at tt,
# 2026-12-22): with 1 spare a guess up to 4 % high still leaves 13 edges, and a shorter run is run again
# with the step it showed
BAND_SPARE = 1
# the sweep's operating points: with vntol 10 uV ngspice's gmin stepping ended its steps on states not yet
# solved and failed for 3 of 14 held-level decks at fast (bands 0, 3, 12 at 0.6 V), 8 of 60 in the bench;
# with 1 uV one of 16 still failed at fast, and with 200 iterations a gmin step none of 16 at slow or fast
# (hand decks, 2026-12-22); f moves by 3e-7. In the bench 2 of 64 at fast, 1 at slow, 4 at tt still run again
SWEEP_VNTOL = 1e-6
SWEEP_OP_OPTIONS = ringtune.OP_OPTIONS + " itl2=200"


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"osc: {name} is not set; run this bench through signoff")
    return value


def overlap_pct(f_bottom, f_top):
    """Least overlap of adjacent bands as a share of the lower band's fine range, in %.

    Raises ValueError where a band does not rise over the window, since its share is then undefined.
    """
    worst = math.inf
    for band in range(len(f_bottom) - 1):
        span = f_top[band] - f_bottom[band]
        if span <= 0:
            raise ValueError(f"band {band} falls or stays flat over the control window")
        worst = min(worst, 100 * (f_top[band] - f_bottom[band + 1]) / span)
    return worst


def supply_pct_per_v(f_low, f_high, step):
    """|df/f| per volt of vdd, in %/V, from runs at vdd - step and vdd + step."""
    if step <= 0 or f_low <= 0 or f_high <= 0:
        raise ValueError("supply sensitivity needs a positive step and frequencies")
    return 100 * abs(f_high - f_low) / (0.5 * (f_high + f_low)) / (2 * step)


def tail_devices(netlist_text, stage=1):
    """Stage's signal and cross-coupled tail transistors of the ring (xq<stage>t*, xq<stage>x*).

    Raises ValueError when the ring subcircuit has neither.
    """
    body = re.search(r"(?ims)^\s*\.subckt\s+ring\s.*?^\s*\.ends", netlist_text)
    if body is None:
        raise ValueError("the netlist has no ring subcircuit")
    names = re.findall(rf"(?im)^\s*(xq{stage}[tx]\w*)\s[^;\n]*\bnpn13G2\b", body[0])
    signal = [n.lower() for n in names if n.lower().startswith(f"xq{stage}t")]
    cross = [n.lower() for n in names if n.lower().startswith(f"xq{stage}x")]
    if not signal or not cross:
        raise ValueError("no signal or cross-coupled tail transistors found in the ring")
    return signal, cross


def real_state(header, netlist, folder, real, vdd):
    """A solved state of the real pulse generator's deck at band 16, VMID, and the pulse generator's
    levels in it ({net: volts}); ({}, None) where none is found.

    First the deck's own operating point at one gmin; where that fails (at tt once the sampler changed,
    2026-12-21), a short run from an operating point with the pulse generator's outputs held at their
    planned levels and every thermal node of the ring, bandgap and loads held at the held-level deck's
    own operating point at those levels: its last 0.6 ns give the levels (within 0.1 mV of the own
    operating point's at tt, hand runs), its end the state.
    """
    settings = {"band": 16, "vctrl": ringtune.VMID}
    try:
        state = ringtune.operating_point(header, netlist, folder, real, settings, name="real_op", gmins=(1e-9,))
        return state, {net: state[net] for net in ringtune.HELD_NETS}
    except (ringtune.SimulationError, KeyError):
        pass
    planned = {"inj_p": vdd - 0.35, "inj_n": vdd, "clk_sp": vdd - 0.35, "clk_sn": vdd}
    try:
        cold = ringtune.operating_point(header, netlist, folder, ringtune.deck_lines(
            header, netlist, 16, ringtune.VMID, levels=planned), settings, name="planned_op", klu=True)
    except ringtune.SimulationError:
        return {}, None
    hot = start.thermal_nodes("\n".join(real), Path(netlist).read_text(errors="replace"))
    held = {**{node: value for node, value in cold.items() if node in hot}, **planned}
    echoes = [f"let held_{net} = mean(v({net}))\necho held_{net} $&held_{net}" for net in ringtune.HELD_NETS]
    # 400 steps of 3 ps: the outputs settle in tens of ps behind their 350 ohm
    text = ringtune.session(header, netlist, real, held, []).replace(".control", "\n".join(
        [".control", "tran 3e-12 1.2e-9 0.6e-9 3e-12", *echoes, "wrnodev real_run.txt"]), 1)
    log = ringtune.run_ngspice(text, folder, "real_run", check=False)
    found = {net: re.search(rf"(?m)^held_{net}\s+([-+0-9.eE]+)\s*$", log) for net in ringtune.HELD_NETS}
    if ringtune.ERRORS.search(log) or not all(found.values()):
        return {}, None
    try:
        state = start.node_voltages(Path(folder) / "real_run.txt")
    except start.StartError:
        return {}, None
    return state, {net: float(value[1]) for net, value in found.items()}


def sweep_guide(header, netlist, folder, lines, netlist_text):
    """The bandgap's npn13G2 thermal nodes in the held-level deck's own operating point at band 16 and
    VMID, to guide the sweep's operating points (.nodeset, ringtune.session); {} where it finds none at
    gmin 1 nS.

    Unguided, 4 of the sweep's 64 operating points at tt failed (bands 12 at both ends, 27 at 0.6 V, 29
    at 1.6 V; NaN at xbg.xqa's thermal node in each, band 12's after 3950 Newton iterations) and each
    ran again in a session of its own, about 8 s of CPU a failure. Guided, none failed at tt, 2 at slow
    and 3 at fast: the guide moves the Newton path rather than mends it. Guiding every npn13G2 thermal
    node (103) also solved all 64 at tt, but each operating point took 0.28 s more, as ngspice clears a
    guided row in the first iterations of every gmin step; the bandgap's 9 cost nothing measurable
    (hand decks and osc at tt, slow, fast, 2026-12-22). Only a guide: each run still starts from its
    own operating point at its own settings, with the same frequencies to 1e-8 where both solved.
    """
    hot = start.thermal_nodes("\n".join(lines), netlist_text)
    try:
        solved = ringtune.operating_point(header, netlist, folder, lines, {"band": 16, "vctrl": ringtune.VMID},
                                          name="sweep_guide", klu=True, gmins=ringtune.MEASURING_GMIN[:1])
    except ringtune.SimulationError:
        return {}
    return {node: value for node, value in solved.items() if node in hot and node.startswith("xbg.")}


def pair_start(header, netlist, folder, lines, real, real_op, levels, band, vdd=None):
    """Nodes held for the operating point of the real pulse generator's deck at band, VMID and vdd (the
    corner's where None): {node: volts}.

    Every npn13G2 thermal node, from the sweep deck's own operating point at band, VMID and vdd where
    it has the device (the ring, bandgap and loads), else from the real deck's solved state at band 16
    (the pulse generator), and the pulse generator's outputs at their levels. From ngspice's own first
    guess that deck found no operating point at fast (NaN in xbg.xqa's thermal node); with these
    nodes held, each run solved. Held only for the operating point: the runs settle from there as from
    their own. Each supply run needs its own: over the last 30 cycles at tt the pair read 1.065 %/V
    held at the corner's vdd, 1.011 held at its own, 1.003 from their own operating points (gmin
    0.1 nS; 1.001 held at its own with 1 nS, at which one own operating point failed; hand runs).
    """
    hot = start.thermal_nodes("\n".join(real), Path(netlist).read_text(errors="replace"))
    held = {node: value for node, value in real_op.items() if node in hot}
    held.update(levels)
    settings = {"band": band, "vctrl": ringtune.VMID, **({} if vdd is None else {"vdd": vdd})}
    try:
        sweep_op = ringtune.operating_point(header, netlist, folder, lines, settings, klu=True,
                                            name="sweep_op" + ("" if vdd is None else f"_{vdd:.4f}".replace(".", "p")))
    except ringtune.SimulationError:
        sweep_op = {}
    held.update({node: value for node, value in sweep_op.items() if node in hot})
    return held


def mean_over(values, column, mask):
    return float(values[mask, column].mean())


def plot(f_bottom, f_top, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    colours = plt.cm.viridis([band / 31 for band in BANDS])
    for band in BANDS:
        axes.plot([ringtune.VCTRL_LOW, ringtune.VCTRL_HIGH], [f_bottom[band] / 1e9, f_top[band] / 1e9],
                  color=colours[band], linewidth=1, marker=".", markersize=3)
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0, label="output range 2.4-3.2 GHz")
    axes.legend(loc="upper left", fontsize=7, frameon=False)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f free-running (GHz)")
    axes.set_title(f"ring tuning, bands 0-31 (tail current), osc bench at {corner}, schematic", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    started = time.time()
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    header, netlist, corner = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_CORNER")
    netlist_text = Path(netlist).read_text(errors="replace")
    for cell in ("bandgap", "pulsegen", "ring"):
        if not ringtune.has_cell(netlist_text, cell):
            sys.exit(f"osc: the netlist has no {cell} cell")
    try:
        signal, cross = tail_devices(netlist_text)
    except ValueError as why:
        sys.exit(f"osc: {why}")
    probes = [f"@q.xring.{name}.qnpn13g2[ic]" for name in signal + cross]

    low, high = ringtune.VCTRL_LOW, ringtune.VCTRL_HIGH
    try:
        nominal_vdd = ringtune.corner_values(header)["vdd"]
        real = ringtune.deck_lines(header, netlist, 16, ringtune.VMID)
        state_of = ringtune.StartingState(header, netlist, folder, real)
        real_op, levels = real_state(header, netlist, folder, real, nominal_vdd)
        if levels is None:
            levels = ringtune.held_levels(header, netlist, folder, real, state_of)
        lines = ringtune.deck_lines(header, netlist, 16, ringtune.VMID, levels=levels)
        held_state = ringtune.StartingState(header, netlist, folder, lines, name="start_held")
        options = dict(probes=probes, klu=True, vntol=SWEEP_VNTOL, op_options=SWEEP_OP_OPTIONS,
                       nodeset=sweep_guide(header, netlist, folder, lines, netlist_text))

        # the ends' step is sized for the fast corner and their length for the slow one
        ends = ringtune.run_points(header, netlist, folder, lines, held_state,
                                   [({"band": band, "vctrl": vctrl}, GUESS_HIGH * ringtune.nominal_frequency(band, vctrl))
                                    for vctrl in (low, high) for band in (0, 31)], name="ends",
                                   cycles=ENDS_CYCLES, **options)
        f_end = {(band, vctrl): ends[k][0] for k, (band, vctrl) in
                 enumerate((b, v) for v in (low, high) for b in (0, 31))}
        # tail current and load conductance both follow 22 + band, so f is near linear in band
        points = []
        for vctrl in (low, high):
            for band in range(1, 31):
                guess = f_end[0, vctrl] + band / 31 * (f_end[31, vctrl] - f_end[0, vctrl])
                points.append(({"band": band, "vctrl": vctrl}, guess))
        inner = ringtune.run_points(header, netlist, folder, lines, held_state, points, name="bands",
                                    cycles=BAND_SETTLE + BAND_MEASURED + BAND_SPARE, settle=BAND_SETTLE,
                                    measured=BAND_MEASURED, **options)
        runs, settled = {}, {}
        for k, (band, vctrl) in enumerate((b, v) for v in (low, high) for b in (0, 31)):
            runs[band, vctrl], settled[band, vctrl] = ends[k], ringtune.SETTLE_CYCLES
        for (settings, _), found in zip(points, inner):
            runs[settings["band"], settings["vctrl"]] = found
            settled[settings["band"], settings["vctrl"]] = BAND_SETTLE
        f_bottom = [runs[band, low][0] for band in BANDS]
        f_top = [runs[band, high][0] for band in BANDS]

        middle = min(BANDS, key=lambda b: abs(math.log(math.sqrt(f_bottom[b] * f_top[b]) / F_CENTRE)))
        f_mid = math.sqrt(f_bottom[middle] * f_top[middle])
        held = pair_start(header, netlist, folder, lines, real, real_op, levels, middle)
        supplies = [nominal_vdd + sign * SUPPLY_STEP for sign in (-1, 1)]
        supply = ringtune.run_matched(
            header, netlist, folder, real, state_of,
            [({"band": middle, "vctrl": ringtune.VMID, "vdd": vdd}, f_mid) for vdd in supplies],
            name="supply", cycles=ringtune.SETTLE_CYCLES + SUPPLY_CYCLES + PAIR_SPARE, last=SUPPLY_CYCLES,
            start=[pair_start(header, netlist, folder, lines, real, real_op, levels, middle, vdd) for vdd in supplies],
            klu_first=True)
        shift = ringtune.run_matched(
            header, netlist, folder, real, state_of,
            [({"band": middle, "vctrl": ringtune.VMID, "inj_en": inj_en}, f_mid) for inj_en in (0, 1)],
            name="shift", cycles=ringtune.SETTLE_CYCLES + SHIFT_CYCLES + PAIR_SPARE, start=held,
            last=SHIFT_CYCLES, klu_first=True)
    except ringtune.SimulationError as why:
        sys.exit(f"osc: {why}")

    try:
        overlap = overlap_pct(f_bottom, f_top)
        sensitivity = supply_pct_per_v(supply[0][0], supply[1][0], SUPPLY_STEP)
        rows, swings = [], []
        span = high - low
        for band in BANDS:
            row = [band, f_bottom[band] / 1e9, f_top[band] / 1e9, (f_top[band] - f_bottom[band]) / span / 1e6]
            for vctrl in (low, high):
                frequency, values = runs[band, vctrl]
                mask = ringtune.measured_window(values[:, 0], values[:, 1], settled[band, vctrl])
                swings.append(float(values[mask, 3].max() - values[mask, 3].min()))
                tail = sum(mean_over(values, 5 + k, mask) for k in range(len(signal)))
                tail_x = sum(mean_over(values, 5 + len(signal) + k, mask) for k in range(len(cross)))
                row += [1e3 * tail, 1e3 * tail_x, 1e3 * mean_over(values, 4, mask)]
            rows.append(row)
    except ValueError as why:
        sys.exit(f"osc: {why}")
    plot(f_bottom, f_top, folder / "tuning.png", corner)
    names = ("band f_low_ghz f_high_ghz kvco_mhz_per_v tail_ma_at_low cross_ma_at_low ring_ma_at_low "
             "tail_ma_at_high cross_ma_at_high ring_ma_at_high")
    (folder / "bands.csv").write_text(",".join(names.split()) + "\n" + "".join(
        ",".join(f"{x:.5g}" for x in row) + "\n" for row in rows))

    print(f"f_low_ghz = {f_bottom[0] / 1e9:.4f}")
    print(f"f_high_ghz = {f_top[31] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"fine_min_pct = {min(200 * (t - b) / (t + b) for b, t in zip(f_bottom, f_top)):.2f}")
    print(f"swing_min_mv = {1e3 * min(swings):.1f}")
    for row in rows:
        print(f"kvco_b{row[0]:02d}_mhz_per_v = {row[3]:.1f}")
    for row in rows:
        print(f"tail_b{row[0]:02d}_ma = {row[4]:.4f}")
    print(f"band_3g2 = {middle}")
    print(f"ring_ma_3g2 = {0.5 * (rows[middle][6] + rows[middle][9]):.3f}")
    print(f"supply_pct_per_v = {sensitivity:.3f}")
    print(f"inj_shift_pct = {100 * abs(shift[1][0] - shift[0][0]) / shift[0][0]:.5f}")
    print(f"run_minutes = {ringtune.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
