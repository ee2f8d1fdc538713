#!/usr/bin/env python3
"""Plot the last nanoseconds of the I and Q outputs of a quadrature run."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="quadrature.dat of a run")
    parser.add_argument("png")
    parser.add_argument("--title", default="I and Q at the mixer gates")
    parser.add_argument("--span-ns", type=float, default=2.0)
    args = parser.parse_args()

    # Read the record and keep its last span
    table = measure.read_table(args.data, ["carrier", "lo_i", "lo_q"])
    time = table["time"]
    keep = time >= time[-1] - args.span_ns * 1e-9
    start = time[keep][0]

    # Draw both outputs and the carrier
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot((time[keep] - start) * 1e9, table["lo_i"][keep] * 1e3, label="lo_i")
    axis.plot((time[keep] - start) * 1e9, table["lo_q"][keep] * 1e3, label="lo_q")
    axis.plot((time[keep] - start) * 1e9, table["carrier"][keep] * 1e3, color="0.7",
              linewidth=0.8, label="carrier")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title(args.title)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
