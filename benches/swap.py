#!/usr/bin/env python3
"""The behavioural loop of benches/loop_bhv.sp with its blocks swapped for their transistor cells, one
at a time and cumulatively, each swap run until it shows whether the loop still locks."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ringtune  # noqa: E402

import measure  # noqa: E402

BENCH = ROOT / "benches" / "loop_bhv.sp"
BUILD = ROOT / "build" / "swap"
KIT = ringtune.PDK

F_REF = 200e6
N_DIV = 16
T_REF = 1 / F_REF
T_OUT = T_REF / N_DIV
VLOGIC = 1.2
ERROR = 50e-12
LOCK_CYCLES = 40
ALIGN_CYCLES = 12
SETTLED_CYCLES = 10
SETTLED_LIMIT_PS = 2.0
FREE_RUN = 12e-9
# runs end this far into the reference period after their last edge, clear of the source's
# breakpoints at half a period: an end on one stopped a run with a zero time step
END = 0.4
TRIM_NOMINAL = 128
TRIM_CODES = 256

SWAPS = (
    ("refbuf", ("refbuf",)),
    ("refdelay", ("refdelay",)),
    ("pfd", ("pfd",)),
    ("cp", ("cp",)),
    ("cml2cmos+tspc_div4", ("cml2cmos", "tspc_div4")),
    ("cml_div2", ("cml_div2",)),
    ("sampler", ("sampler",)),
    ("pulsegen", ("pulsegen",)),
    ("ring", ("ring",)),
)

HEADER = [
    f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
    f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
    f".lib {KIT}/libs.tech/ngspice/models/cornerRES.lib res_typ",
    f".lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
    f".lib {KIT}/libs.tech/ngspice/models/cornerHBT.lib hbt_typ",
    f".include {ringtune.STDCELLS}",
    ".option seed=1",
    ".temp 27",
    f".param vdd=2.5 vlogic={VLOGIC}",
]
OSDI = ("ring_bhv", "cp_bhv", "edge_watch")
VECTORS = ("ref_d", "div", "vctrl", "f3p", "f3n", "slip", "o1p", "o1n")
# cmos nets between blocks: driver and readers
CMOS_NETS = (("ref_buf", "refbuf", ("pulsegen", "refdelay")), ("ref_d", "refdelay", ("pfd",)),
             ("d4", "cml2cmos", ("tspc_div4",)), ("div", "tspc_div4", ("pfd",)))
# inputs of the bipolar cells, held at the deck's levels when a cell is solved alone
CELL_INPUTS = {"cml2cmos": ("ip", "in"), "cml_div2": ("ip", "in"), "sampler": ("clk_sp", "clk_sn", "ip", "in"),
               "pulsegen": ("ref_buf", "inj_en", "band0", "band1", "band2", "band3", "band4"),
               "ring": ("vctrl", "band0", "band1", "band2", "band3", "band4", "inj_p", "inj_n")}
OP_FAILED = re.compile(r"initial timepoint|Transient op failed|operating point could not", re.I)


class SwapError(RuntimeError):
    """A simulation failed, or a figure can't be measured."""


class ModelFailure(SwapError):
    """A transient stopped on the npn13G2 model inside one cell."""

    def __init__(self, message, cell):
        super().__init__(message)
        self.cell = cell


class Stale(Exception):
    """An earlier swap broke lock while this one ran on its cell: this one is run again."""


def bench():
    """Title and lines of loop_bhv.sp, continuation lines joined."""
    title, body = BENCH.read_text().split("\n", 1)
    return title, re.sub(r"\n\+", " ", body).splitlines()


