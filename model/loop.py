#!/usr/bin/env python3
"""Kaoli loop model: the injected ring as a first-order loop, the tracking loop as a
type-2 charge-pump loop, and both together, in continuous time and one reference cycle at a time.

Symbols: K injection gain (rad/s), h = K/w0 hold fraction, w0 output frequency (rad/s),
N divide ratio, Kvco (rad/s per V), Icp (A), R, C1, C2 the series RC and ripple capacitor,
wn and zeta the tracking loop's natural frequency and damping.

`python3 model/loop.py PARAMS.json` evaluates the loop on a parameter set measured at one corner
(tests/cases/model_<corner>.json, written by `make model`; benches/model.py measures the same set in
the model bench). Without a file it prints the first cut's numbers from the plan's constants below.
"""

import json
import math
import sys

import numpy as np
from scipy import integrate, optimize

# First-cut defaults (the plan's typical numbers, architecture.md): only for `loop.py` with no
# parameter file and for the trim rule's nominal filter; every figure of the model bench comes from
# the parameters measured at its corner.
N = 16
F_OUT = 3.2e9
W0 = 2 * math.pi * F_OUT
H = 0.006
ICP = 46e-6
KVCO = 2 * math.pi * 0.09 * F_OUT
R = 18e3
C1 = 20e-12
C2 = 1e-12


def injection_gain(h, w0):
    """K = h w0: the hold fraction names the gain as a share of the output frequency.

    Gardner, Phaselock Techniques, ch. 5; PLL Transient Behavior, "PLL Hold Range".
    """
    return h * w0


def hold_range(K):
    """Hold range of a first-order loop with a sinusoidal detector: |dw| < K.

    PLL Transient Behavior, "First-Order PLL Hold Range": in lock d(theta)/dt = 0, so
    dw = K sin(theta), and sin(theta) can't exceed 1.
    """
    return K


def correction_per_cycle(N, K, w0):
    """Largest phase correction in one reference cycle, delta_max = 2 pi N K/w0.

    One pulse every N output cycles; the mean gain K acts over a reference period
    2 pi N/w0. Gardner, ch. 5, first-order loop.
    """
    return 2 * math.pi * N * K / w0


def pulse_correction(theta, N, h):
    """Phase taken out by one injection pulse: delta_max sin(theta), delta_max = 2 pi N h.

    The first-order loop of Gardner, ch. 5, sampled once per reference cycle: a phase
    error theta at the pulse centre leaves theta - 2 pi N h sin(theta) after it.
    """
    return 2 * math.pi * N * h * np.sin(theta)


def injection_phase(dw, K):
    """Settled injection phase theta = asin(dw/K); none outside the hold range.

    PLL Transient Behavior, "First-Order PLL Hold Range".
    """
    if abs(dw) >= K:
        return math.nan
    return math.asin(dw / K)


def first_order_acquisition(theta0, dw, K, t):
    """Phase of the injected ring from theta0: d(theta)/dt = dw - K sin(theta).

    PLL Transient Behavior, "First-Order PLL Phaselock Acquisition"; Gardner, ch. 5.
    """
    solution = integrate.solve_ivp(lambda _, theta: dw - K * np.sin(theta), (t[0], t[-1]),
                                   [theta0], t_eval=t, rtol=1e-9, atol=1e-12)
    return solution.y[0]


def natural_frequency(Icp, Kvco, N, C1, C2):
    """wn^2 = Icp Kvco/(2 pi N (C1 + C2)), the tracking loop alone (type 2).

    Gardner, ch. 5, second-order loop; the pump's detector gain is Icp/(2 pi).
    """
    return math.sqrt(Icp * Kvco / (2 * math.pi * N * (C1 + C2)))


def damping(wn, R, C1):
    """zeta = wn R C1/2, the tracking loop alone.

    Gardner, ch. 5, second-order loop with a series RC.
    """
    return wn * R * C1 / 2


def pull_out_range(wn, zeta):
    """dw_PO ~ 1.8 wn (zeta + 1), valid for 0.5 < zeta < 1.4.

    PLL Transient Behavior, "Second-Order PLL Pull-Out Range and Lock Time".
    """
    return 1.8 * wn * (zeta + 1)


