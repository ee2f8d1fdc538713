# Mixer figure tests

import cmath
import math
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import measure  # noqa: E402
import mixer  # noqa: E402

FIN = 4.88e9
IF_HZ = FIN / 32
RF_HZ = FIN / 2 + IF_HZ

# Known answers of the image rejection cases: Q gain over I in dB, phase error
# in degrees, and the sign of the frequency that holds the wanted tone
IRR = {
    "mixer_irr_phase_pos": (0.0, 1.0, -1),
    "mixer_irr_phase_neg": (0.0, 1.0, 1),
    "mixer_irr_gain": (0.1, 0.0, -1),
    "mixer_irr_both": (-0.3, 2.5, 1),
}

# Known gains in dB of the whole tables: if_i, if_q, ref_i, ref_q, then the real
# pair's phase error, the sign of its wanted tone, and which twin differs most
GAINS = {
    "mixer_gain_i": (-5.20, -4.55, -3.92, -3.97, 2.0, -1, "i"),
    "mixer_gain_q": (-4.30, -2.75, -3.95, -3.90, -1.5, 1, "q"),
}


def rejection_db(gain_db, error_deg):
    """Image rejection of Q = g cos(wt + 90 + error) against I = cos(wt), worked by hand."""
    gain = 10 ** (gain_db / 20)
    cross = 2 * gain * math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + cross + gain ** 2) / (1 - cross + gain ** 2))


def load(name, columns=mixer.COLUMNS):
    path = os.path.join(CASES, f"{name}.dat")
    assert os.path.isfile(path), f"{path} is missing: run tests/make_cases.py"
    return measure.read_table(path, columns)


def jittered(length, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 3e-12, size=int(length / 2e-12) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= length]


# Image rejection

def test_hand_worked_figure():
    assert rejection_db(0.0, 1.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=1e-9)
    assert rejection_db(0.0, 1.0) == pytest.approx(41.18, abs=0.005)


@pytest.mark.parametrize("name", list(IRR))
def test_image_rejection(name):
    gain_db, error_deg, sign = IRR[name]
    columns = load(name, ("if_i", "if_q"))
    window = mixer.if_window(columns["time"], IF_HZ, 4)
    irr_db, irr_sign = mixer.image_rejection(columns["time"], columns["if_i"], columns["if_q"], IF_HZ, window)
    assert irr_db == pytest.approx(rejection_db(gain_db, error_deg), abs=0.01)
    assert irr_sign == sign


def test_image_sign_does_not_change_the_figure():
    results = []
    for name in ("mixer_irr_phase_pos", "mixer_irr_phase_neg"):
        columns = load(name, ("if_i", "if_q"))
        window = mixer.if_window(columns["time"], IF_HZ, 4)
        results.append(mixer.image_rejection(columns["time"], columns["if_i"], columns["if_q"], IF_HZ, window))
    assert results[0][0] == pytest.approx(results[1][0], abs=0.01)
    assert results[0][1] == -results[1][1]


# Conversion gain

@pytest.mark.parametrize("name", list(GAINS))
def test_mixer_figures(name):
    gain_i, gain_q, ref_i, ref_q, error_deg, sign, farther = GAINS[name]
    result = dict(mixer.mixer_figures(load(name), IF_HZ, RF_HZ, 2))
    assert list(result) == ["irr_db", "irr_sign", "gain_i_db", "gain_q_db", "ref_gain_i_db", "ref_gain_q_db",
                            "gain_vs_ideal_db", "gain_match_db", "ref_gain_match_db", "ref_irr_db"]
    assert result["gain_i_db"] == pytest.approx(gain_i, abs=0.01)
    assert result["gain_q_db"] == pytest.approx(gain_q, abs=0.01)
    assert result["ref_gain_i_db"] == pytest.approx(ref_i, abs=0.01)
    assert result["ref_gain_q_db"] == pytest.approx(ref_q, abs=0.01)
    assert result["gain_match_db"] == pytest.approx(gain_i - gain_q, abs=0.01)
    assert result["ref_gain_match_db"] == pytest.approx(ref_i - ref_q, abs=0.01)
    assert result["irr_db"] == pytest.approx(rejection_db(gain_q - gain_i, error_deg), abs=0.01)
    assert result["irr_sign"] == sign
    assert result["ref_irr_db"] == pytest.approx(rejection_db(ref_q - ref_i, 0.0), abs=0.01)

    # Check the pick, which differs from the other twin's shift and from its own magnitude
    shifts = {"i": gain_i - ref_i, "q": gain_q - ref_q}
    other = shifts["q" if farther == "i" else "i"]
    assert abs(shifts[farther]) > abs(other) + 0.5
    assert result["gain_vs_ideal_db"] == pytest.approx(shifts[farther], abs=0.01)


