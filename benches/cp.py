#!/usr/bin/env python3
"""cp: the charge pump, its static figures and its charge per cycle driven by the real detector.

Two decks, each one ngspice session:
- static (benches/cp.sp): pump current at codes 0, 16 and 31, up/down mismatch over the control
  window 0.6-1.6 V, leakage with en low and supply current from dc sweeps of the held vctrl,
  then the presets into the real filter;
- sweep (written here): the real pfd drives the pump at code 16 into the real filter, which starts
  at Vmid (C1's node at 1.1 V) and moves under 3 mV. Reference and divided clock come from kit
  gates (an and2 and a buf_2 each, as the pfd bench) behind 50 ps source edges, 200 MHz; the static
  codes are DC levels through 1 kohm. One
  warm-up cycle, then one cycle at each offset of the divided clock after the reference, -60 to
  +60 ps in 5 ps steps, then one cycle with up alone for 2 ns and, after a quiet one, one with dn
  alone for 2 ns.

Figures: charge per cycle is the integral of the pump's output current over each cycle; against
the offset measured at the pfd's own inputs its fitted slope is compared with Icp at code 16 (from
the static deck at 1.1 V): slope_err_pct; zero_ps is where the line crosses zero, nonlin_fc the
largest residual. switch_up_ps and switch_dn_ps run from the pump's up (dn) input crossing half of
vlogic to the output current reaching 90 % of its plateau; pulse_ps is the shorter of up and dn at
zero offset (the detector's reset delay as the pump sees it); reset_margin_ps is pulse_ps less the
slower switching time. Any failed simulation or measurement exits non-zero.
"""

import os
import re
import sys
import time

import numpy as np
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringtune  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODE = 16
PERIOD = 5e-9            # 200 MHz reference
T0 = 2e-9                # first reference edge
EDGE = 50e-12            # source edges, before the kit gates
HIGH = 2.45e-9           # clock high time
OFFSETS_PS = list(range(-60, 61, 5))
LONG = 2e-9              # up or dn alone, for the switching times; long enough for the slow corner
FULL = 0.9               # share of the plateau current that counts as switched
SOURCE_R = 1e3           # ohm: a static code's source, a logic output's resistance (as the lock bench's codes)
STEP_MAX = 5e-12         # largest time step, sized by steps: 1000 a cycle; 20 ps gave the same slope and zero within 1 % and 1 ps, switching times 80 ps short
STATIC = ["icp_min_ua", "icp_mid_ua", "icp_max_ua", "mismatch_max_pct", "leak_na", "idd_ma",
          "preset_lo_v", "preset_mid_v", "preset_hi_v", "op_residual_uv"]
OP_RESIDUAL_UV = 10      # kit buffers' outputs this far from their rails: an operating point that did not converge
COLUMNS = ["i", "up", "dn", "ref_d", "div", "vctrl"]
VSTART, VSTART_TOL = 1.1, 0.05  # the filter starts at Vmid; an operating point that lost the .ic (seen at fast) is no figure
# the pump's rest state: its latches and bias nodes, without which the operating point can fail
NODESET = (".nodeset v(xdut.uset)=2.5 v(xdut.urst)=0 v(xdut.upcg)=2.5 "
           "v(xdut.updg)=1.0 v(xdut.dncg)=0 v(xdut.dndg)=1.1 v(xdut.vcp)=1.0 v(xdut.vsw)=1.05 v(xdut.dumpu)=1.08 v(xdut.dumpd)=1.0 v(xdut.po1)=2.15 "
           "v(xdut.no1)=0.25 v(xdut.vcas)=1.5 v(xdut.pshift)=2.4 v(xdut.pshiftb)=0 v(xdut.presetgate)=0")
DRIVERS = ["sg13g2_buf_2", "sg13g2_and2_1"]  # the kit gates of the bench's drivers
ERRORS = re.compile(r"(?im)^.*(error|singular matrix|timestep too small|no convergence|aborted).*$")


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"cp: {name} is not set; run this bench through signoff")
    return value


def cycles():
    """(reference edge time, divided-clock offset) of every cycle, in run order."""
    offsets = [0.0] + [ps * 1e-12 for ps in OFFSETS_PS] + [LONG, 0.0, -LONG, 0.0]
    return [(T0 + k * PERIOD, off) for k, off in enumerate(offsets)]