def noise_bandwidth(wn, zeta):
    """B_L = (wn/2) (zeta + 1/(4 zeta)) in Hz.

    PLL Transient Behavior, "Second-Order PLL Pull-Out Range and Lock Time".
    """
    return wn / 2 * (zeta + 1 / (4 * zeta))


def filter_impedance(s, R, C1, C2):
    """Z = (R + 1/(s C1)) || 1/(s C2)."""
    series = R + 1 / (s * C1)
    return series / (1 + s * C2 * series)


def open_loop_gain(s, Icp, Kvco, N, R, C1, C2):
    """G(s) = (Icp/2 pi) Z(s) Kvco/(s N), the tracking loop alone, with C2.

    Gardner, ch. 5, loop gain of a type-2 loop.
    """
    return Icp / (2 * math.pi) * filter_impedance(s, R, C1, C2) * Kvco / (s * N)


def unity_gain_frequency(Icp, Kvco, N, R, C1, C2):
    """Crossover of |G(jw)| = 1 in rad/s: the tracking bandwidth."""
    magnitude = lambda w: abs(open_loop_gain(1j * w, Icp, Kvco, N, R, C1, C2)) - 1
    return optimize.brentq(magnitude, 1e3, 1e11, xtol=1e-6)


def phase_margin(Icp, Kvco, N, R, C1, C2):
    """180 deg plus the phase of G at its unity-gain frequency."""
    wc = unity_gain_frequency(Icp, Kvco, N, R, C1, C2)
    return 180 + math.degrees(np.angle(open_loop_gain(1j * wc, Icp, Kvco, N, R, C1, C2)))


def locked_error_transfer(s, K, wn, zeta):
    """Phase error over reference phase with both loops, C2 neglected:
    s^2/(s^2 + (K + 2 zeta wn) s + wn^2).

    Gardner, ch. 5: the injection adds the first-order gain K to the type-2 loop's
    proportional path.
    """
    return s**2 / (s**2 + (K + 2 * zeta * wn) * s + wn**2)


def locked_poles(K, wn, zeta):
    """Poles of the locked transfer: a fast one near K + 2 zeta wn and a slow one near
    wn^2/(K + 2 zeta wn), in rad/s, fast first."""
    roots = np.roots([1, K + 2 * zeta * wn, wn**2])
    return tuple(sorted(-roots.real, reverse=True))


def locked_step_error(t, K, wn, zeta):
    """Phase error after a unit reference phase step, both loops locked.

    Inverse transform of s/(s^2 + (K + 2 zeta wn) s + wn^2) for two real poles.
    """
    fast, slow = locked_poles(K, wn, zeta)
    return (fast * np.exp(-fast * t) - slow * np.exp(-slow * t)) / (fast - slow)


def slow_residue(K, wn, zeta):
    """Share of a phase step carried by the slow pole, about (wn/(K + 2 zeta wn))^2."""
    fast, slow = locked_poles(K, wn, zeta)
    return slow / (fast - slow)


def spur(df, f_out, N):
    """Reference spur in dBc from a free-running error df: 20 log10(N df/f_out).

    The injection corrects a sawtooth delta = 2 pi N df/f_out each reference cycle;
    its fundamental sideband is N df/f_out.
    """
    return 20 * math.log10(abs(N * df / f_out))


def centring_error(dt, h, f_out):
    """Free-running error df = h f_out sin(2 pi f_out dt) from an offset dt between the
    detector's zero and the injection's instant, the pump's mean current being zero."""
    return h * f_out * math.sin(2 * math.pi * f_out * dt)


# ---------------------------------------------------------------------------------------------
# The pump trim (design review DR4): the rule the logic copies
# ---------------------------------------------------------------------------------------------

# The logic's counter: div/2 (f_out/32) counted over W = 1024 logic cycles of ref/4, so a count is
# 128 f_out/f_ref (2048 in lock) and a count difference dN = 128 (f_hi - f_lo)/f_ref.
COUNT_GAIN = 128
KVCO_SPAN_V = 0.5          # the counts are taken at Vmid - 0.25 V and Vmid + 0.25 V
TRIM_TARGET_HZ = 2e6       # the crossover the trim aims at


