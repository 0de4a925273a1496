#!/usr/bin/env python3
"""osc: the ring's band grid, fine range and Kvco on its real loads, injection held off.

Every band runs free at both ends of the control window, 10 settling cycles and at least 10
measured ones at 50 steps a cycle, with the pulse generator's held levels (see ringtune). Then the
band nearest 3.2 GHz runs twice at 1.1 V with the real pulse generator and no reference edge,
inj_en low and high, for the shift of f_free that enabling injection causes. Bias comes through
rppd from vdd: with the bandgap the whole deck finds no operating point at the fast corner, and the
ring's tails follow ibias only as its logarithm. Figures come from the schematic at signoff's
corner. Writes tuning.png into $SIGNOFF_DIR. Any failed simulation or measurement exits non-zero.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringtune  # noqa: E402

F_CENTRE = 3.2e9
BANDS = range(32)
SHIFT_CYCLES = 20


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
    axes.set_title(f"ring tuning, bands 0-31, osc bench at {corner}, schematic", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folder = ringtune.prepare(env("SIGNOFF_DIR"))
    header, netlist, corner = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_CORNER")

    low, high = ringtune.VCTRL_LOW, ringtune.VCTRL_HIGH
    try:
        levels, gmin = ringtune.held(header, netlist, folder)
        scale = ringtune.probe(header, netlist, folder, levels=levels, gmin=gmin) / ringtune.nominal_frequency(16)
        ends = ringtune.sweep(header, netlist, folder, [(band, vctrl, scale * ringtune.nominal_frequency(band, vctrl))
                                                         for vctrl in (low, high) for band in (0, 31)],
                              name="ends", levels=levels, gmin=gmin)
        guess = {low: ends[:2], high: ends[2:]}
        # the band capacitors are binary, so the period is near linear in band
        points = [(band, vctrl, 1 / (1 / guess[vctrl][0] + band / 31 * (1 / guess[vctrl][1] - 1 / guess[vctrl][0])))
                  for vctrl in (low, high) for band in range(1, 31)]
        inner = ringtune.sweep(header, netlist, folder, points, name="bands", levels=levels, gmin=gmin)
        f_bottom = [ends[0], *inner[:30], ends[1]]
        f_top = [ends[2], *inner[30:], ends[3]]

        middle = min(BANDS, key=lambda b: abs(math.log(math.sqrt(f_bottom[b] * f_top[b]) / F_CENTRE)))
        f_mid = math.sqrt(f_bottom[middle] * f_top[middle])
        f_free = [ringtune.free_running(header, netlist, folder, middle, ringtune.VMID, f_guess=f_mid, inj_en=inj_en,
                                        gmin=gmin, cycles=ringtune.SETTLE_CYCLES + SHIFT_CYCLES + 3,
                                        name=f"shift_inj{inj_en}") for inj_en in (0, 1)]
    except ringtune.SimulationError as why:
        sys.exit(f"osc: {why}")

    try:
        overlap = overlap_pct(f_bottom, f_top)
    except ValueError as why:
        sys.exit(f"osc: {why}")
    plot(f_bottom, f_top, folder / "tuning.png", corner)

    span = ringtune.VCTRL_HIGH - ringtune.VCTRL_LOW
    print(f"f_low_ghz = {f_bottom[0] / 1e9:.4f}")
    print(f"f_high_ghz = {f_top[31] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"fine_min_pct = {min(200 * (t - b) / (t + b) for b, t in zip(f_bottom, f_top)):.2f}")
    for band in BANDS:
        print(f"kvco_b{band:02d}_mhz_per_v = {(f_top[band] - f_bottom[band]) / span / 1e6:.1f}")
    print(f"inj_shift_pct = {100 * abs(f_free[1] - f_free[0]) / f_free[0]:.5f}")


if __name__ == "__main__":
    main()
