#!/usr/bin/env python3
# Settled-level figures of the 400 ns run

import measure
import mixer

LINES = ("vtail", "vcasc", "vquad", "vbuf")

# The quadrature bench's IF window ends here
BENCH_END_S = 50e-9


def main(argv):
    folder = measure.run_folder(argv)
    record = measure.Record(folder, "settle.dat", extra=("supply", "gate_cm", "gate_settled", *LINES))
    period = 1 / mixer.record_if_hz(record)
    end = float(record.time[-1])
    if end < 5 * BENCH_END_S:
        record.fail(f"record is {end * 1e9:.1f} ns, too short to show the settled level")
    bench = measure.Window(BENCH_END_S - period, BENCH_END_S, 1)
    last = measure.Window(end - period, end, 1)
    settled = float(record.columns["gate_settled"][-1])

    # Hold the gate level at the bench's window and at the end against the operating point
    figures = [
        ("gate_at_bench_mv", 1e3 * (record.mean("gate_cm", bench) - settled)),
        ("gate_at_end_mv", 1e3 * (record.mean("gate_cm", last) - settled)),
        ("supply_drift_pct", 100 * (record.mean("supply", bench) / record.mean("supply", last) - 1)),
    ]

    # Give each filtered line's move from the bench's window to the end
    for line in LINES:
        figures.append((f"{line}_drift_mv", 1e3 * (record.mean(line, bench) - record.mean(line, last))))
    return figures


if __name__ == "__main__":
    measure.run("settle", main)
