# Coil coupling and lead figures

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

# One BLAS thread, as in the script under test
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "coil_coupling.py"
sys.path.insert(0, str(ROOT / "scripts"))
import coil_coupling as coils  # noqa: E402

UM = 1e-6
MU0 = 4e-7 * math.pi
D_OUT, WIDTH, SPACING, THICKNESS = 300 * UM, 10 * UM, 2 * UM, 1.26 * UM
RADIUS = D_OUT / 2


def grover_parallel(length, distance):
    """Two equal parallel filaments side by side."""
    return MU0 * length / (2 * math.pi) * (math.log(length / distance + math.sqrt(1 + (length / distance) ** 2))
                                           - math.sqrt(1 + (distance / length) ** 2) + distance / length)


def filament(start, end):
    return np.array([start], dtype=float), np.array([end], dtype=float)


def square_loop(side, centre):
    """Counter-clockwise square loop as four segments."""
    corners = np.array([[1, -1], [1, 1], [-1, 1], [-1, -1]]) * side / 2 + centre
    return corners, np.roll(corners, -1, axis=0)


@pytest.fixture(scope="module")
def coil():
    print("summing the default coil", flush=True)
    segments = coils.octagon_spiral(3, D_OUT, WIDTH, SPACING)
    return segments, coils.self_inductance(segments, WIDTH, THICKNESS)


@pytest.mark.parametrize("length_um, distance_um", [(100, 12), (100, 50), (300, 10), (124, 2)])
@pytest.mark.parametrize("closed_form", [True, False])
def test_parallel_filaments_match_grover(length_um, distance_um, closed_form):
    length, distance = length_um * UM, distance_um * UM
    print(f"filaments {length_um} um long, {distance_um} um apart, closed form {closed_form}", flush=True)
    mutual = coils.segment_mutual(*filament((0, 0), (length, 0)), *filament((0, distance), (length, distance)),
                                  closed_form=closed_form)[0]
    assert mutual == pytest.approx(grover_parallel(length, distance), rel=1e-3)


def test_parallel_filaments_reversed_and_offset():
    # Compare the closed form with a fine quadrature for antiparallel, staggered and collinear pairs
    cases = [((0, 0), (80, 0), (150, 30), (20, 30)), ((0, 0), (80, 0), (100, 0), (200, 0))]
    for start1, end1, start2, end2 in cases:
        first = filament(np.array(start1) * UM, np.array(end1) * UM)
        second = filament(np.array(start2) * UM, np.array(end2) * UM)
        exact = coils.segment_mutual(*first, *second)[0]
        assert exact == pytest.approx(coils.segment_mutual(*first, *second, order=400, closed_form=False)[0],
                                      rel=1e-6)


def test_perpendicular_corner_has_no_mutual():
    mutual = coils.segment_mutual(*filament((0, 0), (100 * UM, 0)), *filament((0, 0), (0, 100 * UM)))
    assert mutual[0] == 0.0


def test_small_loops_follow_the_dipole_result():
    # Coplanar loops wound the same way: M = -mu0 a^4 / (4 pi D^3) = -1.25e-16 H for a = 10 um, D = 200 um
    side, distance = 10 * UM, 200 * UM
    mutual = coils.mutual_inductance(square_loop(side, (0, 0)), square_loop(side, (distance, 0)))
    dipole = -MU0 * side**4 / (4 * math.pi * distance**3)
    print(f"loop mutual {mutual:.4e} H, dipole {dipole:.4e} H", flush=True)
    assert mutual < 0
    assert mutual == pytest.approx(dipole, rel=0.02)


def test_mohan_by_hand():
    # n = 2, d_out = 200 um, w = 20 um, s = 10 um: d_in = 200 - 80 - 20 = 100 um, d_avg = 150 um,
    # rho = 100 / 300 = 1/3, L = mu0 4 150e-6 (1.07 / 2) (ln(2.29 x 3) + 0.19 / 9)
    # = 4.0338e-10 H x (1.92716 + 0.02111) = 0.78590 nH
    assert coils.mohan_inductance(2, 200 * UM, 20 * UM, 10 * UM) == pytest.approx(0.78590e-9, rel=1e-4)


def test_segment_method_agrees_with_mohan(coil):
    _, inductance = coil
    sheet = coils.mohan_inductance(3, D_OUT, WIDTH, SPACING)
    print(f"segments {inductance * 1e9:.4f} nH, current sheet {sheet * 1e9:.4f} nH", flush=True)
    assert inductance == pytest.approx(sheet, rel=0.10)


def test_coupling_falls_as_the_cube(coil):
    segments, inductance = coil
    ratios = (2, 3, 4, 6, 8)
    table = {ratio: coils.coupling(segments, ratio * RADIUS, inductance) for ratio in ratios}
    print("k " + ", ".join(f"{ratio} radii {k:+.5f}" for ratio, k in table.items()), flush=True)
    assert all(k < 0 for k in table.values())
    assert all(abs(table[near]) > abs(table[far]) for near, far in zip(ratios, ratios[1:]))
    assert table[8] / table[4] == pytest.approx(1 / 8, rel=0.20)


@pytest.mark.parametrize("bound", [0.0015, 0.001])
def test_spacing_search_meets_the_bound(coil, bound):
    segments, inductance = coil
    spacing = coils.least_spacing(segments, inductance, D_OUT, bound)
    k = coils.coupling(segments, spacing, inductance)
    print(f"|k| <= {bound}: {spacing / UM:.1f} um, k {k:+.6f}", flush=True)
    assert abs(k) <= bound
    assert abs(k) >= 0.99 * bound


def test_lead_by_hand():
    # Bar 350 x 5 x 1.26 um: 7e-11 H x (ln(700 / 6.26) + 0.50049 + 6.26 / 1050) = 365.6 pH,
    # filaments 10 um apart: 7e-11 H x 3.2769 = 229.4 pH, so the loop is 2 (365.6 - 229.4) = 272.5 pH
    assert coils.lead_inductance(350 * UM, 5 * UM, THICKNESS, 10 * UM) == pytest.approx(272.5e-12, rel=1e-3)
    # 0.00632 x 350 x 5 + 0.03885 x 2 x 350 = 11.06 + 27.195 fF
    assert coils.line_capacitance(350 * UM, 5 * UM) == pytest.approx(38.255e-15, rel=1e-4)


@pytest.mark.parametrize("turns, width_um", [(0, 10), (3, 60), (13, 10)])
def test_bad_geometry_is_refused(turns, width_um):
    with pytest.raises(ValueError):
        coils.octagon_spiral(turns, D_OUT, width_um * UM, SPACING)
    with pytest.raises(ValueError):
        coils.mohan_inductance(turns, D_OUT, width_um * UM, SPACING)
    print(f"coil_coupling.py --turns {turns} --width {width_um}", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), "--turns", str(turns), "--width", str(width_um)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "coil_coupling:" in result.stderr
