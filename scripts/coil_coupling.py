#!/usr/bin/env python3
# Coupling of the I and Q coils

import argparse
import math
import os
import sys

# One BLAS thread, because sign-off runs many scripts side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

MU0 = 4e-7 * math.pi
UM = 1e-6

# Magic's sky130A extraction of metal5 to substrate, per um^2 and per um of edge
AREA_CAP = 0.00632e-15
FRINGE_CAP = 0.03885e-15

GAUSS_ORDER = 48
SPACINGS_IN_RADII = (2, 2.5, 3, 4, 5, 6, 8)


class GeometryError(ValueError):
    pass


def inner_diameter(turns, d_out, width, spacing):
    return d_out - 2 * turns * width - 2 * (turns - 1) * spacing


def check_coil(turns, d_out, width, spacing):
    if int(turns) != turns or turns < 1:
        raise GeometryError(f"{turns} turns: a coil needs a whole number of at least one")
    if width <= 0 or spacing < 0:
        raise GeometryError(f"width {width / UM:g} um must be positive and spacing {spacing / UM:g} um not negative")
    if inner_diameter(turns, d_out, width, spacing) <= 0:
        raise GeometryError(f"{turns} turns of {width / UM:g} um do not fit in {d_out / UM:g} um")


def octagon_spiral(turns, d_out, width, spacing, centre=(0.0, 0.0)):
    """Start and end points of the centre-line segments, outer turn first, counter-clockwise."""
    check_coil(turns, d_out, width, spacing)
    angles = math.pi / 8 + np.arange(8) * math.pi / 4
    unit_corners = np.column_stack([np.cos(angles), np.sin(angles)])
    flats = d_out - width - 2 * np.arange(int(turns)) * (width + spacing)
    corners = (flats[:, None, None] / 2 / math.cos(math.pi / 8) * unit_corners).reshape(-1, 2) + centre

    # Close each turn on the first corner of the next one, and the last turn on itself
    points = np.vstack([corners, corners[-8]])
    return points[:-1], points[1:]


def bar_inductance(length, width, thickness):
    """Partial self-inductance of a rectangular bar."""
    section = width + thickness
    return MU0 * length / (2 * math.pi) * (np.log(2 * length / section) + 0.50049 + section / (3 * length))


def _parallel_primitive(x, distance):
    # Drop the terms that cancel between the four corners, so collinear filaments
    # (distance 0) stay finite as long as they do not overlap.
    collinear = np.abs(x) * np.log(np.maximum(np.abs(x), 1e-300))
    offset = x * np.arcsinh(x / np.where(distance > 0, distance, 1.0)) - np.hypot(x, distance)
    return np.where(distance > 0, offset, collinear)


def segment_mutual(start1, end1, start2, end2, order=GAUSS_ORDER, closed_form=True):
    """Neumann mutual inductance of straight filaments, pair by pair."""
    step1, step2 = end1 - start1, end2 - start2
    length1, length2 = np.linalg.norm(step1, axis=-1), np.linalg.norm(step2, axis=-1)
    dot = np.sum(step1 * step2, axis=-1)
    cross = step1[:, 0] * step2[:, 1] - step1[:, 1] * step2[:, 0]
    parallel = (np.abs(cross) < 1e-9 * length1 * length2) & closed_form
    result = np.zeros(len(step1))

    # Integrate parallel pairs in closed form along the first filament
    if parallel.any():
        axis = step1[parallel] / length1[parallel, None]
        relative = start2[parallel] - start1[parallel]
        begin = np.sum(relative * axis, axis=-1)
        end = begin + np.sum(step2[parallel] * axis, axis=-1)
        across = np.abs(relative[:, 0] * axis[:, 1] - relative[:, 1] * axis[:, 0])
        across = np.where(across < 1e-9 * length1[parallel], 0.0, across)
        length = length1[parallel]
        result[parallel] = MU0 / (4 * math.pi) * (
            _parallel_primitive(length - begin, across) - _parallel_primitive(-begin, across)
            - _parallel_primitive(length - end, across) + _parallel_primitive(-end, across))

    # Integrate the others by Gauss-Legendre, skipping perpendicular pairs
    slanted = ~parallel & (np.abs(dot) > 1e-9 * length1 * length2)
    if slanted.any():
        nodes, weights = np.polynomial.legendre.leggauss(order)
        fraction = (1 + nodes)[None, :, None] / 2
        points1 = start1[slanted, None, :] + fraction * step1[slanted, None, :]
        points2 = start2[slanted, None, :] + fraction * step2[slanted, None, :]
        distance = np.linalg.norm(points1[:, :, None, :] - points2[:, None, :, :], axis=-1)
        integral = np.einsum("i,j,pij->p", weights, weights, 1 / distance)
        result[slanted] = MU0 / (4 * math.pi) * dot[slanted] / 4 * integral
    return result


def self_inductance(segments, width, thickness):
    starts, ends = segments
    first, second = np.triu_indices(len(starts), 1)
    mutual = segment_mutual(starts[first], ends[first], starts[second], ends[second])
    return np.sum(bar_inductance(np.linalg.norm(ends - starts, axis=-1), width, thickness)) + 2 * np.sum(mutual)


def mutual_inductance(segments1, segments2):
    (starts1, ends1), (starts2, ends2) = segments1, segments2
    first = np.repeat(np.arange(len(starts1)), len(starts2))
    second = np.tile(np.arange(len(starts2)), len(starts1))
    return np.sum(segment_mutual(starts1[first], ends1[first], starts2[second], ends2[second]))


