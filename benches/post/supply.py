#!/usr/bin/env python3
# Supply ripple bench figures

import numpy as np

import measure
import mixer

PAIRS = ("16_16", "0_31", "31_0")

# Two periods of the 40 MHz ripple
WINDOW_S = 50e-9


def main(argv):
    folder = measure.run_folder(argv)

    # Find the peak movement of the cycle phase difference for each pair
    ripples = {}
    at_half = True
    sidebands = {}
    for pair in PAIRS:
        record = measure.Record(folder, f"supply_{pair}.dat", extra=mixer.COLUMNS)
        window = record.last_window(WINDOW_S)
        i = record.output("lo_i", window)
        q = record.output("lo_q", window)
        difference = record.cycle_difference(i, q, window)
        ripples[pair] = float(np.abs(difference - difference.mean()).max())

        # Under ripple each output may drift, so lock here means exactly half the carrier
        at_half = at_half and i.at_half and q.at_half

        # Take the ripple's sidebands at the IF of both mixer pairs over the same window
        columns = {"time": record.time, **record.columns}
        sidebands[pair] = dict(mixer.sideband_figures(columns, mixer.record_if_hz(record), WINDOW_S))

    figures = [("phase_ripple_deg", max(ripples.values()))]
    figures += [(f"phase_ripple_{pair}_deg", ripples[pair]) for pair in PAIRS]
    figures.append(("locked", int(at_half)))

    # Keep the worst pair's sidebands, and each pair's for the record
    figures.append(("sideband_dbc", max(pair["sideband_dbc"] for pair in sidebands.values())))
    figures.append(("sideband_floor_dbc", max(pair["sideband_floor_dbc"] for pair in sidebands.values())))
    for pair in PAIRS:
        figures += [(f"sideband_{pair}_{side}_dbc", sidebands[pair][f"sideband_{side}_dbc"])
                    for side in ("upper", "lower")]
    return figures


if __name__ == "__main__":
    measure.run("supply", main)
