#!/usr/bin/env python3
# Synthetic bench records for the post-script tests

import os

import numpy as np

FIN = 4.88e9
CARRIER_V = 0.6
SHORT_S = 20.2e-9
LONG_S = 50.4e-9
RIPPLE_HZ = 40e6
SEED = 1729

# Tank columns lag their LO columns by these delays, so the tank difference is
# the LO difference plus 360 * FIN / 2 * 1 ps, about 0.878 degrees.
TANK_DELAY_I = 5e-12
TANK_DELAY_Q = 6e-12

# Model fit run: carrier start, and each output's free-running frequency and
# swing, locked swing and lag behind half the carrier
MODEL_START_S = 30e-9
MODEL_OUTPUTS = {
    "lo_i": (2.50e9, 0.36, 0.40, 12.0),
    "lo_q": (2.45e9, 0.33, 0.38, 108.0),
    "tank_i": (2.50e9, 0.55, 0.70, 14.0),
    "tank_q": (2.45e9, 0.50, 0.74, 111.0),
}

# Mixer cases: LO at half the carrier, IF at the carrier over 32, RF above the LO
IF_HZ = FIN / 32
RF_HZ = FIN / 2 + IF_HZ
SUM_HZ = FIN + IF_HZ
MIXER_LEAD_S = 0.4e-9
MIXER_IF_V = 0.4
MIXER_RF_V = 0.2

# Image rejection cases: Q gain over I in dB, phase error in degrees, and the
# sign s of Q = g cos(wt + s (90 + error))
MIXER_IRR = {
    "mixer_irr_phase_pos": (0.0, 1.0, 1),
    "mixer_irr_phase_neg": (0.0, 1.0, -1),
    "mixer_irr_gain": (0.1, 0.0, 1),
    "mixer_irr_both": (-0.3, 2.5, -1),
}

# Gain cases: gains in dB from the RF EMF to if_i, if_q, ref_i and ref_q, then
# the phase error and sign of the real pair
MIXER_GAINS = {
    "mixer_gain_i": (-5.20, -4.55, -3.92, -3.97, 2.0, 1),
    "mixer_gain_q": (-4.30, -2.75, -3.95, -3.90, -1.5, -1),
}

# Settled level and slope of the mean mixer gate level in the quadrature cases
GATE_SETTLED_V = 1.30
GATE_CREEP_V_PER_S = 0.3e6

# Mixer columns of the bench cases, in the order of MIXER_GAINS: the quadrature
# cases share one set, and each tuning case has its own I to Q gain match
BENCH_MIXER = (-5.60, -5.70, -6.10, -6.15, 0.5, 1)
TUNING_MIXER = {
    "tuning_low.dat": (-5.55, -5.60, -6.10, -6.16, 0.5, 1),
    "tuning_mid.dat": (-5.70, -5.62, -6.05, -6.10, 0.5, 1),
    "tuning_high.dat": (-5.40, -5.43, -6.10, -6.20, 0.5, 1),
}

# Ripple sideband cases: the wanted tone's sign, then the upper and lower sidebands of I + jQ in dBc
# for the real pair and for the ideal-LO twin, over 50 ns after a 2 ns lead
SIDEBAND_LEAD_S = 2e-9
SIDEBAND_LENGTH_S = 50e-9
SIDEBANDS = {
    "sideband_upper": (1, -52.0, -61.0, -95.0, -88.0),
    "sideband_lower": (-1, -66.0, -47.5, -84.0, -101.0),
}

# Wake-up cases: pd falls at WAKE_PD_S, the outputs start WAKE_START_S later and their phases
# settle from 30 degrees off by exp(-t / tau); the gate level rises from vmix and each bias line
# from 0 V to its settled level by exp(-t / tau), vquad with tau_line and the other lines three
# times faster. Names map to tau_i, tau_q, tau_gate and tau_line in ns, then the final Q-over-I
# difference in degrees.
WAKE_LENGTH_S = 80e-9
WAKE_PD_S = 8e-9
WAKE_START_S = 5e-9
WAKE_PHASE_DEG = 30.0
WAKE_VMIX_V = 0.5
WAKE_PD_CURRENT_A = 2.5e-6
WAKE_LINES_V = {"vtail": 0.82, "vcasc": 1.25, "vquad": 1.60, "vbuf": 1.16}
WAKE = {
    "wake_lock": (8.0, 3.0, 4.0, 2.0, 90.0),
    "wake_gate": (3.0, 6.0, 10.0, 3.0, 90.0),
    "wake_line": (3.0, 3.0, 4.0, 8.0, 90.0),
    "wake_stuck": (3.0, 3.0, 4.0, 30.0, 90.0),
    "wake_skew": (3.0, 3.0, 4.0, 2.0, 95.0),
}

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# Round every time point to 10 fs so that seven digits print it exactly
def time_grid(rng, length):
    steps = rng.uniform(2e-12, 3e-12, size=int(length / 2e-12) + 2)
    time = np.round(np.concatenate(([0.0], np.cumsum(steps))), 14)
    return np.append(time[time < length - 1e-12], length)


