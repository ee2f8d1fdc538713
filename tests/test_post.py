# Post-script tests

import itertools
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, POST)
import measure  # noqa: E402

FIN = 4.88e9
SHORT_S = 20.2e-9
WINDOW_S = math.floor(20e-9 * FIN) / FIN

# Known answers of the generated tuning cases: difference, I and Q swing
TUNING = {
    "tuning_low": (72.0, 360.0, 340.0),
    "tuning_mid": (91.0, 300.0, 350.0),
    "tuning_high": (108.0, 330.0, 290.0),
}

# Tank columns of the quadrature cases lag their LO columns by 5 and 6 ps
TANK_SHIFT_DEG = 360 * FIN / 2 * 1e-12

# Known peak movement of the cycle phase difference
RIPPLE = {"ripple_i": 2.5, "ripple_both": 0.0, "ripple_q": 1.2}

BENCH_FILES = {
    "quadrature": {"quadrature.dat": "quad_89"},
    "lock": {"lock.dat": "quad_89"},
    "tuning": {"tuning_0_31.dat": "tuning_low", "tuning_16_16.dat": "tuning_mid",
               "tuning_31_0.dat": "tuning_high"},
    "supply": {"supply_16_16.dat": "ripple_i", "supply_0_31.dat": "ripple_both",
               "supply_31_0.dat": "ripple_q"},
}


# Case files and run folders

def case_lines(name):
    path = os.path.join(CASES, f"{name}.dat")
    assert os.path.isfile(path), f"{path} is missing: run tests/make_cases.py"
    with open(path) as handle:
        return handle.read().split("\n")[:-1]


def header_index(lines):
    return next(k for k, line in enumerate(lines) if not line.startswith("#"))


def swap_outputs(lines):
    """Rename I to Q and back, so the same data gives I and Q in the other order."""
    lines = list(lines)
    k = header_index(lines)
    names = {"lo_i": "lo_q", "lo_q": "lo_i", "tank_i": "tank_q", "tank_q": "tank_i"}
    lines[k] = " ".join(names.get(name, name) for name in lines[k].split())
    return lines


def edit_column(lines, column, change):
    lines = list(lines)
    k = header_index(lines)
    position = lines[k].split().index(column)
    for row in range(k + 1, len(lines)):
        fields = lines[row].split()
        fields[position] = f"{change(float(fields[position])):.6g}"
        lines[row] = " ".join(fields)
    return lines


def drop_column(lines, column):
    lines = list(lines)
    k = header_index(lines)
    position = lines[k].split().index(column)
    for row in range(k, len(lines)):
        fields = lines[row].split()
        del fields[position]
        lines[row] = " ".join(fields)
    return lines


def keep_rows(lines, condition):
    k = header_index(lines)
    return lines[:k + 1] + [line for line in lines[k + 1:] if condition(float(line.split()[0]))]


def write_lines(path, lines, end="\n"):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + end)


def make_run(folder, files, swap=False, edit=None):
    """Write a run folder from cases, given as {bench file: case name}."""
    os.makedirs(folder, exist_ok=True)
    for target, name in files.items():
        lines = case_lines(name)
        if swap:
            lines = swap_outputs(lines)
        if edit:
            lines = edit(lines)
        write_lines(os.path.join(folder, target), lines)
    return str(folder)


def run(script, *args, env=None):
    # Hold numpy to one BLAS thread, because its idle threads cost more CPU than
    # the measurement on a shared machine.
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["OPENBLAS_NUM_THREADS"] = "1"
    environment.update(env or {})
    return subprocess.run([sys.executable, os.path.join(POST, f"{script}.py"), *args],
                          capture_output=True, text=True, env=environment, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)", line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def bench(script, folder, files, swap=False, edit=None):
    return figures(run(script, make_run(folder, files, swap, edit)))


# Phase difference