def test_picks_cover_both_twins_and_signs():
    picks = {}
    for name, (gain_i, gain_q, ref_i, ref_q, _, _, farther) in GAINS.items():
        picks[farther] = gain_i - ref_i if farther == "i" else gain_q - ref_q
    assert set(picks) == {"i", "q"}
    assert picks["i"] < 0 < picks["q"]


def test_conversion_gain_on_a_sine():
    time = jittered(14e-9)
    rf = 0.15 * np.cos(2 * np.pi * RF_HZ * time + 0.4)
    output = 0.06 * np.cos(2 * np.pi * IF_HZ * time - 1.1)
    window = mixer.if_window(time, IF_HZ, 2)
    gain_db = mixer.conversion_gain_db(time, output, rf, IF_HZ, RF_HZ, window)
    assert gain_db == pytest.approx(20 * math.log10(0.06 / 0.15), abs=1e-3)


# Tone

@pytest.mark.parametrize("frequency, periods", [(RF_HZ, 34), (IF_HZ, 2), (FIN + IF_HZ, 66)])
def test_tone_on_a_sine(frequency, periods):
    time = jittered(14e-9)
    values = 0.3 * np.cos(2 * np.pi * frequency * time + math.radians(40)) + 0.05
    start = 0.1234e-9
    amplitude = mixer.tone(time, values, frequency, start, start + periods / frequency)
    assert abs(amplitude / cmath.rect(0.3, math.radians(40)) - 1) < 1e-4


def test_tone_ignores_other_whole_periods():
    time = jittered(14e-9)
    values = np.cos(2 * np.pi * RF_HZ * time) + np.cos(2 * np.pi * (FIN + IF_HZ) * time)
    assert abs(mixer.tone(time, values, IF_HZ, 0.2e-9, 0.2e-9 + 2 / IF_HZ)) < 1e-5


# Bad input

def test_window_not_whole_periods():
    time = jittered(14e-9)
    values = np.cos(2 * np.pi * IF_HZ * time)
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        mixer.tone(time, values, IF_HZ, 0.1e-9, 0.1e-9 + 1.5 / IF_HZ)
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        mixer.tone(time, values, RF_HZ, 0.1e-9, 0.1e-9 + 1 / IF_HZ + 1e-12)


def test_empty_window():
    time = jittered(14e-9)
    with pytest.raises(measure.MeasureError, match="empty"):
        mixer.tone(time, np.cos(time), IF_HZ, 1e-9, 1e-9)


def test_record_shorter_than_window():
    columns = load("mixer_irr_phase_pos", ("if_i", "if_q"))
    with pytest.raises(measure.MeasureError, match="5 IF periods need"):
        mixer.if_window(columns["time"], IF_HZ, 5)
    with pytest.raises(measure.MeasureError, match="record covers"):
        mixer.tone(columns["time"], columns["if_i"], IF_HZ, 0.2e-9, 0.2e-9 + 5 / IF_HZ)


def test_flat_record():
    columns = load("mixer_gain_i")
    time = columns["time"]
    window = mixer.if_window(time, IF_HZ, 2)
    flat = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError, match="is flat"):
        mixer.image_rejection(time, flat, flat, IF_HZ, window)
    with pytest.raises(measure.MeasureError, match="if_i is flat"):
        mixer.mixer_figures(dict(columns, if_i=flat), IF_HZ, RF_HZ, 2)
    with pytest.raises(measure.MeasureError, match="RF source is flat"):
        mixer.mixer_figures(dict(columns, rf=flat), IF_HZ, RF_HZ, 2)


