"""Waveform measurements shared by the command benches.

Every function raises MeasureError rather than return a guess: a bench that can't measure a
figure must fail, never print a default.
"""

import math

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file as a dict of (time, value) arrays, one per name.

    wrdata writes a time column before every vector; a file with another column count, no rows
    or a non-numeric field is refused.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"{path}: {err}") from err
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(edges, count):
    """Mean frequency over the last `count` periods of a list of same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    if count < 1 or len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} edges, {count + 1} needed")
    span = edges[-1] - edges[-1 - count]
    return count / span


def edge_offsets(ref_edges, div_edges):
    """For each reference edge, the time to the next divided-clock edge.

    Reference edges with no later divided-clock edge are dropped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) == 0:
        raise MeasureError("no divided-clock edge")
    nxt = np.searchsorted(div_edges, ref_edges, side="left")
    ok = nxt < len(div_edges)
    return div_edges[nxt[ok]] - ref_edges[ok]


def settled_pp(offsets, count=10):
    """Peak-to-peak of the last `count` reference-to-divided-clock times."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < count:
        raise MeasureError(f"{len(offsets)} reference cycles, {count} needed")
    tail = offsets[-count:]
    return float(tail.max() - tail.min())


def static_error(offsets, count=10):
    """Magnitude of the mean reference-to-divided-clock offset over the last `count` cycles."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < count:
        raise MeasureError(f"{len(offsets)} reference cycles, {count} needed")
    return float(abs(offsets[-count:].mean()))


def spur_dbc(t, v, f_ref, t_end, periods=16, points_per_period=512):
    """Larger reference sideband at f_out +- f_ref against the carrier, in dBc.

    The last `periods` whole reference periods before t_end are resampled uniformly and
    transformed with a rectangular window, so every harmonic of f_ref falls on a bin.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t0 = t_end - periods / f_ref
    if t0 < t[0] or t_end > t[-1]:
        raise MeasureError("the record is shorter than the spur window")
    n = periods * points_per_period
    grid = t0 + np.arange(n) * (t_end - t0) / n
    x = np.interp(grid, t, v)
    x = x - x.mean()
    spectrum = np.abs(np.fft.rfft(x))
    fs = n / (t_end - t0)
    bin_ref = periods
    # carrier: the largest bin that is a harmonic of f_ref, away from DC
    harmonics = np.arange(bin_ref, len(spectrum), bin_ref)
    if len(harmonics) < 3:
        raise MeasureError("too few reference harmonics in the window")
    carrier = harmonics[np.argmax(spectrum[harmonics])]
    if carrier - bin_ref < 1 or carrier + bin_ref >= len(spectrum):
        raise MeasureError("carrier too close to the window's edge")
    side = max(spectrum[carrier - bin_ref], spectrum[carrier + bin_ref])
    if spectrum[carrier] <= 0:
        raise MeasureError("no carrier")
    ratio = side / spectrum[carrier]
    return 20 * math.log10(max(ratio, 1e-12)), carrier * fs / n


def mean_power(t, i, volts, t0, t1):
    """Mean power drawn from a supply between t0 and t1; i is the current out of the source."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("power window outside the record")
    grid = np.linspace(t0, t1, 4001)
    return float(volts * np.trapezoid(np.interp(grid, t, i), grid) / (t1 - t0))


# ---- the behavioural loop's lock figures (benches/loop_bhv.sp and the swap series) ----------

LOOP_COLUMNS = ("time", "ref_d", "div", "vctrl", "f3p", "f3n", "slip")


def read_named(path, first=LOOP_COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dict of arrays.

    The header line must begin with the names in `first`; a file without them, without rows or
    with a non-numeric or non-finite field is refused.
    """
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"{path}: {err}") from err
    if tuple(names[:len(first)]) != tuple(first):
        raise MeasureError(f"{path}: expected columns {' '.join(first)}, found {' '.join(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    return {name: data[:, index] for index, name in enumerate(names)}


def nearest_offsets(ref_edges, div_edges):
    """Signed time from each reference edge to the nearest divided-clock edge (positive: div lags)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) == 0:
        raise MeasureError("no divided-clock edge")
    position = np.searchsorted(div_edges, ref_edges)
    before = div_edges[np.clip(position - 1, 0, len(div_edges) - 1)] - ref_edges
    after = div_edges[np.clip(position, 0, len(div_edges) - 1)] - ref_edges
    return np.where(np.abs(before) < np.abs(after), before, after)


def loop_figures(columns, n=16, cycles=10, level=0.6):
    """Lock figures of a behavioural loop run over its last `cycles` reference cycles.

    columns: read_named's dict. The free-running frequency is that of the replica ring (f3p - f3n)
    over the same cycles; f_free_error_ppm is against n times the mean reference frequency there.
    """
    time = columns["time"]
    ref_edges = crossings(time, columns["ref_d"], level)
    div_edges = crossings(time, columns["div"], level)
    if len(ref_edges) < cycles + 2:
        raise MeasureError(f"only {len(ref_edges)} ref_d edges, need {cycles + 2}")
    error = nearest_offsets(ref_edges, div_edges)
    last = error[-cycles:]
    tref = np.mean(np.diff(ref_edges[-cycles - 1:]))
    start = ref_edges[-cycles - 1]
    free = crossings(time, columns["f3p"] - columns["f3n"], 0.0)
    free = free[free >= start]
    if len(free) < 2:
        raise MeasureError("no free-running replica edges in the last cycles")
    f_free = (len(free) - 1) / (free[-1] - free[0])
    return {
        "initial_error_ps": error[0] * 1e12,
        "settled_ps": (last.max() - last.min()) * 1e12,
        "static_error_ps": last.mean() * 1e12,
        "f_free_ghz": f_free * 1e-9,
        "f_free_error_ppm": (f_free * tref / n - 1) * 1e6,
        "vctrl_v": columns["vctrl"][-1],
        "slip_v": columns["slip"].max(),
    }