@pytest.mark.parametrize("name, difference, tolerance", [
    ("quad_89", 89.0, 0.02),
    ("quad_91", 91.0, 0.02),
    ("quad_179p8", 179.8, 0.06),
    ("quad_wrap", 90.0, 0.06),
    ("quad_cml", 92.0, 0.02),
    ("supply_mean", 90.0, 0.02),
])
@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_quadrature_phase(tmp_path, name, difference, tolerance, swap):
    tank = (difference + TANK_SHIFT_DEG) % 180
    if swap:
        tank = (180 - difference - TANK_SHIFT_DEG) % 180
        difference = (180 - difference) % 180
    result = bench("quadrature", tmp_path, {"quadrature.dat": name}, swap)
    assert result["diff_deg"] == pytest.approx(difference, abs=tolerance)
    assert result["error_deg"] == pytest.approx(difference - 90, abs=tolerance)
    assert result["tank_error_deg"] == pytest.approx(tank - 90, abs=tolerance)
    assert result["locked"] == 1
    assert result["drift_deg"] < 0.45


@pytest.mark.parametrize("name", ["quad_89", "quad_91", "quad_179p8", "quad_cml"])
def test_quadrature_mirror(tmp_path, name):
    forward = bench("quadrature", tmp_path / "iq", {"quadrature.dat": name})
    backward = bench("quadrature", tmp_path / "qi", {"quadrature.dat": name}, swap=True)
    assert abs(forward["error_deg"]) > 0.9
    assert backward["error_deg"] == pytest.approx(-forward["error_deg"], abs=2e-4)


def test_phase_reduction_keeps_range():
    class Phase:
        def __init__(self, phase):
            self.phase = phase
    assert measure.difference_deg(Phase(10.0), Phase(10.0 - 1e-14)) == 0.0
    assert measure.difference_deg(Phase(179.9), Phase(89.9)) == pytest.approx(90.0)
    assert measure.difference_deg(Phase(-0.1), Phase(359.7)) == pytest.approx(179.8)


# Swing and drift picks

@pytest.mark.parametrize("name, swing_i, swing_q", [
    ("quad_89", 400.0, 250.0),
    ("quad_cml", 300.0, 450.0),
])
@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_quadrature_swing(tmp_path, name, swing_i, swing_q, swap):
    if swap:
        swing_i, swing_q = swing_q, swing_i
    result = bench("quadrature", tmp_path, {"quadrature.dat": name}, swap)
    assert result["swing_i_mv"] == pytest.approx(swing_i, abs=0.5)
    assert result["swing_q_mv"] == pytest.approx(swing_q, abs=0.5)


@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_quadrature_drift_takes_larger(tmp_path, swap):
    result = bench("quadrature", tmp_path, {"quadrature.dat": "unlocked_i"}, swap)
    assert result["locked"] == 0
    assert result["drift_deg"] > 100


@pytest.mark.parametrize("name, locked, low, high", [
    ("quad_89", 1, 0.0, 0.05),
    ("tuning_mid", 1, 0.67, 0.73),
    ("drift_step", 0, 1.47, 1.53),
    ("unlocked_i", 0, 100.0, 180.0),
    ("alias_q", 0, 0.0, 0.05),
])
@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_lock(tmp_path, name, locked, low, high, swap):
    result = bench("lock", tmp_path, {"lock.dat": name}, swap)
    assert result["locked"] == locked
    assert low <= result["drift_deg"] <= high


@pytest.mark.parametrize("order", list(itertools.permutations(TUNING)), ids="-".join)
@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_tuning(tmp_path, order, swap):
    files = dict(zip(("tuning_0_31.dat", "tuning_16_16.dat", "tuning_31_0.dat"), order))
    result = bench("tuning", tmp_path, files, swap)

    differences = [TUNING[name][0] for name in order]
    if swap:
        differences = [180 - difference for difference in differences]
    assert result["low_deg"] == pytest.approx(min(differences[0], differences[2]), abs=0.02)
    assert result["high_deg"] == pytest.approx(max(differences[0], differences[2]), abs=0.02)
    assert result["mid_deg"] == pytest.approx(differences[1], abs=0.02)

    # The 0.7 degree step of tuning_mid, the 290 mV Q of tuning_high, and the
    # cross-code ratio 360 / 290 (a per-pair ratio would give 1.34 dB)
    assert result["drift_deg"] == pytest.approx(0.7, abs=0.03)
    assert result["swing_mv"] == pytest.approx(290.0, abs=0.5)
    assert result["imbalance_db"] == pytest.approx(20 * math.log10(360 / 290), abs=0.01)
    assert result["locked"] == 1


