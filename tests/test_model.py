# Phase-domain model, its fit and the model bench's measurements

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import adler  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "model" / "ilfd_adler.osdi"
FC = 4.88e9
LOCK_ABOVE = 0.042
LOCK_BELOW = 0.049


def closed_form_theta(x, k):
    """K sin(t) = s (1 + K cos(t)) with s = x K / sqrt(1 - K^2), solved for t."""
    s = x * k / math.sqrt(1 - k * k)
    return math.atan(s) + math.asin(s / (k * math.sqrt(1 + s * s)))


def f0_at(x):
    """Free-running frequency that puts half the carrier x lock ranges away."""
    return FC / 2 / (1 + x * (LOCK_ABOVE if x >= 0 else LOCK_BELOW))


def run_model_deck(tmp_path, f0_i, f0_q, k):
    """Run the two-instance deck as the model bench does and return its figures."""
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing: run make model")
    return model.model_difference(tmp_path, "deck", FC, (f0_i, LOCK_ABOVE, LOCK_BELOW),
                                  (f0_q, LOCK_ABOVE, LOCK_BELOW), 1 + k)


@pytest.mark.parametrize("k", [0.35, 2 / math.pi])
@pytest.mark.parametrize("x", [0.4, -0.4])
def test_locked_theta_closed_form(x, k):
    assert adler.locked_theta(x, k) == pytest.approx(closed_form_theta(x, k), abs=1e-9)


@pytest.mark.parametrize("k", [0.35, 2 / math.pi])
@pytest.mark.parametrize("x", [0.4, -0.4])
def test_verilog_a_closed_form(tmp_path, x, k):
    """I detuned by 0.4 of the lock range on either side, Q at its centre."""
    print(f"model deck at x = {x}, K = {k:.3f}", flush=True)
    diff, drift = run_model_deck(tmp_path, f0_at(x), f0_at(0.0), k)
    expected = 90 - math.degrees(closed_form_theta(x, k)) / 2
    assert drift < 0.01
    assert diff == pytest.approx(expected, abs=0.02)


def test_verilog_a_strong_slope():
    """At K = 2/pi the centre slope is sqrt((1 + K)/(1 - K)) times the sine law's."""
    k = 2 / math.pi
    slope = (closed_form_theta(1e-4, k) - closed_form_theta(-1e-4, k)) / 2e-4
    assert slope == pytest.approx(math.sqrt((1 + k) / (1 - k)), rel=1e-4)
    assert slope == pytest.approx(2.12, abs=0.01)


def test_verilog_a_unlocked(tmp_path):
    """Past the edge the phase keeps slipping."""
    diff, drift = run_model_deck(tmp_path, f0_at(1.05), f0_at(0.0), 0.35)
    assert drift > 1


def test_verilog_a_edge_sides(tmp_path):
    """At 0.99 of the lower side's range I still locks, since the sides differ."""
    above = FC / 2 / (1 - 0.99 * LOCK_BELOW)
    diff, drift = run_model_deck(tmp_path, above, f0_at(0.0), 0.35)
    assert drift < 0.01
    assert diff == pytest.approx(90 - math.degrees(adler.locked_theta(-0.99, 0.35)) / 2, abs=0.05)


@pytest.mark.parametrize("k", [0.2, 0.37, 0.6])
def test_fit_k_known(k):
    points = [(x, adler.swing_ratio(x, k)) for x in (-0.95, -0.6, -0.2, 0.3, 0.8, 0.97)]
    fitted, residual = adler.fit_k(points)
    assert fitted == pytest.approx(k, abs=1e-4)
    assert residual < 1e-4


@pytest.mark.parametrize("points", [[], [(0.5, float("nan"))], [(1.3, 1.1)], [(0.2, -1.0)]])
def test_fit_k_garbled(points):
    with pytest.raises(ValueError):
        adler.fit_k(points)


def test_free_running_between_codes():
    """Exact on a 1/sqrt(C) law, and refuses codes outside the measured ones."""
    def law(code):
        return 1 / (2 * math.pi * math.sqrt(5e-9 * (800e-15 + code * 1.7e-15)))
    codes = [0, 8, 16, 24, 31]
    frequencies = [law(code) for code in codes]
    for code in (3, 12, 16, 29):
        assert adler.free_running(code, codes[::-1], frequencies[::-1]) == pytest.approx(law(code), rel=1e-12)
    with pytest.raises(ValueError):
        adler.free_running(32, codes, frequencies)


def known_points(k, table, low, high):
    """Edge points and pairs made from the equations, as a fit run would measure them."""
    def point(fc, fine_i, fine_q, locked=True):
        entry = {"fc": fc, "fine_i": fine_i, "fine_q": fine_q, "locked": locked,
                 "f0_i": table["i"][fine_i], "f0_q": table["q"][fine_q], "diff_deg": 90.0}
        for side, code in (("i", fine_i), ("q", fine_q)):
            lock = (high / (2 * table[side][16]) - 1, 1 - low / (2 * table[side][16]))
            x = adler.detuning(fc, table[side][code], *lock)
            entry[f"free_{side}_mv"] = 500.0
            entry[f"locked_{side}_mv"] = 500.0 * adler.swing_ratio(x, k) if locked else 300.0
        return entry

    edges = [point(fc, 16, 16) for fc in (4.75e9, 4.80e9, 4.95e9, 5.05e9, 5.10e9)]
    edges += [point(5.25e9, 16, 16, locked=False), point(4.65e9, 16, 16, locked=False)]
    pairs = [point(FC, a, b) for a, b in model.PAIRS]
    return pairs, edges