def correlated_grid(rng, length, phase):
    # Take 2 ps steps while the ripple is high and 3 ps while it is low, so a
    # plain sample mean would read about 0.13 mA high.
    time = [0.0]
    while time[-1] < length - 3.5e-12:
        high = np.sin(2 * np.pi * FIN * time[-1] + phase) > 0
        time.append(time[-1] + (2e-12 if high else 3e-12) + rng.uniform(-0.1e-12, 0.1e-12))
    time.append(length)
    return np.round(np.array(time), 14)


def constant(degrees):
    return lambda time: np.full_like(time, degrees)


def jitter(rng, degrees, spread):
    # Draw one phase per output cycle and join them linearly
    def phase(time):
        knots = np.arange(0.0, time[-1] + 2 / FIN, 2 / FIN)
        return np.interp(time, knots, degrees + rng.uniform(-spread, spread, knots.size))
    return phase


def step(degrees, height, length):
    # Centre a smooth step in the window so the mean phase stays at degrees
    centre = length - np.floor(20e-9 * FIN) / FIN / 2
    return lambda time: degrees + height / 2 * np.tanh((time - centre) / 0.5e-9)


def ripple(degrees, peak, offset=0.0):
    return lambda time: degrees + peak * np.sin(2 * np.pi * RIPPLE_HZ * time + offset)


def lo(time, amplitude, phase, ratio=0.5, shape="sine", offset=0.0):
    """An output at ratio times the carrier, lagging half the carrier by phase(time) degrees."""
    angle = 2 * np.pi * ratio * FIN * time - np.radians(phase(time))
    if shape == "cml":
        return amplitude * np.tanh(4 * np.sin(angle)) / np.tanh(4)
    return amplitude * np.sin(angle) + offset


def edge_shift(amplitude, offset):
    """Degrees by which an offset moves the rising zero crossing of a sine earlier."""
    return np.degrees(np.arcsin(offset / amplitude))


def steady_supply(time):
    return 9.5e-3 + 0.4e-3 * np.sin(2 * np.pi * FIN * time + 0.3)


def settling_supply(time):
    return 9.5e-3 + 1.0e-3 * np.sin(2 * np.pi * FIN * time + 0.7) + 0.6e-3 * np.exp(-time / 8e-9)


def gate_level(time):
    # Let the gate level creep up from GATE_SETTLED_V under LO-rate ripple, which whole IF periods cancel
    return GATE_SETTLED_V + GATE_CREEP_V_PER_S * time + 0.2 * np.sin(np.pi * FIN * time)


def delayed(time, values, delay):
    return 1.8 * np.interp(time - delay, time, values)