def test_truncated_record():
    with pytest.raises(measure.MeasureError, match="truncated"):
        load("mixer_cut")


# Ripple sidebands

SIDEBAND_COLUMNS = ("if_i", "if_q", "ref_i", "ref_q")

# Known sidebands of the generated records in dBc: upper and lower of the real pair, then of the twin
SIDEBANDS = {
    "sideband_upper": (-52.0, -61.0, -95.0, -88.0),
    "sideband_lower": (-66.0, -47.5, -84.0, -101.0),
}


@pytest.mark.parametrize("name", list(SIDEBANDS))
def test_sidebands_of_known_records(name):
    upper, lower, floor_upper, floor_lower = SIDEBANDS[name]
    result = dict(mixer.sideband_figures(load(name, SIDEBAND_COLUMNS), IF_HZ, 50e-9))
    print(name, {key: round(value, 2) for key, value in result.items()}, flush=True)
    assert result["sideband_upper_dbc"] == pytest.approx(upper, abs=0.1)
    assert result["sideband_lower_dbc"] == pytest.approx(lower, abs=0.1)
    assert result["sideband_dbc"] == pytest.approx(max(upper, lower), abs=0.1)
    assert result["sideband_floor_dbc"] == pytest.approx(max(floor_upper, floor_lower), abs=0.3)


def test_sidebands_follow_the_wanted_side():
    # The wanted tone sits at +IF in one record and at -IF in the other, so a fit that
    # always took +IF would read the image there, 38 dB down
    upper = dict(mixer.sideband_figures(load("sideband_upper", SIDEBAND_COLUMNS), IF_HZ, 50e-9))
    lower = dict(mixer.sideband_figures(load("sideband_lower", SIDEBAND_COLUMNS), IF_HZ, 50e-9))
    assert upper["sideband_upper_dbc"] > upper["sideband_lower_dbc"] + 6
    assert lower["sideband_lower_dbc"] > lower["sideband_upper_dbc"] + 6


def test_sidebands_on_a_pure_modulation():
    # 1% amplitude modulation at the ripple frequency gives -46.02 dBc on either side
    time = jittered(60e-9)
    envelope = 1 + 0.01 * np.cos(2 * np.pi * mixer.RIPPLE_HZ * time)
    i = 0.004 * envelope * np.cos(2 * np.pi * IF_HZ * time)
    q = 0.004 * envelope * np.sin(2 * np.pi * IF_HZ * time)
    upper, lower = mixer.ripple_sidebands(time, i, q, IF_HZ, mixer.RIPPLE_HZ, 9e-9, 59e-9)
    assert upper == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert lower == pytest.approx(20 * math.log10(0.005), abs=0.01)


def test_sideband_window_too_short():
    columns = load("sideband_upper", SIDEBAND_COLUMNS)
    with pytest.raises(measure.MeasureError, match="cannot part tones"):
        mixer.sideband_figures(columns, IF_HZ, 25e-9)
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        mixer.sideband_figures(columns, IF_HZ, 40e-9)
    with pytest.raises(measure.MeasureError, match="record covers"):
        mixer.sideband_figures(columns, IF_HZ, 75e-9)


def test_sidebands_of_a_flat_record():
    columns = load("sideband_upper", SIDEBAND_COLUMNS)
    flat = np.full_like(columns["time"], 0.5)
    with pytest.raises(measure.MeasureError, match="is flat"):
        mixer.sideband_figures(dict(columns, if_i=flat, if_q=flat), IF_HZ, 50e-9)
    with pytest.raises(measure.MeasureError, match="no column"):
        mixer.sideband_figures({key: value for key, value in columns.items() if key != "ref_q"}, IF_HZ, 50e-9)


def test_truncated_sideband_record():
    with pytest.raises(measure.MeasureError, match="truncated"):
        load("sideband_cut", SIDEBAND_COLUMNS)