def stand_in_ports():
    """Port names of each behavioural stand-in, by block name."""
    ports = {}
    for path in (ROOT / "model").glob("*_bhv.spice"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for found in re.finditer(r"(?im)^\.subckt\s+(\S+)_bhv\s+([^\n]*)", text):
            ports[found[1]] = [word for word in found[2].split() if "=" not in word]
    return ports


def bench_constant(pattern):
    """A number written in loop_bhv.sp, such as the pulse centre's delay or the refdelay setting."""
    found = re.search(pattern, BENCH.read_text())
    if not found:
        raise SwapError(f"loop_bhv.sp no longer holds {pattern}")
    return float(found[1]) * 1e-12


PHASE_GUESS = bench_constant(r"tfirst=\{4\*tout-([0-9.]+)p-error\}")
DELAY_BHV = bench_constant(r"refdelay_bhv delay=([0-9.]+)p")


def nominal_delay(transistors):
    """The refdelay setting before centring: the cell's middle trim code, or the stand-in's delay."""
    return TRIM_NOMINAL if "refdelay" in transistors else DELAY_BHV


def code_nets(code, bits):
    return ["high" if (code >> bit) & 1 else "low" for bit in range(bits)]


def loop_deck(transistors, *, t_first, t_stop, t_track, refdelay, band=None, vstart=None, data="loop.txt",
              start=(None, ()), cold=None):
    """loop_bhv.sp with the named blocks on their transistor cells.

    refdelay is the stand-in's delay in seconds, or the cell's trim code. The pump is enabled, and
    the slip flag cleared, at t_track, as the sequencer does on entering tracking; before that the
    detector sees only divided-clock edges. With t_track past t_stop the pump stays off.
    """
    title, lines = bench()
    ports = stand_in_ports()
    deck = [title] + HEADER
    for line in lines:
        words = line.split()
        include = re.match(r"\.include\s+\.\./model/(\w+)_bhv\.spice", line)
        if include and include[1] in transistors:
            deck.append(f".include {(cold or {}).get(include[1], ROOT / 'circuits' / (include[1] + '.spice'))}")
            continue
        if words and words[0].startswith(".include"):
            deck.append(line.replace("../", f"{ROOT}/"))
            continue
        if line.startswith(".param error"):
            deck.append(f".param error={ERROR * 1e12:g}p tstop={t_stop:.6e}")
            continue
        if line.startswith(".param tfirst"):
            deck.append(f".param tfirst={t_first:.6e}")
            continue
        if line.startswith(".param vstart") and vstart is not None:
            deck.append(f".param vstart={vstart:.4f}")
            continue
        if line.startswith(".ic"):
            # the operating point fails with the pump cell's output held while en is low: only C1 is
            # held, and vctrl follows it through R
            deck.append(".ic v(xfilter.zero)={vstart}")
            continue
        if line.startswith(".options"):
            deck.append(line + (f" gmin={start[0]:g}" if start[0] else ""))
            continue
        if line.startswith(".control"):
            break
        if not words or not words[0].lower().startswith("x") or not any(w.endswith("_bhv") for w in words):
            deck.append(line)
            continue
        cell_index = next(k for k, w in enumerate(words) if w.endswith("_bhv"))
        cell = words[cell_index][:-4]
        nodes = words[1:cell_index]
        names = ports[cell]
        set_node = dict(zip(names, nodes))
        if cell == "cp":
            set_node["en"] = "en"
        if cell == "pfd":
            set_node["slip_clr"] = "slip_clr"
        if cell in ("ring", "pulsegen") and band is not None:
            set_node.update(zip([f"band{bit}" for bit in range(5)], code_nets(band, 5)))
        parameters = words[cell_index + 1:]
        if cell == "refdelay":
            if cell in transistors:
                set_node.update(zip([f"trim{bit}" for bit in range(8)], code_nets(refdelay, 8)))
            else:
                parameters = [f"delay={refdelay * 1e12:.3f}p"]
        if cell in transistors:
            name, parameters = cell, []
        else:
            name = cell + "_bhv"
        deck.append(" ".join([words[0]] + [set_node[port] for port in names] + [name] + parameters))

    deck += ["", "* pump enabled and slip flag cleared half a reference period after the first reference edge",
             f"ven en_in vss pwl(0 0 {t_track:.6e} 0 {t_track + 100e-12:.6e} {{vlogic}})",
             "xen en en_in vlogic vss sg13g2_buf_1",
             f"vslip_clr slip_clr_in vss pwl(0 {{vlogic}} {t_track:.6e} {{vlogic}} {t_track + 100e-12:.6e} 0)",
             "xslip_clr slip_clr slip_clr_in vlogic vss sg13g2_buf_1"]
    watched = [net for net, driver, readers in CMOS_NETS if driver in transistors and set(readers) - set(transistors)]
    if watched:
        deck += ["* a stand-in's adc bridge fires at the first time point past its threshold: fine steps",
                 "* through the threshold of each cmos input that a transistor cell drives",
                 ".model stand_in_steps edge_watch window=0.3 tfine=0.25e-12"]
        deck += [f"nwatch_{net} vlogic vss {net} stand_in_steps" for net in watched]
    if "ring" in transistors:
        deck += ["* start-up kicks into stage 1 of the ring and its replica",
                 "ikick o1n vss pulse(0 50u 0 50p 50p 100p 1)",
                 "ikick_free f1n vss pulse(0 50u 0 50p 50p 100p 1)"]
    if start[1]:
        deck += ["* bipolar cells' nodes held for the operating point at their own solutions"]
        deck += list(start[1])
    deck += [".control", "save " + " ".join(VECTORS), "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {data} " + " ".join(VECTORS), ".endc", ".end", ""]
    return "\n".join(deck)


def prepare(folder):
    """An empty run folder with ngspice's start-up file: one thread, the kit's and the stand-ins' osdi."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    # a failed operating point falls back on ngspice's transient op, which on these decks crawled for
    # over 25 minutes; a one-step transient op makes it fail at once, and the next start is tried
    init = ["set num_threads=1", "optran 1 1 1 1p 1p 0"]
    init += [f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}.osdi'" for name in ("psp103", "r3_cmc")]
    init += [f"osdi '{BUILD / 'osdi' / name}.osdi'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return folder


def troubled_cell(log, deck):
    """The cell whose npn13G2 stopped a run, from ngspice's 'trouble with' line."""
    trouble = re.search(r"trouble with (x[^.:\s]+)\.\S*npn13g2", log, re.I)
    found = trouble and re.search(rf"(?m)^{re.escape(trouble[1])} .* (\w+)$", deck)
    return found[1] if found else None


def simulate(make_deck, folder, name, starts):
    """Run a deck from the first start, (gmin, held nodes), whose operating point converges."""
    cell = None
    for start in starts:
        try:
            ringtune.run_ngspice(make_deck(start), folder, name)
            return start
        except ringtune.SimulationError as problem:
            log = (folder / f"{name}.log").read_text(errors="replace")
            cell = troubled_cell(log, make_deck(start))
            if not OP_FAILED.search(log):
                if cell:
                    raise ModelFailure(f"{problem}: npn13G2 model in {cell}", cell) from None
                raise SwapError(str(problem)) from None
    if cell:
        raise ModelFailure(f"{name}: no operating point, stopped by the npn13G2 model in {cell}", cell)
    raise SwapError(f"{name}: no operating point, plain or from held nodes")


def solve(text, folder, name):
    """Node voltages of a deck's operating point."""
    text = re.sub(r"(?s)\.control.*?\.endc", f".control\nop\nwrnodev {name}.txt\n.endc", text)
    try:
        ringtune.run_ngspice(text, folder, name)
    except ringtune.SimulationError as problem:
        raise SwapError(str(problem)) from None
    return dict(re.findall(r"(?m)^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", (folder / f"{name}.txt").read_text()))


def held_nodes(transistors, folder, options):
    """.ic lines from each bipolar cell solved alone: its inner nodes, and all of its nodes.

    The whole deck's operating point can fail in an npn13G2 (NaN in the model's temperature limiter,
    or no convergence), though each cell converges alone. Each bipolar cell is solved alone with its
    bias feed and its inputs at the levels of the deck with it on its stand-in; ngspice holds the
    nodes there for the whole deck's operating point and lets them go when the transient starts.
    Which set converges changes with the deck, so both are returned.
    """
    bipolar = {cell for cell in transistors if "npn13G2" in (ROOT / "circuits" / f"{cell}.spice").read_text()}
    levels = solve(loop_deck(transistors - bipolar, **options), folder, "levels")
    deck = loop_deck(transistors, **options)
    ports = stand_in_ports()
    inner, every = [], []
    for instance in re.findall(r"(?m)^x\S+ .*$", deck):
        words = instance.split()
        cell, nodes = words[-1], words[1:-1]
        if cell not in bipolar:
            continue
        small = [f"{cell} alone", *HEADER,
                 f".include {(options.get('cold') or {}).get(cell, ROOT / 'circuits' / (cell + '.spice'))}",
                 "vvdd vdd 0 {vdd}", "vvlogic vlogic 0 {vlogic}", "vvss vss 0 0"]
        for port, net in zip(ports[cell], nodes):
            if net in ("vdd", "vlogic", "vss"):
                continue
            if net.startswith("ib_"):
                small += re.findall(rf"(?m)^xbias_\S+ vdd {net} .*$", deck)
            elif port in CELL_INPUTS[cell]:
                small.append(f"vhold_{net} {net} 0 {levels[net]}")
        small += [instance, ".control", ".endc", ".end", ""]
        for gmin in (None,) + ringtune.GMIN_TRIES:
            try:
                alone = solve("\n".join(small[:1] + ([f".options gmin={gmin:g}"] if gmin else []) + small[1:]),
                              folder, f"alone_{words[0]}")
                break
            except SwapError:
                continue
        else:
            continue
        driven = {"vdd", "vlogic", "vss"} | {net for port, net in zip(ports[cell], nodes) if port in CELL_INPUTS[cell]}
        inner += [f".ic v({node})={value}" for node, value in alone.items() if node.startswith(words[0] + ".")]
        every += [f".ic v({node})={value}" for node, value in alone.items() if node not in driven]
    return inner, every


def starts(transistors, folder, options):
    """Operating-point starts to try in turn, (gmin, held nodes): the plain deck, then held nodes."""
    yield None, ()
    inner, every = held_nodes(transistors, folder, options)
    for gmin in (None, ringtune.GMIN_TRIES[0]):
        yield gmin, inner
        yield gmin, every


def load(folder, data):
    try:
        return measure.read_named(folder / data)
    except measure.MeasureError as problem:
        raise SwapError(f"{folder.name}: {problem}") from None


def ring_crossings(columns):
    return measure.crossings(columns["time"], columns["o1p"] - columns["o1n"], 0.0)


def circular_mean(values, period):
    """Mean of times taken modulo period, in (-period/2, period/2]: values either side of a wrap agree."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values, float) / period)))
    return angle * period / (2 * np.pi)


def locked_phase(crossings, edges):
    """Ring crossing after each reference edge, modulo T_out: circular mean in [0, T_out) and spread."""
    phases = []
    for edge in edges:
        after = crossings[(crossings >= edge) & (crossings < edge + T_OUT)]
        if len(after) != 1:
            raise SwapError("no single ring crossing in an output period after a reference edge")
        phases.append(after[0] - edge)
    phi = circular_mean(phases, T_OUT) % T_OUT
    spread = np.ptp((np.array(phases) - phi + T_OUT / 2) % T_OUT)
    return phi, spread


def trim_step(transistors, folder):
    """Delay per trim code of the refdelay cell, from codes 96 and 160 behind the loop's reference path."""
    refbuf = "refbuf" if "refbuf" in transistors else "refbuf_bhv"
    lines = ["refdelay trim step", *HEADER,
             f".include {ROOT}/circuits/refdelay.spice",
             f".include {ROOT}/{'circuits/refbuf' if refbuf == 'refbuf' else 'model/refbuf_bhv'}.spice",
             ".options method=trap",
             "vvlogic vlogic 0 {vlogic}", "vvss vss 0 0",
             f"vref ref_source vss pulse(0 {{vlogic}} 1n 100p 100p {T_REF / 2 - 100e-12:.4e} {T_REF:.4e})",
             "rref ref_source ref 50",
             "vcode_high code_high_in vss {vlogic}", "vcode_low code_low_in vss 0",
             "xcode_high high code_high_in vlogic vss sg13g2_buf_1",
             "xcode_low low code_low_in vlogic vss sg13g2_buf_1",
             f"xrefbuf vlogic vss ref ref_buf {refbuf}"]
    for name, code in (("low", TRIM_NOMINAL - 32), ("high", TRIM_NOMINAL + 32)):
        lines += [f"xrefdelay_{name} vlogic vss ref_buf {' '.join(code_nets(code, 8))} ref_d_{name} refdelay",
                  f"xload_{name} load_{name} ref_d_{name} vlogic vss sg13g2_inv_1"]
    lines += [".control", f"tran {T_OUT / 50:.4e} 2.5n 0 {T_OUT / 50:.4e}", "set wr_singlescale",
              "wrdata trim.txt ref_d_low ref_d_high", ".endc", ".end", ""]
    simulate(lambda start: "\n".join(lines), folder, "trim", [(None, ())])
    table = np.loadtxt(folder / "trim.txt", ndmin=2)
    low = measure.crossings(table[:, 0], table[:, 1], VLOGIC / 2)
    high = measure.crossings(table[:, 0], table[:, 2], VLOGIC / 2)
    if len(low) != 1 or len(high) != 1:
        raise SwapError("trim step: no single ref_d edge at codes 96 and 160")
    step = (high[0] - low[0]) / 64
    if step < 0.1e-12:
        raise SwapError(f"trim step: {step * 1e12:.3f} ps a code")
    return step


def settle_time(transistors):
    """First reference edge of the alignment run: after the cells' start-up, on the stand-in ring's
    locked phase (its crossings fall on whole output periods), so that the run starts near lock."""
    periods = 38 if set(transistors) & {"ring", "cml_div2", "cml2cmos", "tspc_div4"} else 12
    return periods * T_OUT - PHASE_GUESS


def tune_ring(transistors, folder, cold):
    """Band and control voltage for f_free = 16 f_ref, from the ring's short free-running runs."""
    header = folder / "header.spice"
    header.write_text("\n".join(HEADER) + "\n")
    cells = folder / "cells.spice"
    cells.write_text("".join(Path(cold.get(cell, ROOT / "circuits" / f"{cell}.spice")).read_text() + "\n"
                             for cell in sorted(transistors)))
    try:
        band, vctrl, f_free = ringtune.tune(str(header), str(cells), folder, N_DIV * F_REF)
    except (ringtune.SimulationError, ValueError) as problem:
        raise SwapError(f"ring tuning: {problem}") from None
    if abs(f_free / (N_DIV * F_REF) - 1) > 1e-3:
        raise SwapError(f"ring tuning: no band within 0.1 %: band {band}, {f_free / 1e9:.5f} GHz")
    return band, vctrl


def tune_in_loop(transistors, folder, report, band, vstart, tries, cold):
    """Control voltage for f_free = 16 f_ref on the loop deck's own loads and bias feeds, from short
    runs with no reference edge; starts from the tuning runs' value, then secant steps."""
    target = N_DIV * F_REF
    points = []
    for run in range(5):
        options = dict(t_first=1.0, t_stop=FREE_RUN, t_track=1.0, refdelay=nominal_delay(transistors), band=band,
                       vstart=vstart, data=f"free_{run}.txt", cold=cold)
        start = simulate(lambda start: loop_deck(transistors, start=start, **options), folder, f"free_{run}", tries)
        tries = [start]
        crossings = ring_crossings(load(folder, f"free_{run}.txt"))
        crossings = crossings[crossings > FREE_RUN - 5e-9]
        if len(crossings) < 10:
            raise SwapError(f"free_{run}: the ring is not running")
        f_free = (len(crossings) - 1) / (crossings[-1] - crossings[0])
        points.append((vstart, f_free))
        report.append(f"loop deck, no reference: vctrl {vstart:.4f} V, f_free {f_free / 1e9:.5f} GHz")
        if abs(f_free / target - 1) < 2e-4:
            return vstart, start
        if len(points) == 1:
            slope = 0.12 * target
        else:
            (v0, f0), (v1, f1) = points[-2:]
            slope = (f1 - f0) / (v1 - v0)
        vstart = float(np.clip(vstart + (target - f_free) / slope, ringtune.VCTRL_LOW, ringtune.VCTRL_HIGH))
    raise SwapError(f"no control voltage puts f_free within 0.02 % of {target / 1e9:.2f} GHz in band {band}")


def align(transistors, folder, report, band, vstart, wanted, tries, cold):
    """The alignment run (injection on, pump off, no error), and the lock run's start placed from it.

    Returns the first reference edge, the refdelay setting and the gmin of the lock run.
    """
    ref_start = settle_time(transistors)
    refdelay = nominal_delay(transistors)
    options = dict(t_first=ref_start, t_stop=ref_start + (ALIGN_CYCLES - 1 + END) * T_REF, t_track=1.0,
                   refdelay=refdelay, band=band, vstart=vstart, cold=cold)
    tries = tries or starts(transistors, folder, options)
    t_align = ref_start
    for run in ("align", "align_again"):
        if not wanted():
            raise Stale
        options.update(t_first=t_align, t_stop=t_align + (ALIGN_CYCLES - 1 + END) * T_REF, data=f"{run}.txt")
        start = simulate(lambda start: loop_deck(transistors, start=start, **options), folder, run, tries)
        tries = [start]
        columns = load(folder, f"{run}.txt")
        ring = ring_crossings(columns)
        free = ring[(ring > ref_start - 3e-9) & (ring < ref_start)]
        if len(free) < 6:
            raise SwapError(f"{run} run: the ring is not running before the first reference edge")
        t_free = np.polyfit(np.arange(len(free)), free, 1)[0]
        edges = t_align + np.arange(ALIGN_CYCLES) * T_REF
        phi, spread = locked_phase(ring, edges[-4:])
        if spread <= 2e-12:
            break
        # a start far from the locked phase converges slowly: start again on the phase reached
        report.append(f"{run} run: ring phase still moving by {spread * 1e12:.1f} ps at its end")
        phi, _ = locked_phase(ring, edges[-1:])
        j = np.ceil((ref_start + phi - free[-1]) / t_free)
        t_align = free[-1] + j * t_free - phi
    else:
        raise SwapError("alignment runs: the ring did not settle on the injection")

    ref_d = measure.crossings(columns["time"], columns["ref_d"], VLOGIC / 2)
    div = measure.crossings(columns["time"], columns["div"], VLOGIC / 2)
    if len(ref_d) < ALIGN_CYCLES - 1:
        raise SwapError(f"alignment run: {len(ref_d)} ref_d edges")
    # a divided-clock edge half a reference period away may fall either side
    offset = circular_mean(measure.nearest_offsets(ref_d, div)[-4:], T_REF)

    # the divider turns by whole output periods, refdelay takes the rest
    shift = int(round(offset / T_OUT))
    residual = offset - shift * T_OUT
    if "refdelay" in transistors:
        step = trim_step(transistors, folder)
        code = TRIM_NOMINAL + int(round(residual / step))
        refdelay = int(np.clip(code, 0, TRIM_CODES - 1))
        if refdelay != code:
            report.append(f"trim {code} needed to centre the detector, {refdelay} used "
                          f"({(code - refdelay) * step * 1e12:+.0f} ps short)")
        report.append(f"trim step {step * 1e12:.3f} ps, trim {refdelay}")
    else:
        refdelay = DELAY_BHV + residual
        report.append(f"refdelay_bhv delay {refdelay * 1e12:.2f} ps")

    # ring crossing locked to a late reference edge, and the free-running crossings before the first
    locked = int(np.argmin(np.abs(ring - (edges[-2] + phi))))
    wanted = (locked + shift) % N_DIV
    last = int(np.searchsorted(ring, free[-1]))
    for j in range(1, 2 * N_DIV + 4):
        t_first = free[-1] + j * t_free - phi - ERROR
        if t_first >= ref_start and (last + j - wanted) % N_DIV == 0:
            break
    else:
        raise SwapError("alignment run: no ring crossing to place the first reference edge on")
    report.append(f"locked phase {phi * 1e12:.2f} ps after the reference edge, pfd offset {offset * 1e12:.1f} ps "
                  f"({shift} output periods), f_free {1e-9 / t_free:.5f} GHz, first edge {t_first * 1e9:.4f} ns")
    return t_first, refdelay, start


def run_swap(name, transistors, folder, wanted=lambda: True):
    """One swap: tune (ring only), align, lock; returns its lock figures.

    Where a transient stops on the npn13G2 model's self-heating inside one cell, the swap is run again
    with that cell's npn13G2 at selft=0, and says so. The kit keeps self-heating on by default; its
    maintainers advise it where a device passes about 1 mW, and the bipolar cells here run each device
    under 0.5 mW (the sampler's 0.4 mA tail at about 0.8 V the largest).
    """
    started = time.time()
    cold = {}
    while True:
        prepare(folder)
        report = [f"transistor cells: {' '.join(sorted(transistors)) or 'none'}"]
        report += [f"{cell}: npn13G2 at selft=0 ({path.name})" for cell, path in cold.items()]
        for cell, path in cold.items():
            path.write_text(re.sub(r"(?im)^(x\S+(?:\s+\S+){4}\s+npn13G2)\b", r"\1 selft=0",
                                   (ROOT / "circuits" / f"{cell}.spice").read_text()))
        try:
            figures = attempt(transistors, folder, report, wanted, cold)
            break
        except ModelFailure as failure:
            if failure.cell in cold:
                raise
            cold[failure.cell] = folder / f"{failure.cell}_selft0.spice"
    figures.update(minutes=(time.time() - started) / 60, cold=tuple(cold))
    report.append("lock run: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()
                                           if isinstance(value, float)) + f", ref_d edges {figures['cycles']}")
    (folder / "report.txt").write_text("\n".join(report) + "\n")
    return figures