# Mixer figures of the bench cases: gains of I, Q, reference I and reference Q in
# dB, with Q 0.5 degrees from quadrature (make_cases.py, BENCH_MIXER and TUNING_MIXER)
def image_rejection_db(gain_db, error_deg):
    ratio = 10 ** (gain_db / 20)
    cosine = math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def test_quadrature_mixer(tmp_path):
    result = bench("quadrature", tmp_path, {"quadrature.dat": "quad_89"})
    assert result["gain_i_db"] == pytest.approx(-5.60, abs=0.01)
    assert result["gain_q_db"] == pytest.approx(-5.70, abs=0.01)
    assert result["ref_gain_q_db"] == pytest.approx(-6.15, abs=0.01)

    # I sits 0.50 dB over its twin and Q 0.45 dB, so I is the worst
    assert result["gain_vs_ideal_db"] == pytest.approx(0.50, abs=0.01)
    assert result["gain_match_db"] == pytest.approx(0.10, abs=0.01)
    assert result["irr_db"] == pytest.approx(image_rejection_db(-0.10, 0.5), abs=0.02)
    assert result["ref_irr_db"] == pytest.approx(image_rejection_db(-0.05, 0.0), abs=0.02)

    # The gate level creeps up from its settled level by 0.3 mV/ns, so over the last IF period of
    # the 20.2 ns record it sits 5.08 mV high
    assert result["gate_settle_mv"] == pytest.approx(0.3 * (20.2 - 32 / 4.88 / 2), abs=0.01)


@pytest.mark.parametrize("order", list(itertools.permutations(TUNING)))
def test_tuning_mixer_takes_worst_pair(tmp_path, order):
    files = dict(zip(("tuning_0_31.dat", "tuning_16_16.dat", "tuning_31_0.dat"), order))
    result = bench("tuning", tmp_path, files)

    # Gain match +0.05, -0.08 and +0.03 dB; each pair's worst quad 0.56, 0.48 and 0.77 dB over its twin
    assert result["gain_match_db"] == pytest.approx(-0.08, abs=0.01)
    assert result["gain_vs_ideal_db"] == pytest.approx(0.77, abs=0.01)
    position = dict(zip(order, ("0_31", "16_16", "31_0")))
    assert result[f"gain_match_db_{position['tuning_mid']}"] == pytest.approx(-0.08, abs=0.01)


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_tuning_unlocked_pair(tmp_path, position, swap):
    names = list(TUNING)
    names[position] = "unlocked_i"
    files = dict(zip(("tuning_0_31.dat", "tuning_16_16.dat", "tuning_31_0.dat"), names))
    result = bench("tuning", tmp_path, files, swap)
    assert result["locked"] == 0


# Window alignment

@pytest.mark.parametrize("cut", [0.1234e-9, 0.2871e-9])
def test_record_start_cut(tmp_path, cut):
    whole = bench("quadrature", tmp_path / "whole", {"quadrature.dat": "quad_89"})
    part = bench("quadrature", tmp_path / "part", {"quadrature.dat": "quad_89"},
                 edit=lambda lines: keep_rows(lines, lambda time: time >= cut))
    assert part.keys() == whole.keys()
    for name in whole:
        assert part[name] == pytest.approx(whole[name], abs=2e-4), name


def test_record_end_cut(tmp_path):
    whole = bench("quadrature", tmp_path / "whole", {"quadrature.dat": "quad_89"})
    part = bench("quadrature", tmp_path / "part", {"quadrature.dat": "quad_89"},
                 edit=lambda lines: keep_rows(lines, lambda time: time <= SHORT_S - 0.1357e-9))
    for name, tolerance in [("error_deg", 0.01), ("swing_i_mv", 0.5), ("swing_q_mv", 0.5),
                            ("supply_ma", 1e-3), ("locked", 0)]:
        assert part[name] == pytest.approx(whole[name], abs=tolerance), name


# Supply current and ripple

def settled_mean(start, end):
    """Mean in mA of 9.5 mA + 0.6 mA exp(-t / 8 ns) over whole carrier periods."""
    return 9.5 + 0.6 * 8e-9 * (math.exp(-start / 8e-9) - math.exp(-end / 8e-9)) / (end - start)


def test_supply_current(tmp_path):
    result = bench("quadrature", tmp_path, {"quadrature.dat": "supply_mean"})
    assert result["supply_ma"] == pytest.approx(settled_mean(SHORT_S - WINDOW_S, SHORT_S), abs=2e-3)
    assert result["supply_last_ma"] == result["supply_ma"]
    assert result["supply_first_ma"] == pytest.approx(settled_mean(0, WINDOW_S), abs=2e-3)


