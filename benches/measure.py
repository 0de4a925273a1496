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


def printed_figures(text, names):
    """Values printed as "name = number" in a simulator's log, one for each of names.

    A name printed twice keeps its last value; a missing name or a value that is not a finite
    number is refused.
    """
    import re

    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not hits:
            raise MeasureError(f"{name} not printed")
        try:
            value = float(hits[-1])
        except ValueError as err:
            raise MeasureError(f"{name} = {hits[-1]} is not a number") from err
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {hits[-1]} is not finite")
        found[name] = value
    return found


def cycle_charges(t, i, starts, period):
    """Charge of current i over each window [start, start + period), by the trapezoid rule.

    Trap integration's alternating mode in a meter current sums to nothing here, as in the
    simulator. The ends are interpolated; a window outside the samples is refused.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if len(t) < 2 or len(t) != len(i) or np.any(np.diff(t) < 0) or not np.all(np.isfinite(i)):
        raise MeasureError("current samples unusable")
    if period <= 0:
        raise MeasureError("period must be positive")
    # running integral at every sample, then interpolated at the window ends
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    out = []
    for start in starts:
        end = start + period
        if start < t[0] or end > t[-1]:
            raise MeasureError(f"window {start:.4g}-{end:.4g} s outside the samples")
        out.append(_integral_to(t, i, q, end) - _integral_to(t, i, q, start))
    return np.array(out)


def _integral_to(t, i, q, x):
    k = min(max(int(np.searchsorted(t, x, side="right")) - 1, 0), len(t) - 2)
    dt = x - t[k]
    slope = (i[k + 1] - i[k]) / (t[k + 1] - t[k]) if t[k + 1] > t[k] else 0.0
    return q[k] + i[k] * dt + 0.5 * slope * dt * dt


def charge_line(offsets, charges):
    """Least-squares line of charge per cycle against offset: (slope, zero, largest residual).

    zero is the offset where the line crosses zero charge. Fewer than 3 points, unequal lengths,
    non-finite values, a single offset or a flat line are refused.
    """
    x = np.asarray(offsets, dtype=float)
    y = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MeasureError("charge line needs at least 3 (offset, charge) pairs")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite offset or charge")
    if np.ptp(x) == 0:
        raise MeasureError("all offsets equal")
    slope, intercept = np.polyfit(x, y, 1)
    if slope == 0:
        raise MeasureError("charge does not change with offset")
    residual = np.max(np.abs(y - (slope * x + intercept)))
    return float(slope), float(-intercept / slope), float(residual)


def first_after(times, t0):
    """First of times at or after t0."""
    times = np.asarray(times, dtype=float)
    later = times[times >= t0]
    if len(later) == 0:
        raise MeasureError(f"no edge after {t0:.4g} s")
    return float(later.min())


def switching_time(t, i, t_in, plateau_from, plateau_to, share):
    """Time from t_in until i first reaches share of its plateau.

    The plateau is the mean of i over [t_in + plateau_from, t_in + plateau_to]; it must be
    positive (pass -i for a sinking current). A current that never reaches it is refused.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    window = (t >= t_in + plateau_from) & (t <= t_in + plateau_to)
    if window.sum() < 2:
        raise MeasureError("no samples on the plateau")
    plateau = np.trapezoid(i[window], t[window]) / (t[window][-1] - t[window][0])
    if not plateau > 0:
        raise MeasureError("plateau current not positive")
    after = t >= t_in
    hits = crossings(t[after], i[after], share * plateau)
    if len(hits) == 0 or hits[0] > t_in + plateau_to:
        raise MeasureError("current never reaches its plateau")
    return float(hits[0] - t_in)