def nominal_icp(code):
    """The pump's current at a code by its design law (circuits/cp.spice), at its nominal 100 uA bias:
    icp = 2 ie (14 + m)/13, m = code<2:0>, ie = 1.25 uA x (7, 11, 17, 27) for code<4:3>.

    The logic knows this table, not the corner: the real current is Vbg/R_rppd times the same law,
    so Icp R, which sets the crossover, tracks the resistor corner.
    """
    if not 0 <= int(code) <= 31 or int(code) != code:
        raise ValueError(f"icp code {code} outside 0-31")
    ie = 1.25e-6 * (7, 11, 17, 27)[int(code) >> 3]
    return 2 * ie * (14 + (int(code) & 7)) / 13


def count_difference(f_low, f_high, f_ref):
    """dN, the logic's count at Vmid + 0.25 V less its count at Vmid - 0.25 V (integer counts)."""
    if f_ref <= 0 or f_low <= 0 or f_high <= 0:
        raise ValueError("count_difference needs positive frequencies")
    return int(math.floor(COUNT_GAIN * f_high / f_ref)) - int(math.floor(COUNT_GAIN * f_low / f_ref))


def trim_code(dn, f_ref, *, r=R, c1=C1, c2=C2, n=N, target=TRIM_TARGET_HZ):
    """The icp code that puts the tracking loop's crossover nearest target (DR4).

    From the count difference dN and the f_ref register the logic knows Kvco = 2 pi dN f_ref/(128 dV),
    and the crossover |G(j w)| = 1 with G = (Icp/2 pi) Z Kvco/(s N) asks for
    Icp = 2 pi N w/(Kvco |Z(j w)|), w = 2 pi target, Z the filter at its nominal R, C1, C2:
    Icp ~ 1/(dN f_ref). The code is the one whose nominal current (nominal_icp) lies nearest it on a
    log scale (the steps are geometric). Raises for a dN or f_ref that is not positive.
    """
    if dn is None or f_ref is None or not dn > 0 or not f_ref > 0:
        raise ValueError(f"trim_code needs a positive count difference and f_ref (dN {dn}, f_ref {f_ref})")
    kvco = 2 * math.pi * dn * f_ref / (COUNT_GAIN * KVCO_SPAN_V)
    w = 2 * math.pi * target
    wanted = 2 * math.pi * n * w / (kvco * abs(filter_impedance(1j * w, r, c1, c2)))
    return min(range(32), key=lambda code: abs(math.log(nominal_icp(code) / wanted)))


# ---------------------------------------------------------------------------------------------
# The loop one reference cycle at a time
# ---------------------------------------------------------------------------------------------
#
# State at the k-th injection pulse: theta, the ring's phase lead over N times the reference in
# output radians, read just before the pulse (as the hold bench reads it, DR12); v1 and v2, the
# voltages of C1 and of vctrl (C2) as deviations from the lock point. Each reference cycle:
#   1. a reference phase step, where one is applied, moves theta by w0 dt (the reference late by dt);
#   2. the pulse corrects theta by 2 pi N h sin(theta) (Gardner ch. 5, sampled once a cycle);
#   3. the detector compares the divided clock with ref_d: the divided clock leads by
#      e = theta/w0 - d, d the detector's zero against the injection's (refdelay's trim and the
#      pump's own offset), and the pump moves the charge q = -Icp e into vctrl;
#   4. over the cycle T = N/f_out, C2 shares its charge with C1 through R (time constant
#      R C1 C2/(C1 + C2)), and the ring runs at w0 + Kvco v2(t): theta gains Kvco times the
#      integral of v2 (the lock point's own error is zero by definition of v).
# The detector's pulses are short against T (below 1 ns against 5-6.7 ns), so each cycle's charge
# is taken at the cycle's start.