def clock_pwl(edges):
    """PWL points of a clock that rises at each of edges and stays high for HIGH."""
    points = ["0 0"]
    for t in edges:
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {{vlogic}}", f"{t + HIGH:.6e} {{vlogic}}",
                   f"{t + HIGH + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def drivers(netlist, folder):
    """A file of the drivers' kit cells that the blocks' netlist lacks, copied from the kit's library."""
    text = Path(netlist).read_text(errors="replace")
    library = None
    cells = []
    for name in DRIVERS:
        if ringtune.has_cell(text, name):
            continue
        library = library or ringtune.STDCELLS.read_text(errors="replace")
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", library)
        if found is None:
            raise measure.MeasureError(f"{name} is not in {ringtune.STDCELLS}")
        cells.append(found[0])
    path = Path(folder) / "drivers.spice"
    path.write_text("\n".join(cells) + "\n")
    return path


def sweep_deck(header, netlist, cells):
    runs = cycles()
    stop = runs[-1][0] + 1.5e-9
    bits = "\n".join(f"vb{k} b{k}_in 0 {{vlogic*{(CODE >> k) & 1}}}\nrb{k} b{k}_in b{k} {SOURCE_R:g}"
                     for k in range(5))
    return f"""cp sweep: the real pfd drives the pump at code {CODE} into the real filter held near Vmid
.include {header}
.include {netlist}
.include {cells}
vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vlogic}}
vlogicp vlogic vlogic_pfd 0
* static codes: DC levels through a logic output's resistance (kit buffers here cost 36 MOS a step)
{bits}
ven en_in 0 {{vlogic}}
rben en_in en {SOURCE_R:g}
vp p_in 0 0
rbp0 p_in p0 {SOURCE_R:g}
rbp1 p_in p1 {SOURCE_R:g}
vc sc 0 {{vlogic}}
rbc sc slip_clr {SOURCE_R:g}  ; slip flag held clear
* bias: 100 ua from vdd, as the bandgap's output
xrb vdd ibias 0 rppd w=0.5u l=33.5u
* clocks: source edges through kit gates, as the pfd bench (the divider's and refdelay's kit-cell edges)
vr sr 0 {clock_pwl([t for t, _ in runs])}
vd sd 0 {clock_pwl([t + off for t, off in runs])}
xgr gr sr vlogic vlogic 0 sg13g2_and2_1
xgd gd sd vlogic vlogic 0 sg13g2_and2_1
xdr ref_d gr vlogic 0 sg13g2_buf_2
xdd div gd vlogic 0 sg13g2_buf_2
xpfd vlogic_pfd 0 ref_d div slip_clr up dn slip pfd
csl slip 0 3f  ; the logic's synchroniser input
xdut vdd vlogic 0 ibias up dn en b0 b1 b2 b3 b4 p0 p1 out cp
vmeter out vctrl 0
xf vctrl 0 filter
cring vctrl 0 50f  ; the ring's control input
.ic v(xf.zero)=1.1 v(up)=0 v(dn)=0
{NODESET}
* the detector idle and the filter at Vmid: without them the operating point fell to the transient op,
* which dropped the .ic and started vctrl at 0.41-0.46 V (fast, slow); up and dn held low as well: the
* detector's reset loop also has a balanced solution at mid-rail
.nodeset v(vctrl)=1.1 v(xf.zero)=1.1 v(xpfd.rst_n)=1.2 v(up)=0 v(dn)=0
.options method=trap rshunt=1e12  ; 1 pa a volt from every node: the off switches' nodes float in the operating point
.control
tran 1p {stop:.6e} 0 {STEP_MAX:.3e}
wrdata sweep.txt i(vmeter) v(up) v(dn) v(ref_d) v(div) v(vctrl)
echo "@@done"
.endc
.end
"""


def static_deck(header, netlist, cells):
    body = (ROOT / "benches" / "cp.sp").read_text().splitlines()
    return "\n".join([body[0], f".include {header}", f".include {netlist}", f".include {cells}"] + body[1:]) + "\n"


def run(text, folder, name):
    (folder / f"{name}.sp").write_text(text)
    done = measure_run(folder, name)
    if ERRORS.search(done) or "@@done" not in done:
        raise measure.MeasureError(f"{name}: ngspice failed (see {folder / (name + '.log')})")
    return done


def measure_run(folder, name):
    import subprocess
    done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise measure.MeasureError(f"{name}: ngspice exited {done.returncode}")
    return done.stdout


