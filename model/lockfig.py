#!/usr/bin/env python3
"""Lock figures of the behavioural loop from benches/loop_bhv.sp's wrdata file, and its plot.

The measurements are benches/measure.py's (read_named, loop_figures); this script prints them and
draws the offset of each reference cycle and vctrl against time.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def plot(columns, path, level=0.6):
    """Offset of each reference cycle and vctrl against time, as a small png."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = columns["time"]
    ref_edges = measure.crossings(time, columns["ref_d"], level)
    error = measure.nearest_offsets(ref_edges, measure.crossings(time, columns["div"], level))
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
        columns = measure.read_named(args.data)
        result = measure.loop_figures(columns, args.n, args.cycles)
        if args.plot:
            plot(columns, args.plot)
    except measure.MeasureError as problem:
        print(f"lockfig: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
