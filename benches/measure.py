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
