#!/usr/bin/env python3
"""Kaoli loop model: the injected ring as a first-order loop, the tracking loop as a
type-2 charge-pump loop, and both together.

Symbols: K injection gain (rad/s), h = K/w0 hold fraction, w0 output frequency (rad/s),
N divide ratio, Kvco (rad/s per V), Icp (A), R, C1, C2 the series RC and ripple capacitor,
wn and zeta the tracking loop's natural frequency and damping.
"""

import math

import numpy as np
from scipy import integrate, optimize

# first cut, typical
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


def main():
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


if __name__ == "__main__":
    main()
