#!/usr/bin/env python3
# Wake-up bench figures

import sys

import numpy as np

import measure

LEVEL_TOLERANCE_V = 5e-3
PHASE_TOLERANCE_DEG = 1.0
QUADRATURE_TOLERANCE_DEG = 3.0
# Levels timed against their settled levels: figure name, column, settled column
LEVELS = (
    ("gate", "gate_cm", "gate_settled"),
    ("vtail", "vtail", "vtail_settled"),
    ("vcasc", "vcasc", "vcasc_settled"),
    ("vquad", "vquad", "vquad_settled"),
    ("vbuf", "vbuf", "vbuf_settled"),
)
COLUMNS = tuple(column for _, level, settled in LEVELS for column in (level, settled))

# Power-down current window: from 2 ns to 1 ns before pd falls, at least 3 ns
CURRENT_START_S = 2e-9
CURRENT_GUARD_S = 1e-9
CURRENT_MIN_S = 3e-9


def falling_edge(record, name):
    """Time at which a column last falls through half its highest level."""
    values = record.columns[name]
    level = values.max() / 2
    if values.max() < 0.5:
        record.fail(f"{name} never rises above {values.max():.3f} V")
    falls = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    if falls.size == 0:
        record.fail(f"{name} never falls")
    index = int(falls[-1])
    t0, t1 = record.time[index], record.time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle_time(times, errors, tolerance):
    """Start of the final stretch in which every error lies within tolerance, or None if the last one does not."""
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def lock_time(record, name, start, final):
    """When an output's phase against half the carrier comes within 1 degree of its final value for good."""
    edges = record.crossings(name, measure.Window(start, record.time[-1], 0))
    times = edges[edges >= start]
    errors = record.phases(times) - final.phase
    errors = (errors + 90) % 180 - 90
    settled = settle_time(times, errors, PHASE_TOLERANCE_DEG)
    if settled is None or settled > final.times[0]:
        record.fail(f"{name} is not within {PHASE_TOLERANCE_DEG} deg of its final phase over the last window")
    return settled


def period_means(record, name, start, period):
    """Time-weighted mean of a column over each whole period from start to the end of the record."""
    time = record.time
    values = record.columns[name]
    area = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    count = int((time[-1] - start) / period)
    if count < 2:
        record.fail(f"{name} has fewer than two periods after {start * 1e9:.2f} ns")
    bounds = start + period * np.arange(count + 1)
    totals = np.interp(bounds, time, area)
    return bounds[:-1], np.diff(totals) / period


def level_time(record, name, column, settled_column, start):
    """When a level, over each LO period, comes within 5 mV of its settled level for good."""
    period = 2 / record.fin
    settled = float(record.columns[settled_column][-1])
    starts, means = period_means(record, column, start, period)
    errors = means - settled
    settled_at = settle_time(starts, errors, LEVEL_TOLERANCE_V)
    if settled_at is None:
        record.fail(f"{name} ends {1e3 * errors[-1]:+.2f} mV from its settled level")
    return settled_at, float(errors[-1])


def wake_figures(record, start):
    """Lock and level times after start, with the outputs' final phases."""
    window = record.last_window()
    i = record.output("lo_i", window)
    q = record.output("lo_q", window)
    if not (i.locked and q.locked):
        record.fail("the outputs are not locked at half the carrier over the last window")
    difference = measure.difference_deg(i, q)
    if abs(difference - 90) > QUADRATURE_TOLERANCE_DEG:
        record.fail(f"the outputs end {difference:.2f} deg apart, not in quadrature")

    lock_i = lock_time(record, "lo_i", start, i)
    lock_q = lock_time(record, "lo_q", start, q)
    figures = [
        ("lock_i_us", 1e6 * (lock_i - start)),
        ("lock_q_us", 1e6 * (lock_q - start)),
        ("error_deg", difference - 90),
        ("locked", i.locked and q.locked),
    ]
    ready = max(lock_i, lock_q)

    # Time the gate level and each filtered line against its own settled level
    for name, column, settled_column in LEVELS:
        settled_at, leftover = level_time(record, name, column, settled_column, start)
        figures += [(f"{name}_us", 1e6 * (settled_at - start)), (f"{name}_leftover_mv", 1e3 * leftover)]
        ready = max(ready, settled_at)
    return figures, ready - start


def power_down_current(record, edge):
    """Mean current into the vdd and ibias pins while pd is high."""
    window = measure.Window(CURRENT_START_S, edge - CURRENT_GUARD_S, 0)
    if window.end - window.start < CURRENT_MIN_S:
        record.fail(f"pd falls at {edge * 1e9:.2f} ns, too early to read the power-down current")
    current = record.mean("pd_supply", window)
    if current <= 0:
        record.fail(f"power-down current reads {current * 1e6:.4f} uA, not the positive current drawn")
    return current


def main(argv):
    folder = measure.run_folder(argv)
    record = measure.Record(folder, "wake.dat", extra=(*COLUMNS, "pd", "pd_supply"))
    edge = falling_edge(record, "pd")
    figures = [("pd_fall_ns", 1e9 * edge)]

    # Read the power-down current when the record starts in power-down, not after a short pulse
    if record.columns["pd"][0] > record.columns["pd"].max() / 2:
        figures.append(("pd_current_ua", 1e6 * power_down_current(record, edge)))

    # Give no wake-up time when the circuit is not awake by the end, so the wake-up row cannot pass
    try:
        awake, wake = wake_figures(record, edge)
    except measure.MeasureError as error:
        print(f"wake: no wake-up time, because {error}", file=sys.stderr)
        return figures + [("awake", 0)]
    return figures + awake + [("awake", 1), ("wake_us", 1e6 * wake)]


if __name__ == "__main__":
    measure.run("wake", main)
