#!/usr/bin/env python3
# Tuning bench figures

import math

import measure
import mixer

PAIRS = ("0_31", "16_16", "31_0")


def main(argv):
    folder = measure.run_folder(argv)

    # Measure every fine-code pair
    differences = {}
    outputs = {}
    mixing = {}
    for pair in PAIRS:
        record = measure.Record(folder, f"tuning_{pair}.dat", extra=mixer.COLUMNS)
        window = record.last_window()
        i = record.output("lo_i", window)
        q = record.output("lo_q", window)
        differences[pair] = measure.difference_deg(i, q)
        outputs[pair] = (i, q)
        mixing[pair] = dict(mixer.record_figures(record))

    # Pick the extremes across pairs
    extremes = (differences["0_31"], differences["31_0"])
    every = [output for pair in PAIRS for output in outputs[pair]]
    swings_i = [outputs[pair][0].swing_mv for pair in PAIRS]
    swings_q = [outputs[pair][1].swing_mv for pair in PAIRS]

    # Compare each side's largest swing with the other side's least, across
    # codes, because a mirrored pair hides the imbalance within one pair.
    ratio = max(max(swings_i) / min(swings_q), max(swings_q) / min(swings_i))

    return [
        ("low_deg", min(extremes)),
        ("high_deg", max(extremes)),
        ("mid_deg", differences["16_16"]),
        ("drift_deg", max(output.drift for output in every)),
        ("swing_mv", min(output.swing_mv for output in every)),
        ("imbalance_db", 20 * math.log10(ratio)),
        ("locked", int(all(output.locked for output in every))),
        ("gain_match_db", mixer.worst([mixing[pair]["gain_match_db"] for pair in PAIRS])),
        ("gain_vs_ideal_db", mixer.worst([mixing[pair]["gain_vs_ideal_db"] for pair in PAIRS])),
    ] + [(f"{name}_{pair}", mixing[pair][name]) for pair in PAIRS for name in ("gain_match_db", "irr_db")]


if __name__ == "__main__":
    measure.run("tuning", main)
