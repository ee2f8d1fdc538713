# Strong-injection Adler law of one divider, and its fit

import math

import numpy as np


def injection(theta, k):
    """Tank phase pull K sin(theta)/(1 + K cos(theta))."""
    return k * np.sin(theta) / (1 + k * np.cos(theta))


def injection_peak(k):
    """Largest pull, reached where cos(theta) = -K."""
    return k / math.sqrt(1 - k * k)


def edge_theta(k):
    return math.acos(-k)


def locked_theta(x, k):
    """Locked theta at a detuning of x lock ranges, |x| <= 1; None past the edge.

    The pull rises monotonically from -edge to +edge, so bisection finds the one stable root.
    """
    if abs(x) > 1:
        return None
    target = x * injection_peak(k)
    low, high = -edge_theta(k), edge_theta(k)
    for _ in range(100):
        middle = (low + high) / 2
        if injection(middle, k) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def detuning(fc, f0, lock_above, lock_below):
    """Half the carrier against f0, in lock ranges of the side it falls on."""
    offset = fc / (2 * f0) - 1
    return offset / (lock_above if offset >= 0 else lock_below)


def output_phase_deg(fc, f0, lock_above, lock_below, k, carrier_phase=0.0):
    """Output phase against half the I carrier, degrees; None when unlocked."""
    theta = locked_theta(detuning(fc, f0, lock_above, lock_below), k)
    if theta is None:
        return None
    return (carrier_phase - math.degrees(theta)) / 2


def phase_difference_deg(fc, divider_i, divider_q, k):
    """I less Q modulo 180, each divider a (f0, lock_above, lock_below); None when either is unlocked."""
    phase_i = output_phase_deg(fc, *divider_i, k, 0.0)
    phase_q = output_phase_deg(fc, *divider_q, k, 180.0)
    if phase_i is None or phase_q is None:
        return None
    return (phase_i - phase_q) % 180


def swing_ratio(x, k):
    """Locked to free-running tank swing, 1 + K cos(theta): the injected current's in-phase part."""
    theta = locked_theta(x, k)
    return None if theta is None else 1 + k * math.cos(theta)


def fit_k(points):
    """Injection ratio from (detuning in lock ranges, swing ratio) points, least squares.

    A coarse scan finds the basin, then golden-section search refines it.
    """
    points = [(x, ratio) for x, ratio in points]
    if not points:
        raise ValueError("no locked swing points to fit the injection ratio")
    for x, ratio in points:
        if not (math.isfinite(x) and math.isfinite(ratio)) or abs(x) > 1 or ratio <= 0:
            raise ValueError(f"swing point ({x}, {ratio}) is not a locked point")

    def cost(k):
        return sum((swing_ratio(x, k) - ratio) ** 2 for x, ratio in points)

    grid = np.linspace(0.01, 0.95, 95)
    best = int(np.argmin([cost(k) for k in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - golden * (high - low)
        second = low + golden * (high - low)
        if cost(first) < cost(second):
            high = second
        else:
            low = first
    k = (low + high) / 2
    residual = math.sqrt(cost(k) / len(points))
    return k, residual


def free_running(code, codes, frequencies):
    """f0 at any fine code, linear in 1/f0^2 (the tank capacitance) between measured codes."""
    order = np.argsort(codes)
    codes = np.asarray(codes, dtype=float)[order]
    inverse = 1 / np.asarray(frequencies, dtype=float)[order] ** 2
    if code < codes[0] or code > codes[-1]:
        raise ValueError(f"fine code {code} lies outside the measured codes {codes[0]:.0f} to {codes[-1]:.0f}")
    return float(1 / math.sqrt(np.interp(code, codes, inverse)))
