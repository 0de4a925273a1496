"""Fits of the model bench (benches/model.py): each block's figure from its run, as pure functions.

- injection_fit: h = K/w0 from the ring's phase at each injection pulse, fitted to the sampled
  first-order loop theta_{k+1} = theta_k - 2 pi N h sin(theta_k - theta_0) + b (Gardner ch. 5);
- filter_fit: R, C1 and C2 of the loop filter from its impedance Z = (R + 1/(s C1)) || 1/(s C2);
- slope: Kvco from two free-running frequencies;
- pump_current: the pump's current at a control voltage from a swept operating point;
- drift_pct: the largest relative difference between two parameter sets (design review DR11).
Each raises ValueError on a missing, garbled or too short input.
"""

import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402


def _finite(name, *arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: a one-dimensional finite array is needed")
        out.append(array)
    return out


def _sine_map(x, y):
    """Least squares of y = p sin 2 pi x + q cos 2 pi x + b: (p, q, b, residual)."""
    design = np.column_stack([np.sin(2 * math.pi * x), np.cos(2 * math.pi * x), np.ones_like(x)])
    found, *_ = np.linalg.lstsq(design, y, rcond=None)
    return (*found, y - design @ found)


def _lock_point(p, q, b):
    """(c, x0, x*, slope) of y = -c sin(2 pi (x - x0)) + b: the stable zero x* and the slope there."""
    c = math.hypot(p, q)
    # -c sin(2 pi (x - x0)) = -c cos(2 pi x0) sin(2 pi x) + c sin(2 pi x0) cos(2 pi x)
    x0 = math.atan2(q, -p) / (2 * math.pi)
    if c == 0 or abs(b) >= c:
        raise ValueError("injection_fit: no lock point (the offset exceeds the correction)")
    base = math.asin(b / c) / (2 * math.pi)
    candidates = [x0 + base, x0 + 0.5 - base]
    slopes = [-2 * math.pi * c * math.cos(2 * math.pi * (xs - x0)) for xs in candidates]
    k = int(np.argmin(slopes))
    return c, x0, candidates[k], slopes[k]


def injection_fit(excess, pulses, f_out, n, window=0.3):
    """h = K/w0 of the injected ring from its phase at each pulse.

    excess: the ring's cycles counted at each pulse less n times the pulse's index (unwrapped, as
    measure.injection_phases gives them less n k); pulses: the pulses' times (s); f_out: the ring's
    free-running frequency (Hz), for the reference's own timing steps; n: ring cycles a reference cycle.
    The sampled loop, x in cycles:
        x_{k+1} - x_k - f_out (P_{k+1} - P_k - P) = -c sin(2 pi (x_k - x_0)) + b
    with P the median pulse interval (a reference phase step moves one interval, and its share is
    taken out), is linear in (sin 2 pi x_k, cos 2 pi x_k, 1). Only the pulses within window cycles of
    the stable lock point are fitted (first taken as the last pulse's phase, then as the first fit's
    lock point): near the unstable point, half a cycle away, the ring's phase response is flatter than
    a sine (the model bench's runs at tt and fast: 2 to 10 ps rms with those pulses, under 1 ps
    without), and the loop works on the stable side.
    Returns a dict: h = c/n; h_local, the gain a small error sees at the lock point x* (-slope/(2 pi n));
    x_star and x0 in cycles; b in cycles a pulse; rms, the fit's residual in cycles; span, the range of
    x fitted (cycles); pairs, the pulses fitted.
    Raises where fewer than 6 pulses are given or fewer than 5 lie within the window, the phases span
    under 0.05 cycle (the sine can't be told from a line), or the fit is not a stable lock (slope outside
    -2..0 at x*).
    """
    excess, pulses = _finite("injection_fit", excess, pulses)
    if len(excess) != len(pulses) or len(excess) < 6:
        raise ValueError("injection_fit needs six or more pulses, one phase each")
    if not (f_out > 0 and n > 0):
        raise ValueError("injection_fit needs a positive frequency and ratio")
    intervals = np.diff(pulses)
    if np.any(intervals <= 0):
        raise ValueError("injection_fit: pulse times must rise")
    period = float(np.median(intervals))
    x_all = excess[:-1]
    y_all = np.diff(excess) - f_out * (intervals - period)
    centre = excess[-1]
    for _ in range(2):
        offset = x_all - centre
        near = np.abs(offset - np.round(offset)) <= window
        if np.count_nonzero(near) < 5:
            raise ValueError(f"injection_fit: {np.count_nonzero(near)} pulses within {window} cycle of the lock "
                             "point, 5 needed")
        x, y = x_all[near], y_all[near]
        span = float(np.ptp(x))
        if span < 0.05:
            raise ValueError(f"injection_fit: the phases span {span:.3g} cycle, under 0.05")
        p, q, b, residual = _sine_map(x, y)
        c, x0, x_star, slope = _lock_point(p, q, b)
        centre = x_star
    if not -2 < slope < 0:
        raise ValueError(f"injection_fit: slope {slope:.3g} at the lock point is not a stable lock")
    # the stable point nearest the last phase, as an unwrapped number of cycles
    x_star += round(excess[-1] - x_star)
    return {"h": c / n, "h_local": -slope / (2 * math.pi * n), "x_star": x_star, "x0": x0, "b": float(b),
            "rms": float(np.sqrt(np.mean(residual ** 2))), "span": span, "period": period, "pairs": int(len(x))}


def filter_impedance(f, r, c1, c2):
    """The model's filter impedance (loop.filter_impedance) at frequencies f in Hz."""
    return loop.filter_impedance(2j * math.pi * np.asarray(f, dtype=float), r, c1, c2)


def filter_fit(freqs, z, guess=(18e3, 20e-12, 1e-12)):
    """R, C1, C2 from the filter's impedance z (complex, ohm) at freqs (Hz): least squares on the
    admittance's relative error, over log R, log C1, log C2 from guess. Returns (r, c1, c2, rms), rms
    the relative residual. Raises with fewer than 6 points, a non-finite or zero impedance, or a fit
    that does not reach 1 % rms."""
    freqs = np.asarray(freqs, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freqs.ndim != 1 or z.shape != freqs.shape or len(freqs) < 6:
        raise ValueError("filter_fit needs six or more frequencies, one impedance each")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0) and np.all(np.isfinite(z)) and np.all(np.abs(z) > 0)):
        raise ValueError("filter_fit: frequencies must be positive and impedances finite and non-zero")
    y = 1 / z

    def residual(logs):
        model = 1 / filter_impedance(freqs, *np.exp(logs))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, np.log(guess), x_scale=1.0, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    r, c1, c2 = np.exp(found.x)
    rms = float(np.sqrt(np.mean(residual(found.x) ** 2)))
    if rms > 0.01:
        raise ValueError(f"filter_fit: {100 * rms:.2g} % rms off the R, C1, C2 network")
    return float(r), float(c1), float(c2), rms


