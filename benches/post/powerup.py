#!/usr/bin/env python3
# Power-up bench figures

import measure
import wake


def main(argv):
    folder = measure.run_folder(argv)
    record = measure.Record(folder, "powerup.dat", extra=wake.COLUMNS)

    # Time both outputs' lock and the gate level from the start of the supply ramp
    figures, ready = wake.wake_figures(record, float(record.time[0]))
    return figures + [("ready_us", 1e6 * ready)]


if __name__ == "__main__":
    measure.run("powerup", main)
