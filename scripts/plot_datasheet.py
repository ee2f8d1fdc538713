#!/usr/bin/env python3
"""Draw the datasheet's model curves from the model bench's fit records of a sign-off run."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import adler  # noqa: E402
import model  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_m40C_1v71", "ff_85C_1v89"]
COLOURS = {"tt_27C_1v80": "tab:blue", "ss_m40C_1v71": "tab:orange", "ff_85C_1v89": "tab:green"}
CARRIER = 4.88e9


def finish(figure, axis, title, png, source, grid=True, **legend):
    """Title, grid and legend, then say on the figure which script drew it and from what."""
    axis.set_title(title, fontsize=9)
    if grid:
        axis.grid(alpha=0.3)
    axis.legend(fontsize=7, **legend)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.995, 0.005, f"drawn by scripts/plot_datasheet.py from {source}", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.savefig(png)
    print(f"wrote {png}")


def load(runs):
    fits = {}
    for corner in CORNERS:
        path = Path(runs) / corner / "fit.json"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run the model bench at {corner} first")
        fit = json.loads(path.read_text())
        fit["table"] = {side: {int(code): value for code, value in found.items()}
                        for side, found in fit["f0"].items()}
        fits[corner] = fit
    return fits


def divider(fit, side, code):
    table = fit["table"][side]
    return (adler.free_running(code, list(table), list(table.values())), *fit["lock"][side])


def tuning(fits, work, png, source):
    """Phase difference against the code difference, model curve and transistor points."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, fit in fits.items():
        print(f"tuning curve at {corner}", flush=True)
        curve = []
        for code in range(32):
            diff, drift = model.model_difference(work / corner, f"path_{code}", CARRIER, divider(fit, "i", code),
                                                 divider(fit, "q", 31 - code), 1 + fit["k"])
            curve.append(diff if drift < 1 else float("nan"))
        steps = [2 * code - 31 for code in range(32)]
        axis.plot(steps, curve, color=COLOURS[corner], label=f"{corner} model")
        points = fit["pairs"]
        axis.plot([a - b for a, b in (p["pair"] for p in points)], [p["transistor_deg"] for p in points],
                  "o", color=COLOURS[corner], markersize=5, label=f"{corner} extracted")
        axis.plot([a - b for a, b in (p["pair"] for p in points)], [p["model_deg"] for p in points],
                  "x", color="black", markersize=4)
    axis.axhline(75, color="0.6", linewidth=0.8, linestyle="--")
    axis.axhline(105, color="0.6", linewidth=0.8, linestyle="--")
    axis.set_xlabel("fine_i - fine_q (model on the path fine_q = 31 - fine_i)")
    axis.set_ylabel("phase difference (deg)")
    finish(figure, axis, "Phase difference at 4.88 GHz: model (x at the compared pairs) and transistors",
           png, source, ncol=2)


def lock_range(fits, png, source):
    """Carrier frequencies over which the I divider locks, against its fine code."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    codes = list(range(32))
    for corner, fit in fits.items():
        above, below = fit["lock"]["i"]
        centre = [2 * divider(fit, "i", code)[0] / 1e9 for code in codes]
        axis.fill_between(codes, [f * (1 - below) for f in centre], [f * (1 + above) for f in centre],
                          color=COLOURS[corner], alpha=0.25, label=f"{corner}, band {fit['band']}")
        axis.plot(codes, centre, color=COLOURS[corner], linewidth=0.8)
    for channel in model.CHANNELS_GHZ:
        axis.axhline(channel, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("fine code")
    axis.set_ylabel("carrier (GHz)")
    finish(figure, axis, "Lock range of the I divider in the band chosen at 4.88 GHz (model)", png, source)


def bands(fits, png, source):
    """Free-running frequency of each band code, and the band each channel selects."""
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for offset, (corner, fit) in enumerate(fits.items()):
        frequencies = fit["bands_ghz"]
        positions = [band + 0.25 * (offset - 1) for band in range(4)]
        axis.bar(positions, frequencies, width=0.22, color=COLOURS[corner], alpha=0.6, label=corner)
        for channel in model.CHANNELS_GHZ:
            chosen = min(range(4), key=lambda band: abs(frequencies[band] - channel / 2))
            axis.plot(positions[chosen], channel / 2, "k_", markersize=10)
    for channel in model.CHANNELS_GHZ:
        axis.axhline(channel / 2, color="0.5", linewidth=0.6, linestyle=":")
    axis.set_ylim(2.1, 2.8)
    axis.set_xticks(range(4))
    axis.set_xlabel("band code (fine codes 16)")
    axis.set_ylabel("free-running frequency (GHz)")
    finish(figure, axis, "Band frequencies, extracted; a bar marks each channel's half carrier in its band",
           png, source, grid=False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/ditphase/spec/model",
                        help="folder with one CORNER/fit.json each")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    fits = load(args.runs)
    work = ROOT / "build" / "datasheet"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    source = f"the model bench's fits in {args.runs}"
    tuning(fits, work, out / "tuning.png", source)
    lock_range(fits, out / "lock_range.png", source)
    bands(fits, out / "bands.png", source)


if __name__ == "__main__":
    main()