def slope(f1, v1, f2, v2):
    """(f2 - f1)/(v2 - v1), Hz per volt; raises for equal voltages or a non-finite figure."""
    values = (f1, v1, f2, v2)
    if not all(value is not None and math.isfinite(value) for value in values) or v1 == v2:
        raise ValueError("slope needs two finite points at different voltages")
    return (f2 - f1) / (v2 - v1)


def pump_current(vctrl, currents, v):
    """The pump's current at v, interpolated on a sweep of vctrl; raises outside the sweep."""
    vctrl, currents = _finite("pump_current", vctrl, currents)
    if len(vctrl) != len(currents) or len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise ValueError("pump_current needs a rising sweep of two or more points, one current each")
    if not vctrl[0] <= v <= vctrl[-1]:
        raise ValueError(f"pump_current: {v:.3f} V outside the sweep {vctrl[0]:.3f}-{vctrl[-1]:.3f} V")
    return float(np.interp(v, vctrl, currents))


def drift_pct(new, old, keys):
    """Largest 100 |new - old|/|old| over keys (paths like "r_ohm" or "points.24.h"), and its key.

    Raises where a key is missing from either set or old is zero there.
    """
    worst, where = -1.0, None
    for key in keys:
        values = []
        for params in (new, old):
            node = params
            for part in key.split("."):
                if isinstance(node, list):
                    node = next((entry for entry in node if str(entry.get("tag")) == part), None)
                else:
                    node = node.get(part) if isinstance(node, dict) else None
                if node is None:
                    raise ValueError(f"parameter set without {key}")
            values.append(float(node))
        if values[1] == 0 or not all(math.isfinite(v) for v in values):
            raise ValueError(f"{key}: no relative difference against {values[1]}")
        change = 100 * abs(values[0] - values[1]) / abs(values[1])
        if change > worst:
            worst, where = change, key
    if where is None:
        raise ValueError("drift_pct needs keys")
    return worst, where
