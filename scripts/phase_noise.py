#!/usr/bin/env python3
"""Phase-noise estimate at 1 MHz offset from the noise bench and the model fit."""

import argparse
import json
import math
import re
import sys

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
GAMMA = 2 / 3
DECK_FIGURES = ("band", "temp_c", "tank_f_ghz", "tank_rp_ohm", "tank_q", "tank_noise_factor")

HELP = """\
Every figure printed is an ESTIMATE, not a simulated phase noise: ngspice has no
periodic noise analysis. The free-running figure is Leeson's formula with the Q,
the peak impedance and the noise of the idle tank from the noise bench, and an
excess noise factor (1 + gamma) for the cross pair with gamma = 2/3 assumed, as in
Rael and Abidi, "Physical processes of phase noise in differential LC oscillators"
(section on the NMOS-only oscillator). Inside the lock range the divider's own
noise is suppressed by df^2/(df^2 + fL^2), with fL the smaller one-sided lock
range at the output, and the carrier's phase noise reaches the output 6 dB lower.
"""


class EstimateError(Exception):
    pass


def read_figures(path):
    """Figures printed as name = number, the last of each name."""
    try:
        with open(path) as log:
            text = log.read()
    except OSError as error:
        raise EstimateError(f"cannot read the noise bench log: {error}")
    figures = dict(re.findall(r"^(\w+) = (.*?)\s*$", text, re.MULTILINE))
    values = {}
    for name in DECK_FIGURES:
        if name not in figures:
            raise EstimateError(f"{path} has no {name}: the noise run failed or its log is cut short")
        try:
            values[name] = float(figures[name])
        except ValueError:
            raise EstimateError(f"{path}: {name} is {figures[name]!r}, not a number")
        if not math.isfinite(values[name]):
            raise EstimateError(f"{path}: {name} is {figures[name]!r}, not a finite number")
    for name in ("tank_f_ghz", "tank_rp_ohm", "tank_q", "tank_noise_factor"):
        if values[name] <= 0:
            raise EstimateError(f"{path}: {name} is {values[name]}, not positive")
    return values


def read_fit(path):
    """Band, I divider's free-running frequency at fine code 16 and its lock fractions."""
    try:
        with open(path) as record:
            fit = json.load(record)
    except OSError as error:
        raise EstimateError(f"cannot read the model fit: {error}")
    except json.JSONDecodeError as error:
        raise EstimateError(f"{path} is not complete JSON: {error}")
    try:
        band = int(fit["band"])
        f0_hz = float(fit["f0"]["i"]["16"])
        lock = [float(side) for side in fit["lock"]["i"]]
    except (KeyError, TypeError, ValueError) as error:
        raise EstimateError(f"{path} lacks band, f0.i.16 or lock.i: {error!r}")
    if f0_hz <= 0 or len(lock) != 2 or min(lock) <= 0:
        raise EstimateError(f"{path}: f0 {f0_hz} Hz or lock fractions {lock} out of range")
    return band, f0_hz, lock


def estimate(deck, f0_hz, lock, swing_mv, carrier_dbc=None):
    """Free-running, suppressed and optionally carrier-fed phase noise in dBc/Hz at 1 MHz."""
    # Apply Leeson's formula to the free-running tank
    temp_k = deck["temp_c"] + 273.15
    amplitude = swing_mv * 1e-3
    power_w = amplitude**2 / (2 * deck["tank_rp_ohm"])
    noise_factor = deck["tank_noise_factor"] * (1 + GAMMA)
    spread = f0_hz / (2 * deck["tank_q"] * OFFSET_HZ)
    free = 10 * math.log10(2 * noise_factor * BOLTZMANN * temp_k / power_w * spread**2)

    # Suppress the divider's own noise inside the narrower side of the lock range
    lock_hz = min(lock) * f0_hz
    suppression = 10 * math.log10(OFFSET_HZ**2 / (OFFSET_HZ**2 + lock_hz**2))
    result = {
        "free_running_dbc_1mhz": free,
        "locked_added_dbc_1mhz": free + suppression,
        "suppression_db_1mhz": suppression,
        "f0_ghz": f0_hz / 1e9,
        "lock_range_mhz": lock_hz / 1e6,
        "swing_mv": swing_mv,
        "tank_power_uw": power_w * 1e6,
        "noise_factor": noise_factor,
        "gamma": GAMMA,
    }
    # Add the carrier's noise, halved in phase by the division
    if carrier_dbc is not None:
        carried = carrier_dbc - 20 * math.log10(2)
        result["carrier_dbc_1mhz"] = carrier_dbc
        result["carrier_transferred_dbc_1mhz"] = carried
        result["locked_dbc_1mhz"] = 10 * math.log10(10 ** ((free + suppression) / 10) + 10 ** (carried / 10))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run_log", help="run.log of the noise bench at one corner")
    parser.add_argument("fit", help="fit.json of the model bench at the same corner")
    parser.add_argument("--swing-mv", type=float, default=550.0,
                        help="free-running peak differential tank amplitude (default 550)")
    parser.add_argument("--carrier-dbc", type=float, default=None,
                        help="carrier phase noise at 1 MHz offset in dBc/Hz (default: the divider's added noise alone)")
    args = parser.parse_args(argv)

    # Read both records and check that they describe the same band
    try:
        print(f"reading {args.run_log}", flush=True)
        deck = read_figures(args.run_log)
        print(f"reading {args.fit}", flush=True)
        band, f0_hz, lock = read_fit(args.fit)
        if int(deck["band"]) != band:
            raise EstimateError(f"the noise run is in band {int(deck['band'])}, the fit in band {band}")
        if args.swing_mv <= 0:
            raise EstimateError(f"swing {args.swing_mv} mV is not positive")
    except EstimateError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    # Print the inputs, then the estimates
    for name in DECK_FIGURES:
        print(f"{name} = {deck[name]:.6g}")
    for name, value in estimate(deck, f0_hz, lock, args.swing_mv, args.carrier_dbc).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
