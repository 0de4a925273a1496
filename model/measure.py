#!/usr/bin/env python3
"""Lock figures of the behavioural loop from ngspice wrdata output.

The file holds one time column and named columns (wr_singlescale, wr_vecnames):
ref_d, div, vctrl, f3p, f3n and slip. The offset of a reference cycle is the time from a
rising ref_d edge to the rising div edge nearest to it, so it is positive when div lags.
"""

import argparse
import sys

import numpy as np

COLUMNS = ("time", "ref_d", "div", "vctrl", "f3p", "f3n", "slip")


def read_wrdata(path):
    """Columns of a wrdata file with a header line, as a dict of arrays."""
    with open(path) as handle:
        names = handle.readline().split()
    if tuple(names[:len(COLUMNS)]) != COLUMNS:
        raise ValueError(f"{path}: expected columns {' '.join(COLUMNS)}, found {' '.join(names)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < len(names):
        raise ValueError(f"{path}: no data")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_crossings(time, value, level):
    """Times where value rises through level, by linear interpolation."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def offsets(ref_edges, div_edges):
    """Signed time from each ref_d edge to the nearest div edge."""
    if len(div_edges) == 0:
        raise ValueError("no div edge")
    position = np.searchsorted(div_edges, ref_edges)
    before = div_edges[np.clip(position - 1, 0, len(div_edges) - 1)] - ref_edges
    after = div_edges[np.clip(position, 0, len(div_edges) - 1)] - ref_edges
    return np.where(np.abs(before) < np.abs(after), before, after)


def figures(columns, n=16, cycles=10, level=0.6):
    """Lock figures over the last `cycles` reference cycles."""
    time = columns["time"]
    ref_edges = rising_crossings(time, columns["ref_d"], level)
    div_edges = rising_crossings(time, columns["div"], level)
    if len(ref_edges) < cycles + 2:
        raise ValueError(f"only {len(ref_edges)} ref_d edges, need {cycles + 2}")
    error = offsets(ref_edges, div_edges)
    last = error[-cycles:]
    tref = np.mean(np.diff(ref_edges[-cycles - 1:]))

    # free-running replica over the same last cycles
    start = ref_edges[-cycles - 1]
    free = rising_crossings(time, columns["f3p"] - columns["f3n"], 0.0)
    free = free[free >= start]
    if len(free) < 2:
        raise ValueError("no free-running replica edges in the last cycles")
    f_free = (len(free) - 1) / (free[-1] - free[0])
    f_target = n / tref

    return {
        "initial_error_ps": error[0] * 1e12,
        "settled_ps": (last.max() - last.min()) * 1e12,
        "static_error_ps": last.mean() * 1e12,
        "f_free_ghz": f_free * 1e-9,
        "f_free_error_ppm": (f_free / f_target - 1) * 1e6,
        "vctrl_v": columns["vctrl"][-1],
        "slip_v": columns["slip"].max(),
    }


def plot(columns, path, level=0.6):
    """Offset of each reference cycle and vctrl against time, as a small png."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = columns["time"]
    ref_edges = rising_crossings(time, columns["ref_d"], level)
    error = offsets(ref_edges, rising_crossings(time, columns["div"], level))
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(ref_edges * 1e6, error * 1e12, ".", markersize=2)
    top.set_ylabel("div - ref_d (ps)")
    top.grid(True)
    step = max(1, len(time) // 20000)
    bottom.plot(time[::step] * 1e6, columns["vctrl"][::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    top.set_title(f"model: benches/loop_bhv.sp at tt, {len(ref_edges)} reference cycles")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file of benches/loop_bhv.sp")
    parser.add_argument("--n", type=int, default=16, help="divide ratio")
    parser.add_argument("--cycles", type=int, default=10, help="reference cycles judged")
    parser.add_argument("--plot", help="png of the offset and vctrl against time")
    args = parser.parse_args()
    try:
        columns = read_wrdata(args.data)
        result = figures(columns, args.n, args.cycles)
        if args.plot:
            plot(columns, args.plot)
    except (OSError, ValueError) as problem:
        print(f"measure: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