class LoopPoint:
    """One operating point's parameters: f_out (Hz), h (K/w0), kvco (Hz/V, local to the lock point),
    icp (A), r (ohm), c1 and c2 (F), n; d0 (s) the detector's own zero against the injection's (the
    pump's offset), 0 unless given."""

    def __init__(self, f_out, h, kvco, icp, r, c1, c2, n=N, d0=0.0):
        values = dict(f_out=f_out, h=h, kvco=kvco, icp=icp, r=r, c1=c1, c2=c2)
        bad = [name for name, value in values.items() if value is None or not math.isfinite(value) or value <= 0]
        if bad:
            raise ValueError(f"loop parameters must be positive and finite: {', '.join(bad)}")
        self.f_out, self.h, self.icp, self.r, self.c1, self.c2, self.n = f_out, h, icp, r, c1, c2, n
        self.w0 = 2 * math.pi * f_out
        self.kvco = 2 * math.pi * kvco                  # rad/s per V
        self.period = n / f_out                          # the reference period
        self.a = 2 * math.pi * n * h                     # largest correction a pulse makes (rad)
        self.d0 = d0
        self.tau = r * c1 * c2 / (c1 + c2)
        self.decay = math.exp(-self.period / self.tau)


def filter_cycle(v1, v2, q, period, r, c1, c2):
    """Charge q into vctrl, then C1 and C2 through R over period: (v1, v2, integral of v2 over the period).

    The total charge C1 v1 + C2 v2 stays; the difference v2 - v1 decays with R C1 C2/(C1 + C2).
    """
    v2 = v2 + q / c2
    c = c1 + c2
    mean = (c1 * v1 + c2 * v2) / c
    diff = v2 - v1
    tau = r * c1 * c2 / c
    decay = math.exp(-period / tau)
    area = mean * period + c1 / c * diff * tau * (1 - decay)
    diff *= decay
    return mean - c2 / c * diff, mean + c1 / c * diff, area


def reference_cycle(state, p, d, step=0.0):
    """One reference cycle (steps 1-4 above). state = (theta, v1, v2); returns (state, theta read at the
    pulse, the ring's free-running error over the cycle in Hz)."""
    theta, v1, v2 = state
    theta += p.w0 * step
    read = theta
    theta -= p.a * math.sin(theta)
    charge = -p.icp * (theta / p.w0 - d - p.d0)
    v1, v2, area = filter_cycle(v1, v2, charge, p.period, p.r, p.c1, p.c2)
    drift = p.kvco * area
    return (theta + drift, v1, v2), read, drift / (2 * math.pi * p.period)


def equilibrium(p, d):
    """The locked state at the detector's zero d: theta before the pulse, with v1 = v2.

    The pump's mean charge is zero where theta after the pulse equals w0 (d + d0), and the ring's
    drift over a cycle puts back what the pulse took: theta - a sin(theta) = w0 (d + d0) and
    Kvco v T = a sin(theta). For a = 2 pi N h under 1 the root is unique; from 1 to 2 (a pulse that
    overcorrects, the error changing sign each cycle while it decays) the root is the one that joins
    theta = 0 at d + d0 = 0, found by Newton's method from target/(1 - a). Returns (theta, v, v).
    """
    target = p.w0 * (d + p.d0)
    if not p.a < 2:
        raise ValueError(f"2 pi N h = {p.a:.3g}: the pulse's correction is unstable (2 or more)")
    if p.a < 1:
        theta = optimize.brentq(lambda x: x - p.a * math.sin(x) - target, target - p.a - 1e-12,
                                target + p.a + 1e-12, xtol=1e-15)
    else:
        theta = target / (1 - p.a) if p.a != 1 else math.copysign(abs(6 * target) ** (1 / 3), target)
        for _ in range(100):
            theta -= (theta - p.a * math.sin(theta) - target) / (1 - p.a * math.cos(theta))
        if abs(theta - p.a * math.sin(theta) - target) > 1e-12 or abs(1 - p.a * math.cos(theta)) >= 1:
            raise ValueError(f"2 pi N h = {p.a:.3g}: no stable lock state at {target:.3g} rad")
    v = p.a * math.sin(theta) / (p.kvco * p.period)
    return theta, v, v


def step_response(p, step, cycles, d=0.0):
    """Phase error (s) read at each pulse after a reference phase step of step seconds, applied at the
    first cycle from the lock state at d, both loops on; and the final state."""
    state = equilibrium(p, d)
    errors = []
    for k in range(cycles):
        state, read, _ = reference_cycle(state, p, d, step if k == 0 else 0.0)
        errors.append(read / p.w0)
    return np.array(errors), state