def mohan_inductance(turns, d_out, width, spacing):
    """Current-sheet inductance of an octagonal spiral."""
    check_coil(turns, d_out, width, spacing)
    c1, c2, c3, c4 = 1.07, 2.29, 0.0, 0.19
    d_in = inner_diameter(turns, d_out, width, spacing)
    d_avg = (d_out + d_in) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * turns**2 * d_avg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho**2)


def coupling(coil, centre_spacing, coil_inductance):
    """Coupling to an identical coil wound the same way, centred a spacing away along x."""
    neighbour = tuple(points + np.array([centre_spacing, 0.0]) for points in coil)
    return mutual_inductance(coil, neighbour) / coil_inductance


def least_spacing(coil, coil_inductance, d_out, bound, tolerance=1e-4):
    """Least centre spacing with |k| at most the bound, by bisection from coils that touch."""
    def too_close(centre_spacing):
        return abs(coupling(coil, centre_spacing, coil_inductance)) > bound

    low, high = d_out, 2 * d_out
    if not too_close(low):
        return low
    while too_close(high):
        low, high = high, 2 * high
    while high - low > tolerance * high:
        middle = (low + high) / 2
        if too_close(middle):
            low = middle
        else:
            high = middle
    return high


def line_capacitance(length, width):
    """Metal5 capacitance to substrate of a line, area plus both edges."""
    return AREA_CAP * (length / UM) * (width / UM) + FRINGE_CAP * 2 * (length / UM)


def lead_inductance(length, width, thickness, pitch):
    """Loop inductance of a differential pair of parallel lines."""
    line, other = np.array([[0.0, 0.0], [length, 0.0]]), np.array([[0.0, pitch], [length, pitch]])
    between = segment_mutual(line[:1], line[1:], other[:1], other[1:])[0]
    return 2 * (bar_inductance(length, width, thickness) - between)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of two coplanar octagonal coils and their leads, in um.")
    parser.add_argument("--turns", type=int, default=3)
    parser.add_argument("--outer-diameter", type=float, default=300.0)
    parser.add_argument("--width", type=float, default=10.0)
    parser.add_argument("--turn-spacing", type=float, default=2.0)
    parser.add_argument("--thickness", type=float, default=1.26, help="met5 thickness")
    parser.add_argument("--lead-length", type=float, default=350.0)
    parser.add_argument("--lead-width", type=float, default=5.0)
    parser.add_argument("--lead-pitch", type=float, default=10.0, help="centre spacing of the two lines")
    parser.add_argument("--bound", type=float, default=0.0015, help="largest |k| for the spacing search")
    args = parser.parse_args(argv)
    try:
        report(args)
    except GeometryError as error:
        print(f"coil_coupling: {error}", file=sys.stderr)
        return 2
    return 0


def report(args):
    d_out, width, spacing = args.outer_diameter * UM, args.width * UM, args.turn_spacing * UM
    thickness = args.thickness * UM
    if thickness <= 0 or not 0 < args.bound < 1:
        raise GeometryError(f"thickness {args.thickness} um must be positive and the bound {args.bound} within (0, 1)")
    if min(args.lead_length, args.lead_width) <= 0 or args.lead_pitch <= args.lead_width:
        raise GeometryError("a lead needs a positive length and width and a pitch above its width")

    # Build the coil and sum its partial inductances
    coil = octagon_spiral(args.turns, d_out, width, spacing)
    print(f"summing the partial inductances of {len(coil[0])} segments", flush=True)
    inductance = self_inductance(coil, width, thickness)
    sheet = mohan_inductance(args.turns, d_out, width, spacing)

    # Tabulate the coupling and search for the bound
    radius = d_out / 2
    print(f"coupling at {len(SPACINGS_IN_RADII)} centre spacings", flush=True)
    table = [(ratio, coupling(coil, ratio * radius, inductance)) for ratio in SPACINGS_IN_RADII]
    print(f"searching for the least spacing with |k| <= {args.bound:g}", flush=True)
    least = least_spacing(coil, inductance, d_out, args.bound)
    least_k = coupling(coil, least, inductance)

    # Size each lead line and the capacitance to substrate
    print("sizing each lead line and the capacitance to substrate", flush=True)
    lead_length, lead_width = args.lead_length * UM, args.lead_width * UM
    lead = lead_inductance(lead_length, lead_width, thickness, args.lead_pitch * UM)
    trace_length = np.sum(np.linalg.norm(coil[1] - coil[0], axis=-1))
    coil_capacitance = line_capacitance(trace_length, width)

    print(f"\ncoil L, segments        {inductance * 1e9:.4f} nH")
    print(f"coil L, current sheet   {sheet * 1e9:.4f} nH (ratio {inductance / sheet:.4f})")
    print("\nspacing/radius  spacing um  gap um      M pH          k")
    for ratio, k in table:
        print(f"{ratio:14g}  {ratio * radius / UM:10.1f}  {(ratio * radius - d_out) / UM:6.1f}"
              f"  {k * inductance * 1e12:9.2f}  {k:+10.5f}")
    print(f"\nleast spacing for |k| <= {args.bound:g}: {least / UM:.1f} um ({least / radius:.3f} radii, "
          f"gap {(least - d_out) / UM:.1f} um, k {least_k:+.6f})")
    print(f"\nlead loop L             {lead * 1e12:.1f} pH ({lead / inductance * 100:.2f}% of the coil)")
    print(f"lead C per line         {line_capacitance(lead_length, lead_width) * 1e15:.2f} fF")
    print(f"coil C to substrate     {coil_capacitance * 1e15:.1f} fF ({trace_length / UM:.0f} um of trace)")
    print(f"coil C per tank node    {coil_capacitance / 6 * 1e15:.1f} fF (a third of each half)")


if __name__ == "__main__":
    sys.exit(main())