def attempt(transistors, folder, report, wanted, cold):
    band = vstart = tries = None
    if "ring" in transistors:
        band, vstart = tune_ring(transistors, folder, cold)
        report.append(f"ring tuning runs: band {band}, vctrl {vstart:.4f} V")
        options = dict(t_first=1.0, t_stop=FREE_RUN, t_track=1.0, refdelay=nominal_delay(transistors), band=band,
                       vstart=vstart, cold=cold)
        vstart, start = tune_in_loop(transistors, folder, report, band, vstart, starts(transistors, folder, options),
                                     cold)
        tries = [start]
    t_first, refdelay, start = align(transistors, folder, report, band, vstart, wanted, tries, cold)
    if start[1]:
        report.append(f"operating point from {len(start[1])} held nodes, gmin {start[0] or 'default'}")

    t_stop = t_first + (LOCK_CYCLES - 1 + END) * T_REF
    if not wanted():
        raise Stale
    simulate(lambda start: loop_deck(transistors, t_first=t_first, t_stop=t_stop, t_track=t_first + T_REF / 2,
                                     refdelay=refdelay, band=band, vstart=vstart, data="lock.txt", start=start,
                                     cold=cold),
             folder, "lock", [start])
    columns = load(folder, "lock.txt")
    try:
        figures = measure.loop_figures(columns, N_DIV, SETTLED_CYCLES, VLOGIC / 2)
    except measure.MeasureError as problem:
        raise SwapError(f"lock run: {problem}") from None
    cycles = len(measure.crossings(columns["time"], columns["ref_d"], VLOGIC / 2))
    slip = int(columns["slip"][-1] > VLOGIC / 2)
    figures.update(cycles=cycles, slip=slip,
                   locked=cycles >= LOCK_CYCLES and slip == 0 and figures["settled_ps"] <= SETTLED_LIMIT_PS)
    return figures