def test_fit_known_record():
    """The fit gives back K, the lock ranges and the f0 table that made the record."""
    table = {"i": {0: 2.52e9, 8: 2.50e9, 16: 2.48e9, 24: 2.46e9, 31: 2.445e9},
             "q": {0: 2.521e9, 8: 2.501e9, 16: 2.479e9, 24: 2.459e9, 31: 2.446e9}}
    low, high = 4.72e9, 5.16e9
    pairs, edges = known_points(0.41, table, low, high)
    fit = model.fit_points(pairs, edges, low / 1e9, high / 1e9)
    assert fit["k"] == pytest.approx(0.41, abs=1e-4)
    assert fit["lock"]["i"][0] == pytest.approx(high / (2 * 2.48e9) - 1, rel=1e-12)
    assert fit["lock"]["q"][1] == pytest.approx(1 - low / (2 * 2.479e9), rel=1e-12)
    assert fit["table"]["q"][24] == 2.459e9


def test_fit_without_swing_points_fails():
    table = {"i": {code: 2.48e9 for code in (0, 8, 16, 24, 31)},
             "q": {code: 2.48e9 for code in (0, 8, 16, 24, 31)}}
    pairs, edges = known_points(0.41, table, 4.72e9, 5.16e9)
    for pair in pairs:
        pair["locked"] = False
    with pytest.raises(model.BenchError, match="swing points"):
        model.fit_points(pairs, edges[:1], 4.72, 5.16)


def swing_fit(k):
    """Pairs and the fit of a record whose swings follow the law at k."""
    table = {"i": {0: 2.52e9, 8: 2.50e9, 16: 2.48e9, 24: 2.46e9, 31: 2.445e9},
             "q": {0: 2.521e9, 8: 2.501e9, 16: 2.479e9, 24: 2.459e9, 31: 2.446e9}}
    low, high = 4.72e9, 5.16e9
    pairs, edges = known_points(k, table, low, high)
    return pairs, model.fit_points(pairs, edges, low / 1e9, high / 1e9)


def test_phase_k_known_pair():
    """K from the (8, 24) phase point is the K that made it, with the swings made for another K."""
    pairs, fit = swing_fit(0.45)
    for pair in pairs:
        pair["diff_deg"] = adler.phase_difference_deg(pair["fc"], (pair["f0_i"], *fit["lock"]["i"]),
                                                      (pair["f0_q"], *fit["lock"]["q"]), 0.31)
    assert fit["k"] == pytest.approx(0.45, abs=1e-4)
    assert model.phase_k(pairs, fit["lock"]) == pytest.approx(0.31, abs=1e-6)


def test_phase_k_out_of_range_fails():
    pairs, fit = swing_fit(0.45)

    # A difference past what any K gives, and a pair that did not lock
    for pair in pairs:
        pair["diff_deg"] = 150.0
    with pytest.raises(model.BenchError, match="no K"):
        model.phase_k(pairs, fit["lock"])
    for pair in pairs:
        pair["locked"] = False
    with pytest.raises(model.BenchError, match="no locked"):
        model.phase_k(pairs, fit["lock"])


def copy_case(folder, edit=None):
    folder.mkdir(exist_ok=True)
    text = (CASES / "model_point.dat").read_text()
    (folder / "model.dat").write_text(edit(text) if edit else text)
    return folder


def swap_columns(text):
    lines = text.split("\n")
    index = next(n for n, line in enumerate(lines) if line.startswith("time"))
    lines[index] = lines[index].replace("lo_i", "LO").replace("lo_q", "lo_i").replace("LO", "lo_q")
    lines[index] = lines[index].replace("tank_i", "TK").replace("tank_q", "tank_i").replace("TK", "tank_q")
    return "\n".join(lines)


@pytest.mark.parametrize("swap", [False, True])
def test_measure_point(tmp_path, swap):
    """Free-running frequency and swing, locked swing and difference, in both orders."""
    found = model.measure_point(copy_case(tmp_path / "run", swap_columns if swap else None), 0, 31)
    first, second = ("q", "i") if swap else ("i", "q")
    assert found[f"f0_{first}"] == pytest.approx(2.50e9, rel=2e-5)
    assert found[f"f0_{second}"] == pytest.approx(2.45e9, rel=2e-5)
    assert found[f"free_{first}_mv"] == pytest.approx(550, rel=2e-3)
    assert found[f"free_{second}_mv"] == pytest.approx(500, rel=2e-3)
    assert found[f"locked_{first}_mv"] == pytest.approx(700, rel=2e-3)
    assert found[f"locked_{second}_mv"] == pytest.approx(740, rel=2e-3)
    assert found["locked"]
    assert found["diff_deg"] == pytest.approx(84.0 if swap else 96.0, abs=0.05)


def test_measure_point_missing(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(model.BenchError, match="missing"):
        model.measure_point(tmp_path / "run", 0, 31)


@pytest.mark.parametrize("edit", [
    lambda text: text[:len(text) * 2 // 3],
    lambda text: text.replace("\n3.0", "\n3.0x", 1),
    lambda text: text.replace("tank_q", "tank_x"),
])
def test_measure_point_garbled(tmp_path, edit):
    with pytest.raises(model.BenchError):
        model.measure_point(copy_case(tmp_path / "run", edit), 0, 31)


def test_model_deck_failure(tmp_path, monkeypatch):
    """A model deck that prints no difference fails the bench."""
    broken = tmp_path / "model"
    broken.mkdir()
    text = (ROOT / "model" / "quadrature.sp").read_text().replace('echo "diff_deg', 'echo "nodiff_deg')
    (broken / "quadrature.sp").write_text(text)
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.BenchError, match="model run"):
        run_model_deck(tmp_path, f0_at(0.2), f0_at(0.0), 0.35)
