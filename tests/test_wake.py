# Wake-up post-script tests

import math

import pytest

from test_post import bench, drop_column, edit_column, figures, header_index, keep_rows, make_run, run

# Known answers of the generated wake cases: pd crosses half its level 50 ps after it starts to
# fall at 8 ns, the outputs start 5 ns after that and settle 30 degrees by exp(-t / tau) to within
# 1 degree, and the gate level rises 0.8 V by exp(-t / tau) to within 5 mV.
PD_EDGE_S = 8.05e-9
START_S = 5e-9
LO_PERIOD_S = 2 / 4.88e9


def lock_s(tau_ns):
    return START_S - 0.05e-9 + tau_ns * 1e-9 * math.log(30)


def gate_s(tau_ns):
    return tau_ns * 1e-9 * math.log(0.8 / 0.005) - 0.05e-9


def vquad_s(tau_ns):
    """vquad rises from 0 to 1.60 V by exp(-t / tau) from the start of the pd edge."""
    return tau_ns * 1e-9 * math.log(1.60 / 0.005) - 0.05e-9


def pd_current_ua():
    """Mean of 2.5 uA + 0.2 uA sin(2 pi 40 MHz t) from 2 ns to 1 ns before the pd edge."""
    start, end = 2e-9, PD_EDGE_S - 1e-9
    omega = 2 * math.pi * 40e6
    return 2.5 + 0.2 * (math.cos(omega * start) - math.cos(omega * end)) / (omega * (end - start))


@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_wake_takes_the_latest_output(tmp_path, swap):
    result = bench("wake", tmp_path, {"wake.dat": "wake_lock"}, swap)
    first, second = ("lock_i_us", "lock_q_us") if not swap else ("lock_q_us", "lock_i_us")
    print(f"wake_lock: {result}")
    assert result[first] == pytest.approx(1e6 * lock_s(8.0), abs=1e6 * LO_PERIOD_S)
    assert result[second] == pytest.approx(1e6 * lock_s(3.0), abs=1e6 * LO_PERIOD_S)
    assert result["wake_us"] == pytest.approx(1e6 * lock_s(8.0), abs=1e6 * LO_PERIOD_S)
    assert result["pd_fall_ns"] == pytest.approx(PD_EDGE_S * 1e9, abs=0.01)
    assert result["error_deg"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_wake_takes_the_gate_level(tmp_path, swap):
    result = bench("wake", tmp_path, {"wake.dat": "wake_gate"}, swap)
    print(f"wake_gate: {result}")
    assert result["gate_us"] == pytest.approx(1e6 * gate_s(10.0), abs=1e6 * LO_PERIOD_S)
    assert result["wake_us"] == pytest.approx(result["gate_us"], abs=1e-9)
    assert max(result["lock_i_us"], result["lock_q_us"]) == pytest.approx(1e6 * lock_s(6.0),
                                                                            abs=1e6 * LO_PERIOD_S)


@pytest.mark.parametrize("swap", [False, True], ids=["iq", "qi"])
def test_wake_takes_the_slowest_line(tmp_path, swap):
    result = bench("wake", tmp_path, {"wake.dat": "wake_line"}, swap)
    print(f"wake_line: {result}")
    assert result["vquad_us"] == pytest.approx(1e6 * vquad_s(8.0), abs=1e6 * LO_PERIOD_S)
    assert result["vtail_us"] < result["vquad_us"] / 2
    assert result["wake_us"] == pytest.approx(result["vquad_us"], abs=1e-9)


def test_wake_after_a_short_pulse(tmp_path):
    """pd low at first, high from 3 ns: the wake is timed from the same edge, with no power-down current."""
    def pulse(lines):
        header = header_index(lines)
        position = lines[header].split().index("pd")
        rows = []
        for line in lines[header + 1:]:
            fields = line.split()
            if float(fields[0]) < 3e-9:
                fields[position] = "0.0000"
            rows.append(" ".join(fields))
        return lines[:header + 1] + rows

    whole = bench("wake", tmp_path / "whole", {"wake.dat": "wake_lock"})
    part = bench("wake", tmp_path / "pulse", {"wake.dat": "wake_lock"}, edit=pulse)
    assert "pd_current_ua" not in part
    assert part["wake_us"] == pytest.approx(whole["wake_us"], abs=1e-9)
    assert part["pd_fall_ns"] == pytest.approx(whole["pd_fall_ns"], abs=1e-6)


def test_power_down_current(tmp_path):
    result = bench("wake", tmp_path, {"wake.dat": "wake_lock"})
    assert result["pd_current_ua"] == pytest.approx(pd_current_ua(), abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("wake_stuck", "vquad ends"),
    ("wake_skew", "not in quadrature"),
])
def test_wake_not_reached(tmp_path, case, message):
    """A record that is not awake at its end gives no wake-up time, only the power-down current."""
    result = run("wake", make_run(tmp_path, {"wake.dat": case}))
    print(f"{case}: {result.stderr.strip()}")
    values = figures(result)
    assert "wake_us" not in values
    assert values["awake"] == 0
    assert values["pd_current_ua"] == pytest.approx(pd_current_ua(), abs=0.01)
    assert message in result.stderr


def test_wake_cut_short(tmp_path):
    """A record cut at 30 ns ends before the outputs lock, so it gives no wake-up time."""
    result = run("wake", make_run(tmp_path, {"wake.dat": "wake_lock"},
                                  edit=lambda lines: keep_rows(lines, lambda time: time <= 30e-9)))
    print(f"cut short: {result.stderr.strip()}")
    values = figures(result)
    assert "wake_us" not in values and values["awake"] == 0
    assert "not locked" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1] + [lines[-1][:len(lines[-1]) // 2]], "line"),
    (lambda lines: drop_column(lines, "gate_settled"), "gate_settled"),
    (lambda lines: drop_column(lines, "vbuf"), "vbuf"),
    (lambda lines: drop_column(lines, "pd_supply"), "pd_supply"),
    (lambda lines: edit_column(lines, "pd_supply", lambda value: -value), "not the positive current"),
    (lambda lines: edit_column(lines, "pd", lambda value: 0.0), "never rises"),
])
def test_wake_fails_on_bad_record(tmp_path, edit, message):
    result = run("wake", make_run(tmp_path, {"wake.dat": "wake_lock"}, edit=edit))
    print(f"bad record: {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
