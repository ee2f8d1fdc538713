#!/usr/bin/env python3
# Quadrature bench figures

import measure
import mixer


def main(argv):
    folder = measure.run_folder(argv)
    record = measure.Record(folder, "quadrature.dat",
                            extra=("supply", "tank_i", "tank_q", "gate_cm", "gate_settled", *mixer.COLUMNS))
    window = record.last_window()
    first = record.first_window()

    # Measure both outputs against half the carrier
    i = record.output("lo_i", window)
    q = record.output("lo_q", window)
    difference = measure.difference_deg(i, q)

    # Take the same difference at the tanks, ahead of the buffers
    tank_i = record.output("tank_i", window)
    tank_q = record.output("tank_q", window)
    tank_difference = measure.difference_deg(tank_i, tank_q)

    # Compare the supply current at both ends to show the bias has settled
    supply_ma = record.mean("supply", window) * 1e3
    supply_first_ma = record.mean("supply", first) * 1e3

    # Reject a current saved with the wrong sign, which would pass any maximum
    if min(supply_ma, supply_first_ma) <= 0:
        record.fail(f"supply reads {min(supply_ma, supply_first_ma):.3f} mA, not the positive current drawn")

    # Mixer figures over whole IF periods at the end of the record
    figures = mixer.record_figures(record)

    # Hold the mean gate level over the last IF period against its settled level, the operating point's
    period = 1 / mixer.record_if_hz(record)
    end = record.time[-1]
    last = measure.Window(end - period, end, 1)
    gate_settle_mv = 1e3 * (record.mean("gate_cm", last) - record.columns["gate_settled"][-1])

    return figures + [
        ("locked", i.locked and q.locked),
        ("error_deg", difference - 90),
        ("diff_deg", difference),
        ("tank_error_deg", tank_difference - 90),
        ("drift_deg", max(i.drift, q.drift)),
        ("supply_ma", supply_ma),
        ("supply_first_ma", supply_first_ma),
        ("supply_last_ma", supply_ma),
        ("supply_settle_pct", 100 * (supply_first_ma - supply_ma) / supply_ma),
        ("gate_settle_mv", gate_settle_mv),
        ("swing_i_mv", i.swing_mv),
        ("swing_q_mv", q.swing_mv),
    ]


if __name__ == "__main__":
    measure.run("quadrature", main)