def folder_of(index, name):
    return BUILD / f"{index:02d}_{re.sub(r'[^a-z0-9]+', '_', name)}"


def sweep(jobs, workers, only=None, kept=()):
    """Run the swaps, several at once, each with the transistor cells of every earlier swap that
    locked. A swap presumes that the earlier ones still running will lock, and is run again when one
    does not. A block whose swap broke lock is swapped in again at the end, on the whole set."""
    jobs = list(jobs)
    results, used, failed = {}, {}, {}
    broken = {k for k in range(len(jobs)) if jobs[k][0] in kept}

    def cells(index):
        return frozenset(cell for k in range(index + 1) if k == index or k not in broken for cell in jobs[k][1])

    pending = [k for k in range(len(jobs)) if only is None or jobs[k][0] in only]
    retried = False
    running = {}
    with ThreadPoolExecutor(workers) as pool:
        while pending or running or not retried:
            if not pending and not running:
                retried = True
                first_again = len(jobs)
                jobs += [(f"{jobs[k][0]} again", jobs[k][1]) for k in sorted(broken)]
                pending = [k for k in range(first_again, len(jobs)) if only is None or jobs[k][0] in only]
                continue
            while pending and len(running) < workers:
                index = pending.pop(0)
                future = pool.submit(run_swap, jobs[index][0], cells(index), folder_of(index, jobs[index][0]),
                                     lambda index=index, used=cells(index): used == cells(index))
                running[future] = (index, cells(index))
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                index, transistors = running.pop(future)
                name = jobs[index][0]
                if transistors != cells(index):
                    pending = sorted(set(pending) | {index})
                    continue
                try:
                    figures = future.result()
                except Stale:
                    pending = sorted(set(pending) | {index})
                    continue
                except SwapError as problem:
                    failed[index] = str(problem)
                    print(f"swap {name}: failed: {problem}", flush=True)
                    continue
                results[index], used[index] = figures, transistors
                print(line(name, figures), flush=True)
                if figures["locked"] or not jobs[index][1]:
                    continue
                broken.add(index)
                stale = [k for k in results if used[k] != cells(k)]
                for k in stale:
                    del results[k], used[k]
                    print(f"swap {jobs[k][0]}: to be run again with {name} on its stand-in", flush=True)
                pending = sorted(set(pending) | set(stale))
    return jobs, results, failed


def line(name, figures):
    verdict = "" if figures["locked"] else " (no lock)"
    if figures["cold"]:
        verdict += f" (selft=0 in {' '.join(figures['cold'])})"
    return (f"swap {name}: settled_ps = {figures['settled_ps']:.3f}, slip = {figures['slip']}, "
            f"minutes = {figures['minutes']:.1f}{verdict}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="swaps run at once, one ngspice thread each")
    parser.add_argument("--only", nargs="*", help="names of the swaps to run (the others' blocks still count)")
    parser.add_argument("--stand-in", nargs="*", default=(), help="swaps taken as broken: their blocks stay on "
                        "their stand-ins in later swaps")
    args = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    subprocess.run(["make", "-s", "-C", str(ROOT / "model"), "osdi", f"BUILD={BUILD / 'osdi'}"], check=True,
                   stdout=subprocess.DEVNULL)
    jobs = (("none", ()),) + SWAPS
    jobs, results, failed = sweep(jobs, args.jobs, set(args.only) if args.only else None, args.stand_in)
    print("== swaps in order")
    for index in sorted(set(results) | set(failed)):
        print(line(jobs[index][0], results[index]) if index in results
              else f"swap {jobs[index][0]}: failed: {failed[index]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