def settle_time(errors, period, band, final=None):
    """Time from the step until the error stays within band of its final value (the last sample, where
    final is not given): the index of the last sample outside, plus one, times period."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or period <= 0 or band <= 0:
        raise ValueError("settle_time needs two or more finite errors, a period and a band")
    final = errors[-1] if final is None else final
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    return 0.0 if outside.size == 0 else (outside[-1] + 1) * period


def slips(phases):
    """Output cycles slipped over a sequence of phases (rad, unwrapped, read at the pulses): each change
    of the lock point nearest the phase (the nearest whole cycle) is one slip, a slip back included."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise ValueError("slips needs two or more finite phases")
    nearest = np.round(phases / (2 * math.pi))
    return int(np.count_nonzero(np.diff(nearest)))


# The centring (architecture, mode 7): the sampler, clocked offset seconds after the pulse centre,
# reads whether the ring's crossing came before its clock (early: theta + w0 offset > 0); the logic
# sums the bits and steps the reference delay's trim one code every CENTRING_CYCLES reference cycles
# towards balance. A code more delays ref_d by one trim step, which moves the detector's zero d by
# minus one step. The trim starts at its middle code, where d is zero.
CENTRING_CYCLES = 4096
TRIM_CODES = 256


def centring(p, offset, trim_step, periods=None, spare=8):
    """The centring loop run to its limit cycle. Returns (settled free-running error in Hz, the largest
    of the last two centring periods, signed; the trim's last code; whether the trim reached an end).

    periods defaults to the codes the offset needs plus spare.
    """
    if trim_step <= 0 or not math.isfinite(offset):
        raise ValueError("centring needs a positive trim step and a finite offset")
    middle = TRIM_CODES // 2
    code = middle
    state = equilibrium(p, 0.0)
    if periods is None:
        periods = min(int(abs(p.w0 * offset) / (p.w0 * trim_step)) + spare, TRIM_CODES + spare)
    worst = []
    clipped = False
    for k in range(periods):
        d = -(code - middle) * trim_step
        total = 0
        largest = 0.0
        for _ in range(CENTRING_CYCLES):
            state, read, df = reference_cycle(state, p, d)
            total += 1 if math.sin(read + p.w0 * offset) > 0 else -1
            if abs(df) > abs(largest):
                largest = df
        worst.append(largest)
        if total:
            moved = code + (1 if total > 0 else -1)
            clipped = clipped or not 0 <= moved < TRIM_CODES
            code = min(max(moved, 0), TRIM_CODES - 1)
    settled = max(worst[-2:], key=abs)
    return settled, code, clipped


def point_figures(p, offset, trim_step, step=30e-12, band=0.3e-12, cycles=2000):
    """The model's figures at one operating point, as a dict.

    bw_mhz, pm_deg: the tracking loop alone (TRACK, injection off), continuous time (Gardner ch. 5);
    pm_sampled_deg less the detector's sample-and-hold (half a reference period of delay).
    step_settle_us, step_slips: the 30 ps step, both loops on (reference_cycle), from the lock state.
    spur_dbc: the settled spur of the centring loop, 20 log10(N |df|/f_out) (plan, "Spur").
    """
    wc = unity_gain_frequency(p.icp, p.kvco, p.n, p.r, p.c1, p.c2)
    pm = phase_margin(p.icp, p.kvco, p.n, p.r, p.c1, p.c2)
    errors, state = step_response(p, step, cycles)
    start = equilibrium(p, 0.0)[0]
    phases = np.concatenate([[start], errors * p.w0, [state[0]]])
    df, code, clipped = centring(p, offset, trim_step)
    wn = natural_frequency(p.icp, p.kvco, p.n, p.c1, p.c2)
    return {
        "bw_mhz": wc / (2 * math.pi) * 1e-6,
        "pm_deg": pm,
        "pm_sampled_deg": pm - math.degrees(wc * p.period / 2),
        "wn_mhz": wn / (2 * math.pi) * 1e-6,
        "zeta": damping(wn, p.r, p.c1),
        "step_settle_us": settle_time(errors, p.period, band) * 1e6,
        "step_slips": slips(phases),
        "step_first_ps": errors[0] * 1e12,
        "step_second_ps": errors[1] * 1e12,
        "spur_dbc": spur(df, p.f_out, p.n) if df else -300.0,
        "centring_df_ppm": df / p.f_out * 1e6,
        "centring_code": code,
        "centring_clipped": int(clipped),
    }