def sweep_figures(folder, icp, vlogic):
    """Figures of the sweep's waveforms; icp in A."""
    data = measure.read_wrdata(folder / "sweep.txt", COLUMNS)
    t, i = data["i"]
    half = vlogic / 2
    runs = cycles()
    ref = measure.crossings(*data["ref_d"], half)
    div = measure.crossings(*data["div"], half)
    if len(ref) != len(runs) or len(div) != len(runs):
        raise measure.MeasureError(f"{len(ref)} reference and {len(div)} divided-clock edges, {len(runs)} expected")
    sweep = slice(1, 1 + len(OFFSETS_PS))
    v_start = float(np.interp(runs[1][0], *data["vctrl"]))
    if abs(v_start - VSTART) > VSTART_TOL:
        raise measure.MeasureError(f"vctrl {v_start:.3f} V at the sweep's first edge, not {VSTART} V: the filter's start was lost")
    offsets = (div - ref)[sweep]
    starts = [t_ref - PERIOD / 3 for t_ref, _ in runs[sweep]]
    charges = measure.cycle_charges(t, i, starts, PERIOD)
    slope, zero, residual = measure.charge_line(offsets, charges)
    up_rise = measure.crossings(*data["up"], half)
    up_fall = measure.crossings(*data["up"], half, rising=False)
    dn_rise = measure.crossings(*data["dn"], half)
    dn_fall = measure.crossings(*data["dn"], half, rising=False)
    k_up, k_dn = 1 + len(OFFSETS_PS), 3 + len(OFFSETS_PS)
    t_up = measure.first_after(up_rise, runs[k_up][0] - 0.2e-9)
    t_dn = measure.first_after(dn_rise, runs[k_dn][0] + runs[k_dn][1] - 0.2e-9)
    switch_up = measure.switching_time(t, i, t_up, LONG * 0.7, LONG * 0.95, FULL)
    switch_dn = measure.switching_time(t, -i, t_dn, LONG * 0.7, LONG * 0.95, FULL)
    k0 = 1 + OFFSETS_PS.index(0)
    width_up = measure.first_after(up_fall, measure.first_after(up_rise, runs[k0][0] - 0.2e-9)) \
        - measure.first_after(up_rise, runs[k0][0] - 0.2e-9)
    width_dn = measure.first_after(dn_fall, measure.first_after(dn_rise, runs[k0][0] - 0.2e-9)) \
        - measure.first_after(dn_rise, runs[k0][0] - 0.2e-9)
    pulse = min(width_up, width_dn)
    for o, q in zip(offsets, charges):
        print(f"# offset {o * 1e12:7.2f} ps  charge {q * 1e15:8.4f} fC")
    return {
        "slope_ua": slope * 1e6,
        "slope_err_pct": 100 * abs(slope / icp - 1),
        "zero_ps": abs(zero) * 1e12,
        "zero_signed_ps": zero * 1e12,
        "nonlin_fc": residual * 1e15,
        "switch_up_ps": switch_up * 1e12,
        "switch_dn_ps": switch_dn * 1e12,
        "pulse_ps": pulse * 1e12,
        "reset_margin_ps": (pulse - max(switch_up, switch_dn)) * 1e12,
    }


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vlogic = float(env("SIGNOFF_VLOGIC"))
    started = time.process_time()
    wall = time.time()
    try:
        cells = drivers(netlist, folder)
        log = run(static_deck(header, netlist, cells), folder, "static")
        figures = measure.printed_figures(log, STATIC)
        if figures["op_residual_uv"] > OP_RESIDUAL_UV:
            raise measure.MeasureError(f"static: an operating point did not converge (buffer outputs "
                                       f"{figures['op_residual_uv']:.3g} uV off their rails); its currents are not figures")
        run(sweep_deck(header, netlist, cells), folder, "sweep")
        figures.update(sweep_figures(folder, figures["icp_mid_ua"] * 1e-6, vlogic))
    except measure.MeasureError as err:
        sys.exit(f"cp: {err}")
    print(f"code_0_icp_ua = {figures['icp_min_ua']:.4g}")
    print(f"code_{CODE}_icp_ua = {figures['icp_mid_ua']:.4g}")
    print(f"code_31_icp_ua = {figures['icp_max_ua']:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # ngspice runs as a child: its CPU time is the children's
    children = os.times()
    print(f"run_minutes = {(children.children_user + children.children_system + time.process_time() - started) / 60:.3g}")
    print(f"# wall minutes {(time.time() - wall) / 60:.3g}")


if __name__ == "__main__":
    main()
