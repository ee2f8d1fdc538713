#!/usr/bin/env python3
# Lock bench figures

import measure


def main(argv):
    folder = measure.run_folder(argv)
    record = measure.Record(folder, "lock.dat")
    window = record.last_window()

    i = record.output("lo_i", window)
    q = record.output("lo_q", window)

    return [
        ("drift_deg", max(i.drift, q.drift)),
        ("locked", i.locked and q.locked),
    ]


if __name__ == "__main__":
    measure.run("lock", main)
