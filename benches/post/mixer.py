# Mixer figures

import math

import measure
import numpy as np

COLUMNS = ("rf", "if_i", "if_q", "ref_i", "ref_q")
MIN_RF_V = 1e-3
MIN_IF_V = 1e-4

# Two IF periods (13.1 ns at 4.88 GHz) end every record, well after lock
IF_PERIODS = 2


def worst(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def record_if_hz(record):
    """The IF of a bench record, whose RF tone sits the carrier over 32 above half the carrier."""
    return record.fin / 32


def check_window(time, start, end):
    """Refuse an empty window, or one that the record does not cover."""
    if not end > start:
        raise measure.MeasureError(f"window from {start * 1e9:.4f} to {end * 1e9:.4f} ns is empty")
    if start < time[0] or end > time[-1]:
        raise measure.MeasureError(f"record covers {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns, the window "
                                   f"needs {start * 1e9:.4f} to {end * 1e9:.4f} ns")


def check_whole_periods(frequency, start, end, what):
    periods = abs(frequency) * (end - start)
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise measure.MeasureError(f"window of {(end - start) * 1e9:.4f} ns holds {periods:.6f} periods of "
                                   f"{what}, not a whole number")


def tone(time, values, frequency, start, end):
    """Complex peak amplitude at frequency over [start, end), so a cos(wt + p) gives a exp(jp)."""
    check_window(time, start, end)
    check_whole_periods(frequency, start, end, f"{abs(frequency) / 1e6:.4f} MHz")

    # Close the samples inside with the window ends
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate((np.interp([start], time, values), values[inside], np.interp([end], time, values)))

    # Apply the trapezoid to the product with the exponential. The exact integral of the
    # linear interpolant would lose (w h)^2 / 12 of the amplitude, 1.4e-4 for the RF at 2.5 ps.
    product = samples * np.exp(-2j * np.pi * frequency * times)
    area = np.sum((product[1:] + product[:-1]) / 2 * np.diff(times))
    return complex(2 * area / (end - start))


def if_window(time, if_hz, periods):
    end = time[-1]
    start = end - periods / if_hz
    if start < time[0]:
        raise measure.MeasureError(f"record is {(end - time[0]) * 1e9:.3f} ns, {periods} IF periods need "
                                   f"{periods / if_hz * 1e9:.3f} ns")
    return measure.Window(start, end, periods)


def image_rejection(time, i, q, if_hz, window, name="I + jQ"):
    """Image rejection in dB and the sign of the frequency at which I + jQ has its wanted tone."""
    baseband = i + 1j * q
    upper = abs(tone(time, baseband, if_hz, window.start, window.end)) / 2
    lower = abs(tone(time, baseband, -if_hz, window.start, window.end)) / 2
    wanted, image = max(upper, lower), min(upper, lower)
    if wanted < MIN_IF_V:
        raise measure.MeasureError(f"{name} is flat ({wanted * 1e3:.4f} mV at the IF)")
    if image == 0:
        raise measure.MeasureError(f"{name} has no image at all, so its rejection is not finite")
    return 20 * math.log10(wanted / image), 1 if upper >= lower else -1


def conversion_gain_db(time, values, rf_values, if_hz, rf_hz, window, name="IF"):
    output = abs(tone(time, values, if_hz, window.start, window.end))
    source = abs(tone(time, rf_values, rf_hz, window.start, window.end))
    if source < MIN_RF_V:
        raise measure.MeasureError(f"RF source is flat ({source * 1e3:.4f} mV at {rf_hz / 1e9:.4f} GHz)")
    if output < MIN_IF_V:
        raise measure.MeasureError(f"{name} is flat ({output * 1e3:.4f} mV at {if_hz / 1e6:.2f} MHz)")
    return 20 * math.log10(output / source)


def mixer_figures(columns, if_hz, rf_hz, periods):
    missing = [name for name in ("time", *COLUMNS) if name not in columns]
    if missing:
        raise measure.MeasureError(f"table has no column {', '.join(missing)}")
    time = columns["time"]
    window = if_window(time, if_hz, periods)

    # Image rejection of both pairs
    irr_db, sign = image_rejection(time, columns["if_i"], columns["if_q"], if_hz, window, "if_i + j if_q")
    ref_irr_db, _ = image_rejection(time, columns["ref_i"], columns["ref_q"], if_hz, window, "ref_i + j ref_q")

    # Conversion gains from the RF source
    gains = {name: conversion_gain_db(time, columns[name], columns["rf"], if_hz, rf_hz, window, name)
             for name in ("if_i", "if_q", "ref_i", "ref_q")}
    shift_i = gains["if_i"] - gains["ref_i"]
    shift_q = gains["if_q"] - gains["ref_q"]

    return [
        ("irr_db", irr_db),
        ("irr_sign", sign),
        ("gain_i_db", gains["if_i"]),
        ("gain_q_db", gains["if_q"]),
        ("ref_gain_i_db", gains["ref_i"]),
        ("ref_gain_q_db", gains["ref_q"]),
        ("gain_vs_ideal_db", worst([shift_i, shift_q])),
        ("gain_match_db", gains["if_i"] - gains["if_q"]),
        ("ref_gain_match_db", gains["ref_i"] - gains["ref_q"]),
        ("ref_irr_db", ref_irr_db),
    ]


def record_figures(record):
    """Mixer figures of a bench record, over the last IF_PERIODS whole IF periods."""
    intermediate = record_if_hz(record)
    return mixer_figures({"time": record.time, **record.columns}, intermediate, record.fin / 2 + intermediate,
                         IF_PERIODS)


# Supply ripple on vdd
RIPPLE_HZ = 40e6
FIT_STEP_S = 2.5e-12


def hann_fit(time, values, frequencies, start, end, ramps=()):
    """Complex amplitudes of the given tones in values over [start, end), fitted together.

    Every tone that the record holds near the wanted one is fitted at once, so none leaks into another,
    and the Hann weight pushes the far ones (carrier, LO and RF feedthrough) below -120 dBc. Each
    frequency in ramps also gets an amplitude that grows linearly over the window, for the slow drift of
    a settling gate level.
    """
    check_window(time, start, end)
    length = end - start
    spacing = min(abs(a - b) for index, a in enumerate(frequencies) for b in frequencies[index + 1:])
    if spacing * length < 1.5:
        raise measure.MeasureError(f"window of {length * 1e9:.2f} ns cannot part tones {spacing / 1e6:.2f} MHz "
                                   "apart: it needs at least 1.5 periods of their spacing")

    # Resample on a uniform grid, since the simulator's time step is not
    count = int(round(length / FIT_STEP_S))
    grid = start + (np.arange(count) + 0.5) * length / count
    samples = np.interp(grid, time, values.real) + 1j * np.interp(grid, time, np.imag(values))
    fraction = (grid - start) / length
    weight = np.sin(np.pi * fraction)

    # Solve the weighted least squares for every tone together
    columns = [np.exp(2j * np.pi * frequency * (grid - start)) for frequency in frequencies]
    columns += [(fraction - 0.5) * np.exp(2j * np.pi * frequency * (grid - start)) for frequency in ramps]
    matrix = np.array(columns).T * weight[:, None]
    solution, *_ = np.linalg.lstsq(matrix, samples * weight, rcond=None)
    return solution[:len(frequencies)]


def ripple_sidebands(time, i, q, if_hz, ripple_hz, start, end, name="I + jQ"):
    """Sidebands of I + jQ at the wanted IF plus and minus the ripple, in dBc, upper then lower.

    The window must hold whole ripple periods, because the second-order products at the IF plus and
    minus twice the ripple are not fitted and leak into the first order on any other length.
    """
    check_whole_periods(ripple_hz, start, end, f"the {ripple_hz / 1e6:.1f} MHz ripple")
    baseband = i + 1j * q

    # Fit the wanted tone, its image, DC and the ripple itself, each with its first-order sidebands,
    # and the third IF harmonics
    tones = [centre + offset for centre in (if_hz, -if_hz, 0.0) for offset in (0.0, ripple_hz, -ripple_hz)]
    tones += [3 * if_hz, -3 * if_hz]
    amplitude = dict(zip(tones, np.abs(hann_fit(time, baseband, tones, start, end, ramps=(if_hz, -if_hz, 0.0)))))

    # The wanted tone is the larger of the two at the IF
    wanted_hz = if_hz if amplitude[if_hz] >= amplitude[-if_hz] else -if_hz
    wanted = amplitude[wanted_hz]
    if wanted < MIN_IF_V:
        raise measure.MeasureError(f"{name} is flat ({wanted * 1e3:.4f} mV at the IF)")
    upper = amplitude[wanted_hz + ripple_hz]
    lower = amplitude[wanted_hz - ripple_hz]
    if min(upper, lower) == 0:
        raise measure.MeasureError(f"{name} has no sideband at all, so its level is not finite")
    return 20 * math.log10(upper / wanted), 20 * math.log10(lower / wanted)


def sideband_figures(columns, if_hz, length):
    """Ripple sidebands of the real pair and of the ideal-LO twin over the last length seconds."""
    missing = [name for name in ("time", "if_i", "if_q", "ref_i", "ref_q") if name not in columns]
    if missing:
        raise measure.MeasureError(f"table has no column {', '.join(missing)}")
    time = columns["time"]
    end = time[-1]
    start = end - length
    upper, lower = ripple_sidebands(time, columns["if_i"], columns["if_q"], if_hz, RIPPLE_HZ, start, end,
                                    "if_i + j if_q")
    floor_upper, floor_lower = ripple_sidebands(time, columns["ref_i"], columns["ref_q"], if_hz, RIPPLE_HZ,
                                                start, end, "ref_i + j ref_q")
    return [
        ("sideband_dbc", max(upper, lower)),
        ("sideband_upper_dbc", upper),
        ("sideband_lower_dbc", lower),
        ("sideband_floor_dbc", max(floor_upper, floor_lower)),
    ]