def test_supply_case_defeats_sample_mean():
    data = np.loadtxt(os.path.join(CASES, "supply_mean.dat"), comments="#", skiprows=2)
    inside = data[:, 0] >= SHORT_S - WINDOW_S
    plain = data[inside, 4].mean() * 1e3
    assert plain - settled_mean(SHORT_S - WINDOW_S, SHORT_S) > 0.05


def test_steady_supply(tmp_path):
    result = bench("quadrature", tmp_path, {"quadrature.dat": "quad_89"})
    for name in ("supply_ma", "supply_first_ma", "supply_last_ma"):
        assert result[name] == pytest.approx(9.5, abs=1e-3), name


@pytest.mark.parametrize("shift", [0, 1, 2])
@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_supply_ripple(tmp_path, shift, swap):
    pairs = ("16_16", "0_31", "31_0")
    names = list(RIPPLE)[shift:] + list(RIPPLE)[:shift]
    files = {f"supply_{pair}.dat": name for pair, name in zip(pairs, names)}
    result = bench("supply", tmp_path, files, swap)
    for pair, name in zip(pairs, names):
        tolerance = 0.05 if RIPPLE[name] == 0 else 0.1
        assert result[f"phase_ripple_{pair}_deg"] == pytest.approx(RIPPLE[name], abs=tolerance), pair
    assert result["phase_ripple_deg"] == pytest.approx(2.5, abs=0.1)
    assert result["locked"] == 1


# Run folder

def test_folder_from_environment(tmp_path):
    folder = make_run(tmp_path, BENCH_FILES["lock"])
    assert figures(run("lock", env={"SIGNOFF_DIR": folder}))["locked"] == 1


@pytest.mark.parametrize("script", list(BENCH_FILES))
def test_no_folder(tmp_path, script):
    result = run(script)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no run folder" in result.stderr


# Bad input

def scale(column, factor):
    return lambda lines: edit_column(lines, column, lambda value: value * factor)


def cut_last_line(lines):
    return lines[:-1] + [lines[-1][:-12]]


def garble(lines):
    lines = list(lines)
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[2] = fields[2][:3] + "x" + fields[2][4:]
    lines[middle] = " ".join(fields)
    return lines


def drop_field(lines):
    lines = list(lines)
    middle = len(lines) // 3
    lines[middle] = " ".join(lines[middle].split()[:-1])
    return lines


def swap_rows(lines):
    lines = list(lines)
    middle = len(lines) // 2
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    return lines


def short_record(lines):
    return keep_rows(lines, lambda time: time >= 5e-9)


def flat_carrier(lines):
    return edit_column(lines, "carrier", lambda value: value * 0.01)


def not_finite(lines):
    lines = list(lines)
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[3] = "nan"
    lines[middle] = " ".join(fields)
    return lines


FAULTS = {
    "flat_i": (scale("lo_i", 0.01), "lo_i is flat"),
    "flat_q": (scale("lo_q", 0.01), "lo_q is flat"),
    "flat_carrier": (flat_carrier, "carrier is flat"),
    "truncated_row": (cut_last_line, "truncated"),
    "garbled": (garble, "not numeric"),
    "not_finite": (not_finite, "not finite"),
    "no_crossings": (lambda lines: edit_column(lines, "lo_q", abs), "lo_q has 0 rising crossings"),
    "short_row": (drop_field, "fields"),
    "no_column": (lambda lines: drop_column(lines, "lo_q"), "no column lo_q"),
    "time_order": (swap_rows, "time does not increase"),
    "short_record": (short_record, "window needs"),
}


def expect_failure(result, script, words):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()[-1]
    assert message.startswith(f"{script}: ")
    assert words in message


@pytest.mark.parametrize("fault", list(FAULTS))
@pytest.mark.parametrize("script", list(BENCH_FILES))
def test_bad_file(tmp_path, script, fault):
    edit, words = FAULTS[fault]
    files = BENCH_FILES[script]
    last = list(files)[-1]
    make_run(tmp_path, files)
    make_run(tmp_path, {last: files[last]}, edit=edit)
    expect_failure(run(script, str(tmp_path)), script, words)