def point_from(params, point):
    """A LoopPoint from a parameter set (the model bench's JSON) and one of its points."""
    try:
        return LoopPoint(point["f_out_hz"], point["h"], point["kvco_hz_per_v"], point["icp_a"], params["r_ohm"],
                         params["c1_f"], params["c2_f"], n=params.get("n", N), d0=point.get("pump_offset_s", 0.0))
    except KeyError as missing:
        raise ValueError(f"parameter set without {missing}") from None


def figures(params):
    """Figures of every point of a parameter set: {tag: point_figures}, tag the target in 100 MHz (24, 28, 32)."""
    points = params.get("points")
    if not points:
        raise ValueError("parameter set without points")
    found = {}
    for point in points:
        p = point_from(params, point)
        try:
            offset, trim_step = point["clks_offset_s"], params["trim_step_s"]
        except KeyError as missing:
            raise ValueError(f"parameter set without {missing}") from None
        found[point["tag"]] = point_figures(p, offset, trim_step)
    return found


def worst(found):
    """The rows' figures over the points: bw farthest from 2 MHz as a ratio, least pm, longest settle,
    most slips; the spur at each point."""
    bws = [f["bw_mhz"] for f in found.values()]
    return {
        "bw_mhz": max(bws, key=lambda bw: abs(math.log(bw / (TRIM_TARGET_HZ * 1e-6)))),
        "pm_deg": min(f["pm_deg"] for f in found.values()),
        "step_settle_us": max(f["step_settle_us"] for f in found.values()),
        "step_slips": max(f["step_slips"] for f in found.values()),
    }


def first_cut():
    """The plan's first-cut numbers (no parameter file)."""
    K = injection_gain(H, W0)
    wn = natural_frequency(ICP, KVCO, N, C1, C2)
    zeta = damping(wn, R, C1)
    wc = unity_gain_frequency(ICP, KVCO, N, R, C1, C2)
    fast, slow = locked_poles(K, wn, zeta)
    hz = 1 / (2 * math.pi)

    print(f"K_mhz = {K * hz * 1e-6:.4g}")
    print(f"delta_max_rad = {correction_per_cycle(N, K, W0):.4g}")
    print(f"wn_mhz = {wn * hz * 1e-6:.4g}")
    print(f"zeta = {zeta:.4g}")
    print(f"bw_mhz = {wc * hz * 1e-6:.4g}")
    print(f"pm_deg = {phase_margin(ICP, KVCO, N, R, C1, C2):.4g}")
    print(f"pull_out_mhz = {pull_out_range(wn, zeta) * hz * 1e-6:.4g}")
    print(f"noise_bw_mhz = {noise_bandwidth(wn, zeta) * 1e-6:.4g}")
    print(f"fast_pole_ns = {1e9 / fast:.4g}")
    print(f"slow_pole_us = {1e6 / slow:.4g}")
    print(f"slow_residue_pct = {100 * slow_residue(K, wn, zeta):.4g}")
    print(f"spur_at_500ppm_dbc = {spur(5e-4 * F_OUT, F_OUT, N):.4g}")


def main(argv=None):
    """With a parameter file (JSON, as `make model` writes), the model's figures at each point and the
    rows' worst; without one, the first cut's numbers."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        first_cut()
        return
    params = json.loads(open(argv[0]).read())
    found = figures(params)
    for tag, values in found.items():
        for name, value in values.items():
            print(f"{name}_at_{tag} = {value:.6g}")
    for name, value in worst(found).items():
        print(f"{name} = {value:.6g}")
    for tag in ("24", "32"):
        if tag in found:
            print(f"spur_{tag}_dbc = {found[tag]['spur_dbc']:.4g}")


if __name__ == "__main__":
    main()