def injection_phases(ring_edges, pulses, period):
    """The ring's phase at each injection pulse, read at its last edge before the pulse.

    Returns (phase, cycles): phase = (t_edge - t_pulse) / period, in (-1, 0]; cycles = the ring
    cycles from its first edge to the pulse, edges counted plus the fraction since the last one.
    A pulse with no ring edge before it, or a gap of over 1.5 periods before it, is refused.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if period <= 0 or len(pulses) == 0:
        raise MeasureError("no pulse or no period")
    index = np.searchsorted(ring_edges, pulses, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a pulse comes before the ring's first edge")
    last = ring_edges[index]
    if np.any(pulses - last > 1.5 * period):
        raise MeasureError("the ring stopped before a pulse")
    phase = (last - pulses) / period
    return phase, index + (pulses - last) / period


def injection_lock(phase, cycles, n_div, read=20, least=30, slip=0.5, drift=0.01):
    """Whether the ring is locked over the last `read` pulses, and its settled phase there.

    The ring's cycles at pulse k less n_div k must stay within `slip` cycles over the last `read`
    pulses (no cycle slip), and their mean over the last five pulses within `drift` cycles of the
    five before (settled). Fewer than `least` pulses are refused. Returns (locked, theta, spread,
    trend): theta the circular mean of the last `read` phases in radians, spread the span of the
    cycles less n_div k and trend the move of their mean, both in cycles.
    """
    phase = np.asarray(phase, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if len(phase) != len(cycles) or len(phase) < max(least, read, 10):
        raise MeasureError(f"{len(phase)} pulses, {max(least, read, 10)} needed")
    excess = cycles - n_div * np.arange(len(cycles))
    tail = excess[-read:]
    spread = float(tail.max() - tail.min())
    trend = float(abs(tail[-5:].mean() - tail[-10:-5].mean()))
    theta = float(np.angle(np.mean(np.exp(2j * np.pi * phase[-read:]))))
    return spread < slip and trend < drift, theta, spread, trend


def hold_fit(x1, theta1, x2, theta2):
    """The injection loop's gain K/w0 and zero phase from theta = theta0 + asin(x / h) at two offsets.

    x1 and x2 are relative offsets of the reference (+ above the free-running frequency), theta1
    and theta2 the settled phases in radians; theta must rise with x. Returns (h, theta0), h in
    the unit of x. Raises where the phase falls as x rises, or moves more than a sine allows.
    """
    if x1 == x2:
        raise MeasureError("two equal offsets")
    if x1 < x2:
        x1, theta1, x2, theta2 = x2, theta2, x1, theta1
    delta = (theta1 - theta2 + math.pi) % (2 * math.pi) - math.pi
    if delta <= 0:
        raise MeasureError("the injection phase falls as the reference offset rises")
    low = max(abs(x1), abs(x2))

    def excess(h):
        return math.asin(x1 / h) - math.asin(x2 / h) - delta

    if excess(low) < 0:
        raise MeasureError("the phase moves more between the offsets than a sine allows: no lock range fits")
    high = low
    while excess(high) > 0:
        high *= 2
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    h = math.sqrt(low * high)
    return h, theta1 - math.asin(x1 / h)


def least_vce(t, vc, vb, ve, window=0.06):
    """Least collector-emitter voltage of a transistor over the times that it conducts.

    It conducts where its base-emitter voltage is within `window` volts of its largest over the
    record (a sixth of its peak current at 125 C, a twentieth at -40 C). Returns (volts, time).
    """
    t, vc, vb, ve = (np.asarray(x, dtype=float) for x in (t, vc, vb, ve))
    if not (len(t) == len(vc) == len(vb) == len(ve)) or len(t) < 2:
        raise MeasureError("waveforms of unequal or too short length")
    if not np.all(np.isfinite(vc + vb + ve)):
        raise MeasureError("non-finite samples")
    vbe = vb - ve
    on = vbe >= vbe.max() - window
    vce = np.where(on, vc - ve, np.inf)
    index = int(np.argmin(vce))
    return float(vce[index]), float(t[index])


def pulse_width(t, v, t0, t1, min_height):
    """Width and centre of the one pulse that v makes between t0 and t1, at half its height.

    The half-height level lies midway between v's least and greatest values in the window; the
    pulse is the first rising crossing of that level and the first falling crossing after it.
    Raises MeasureError when the window lies outside the record, the height is under min_height,
    or the window holds no whole pulse or more than one.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("pulse window outside the record")
    inside = (t >= t0) & (t <= t1)
    low, high = v[inside].min(), v[inside].max()
    if high - low < min_height:
        raise MeasureError(f"pulse height {high - low:.3g} under {min_height:.3g}")
    level = (low + high) / 2
    tw, vw = t[inside], v[inside]
    rises = crossings(tw, vw, level, rising=True)
    falls = crossings(tw, vw, level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling crossings: not one pulse")
    return float(falls[0] - rises[0]), float((falls[0] + rises[0]) / 2)


def width_error_pct(width, f_out):
    """Signed error of a pulse width against half the output period 1/(2 f_out), in %."""
    if width <= 0 or f_out <= 0:
        raise MeasureError("width and frequency must be positive")
    return 100 * (2 * width * f_out - 1)


def worst_magnitude(values):
    """The largest magnitude among values; refuses an empty list or a non-finite value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to judge")
    return float(np.abs(values).max())


def count_errors(crossings, edges, n_div):
    """Reference cycles in which the ring does not make exactly n_div cycles.

    crossings: the ring's rising crossings; edges: the reference edges that bound the run's cycles
    (len(edges) - 1 cycles). Each cycle is counted over one reference period whose bounds sit half
    an output period away from the ring's mean phase against the edges, so that a crossing at the
    reference edge itself is not counted in both cycles or in neither. Unsorted or non-finite
    input, fewer than two edges, edges not about one reference period apart, or no crossing
    before the first cycle or after the last are refused (the record does not cover the run).
    """
    crossings = np.asarray(crossings, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if crossings.ndim != 1 or edges.ndim != 1 or len(edges) < 2 or len(crossings) < 2:
        raise MeasureError("count_errors needs at least two reference edges and two ring crossings")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(edges))):
        raise MeasureError("count_errors: non-finite crossing or edge")
    if np.any(np.diff(crossings) <= 0):
        raise MeasureError("count_errors: ring crossings out of order")
    gaps = np.diff(edges)
    period = float(np.median(gaps))
    if period <= 0 or np.any(np.abs(gaps / period - 1) > 0.01):
        raise MeasureError("count_errors: reference edges are not one period apart")
    t_out = period / n_div
    # the ring's mean phase after each edge, modulo an output period
    nxt = np.searchsorted(crossings, edges[:-1])
    if np.any(nxt >= len(crossings)):
        raise MeasureError("count_errors: no ring crossing after a reference edge")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (crossings[nxt] - edges[:-1]) / t_out)))
    bound = ((angle / (2 * np.pi)) % 1.0 - 0.5) * t_out          # half a period before the mean crossing
    lo, hi = edges[:-1] + bound, edges[1:] + bound
    if crossings[0] >= lo[0] or crossings[-1] < hi[-1]:
        raise MeasureError("count_errors: the ring's record does not cover the run")
    counts = np.searchsorted(crossings, hi) - np.searchsorted(crossings, lo)
    return int(np.count_nonzero(counts != n_div))


def wrong_corrections(offsets, charges, least=2e-12):
    """Reference cycles whose net pump charge has the sign that would grow the detector's error.

    offsets: the detector's error each cycle, divided clock less reference (positive: div late);
    charges: the pump's net charge into the filter over the same cycles (positive raises vctrl,
    which speeds the ring and brings div earlier). A cycle counts where |offset| > least and the
    charge's sign is opposite to the offset's. Unequal lengths, no cycle or non-finite values are
    refused.
    """
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != q.shape or len(x) == 0:
        raise MeasureError("wrong_corrections needs one charge for each offset")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise MeasureError("wrong_corrections: non-finite offset or charge")
    return int(np.count_nonzero((np.abs(x) > least) & (x * q < 0)))
