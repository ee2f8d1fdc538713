#!/usr/bin/env python3
# Drawn core bench figures

import measure


def main(argv):
    folder = measure.run_folder(argv)
    record = measure.Record(folder, "core.dat", outputs=("tank_i", "tank_q"))
    window = record.last_window()

    # Judge the phase only when both tanks hold half the carrier
    i = record.output("tank_i", window)
    q = record.output("tank_q", window)
    for output in (i, q):
        if not output.locked:
            record.fail(f"{output.name} is not locked: {output.count} crossings for {window.periods} "
                        f"carrier periods, drift {output.drift:.3f} deg")

    return [
        ("error_deg", measure.difference_deg(i, q) - 90),
        ("drift_deg", max(i.drift, q.drift)),
    ]


if __name__ == "__main__":
    measure.run("core", main)