@pytest.mark.parametrize("script", list(BENCH_FILES))
def test_truncated_without_end_of_line(tmp_path, script):
    files = BENCH_FILES[script]
    last = list(files)[-1]
    make_run(tmp_path, files)
    lines = case_lines(files[last])
    write_lines(os.path.join(tmp_path, last), lines[:-1] + [lines[-1][:-5]], end="")
    expect_failure(run(script, str(tmp_path)), script, "truncated")


@pytest.mark.parametrize("script", list(BENCH_FILES))
def test_missing_file(tmp_path, script):
    files = BENCH_FILES[script]
    last = list(files)[-1]
    make_run(tmp_path, files)
    os.remove(os.path.join(tmp_path, last))
    expect_failure(run(script, str(tmp_path)), script, f"{last} is missing")


def test_negative_supply(tmp_path):
    make_run(tmp_path, BENCH_FILES["quadrature"], edit=scale("supply", -1))
    expect_failure(run("quadrature", str(tmp_path)), "quadrature", "not the positive current")


def test_missing_folder(tmp_path):
    expect_failure(run("quadrature", str(tmp_path / "absent")), "quadrature", "does not exist")


@pytest.mark.parametrize("script", ["quadrature", "lock"])
def test_supply_column_only_for_quadrature(tmp_path, script):
    # Extra columns are ignored, and quadrature alone needs the supply current
    files = BENCH_FILES[script]
    make_run(tmp_path, files, edit=lambda lines: drop_column(lines, "supply"))
    result = run(script, str(tmp_path))
    if script == "quadrature":
        expect_failure(result, script, "no column supply")
    else:
        assert figures(result)["locked"] == 1


# Library pieces

def test_crossings_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = np.array([-1.0, -0.5, 0.5, 1.0, -1.0, -0.2, 0.6])
    crossings = measure.rising_crossings(time, values, 0.25)
    assert crossings == pytest.approx([1.5, 5.25])


def test_crossings_ignore_ringing():
    time = np.arange(8.0)
    values = np.array([-1.0, 0.1, -0.05, 0.1, 1.0, 0.05, -0.05, 0.05])
    assert measure.rising_crossings(time, values, 0.25) == pytest.approx([2 + 0.05 / 0.15])


def test_interpolate_extends_ends():
    assert measure.interpolate([-1.0, 0.5, 3.0], [0.0, 1.0, 2.0], [0.0, 2.0, 3.0]) == pytest.approx(
        [-2.0, 1.0, 4.0])


def test_cases_say_who_wrote_them():
    for name in sorted(os.listdir(CASES)):
        with open(os.path.join(CASES, name)) as handle:
            assert handle.readline().startswith("# generated by make_cases.py"), name


# Drawn core bench

@pytest.mark.parametrize("name, difference", [("quad_89", 89.0), ("quad_91", 91.0), ("quad_179p8", 179.8)])
@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_core_phase(tmp_path, name, difference, swap):
    difference = (difference + TANK_SHIFT_DEG) % 180
    if swap:
        difference = (180 - difference) % 180
    result = bench("core", tmp_path, {"core.dat": name}, swap)
    assert result["error_deg"] == pytest.approx(difference - 90, abs=0.06)
    assert set(result) == {"error_deg", "drift_deg"}


@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_core_refuses_unlocked(tmp_path, swap):
    result = run("core", make_run(tmp_path, {"core.dat": "unlocked_i"}, swap))
    assert result.returncode == 1
    assert "is not locked" in result.stderr
    assert "error_deg" not in result.stdout


def test_core_bad_files(tmp_path):
    # Truncated record
    folder = make_run(tmp_path / "cut", {"core.dat": "quad_89"})
    with open(os.path.join(folder, "core.dat")) as handle:
        text = handle.read()
    with open(os.path.join(folder, "core.dat"), "w") as handle:
        handle.write(text[:-25])
    result = run("core", folder)
    assert result.returncode == 1 and "truncated" in result.stderr

    # Outputs under the LO names alone, which the core bench never writes
    folder = make_run(tmp_path / "lo", {"core.dat": "quad_89"},
                      edit=lambda lines: drop_column(drop_column(lines, "tank_i"), "tank_q"))
    result = run("core", folder)
    assert result.returncode == 1 and "no column tank_i" in result.stderr

    # No record at all
    os.makedirs(tmp_path / "empty")
    result = run("core", str(tmp_path / "empty"))
    assert result.returncode == 1 and "missing" in result.stderr
