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


@pytest.fixture(scope="module")
def pair():
    return coils.CoilPair(3, 308 * UM, WIDTH, SPACING, THICKNESS, 450 * UM, 20 * UM, 30 * UM, 902 * UM)


def rectangle_circuit(shift):
    """Ports 10 um apart, two 350 um lines 5 um wide and a straight 10 um coil across their ends."""
    offset = np.array([shift, 0.0])
    port_p, port_n = np.array([-5 * UM, 0.0]) + offset, np.array([5 * UM, 0.0]) + offset
    p_line = np.array([[-5 * UM, 0.0], [-5 * UM, 350 * UM]]) + offset
    n_line = np.array([[5 * UM, 0.0], [5 * UM, 350 * UM]]) + offset
    coil = np.array([[-5 * UM, 350 * UM], [5 * UM, 350 * UM]]) + offset
    return coils.closed_circuit(port_p, port_n, p_line, n_line, coil, False, 5 * UM, 5 * UM)


def test_closed_rectangles_by_hand():
    # Two 10 x 350 um circuits 50 um apart, wound the same way. Grover's parallel filaments,
    # M(l, d) = mu0 l / 2 pi (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l), with mu0 l / 2 pi = 7e-11 H:
    # M(350, 50) = 7e-11 x 1.776825 = 124.378 pH, M(350, 60) = 7e-11 x 1.620844 = 113.459 pH,
    # M(350, 40) = 7e-11 x 1.973227 = 138.126 pH. The lines: like pairs 50 um apart add, the
    # unlike pairs 60 and 40 um apart subtract: 2 x 124.378 - 113.459 - 138.126 = -2.8294 pH.
    # The coil segments and the links through the tank lie collinear, 40 um apart, and add
    # 1e-7 x (60 ln 60 + 40 ln 40 - 2 x 50 ln 50) um = +0.20136 pH each.
    # Each coil against the other's link, 354 um apart: -1e-7 x 10 x 10 / 353.55 um = -0.02828 pH each.
    # M = -2.8294 + 2 x 0.20136 - 2 x 0.02828 = -2.4833 pH.
    # L of one circuit: bars of 365.63 pH (350 um) and 3.7414 pH (10 um, 5 x 1.26 um), less the
    # lines' 229.38 pH and the short sides' 0.0286 pH, twice each: 2 x (365.63 + 3.7414 - 229.38
    # - 0.0286) = 279.93 pH, so k = -2.4833 / 279.93 = -0.008871.
    first, second = rectangle_circuit(0.0), rectangle_circuit(50 * UM)
    mutual = coils.mutual_inductance(first.segments, second.segments)
    inductance = coils.self_inductance(first.segments, first.widths, THICKNESS)
    print(f"rectangles M {mutual * 1e12:+.4f} pH, L {inductance * 1e12:.2f} pH", flush=True)
    assert len(first.starts) == 4
    assert mutual == pytest.approx(-2.4833e-12, rel=1e-3)
    assert inductance == pytest.approx(279.93e-12, rel=1e-3)
    assert mutual / inductance == pytest.approx(-0.008871, rel=1e-3)
    assert sum(coils.coupling_terms(first, second).values()) == pytest.approx(mutual, rel=1e-9)


def test_routes_take_the_lead_length(pair):
    for route in ("straight", "up-across"):
        centre, coil_centre, normal = coils.lead_route(route, np.array([-52.37, 34.2]) * UM, -451 * UM, pair)
        length = np.sum(np.linalg.norm(np.diff(centre, axis=0), axis=1))
        print(f"{route}: {length / UM:.2f} um, coil at {coil_centre[1] / UM:.1f} um", flush=True)
        assert length == pytest.approx(pair.lead_length, rel=1e-9)
        assert coil_centre[0] == pytest.approx(-451 * UM)
        assert np.linalg.norm(centre[-1] - centre[-2]) == pytest.approx(pair.pitch)
    with pytest.raises(coils.GeometryError):
        coils.lead_route("across-up", np.array([-52.37, 34.2]) * UM, -451 * UM, pair)


def test_crossing_one_coil_flips_the_coil_term(pair):
    plain = coils.closed_coupling("straight", "none", pair)
    crossed = coils.closed_coupling("straight", "q", pair)
    print("k plain {:+.5f}, Q crossed {:+.5f}".format(plain["k"], crossed["k"]), flush=True)
    assert [coils.winding_sense(circuit) for circuit in plain["circuits"]] == ["cw", "ccw"]
    assert [coils.winding_sense(circuit) for circuit in crossed["circuits"]] == ["cw", "cw"]

    # Flip the coil terms of Q and keep the term between the leads
    assert plain["terms"]["coil", "coil"] > 0
    assert crossed["terms"]["coil", "coil"] == pytest.approx(-plain["terms"]["coil", "coil"], rel=1e-9)
    assert crossed["terms"]["lead", "coil"] == pytest.approx(-plain["terms"]["lead", "coil"], rel=1e-9)
    assert plain["terms"]["lead", "lead"] > 0
    assert crossed["terms"]["lead", "lead"] == pytest.approx(plain["terms"]["lead", "lead"], rel=0.05)
    assert abs(crossed["k"]) < 0.7 * abs(plain["k"])

    # Check the parts against the whole and the closed rings against the coils alone
    for result in (plain, crossed):
        first, second = result["circuits"]
        assert result["mutual"] == pytest.approx(coils.mutual_inductance(first.segments, second.segments), rel=1e-9)
    ring = coils.self_inductance(plain["circuits"][0].part(coil=True), WIDTH, THICKNESS)
    assert plain["terms"]["coil", "coil"] / ring == pytest.approx(0.00108, rel=0.05)


def run_script(*arguments):
    print("coil_coupling.py " + " ".join(arguments), flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_cli_prints_the_closed_circuit_coupling(pair):
    result = run_script("--route", "up-across", "--crossed", "q")
    assert result.returncode == 0, result.stderr
    assert "up-across leads, ends crossed at coil Q" in result.stdout
    line = next(line for line in result.stdout.splitlines() if line.startswith("closed-circuit k"))
    expected = coils.closed_coupling("up-across", "q", pair)["k"]
    assert float(line.split()[2]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("arguments", [("--centre-spacing", "300"), ("--route", "across-up"),
                                       ("--lead-length", "200")])
def test_cli_refuses_a_bad_closed_circuit(arguments):
    result = run_script(*arguments)
    assert result.returncode != 0
    assert "coil_coupling:" in result.stderr


def test_tank_ports_match_the_layout():
    gds = ROOT / "build" / "layout" / "dividers.gds"
    import klayout.db as database

    assert gds.exists(), f"{gds} is missing: run make layout"
    layout = database.Layout()
    layout.read(str(gds))
    labels = {}
    for layer in layout.layer_indexes():
        for shape in layout.cell("dividers").shapes(layer).each():
            if shape.is_text():
                labels[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    print("ports " + ", ".join(f"{name} {labels[name]}" for name in ("ti_p", "ti_n", "tq_p", "tq_n")), flush=True)
    for side in ("i", "q"):
        for port, name in zip(coils.TANK_PORTS[side], (f"t{side}_p", f"t{side}_n")):
            assert labels[name][0] == pytest.approx(port[0], abs=0.01)
            assert labels[name][1] + 0.6 == pytest.approx(port[1], abs=0.01)