def write(name, description, time, lo_i, lo_q, supply=None):
    columns = {"carrier": CARRIER_V * np.sin(2 * np.pi * FIN * time), "lo_i": lo_i, "lo_q": lo_q}
    if supply is not None:
        columns["supply"] = supply
        columns["tank_i"] = delayed(time, lo_i, TANK_DELAY_I)
        columns["tank_q"] = delayed(time, lo_q, TANK_DELAY_Q)
        columns["gate_cm"] = gate_level(time)
        columns["gate_settled"] = np.full_like(time, GATE_SETTLED_V)
    mixing = mixer_columns(time, TUNING_MIXER.get(name, BENCH_MIXER))
    columns.update(mixing)
    lines = [f"# generated by make_cases.py: {description}", " ".join(["time", *columns])]
    table = np.column_stack([time, *columns.values()])
    formats = ["%.6e"] + ["%.4f"] * 3 + ["%.6f"] * (len(columns) - 3 - len(mixing)) + ["%.5f"] * len(mixing)
    if supply is not None:
        formats[-4 - len(mixing):-len(mixing)] = ["%.4f", "%.4f", "%.6f", "%.6f"]
    for row in table:
        lines.append(" ".join(form % value for form, value in zip(formats, row)))
    with open(os.path.join(CASES, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {name} ({os.path.getsize(os.path.join(CASES, name)) // 1024} kB)")


def model_point(rng):
    """A model fit run: free-running until 30 ns, then locked at half the carrier."""
    steps = rng.uniform(4e-12, 6e-12, size=int(LONG_S / 4e-12) + 2)
    time = np.round(np.concatenate(([0.0], np.cumsum(steps))), 14)
    time = np.append(time[time < LONG_S - 1e-12], LONG_S)
    on = time >= MODEL_START_S

    # Carrier off, then on; outputs free-running, then locked
    carrier = np.where(on, CARRIER_V * np.sin(2 * np.pi * FIN * time), 0.0)
    columns = {"carrier": carrier}
    for name, (free_hz, free_v, locked_v, phase) in MODEL_OUTPUTS.items():
        free = free_v * np.sin(2 * np.pi * free_hz * time)
        locked = locked_v * np.sin(np.pi * FIN * time - np.radians(phase))
        columns[name] = np.where(on, locked, free)

    lines = ["# generated by make_cases.py: model fit run, "
             + ", ".join(f"{name} {f / 1e9:.2f} GHz {a * 1e3:.0f} mV free, {b * 1e3:.0f} mV at {c:.0f} deg locked"
                         for name, (f, a, b, c) in MODEL_OUTPUTS.items()),
             " ".join(["time", *columns])]
    for row in np.column_stack([time, *columns.values()]):
        lines.append(" ".join(["%.6e" % row[0]] + ["%.5f" % value for value in row[1:]]))
    with open(os.path.join(CASES, "model_point.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote model_point.dat ({os.path.getsize(os.path.join(CASES, 'model_point.dat')) // 1024} kB)")


def mixer_table(name, description, time, columns, form, cut=False):
    lines = [f"# generated by make_cases.py: {description}", " ".join(["time", *columns])]
    for row in np.column_stack([time, *columns.values()]):
        lines.append(" ".join(["%.6e" % row[0]] + [form % value for value in row[1:]]))

    # Stop halfway along the last row, as a killed run leaves it
    end = "\n"
    if cut:
        lines[-1] = lines[-1][:len(lines[-1]) // 2]
        end = ""
    with open(os.path.join(CASES, name), "w") as handle:
        handle.write("\n".join(lines) + end)
    print(f"wrote {name} ({os.path.getsize(os.path.join(CASES, name)) // 1024} kB)")


def quadrature_pair(time, amplitude, gain_db, error_deg, sign, phase_deg):
    """I and Q at the IF, Q at gain_db over I and sign * (90 + error_deg) degrees from it."""
    angle = 2 * np.pi * IF_HZ * time + np.radians(phase_deg)
    shift = np.radians(sign * (90 + error_deg))
    return amplitude * np.cos(angle), 10 ** (gain_db / 20) * amplitude * np.cos(angle + shift)


def sum_product(time, amplitude, phase_deg):
    # Add the RF + LO product that the IF taps carry, which whole IF periods cancel
    return 0.3 * amplitude * np.cos(2 * np.pi * SUM_HZ * time + np.radians(phase_deg))


def mixer_columns(time, gains):
    gain_i, gain_q, ref_i, ref_q, error_deg, sign = gains
    amplitude = MIXER_RF_V * 10 ** (gain_i / 20)
    if_i, if_q = quadrature_pair(time, amplitude, gain_q - gain_i, error_deg, sign, 35.0)
    reference = MIXER_RF_V * 10 ** (ref_i / 20)
    reference_i, reference_q = quadrature_pair(time, reference, ref_q - ref_i, 0.0, sign, 20.0)
    return {"rf": MIXER_RF_V * np.cos(2 * np.pi * RF_HZ * time),
            "if_i": if_i + sum_product(time, amplitude, 10.0),
            "if_q": if_q + sum_product(time, amplitude, 100.0),
            "ref_i": reference_i, "ref_q": reference_q}


def mixer_cases(rng):
    # Write I and Q alone over 4 IF periods
    length = round(4 / IF_HZ + MIXER_LEAD_S, 14)
    for name, (gain_db, error_deg, sign) in MIXER_IRR.items():
        time = time_grid(rng, length)
        i, q = quadrature_pair(time, MIXER_IF_V, gain_db, error_deg, sign, 25.0)
        i += sum_product(time, MIXER_IF_V, 10.0)
        q += sum_product(time, MIXER_IF_V, 100.0)
        description = (f"I {MIXER_IF_V * 1e3:.0f} mV at {IF_HZ / 1e6:.1f} MHz, Q {gain_db:+.1f} dB and "
                       f"{sign:+d} * (90 {error_deg:+.1f}) deg from I, each with 30% at RF + LO")
        mixer_table(f"{name}.dat", description, time, {"if_i": i, "if_q": q}, "%.4f")

    # Write whole tables over 2 IF periods only, to keep each file near 300 kB
    length = round(2 / IF_HZ + MIXER_LEAD_S, 14)
    for name, gains in MIXER_GAINS.items():
        time = time_grid(rng, length)
        gain_i, gain_q, ref_i, ref_q, error_deg, sign = gains
        description = (f"RF {MIXER_RF_V * 1e3:.0f} mV at {RF_HZ / 1e9:.4f} GHz, gains {gain_i:.2f} dB (I), "
                       f"{gain_q:.2f} dB (Q), {ref_i:.2f} dB (ref I), {ref_q:.2f} dB (ref Q), "
                       f"Q {sign:+d} * (90 {error_deg:+.1f}) deg from I")
        mixer_table(f"{name}.dat", description, time, mixer_columns(time, gains), "%.5f")

    # Write one IF period of the first gain case, cut short
    time = time_grid(rng, round(1 / IF_HZ + MIXER_LEAD_S, 14))
    mixer_table("mixer_cut.dat", "mixer_gain_i over one IF period, cut halfway along its last row",
                time, mixer_columns(time, MIXER_GAINS["mixer_gain_i"]), "%.5f", cut=True)


def sideband_pair(time, sign, upper_dbc, lower_dbc, amplitude, phase_deg):
    """I and Q whose I + jQ holds the wanted tone at sign * IF with the given sidebands 40 MHz either side.

    Around it sit what the bench records carry too: an image 38 dB down, a DC offset, the ripple itself,
    a third IF harmonic, the LO and RF feedthrough at the GHz, and a slow creep of the gain.
    """
    wanted = sign * IF_HZ
    creep = 1 + 0.004 * (time - time[-1] / 2) / time[-1]
    baseband = amplitude * creep * np.exp(1j * (2 * np.pi * wanted * time + np.radians(phase_deg)))
    for offset, level in ((RIPPLE_HZ, upper_dbc), (-RIPPLE_HZ, lower_dbc)):
        baseband += amplitude * 10 ** (level / 20) * np.exp(1j * (2 * np.pi * (wanted + offset) * time + 0.7))
    baseband += amplitude * 10 ** (-38 / 20) * np.exp(-1j * 2 * np.pi * wanted * time)
    baseband += 0.02 * amplitude * (1 + 1j)
    baseband += 0.01 * amplitude * np.exp(1j * 2 * np.pi * RIPPLE_HZ * time)
    baseband += 0.003 * amplitude * np.exp(1j * 2 * np.pi * 3 * wanted * time)
    i = baseband.real + 0.3 * amplitude * np.cos(2 * np.pi * FIN / 2 * time) + 0.1 * amplitude * np.cos(
        2 * np.pi * SUM_HZ * time)
    q = baseband.imag + 0.3 * amplitude * np.sin(2 * np.pi * FIN / 2 * time + 0.3)
    return i, q


def coarse_grid(rng, length):
    steps = rng.uniform(4e-12, 6e-12, size=int(length / 4e-12) + 2)
    time = np.round(np.concatenate(([0.0], np.cumsum(steps))), 14)
    return np.append(time[time < length - 1e-12], length)


def sideband_cases():
    rng = np.random.default_rng(SEED + 1)
    length = round(SIDEBAND_LENGTH_S + SIDEBAND_LEAD_S, 14)
    for name, (sign, upper, lower, floor_upper, floor_lower) in SIDEBANDS.items():
        time = coarse_grid(rng, length)
        if_i, if_q = sideband_pair(time, sign, upper, lower, 0.004, 20.0)
        ref_i, ref_q = sideband_pair(time, sign, floor_upper, floor_lower, 0.005, -50.0)
        description = (f"I + jQ at {sign:+d} * IF with sidebands {upper:+.1f} dBc above and {lower:+.1f} dBc "
                       f"below, the twin's at {floor_upper:+.1f} and {floor_lower:+.1f} dBc")
        mixer_table(f"{name}.dat", description, time, {"if_i": if_i, "if_q": if_q, "ref_i": ref_i, "ref_q": ref_q},
                    "%.6e")

    # Write 5 ns of the first case, cut short
    time = coarse_grid(rng, 5e-9)
    if_i, if_q = sideband_pair(time, 1, -52.0, -61.0, 0.004, 20.0)
    mixer_table("sideband_cut.dat", "5 ns of sideband_upper, cut halfway along its last row", time,
                {"if_i": if_i, "if_q": if_q, "ref_i": if_i, "ref_q": if_q}, "%.6e", cut=True)


def wake_record(rng, tau_i, tau_q, tau_gate, tau_line, difference):
    """A wake-up from power-down: pd falls, the outputs start and lock, the levels settle."""
    steps = rng.uniform(10e-12, 12e-12, size=int(WAKE_LENGTH_S / 10e-12) + 2)
    time = np.round(np.concatenate(([0.0], np.cumsum(steps))), 14)
    time = np.append(time[time < WAKE_LENGTH_S - 1e-12], WAKE_LENGTH_S)
    after = np.maximum(time - WAKE_PD_S, 0.0)
    running = np.maximum(after - WAKE_START_S, 0.0)

    # Let each output grow from zero and its phase settle from 30 degrees off
    def output(final, tau):
        envelope = 0.3 * (1 - np.exp(-running / 1.5e-9))
        phase = lambda t: final + WAKE_PHASE_DEG * np.exp(-np.maximum(t - WAKE_PD_S - WAKE_START_S, 0) / tau)
        return envelope * lo(time, 1.0, phase)

    columns = {"carrier": CARRIER_V * np.sin(2 * np.pi * FIN * time),
               "lo_i": output(20.0, tau_i * 1e-9), "lo_q": output(20.0 + difference, tau_q * 1e-9)}
    gate = GATE_SETTLED_V - (GATE_SETTLED_V - WAKE_VMIX_V) * np.exp(-after / (tau_gate * 1e-9))
    columns["gate_cm"] = gate + 0.2 * (running > 0) * np.sin(np.pi * FIN * time)
    columns["gate_settled"] = np.full_like(time, GATE_SETTLED_V)

    # Let vquad settle with tau_line and the other lines three times faster, each under LO-rate ripple
    for line, level in WAKE_LINES_V.items():
        tau = tau_line * 1e-9 * (1 if line == "vquad" else 1 / 3)
        columns[line] = level * (1 - np.exp(-after / tau)) + 0.01 * (running > 0) * np.sin(np.pi * FIN * time)
        columns[f"{line}_settled"] = np.full_like(time, level)
    columns["pd"] = 1.8 * np.clip(1 - (time - WAKE_PD_S) / 100e-12, 0, 1)
    columns["pd_supply"] = (np.where(time < WAKE_PD_S, WAKE_PD_CURRENT_A, 8e-3)
                            + 0.2e-6 * np.sin(2 * np.pi * 40e6 * time))
    return time, columns


def wake_cases():
    rng = np.random.default_rng(SEED + 2)
    for name, (tau_i, tau_q, tau_gate, tau_line, difference) in WAKE.items():
        time, columns = wake_record(rng, tau_i, tau_q, tau_gate, tau_line, difference)
        forms = ["%.6e"] + ["%.4f" if column.endswith("settled") or column in ("carrier", "lo_i", "lo_q", "pd")
                            else "%.5e" if column == "pd_supply" else "%.5f" for column in columns]
        description = (f"pd falls at {WAKE_PD_S * 1e9:.0f} ns, phases settle with {tau_i} and {tau_q} ns, "
                       f"the gate level with {tau_gate} ns, vquad with {tau_line} ns, Q {difference} deg after I")
        lines = [f"# generated by make_cases.py: {description}", " ".join(["time", *columns])]
        table = np.column_stack([time, *columns.values()])
        lines += [" ".join(form % value for form, value in zip(forms, row)) for row in table]
        with open(os.path.join(CASES, f"{name}.dat"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"wrote {name}.dat ({os.path.getsize(os.path.join(CASES, name + '.dat')) // 1024} kB)")


def main():
    os.makedirs(CASES, exist_ok=True)
    rng = np.random.default_rng(SEED)

    # Write the quadrature cases with a supply column
    quadrature = [
        # Offset Q so that its falling edge is not 180 degrees from its rising edge
        ("quad_89.dat", "I 10 deg 400 mV, Q rising edge at 99 deg, 250 mV with a 25 mV offset",
         (0.40, constant(10)), (0.25, constant(99 + edge_shift(0.25, 0.025)), 0.5, "sine", 0.025)),
        ("quad_91.dat", "I 140 deg, Q 231 deg, both 300 mV",
         (0.30, constant(140)), (0.30, constant(231))),
        ("quad_179p8.dat", "I 0 deg, Q 179.8 deg, each with 0.2 deg jitter, 300 mV",
         (0.30, jitter(rng, 0.0, 0.2)), (0.30, jitter(rng, 179.8, 0.2))),
        ("quad_wrap.dat", "I 179.9 deg, Q 89.9 deg, each with 0.2 deg jitter, 300 mV",
         (0.30, jitter(rng, 179.9, 0.2)), (0.30, jitter(rng, 89.9, 0.2))),
        ("quad_cml.dat", "CML-like tanh outputs, I 60 deg 300 mV, Q 152 deg 450 mV",
         (0.30, constant(60), 0.5, "cml"), (0.45, constant(152), 0.5, "cml")),
        ("unlocked_i.dat", "I at 1.01 times half the carrier, Q 90 deg",
         (0.30, constant(0), 0.505), (0.30, constant(90))),
    ]
    for name, description, lo_i, lo_q in quadrature:
        time = time_grid(rng, SHORT_S)
        write(name, description, time, lo(time, *lo_i), lo(time, *lo_q), steady_supply(time))

    # Write a settling supply on a step that follows its ripple
    time = correlated_grid(rng, SHORT_S, 0.7)
    write("supply_mean.dat",
          "I 30 deg, Q 120 deg, supply 9.5 mA + 1.0 mA at the carrier + 0.6 mA exp(-t / 8 ns)",
          time, lo(time, 0.35, constant(30)), lo(time, 0.35, constant(120)), settling_supply(time))

    # Write the lock and tuning cases
    short = [
        ("alias_q.dat", "I 0 deg, Q at the carrier frequency",
         (0.30, constant(0)), (0.30, constant(90), 1.0)),
        ("drift_step.dat", "I 20 deg with a 1.5 deg step, Q 110 deg with a 0.3 deg step",
         (0.30, step(20, 1.5, SHORT_S)), (0.30, step(110, 0.3, SHORT_S))),
        ("tuning_low.dat", "I 40 deg 360 mV with a 0.4 deg step, Q 112 deg 340 mV",
         (0.36, step(40, 0.4, SHORT_S)), (0.34, constant(112))),
        ("tuning_mid.dat", "I 20 deg 300 mV, Q 111 deg 350 mV with a 0.7 deg step",
         (0.30, constant(20)), (0.35, step(111, 0.7, SHORT_S))),
        ("tuning_high.dat", "I 5 deg 330 mV, Q 113 deg 290 mV",
         (0.33, constant(5)), (0.29, constant(113))),
    ]
    for name, description, lo_i, lo_q in short:
        time = time_grid(rng, SHORT_S)
        write(name, description, time, lo(time, *lo_i), lo(time, *lo_q))

    # Write 40 MHz phase modulation over the supply bench window
    long = [
        ("ripple_i.dat", "I 30 deg with 2.5 deg peak at 40 MHz, Q 120 deg",
         ripple(30, 2.5), constant(120)),
        ("ripple_both.dat", "I 30 deg and Q 120 deg, both with the same 2.5 deg peak at 40 MHz",
         ripple(30, 2.5), ripple(120, 2.5)),
        ("ripple_q.dat", "I 30 deg, Q 120 deg with 1.2 deg peak at 40 MHz",
         constant(30), ripple(120, 1.2, 0.9)),
    ]
    for name, description, phase_i, phase_q in long:
        time = time_grid(rng, LONG_S)
        write(name, description, time, lo(time, 0.30, phase_i), lo(time, 0.30, phase_q))

    # Write a model fit run
    model_point(rng)

    # Write the mixer cases
    mixer_cases(rng)

    # Write the ripple sideband cases
    sideband_cases()

    # Write the wake-up cases
    wake_cases()


if __name__ == "__main__":
    main()
