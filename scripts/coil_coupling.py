#!/usr/bin/env python3
# Coupling of the I and Q coils

import argparse
import math
import os
import sys
from dataclasses import dataclass

# One BLAS thread, because sign-off runs many scripts side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

MU0 = 4e-7 * math.pi
UM = 1e-6

# Magic's sky130A extraction of metal5 to substrate, per um^2 and per um of edge,
# and its sheet resistance in ohm per square
AREA_CAP = 0.00632e-15
FRINGE_CAP = 0.03885e-15
SHEET_RESISTANCE = 0.029

GAUSS_ORDER = 48
SPACINGS_IN_RADII = (2, 2.5, 3, 4, 5, 6, 8)

# Tank ports of the dividers cell (um), p then n, where their met5 lines end at the top
# edge. The Q core is the I core mirrored about the gap, so p is the outer port of each pair.
TANK_PORTS = {"i": ((-58.87, 34.0), (-45.87, 34.0)), "q": ((58.87, 34.0), (45.87, 34.0))}
CORE_TOP = 34.2

ROUTES = ("straight", "up-across", "across-up")
CROSSINGS = ("none", "i", "q", "both")


class GeometryError(ValueError):
    pass


def inner_diameter(turns, d_out, width, spacing):
    return d_out - 2 * turns * width - 2 * (turns - 1) * spacing


def check_coil(turns, d_out, width, spacing):
    if int(turns) != turns or turns < 1:
        raise GeometryError(f"{turns} turns: a coil needs a whole number of at least one")
    if width <= 0 or spacing < 0:
        raise GeometryError(f"width {width / UM:g} um must be positive and spacing {spacing / UM:g} um not negative")
    # Allow for rounding, so turns that just fill the coil are refused too
    if inner_diameter(turns, d_out, width, spacing) <= 1e-9 * d_out:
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


@dataclass
class CoilPair:
    """Two coils beside each other above the core, each on its lead pair, in m."""
    turns: int
    d_out: float
    width: float
    spacing: float
    thickness: float
    lead_length: float
    lead_width: float
    pitch: float
    centre_spacing: float


@dataclass
class Circuit:
    """Closed path of straight filaments in the current's direction, with the coil's segments marked."""
    starts: np.ndarray
    ends: np.ndarray
    widths: np.ndarray
    coil: np.ndarray
    coil_ends: np.ndarray
    coil_centre: np.ndarray
    line_lengths: tuple = ()

    @property
    def segments(self):
        return self.starts, self.ends

    def part(self, coil):
        """Coil or lead alone, each closed by the chord between the coil's ends, so the two parts sum to the circuit."""
        mask = self.coil if coil else ~self.coil
        chord = self.coil_ends[::-1] if coil else self.coil_ends
        return np.vstack([self.starts[mask], chord[:1]]), np.vstack([self.ends[mask], chord[1:]])

    def mirrored(self, mirror):
        return Circuit(self.starts * mirror, self.ends * mirror, self.widths, self.coil, self.coil_ends * mirror,
                       self.coil_centre * mirror, self.line_lengths)


def spiral_path(turns, d_out, width, spacing, pitch):
    """Centre line of a spiral whose two ends sit on its bottom flat, pitch apart, as one path."""
    check_coil(turns, d_out, width, spacing)
    half, step = pitch / 2, width + spacing
    apothems = (d_out - width) / 2 - np.arange(int(turns)) * step
    if half - step < -half + width or half + width / 2 > apothems[-1] * math.tan(math.pi / 8):
        raise GeometryError(f"a lead pitch of {pitch / UM:g} um does not fit the coil's ends and its underpass")
    angles = -math.pi / 2 + math.pi / 8 + np.arange(8) * math.pi / 4
    unit_corners = np.column_stack([np.cos(angles), np.sin(angles)]) / math.cos(math.pi / 8)

    # Wind counter-clockwise inward from the outer end, stepping in on the bottom flat
    points = [(half, -d_out / 2)]
    for turn, apothem in enumerate(apothems):
        points.append((half, -apothem))
        points.extend(apothem * unit_corners)
        if turn < turns - 1:
            points.append((half - step, -apothem))

    # Bring the inner end back out on an underpass straight down under the turns,
    # so the spiral's second end sits on the outer edge beside its first
    points.append((-half, -apothems[-1]))
    points.append((-half, -d_out / 2))
    return np.array(points)


def offset_line(points, distance):
    """Polyline moved sideways, to the left of its direction, mitred at the bends."""
    steps = np.diff(points, axis=0)
    normals = np.column_stack([-steps[:, 1], steps[:, 0]]) / np.linalg.norm(steps, axis=1)[:, None]
    inner = (normals[:-1] + normals[1:]) / (1 + np.sum(normals[:-1] * normals[1:], axis=1))[:, None]
    return points + distance * np.vstack([normals[:1], inner, normals[-1:]])


def lead_route(route, ports_centre, coil_x, pair):
    """Centre line of a lead pair from the ports' midpoint to the coil's ends, for a coil left of the ports.

    Returns the centre line, the coil's centre and the outward normal of the flat that takes the ends.
    The last pitch of every route runs square into that flat, so crossed ends form a right-angled X.
    """
    radius, pitch, length = pair.d_out / 2, pair.pitch, pair.lead_length
    centre_x, centre_y = ports_centre
    if route == "straight":
        normal = np.array([1.0, -1.0]) / math.sqrt(2)
        approach_x = coil_x + (radius + pitch) * normal[0]
        across = centre_x - approach_x
        rise = length - pitch - math.sqrt(2) * across
        if across <= 0 or rise < pitch:
            least = 2 * pitch + math.sqrt(2) * across
            raise GeometryError(f"the straight route needs leads of at least {least / UM:.1f} um"
                                f" and a coil beyond its ports, not {length / UM:g} um")
        approach = np.array([approach_x, centre_y + rise + across])
        coil_centre = approach - (radius + pitch) * normal
        waypoints = [ports_centre, (centre_x, centre_y + rise), approach]
    elif route == "up-across":
        normal = np.array([1.0, 0.0])
        across = centre_x - (coil_x + radius)
        up = length - across
        if across < 2 * pitch or up < pitch:
            raise GeometryError(f"the up-across route needs leads of at least {(across + pitch) / UM:.1f} um"
                                f" and a coil beyond its ports, not {length / UM:g} um")
        coil_centre = np.array([coil_x, centre_y + up])
        waypoints = [ports_centre, (centre_x, coil_centre[1]), coil_centre + (radius + pitch) * normal]
    elif route == "across-up":
        normal = np.array([0.0, -1.0])
        run_y = centre_y + pitch
        end_y = centre_y + length - (centre_x - coil_x)
        if centre_x - coil_x < pitch or end_y - pitch < run_y:
            least = centre_x - coil_x + 2 * pitch
            raise GeometryError(f"the across-up route needs leads of at least {least / UM:.1f} um"
                                f" and a coil beyond its ports, not {length / UM:g} um")
        coil_centre = np.array([coil_x, end_y + radius])
        waypoints = [ports_centre, (centre_x, run_y), (coil_x, run_y), (coil_x, end_y - pitch)]
    else:
        raise GeometryError(f"unknown route {route}, choose one of {', '.join(ROUTES)}")
    waypoints.append(coil_centre + radius * normal)
    return np.array(waypoints, dtype=float), coil_centre, normal


def closed_circuit(port_p, port_n, p_line, n_line, coil, crossed, lead_width, coil_width, coil_centre=(0.0, 0.0)):
    """Lead pair, coil and tank as one closed path, with the current out of the p port and back into n.

    The lines must end on the coil's two ends. Crossed ends swap the last piece of each line,
    which reverses the coil's winding against its lead.
    """
    p_end, n_end = (n_line[-1], p_line[-1]) if crossed else (p_line[-1], n_line[-1])
    tolerance = 1e-6 * np.ptp(coil, axis=0).max()
    meets = [np.linalg.norm(coil[index] - end) < tolerance for index in (0, -1) for end in (p_end, n_end)]
    if meets[0] and meets[3]:
        winding = coil
    elif meets[1] and meets[2]:
        winding = coil[::-1]
    else:
        raise GeometryError("the coil's ends do not meet its lead")

    # Close the path through the tank, taken as a straight link between the two ports
    # at the core's edge, because the port lines inside the core are short
    lead_out = np.vstack([port_p, p_line[:-1], p_end])
    lead_back = np.vstack([n_end, n_line[-2::-1], port_n, port_p])
    pieces = [(lead_out, False), (winding, True), (lead_back, False)]
    starts, ends, parts = [], [], []
    for points, is_coil in pieces:
        steps = np.linalg.norm(np.diff(points, axis=0), axis=1)
        keep = steps > tolerance
        starts.append(points[:-1][keep])
        ends.append(points[1:][keep])
        parts.append(np.full(keep.sum(), is_coil))
    coil_mask = np.concatenate(parts)
    line_lengths = tuple(np.sum(np.linalg.norm(np.diff(np.vstack([line[:-1], end]), axis=0), axis=1))
                         for line, end in ((p_line, p_end), (n_line, n_end)))
    return Circuit(np.vstack(starts), np.vstack(ends), np.where(coil_mask, coil_width, lead_width), coil_mask,
                   np.array([winding[0], winding[-1]]), np.asarray(coil_centre, dtype=float), line_lengths)


def coil_circuit(side, route, crossed, pair):
    """Closed circuit of the I or Q core's tank, leads and coil, in place."""
    # Work in a frame where the coil stands left of its ports, and mirror the Q side back
    mirror = np.array([1.0 if side == "i" else -1.0, 1.0])
    port_p, port_n = (np.array(port) * UM * mirror for port in TANK_PORTS[side])
    coil_x = -pair.centre_spacing / 2
    if pair.centre_spacing < pair.d_out + 2 * pair.width:
        raise GeometryError(f"coils {pair.centre_spacing / UM:g} um apart overlap")

    # Route the pair, p on the side of its port
    centre, coil_centre, normal = lead_route(route, (port_p + port_n) / 2, coil_x, pair)
    heading = centre[1] - centre[0]
    p_left = heading[0] * (port_p - centre[0])[1] - heading[1] * (port_p - centre[0])[0] > 0
    p_line = offset_line(centre, pair.pitch / 2 if p_left else -pair.pitch / 2)
    n_line = offset_line(centre, -pair.pitch / 2 if p_left else pair.pitch / 2)

    # Turn the spiral so its ends face their lead
    angle = math.atan2(normal[1], normal[0]) + math.pi / 2
    rotation = np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]])
    coil = spiral_path(pair.turns, pair.d_out, pair.width, pair.spacing, pair.pitch) @ rotation.T + coil_centre

    # Keep the coil above the core and each side clear of the other
    if coil_centre[1] - pair.d_out / 2 < CORE_TOP * UM + pair.pitch:
        raise GeometryError(f"the {route} route with {pair.lead_length / UM:g} um leads puts the coil on the core")
    if max(p_line[:, 0].max(), n_line[:, 0].max(), coil[:, 0].max()) > -pair.lead_width:
        raise GeometryError(f"the {route} route crosses over to the other core's side")
    circuit = closed_circuit(port_p, port_n, p_line, n_line, coil, crossed, pair.lead_width, pair.width,
                             coil_centre)
    return circuit.mirrored(mirror)


def winding_sense(circuit):
    """Sense of the coil's current seen from above, by the area it sweeps about the coil's centre."""
    starts, ends = circuit.part(coil=True)
    first, second = starts - circuit.coil_centre, ends - circuit.coil_centre
    area = np.sum(first[:, 0] * second[:, 1] - first[:, 1] * second[:, 0])
    return "ccw" if area > 0 else "cw"


def coupling_terms(first, second):
    """Mutual inductance of two circuits by part: coil-coil, lead-coil, coil-lead, lead-lead."""
    return {(name1, name2): mutual_inductance(first.part(name1 == "coil"), second.part(name2 == "coil"))
            for name1 in ("coil", "lead") for name2 in ("coil", "lead")}


def closed_coupling(route, crossing, pair):
    """Coupling of the I and Q closed circuits, each over its own coil, lead and tank.

    k is M over the root of the two circuits' own self-inductances, each summed from the partial
    inductances of the whole closed path: winding, underpass, both lead lines and the link.
    """
    if crossing not in CROSSINGS:
        raise GeometryError(f"unknown crossing {crossing}, choose one of {', '.join(CROSSINGS)}")
    circuits = [coil_circuit(side, route, crossing in (side, "both"), pair) for side in ("i", "q")]
    inductances = [self_inductance(circuit.segments, circuit.widths, pair.thickness) for circuit in circuits]
    terms = coupling_terms(*circuits)
    mutual = sum(terms.values())
    return {"k": mutual / math.sqrt(inductances[0] * inductances[1]), "mutual": mutual, "terms": terms,
            "inductances": inductances, "circuits": circuits}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of two coplanar octagonal coils and their leads, in um.")
    parser.add_argument("--turns", type=int, default=3)
    parser.add_argument("--outer-diameter", type=float, default=308.0)
    parser.add_argument("--width", type=float, default=10.0)
    parser.add_argument("--turn-spacing", type=float, default=2.0)
    parser.add_argument("--thickness", type=float, default=1.26, help="met5 thickness")
    parser.add_argument("--lead-length", type=float, default=450.0, help="along the pair, ports to the coil's ends")
    parser.add_argument("--lead-width", type=float, default=20.0)
    parser.add_argument("--lead-pitch", type=float, default=30.0, help="centre spacing of the two lines")
    parser.add_argument("--bound", type=float, default=0.0015, help="largest |k| for the spacing search")
    parser.add_argument("--centre-spacing", type=float, default=902.0, help="of the I and Q coils")
    parser.add_argument("--route", choices=ROUTES, default="straight",
                        help="of the leads from the core's top edge: a rise then 45 degrees into the flat facing"
                             " the core, up then across into the inner flat, or across then up into the bottom flat")
    parser.add_argument("--crossed", choices=CROSSINGS, default="both",
                        help="coils whose ends cross at the coil, which winds them against their lead")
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

    # Couple the closed circuits for every route and crossing
    pair = CoilPair(args.turns, d_out, width, spacing, thickness, lead_length, lead_width, args.lead_pitch * UM,
                    args.centre_spacing * UM)
    print(f"\ncoupling the closed circuits for {len(ROUTES) * len(CROSSINGS)} routes and crossings", flush=True)
    results = {}
    for route in ROUTES:
        for crossing in CROSSINGS:
            try:
                results[route, crossing] = closed_coupling(route, crossing, pair)
            except GeometryError as error:
                results[route, crossing] = error
    chosen = results[args.route, args.crossed]
    if isinstance(chosen, GeometryError):
        raise chosen

    print("\nroute      crossed          k       M pH   L I nH   L Q nH")
    for (route, crossing), result in results.items():
        if isinstance(result, GeometryError):
            print(f"{route:10s} {crossing:7s}  {result}")
            continue
        print(f"{route:10s} {crossing:7s}  {result['k'] * 100:+8.4f}%  {result['mutual'] * 1e12:+8.3f}"
              f"   {result['inductances'][0] * 1e9:.4f}   {result['inductances'][1] * 1e9:.4f}")

    # Detail the chosen circuits
    circuits, inductances, terms = chosen["circuits"], chosen["inductances"], chosen["terms"]
    windings = [self_inductance(circuit.part(coil=True), width, thickness) for circuit in circuits]
    lines = np.array(circuits[0].line_lengths)
    where = {"none": "no coil", "i": "coil I", "q": "coil Q", "both": "both coils"}[args.crossed]
    print(f"\n{args.route} leads, ends crossed at {where}")
    print("coil centres            " + " and ".join(
        f"({circuit.coil_centre[0] / UM:.1f}, {circuit.coil_centre[1] / UM:.1f})" for circuit in circuits) + " um")
    print(f"winding sense           I {winding_sense(circuits[0])}, Q {winding_sense(circuits[1])},"
          " seen from above with the current out of the p port")
    print(f"lead lines              {lines[0] / UM:.1f} and {lines[1] / UM:.1f} um, on average"
          f" {SHEET_RESISTANCE * lines.mean() / lead_width:.3f} ohm and"
          f" {line_capacitance(lines.mean(), lead_width) * 1e15:.1f} fF each")
    print(f"L of each circuit       {inductances[0] * 1e9:.4f} and {inductances[1] * 1e9:.4f} nH, of which the"
          f" winding {windings[0] * 1e9:.4f} nH and its lead with its coupling to it"
          f" {(inductances[0] - windings[0]) * 1e12:.0f} and {(inductances[1] - windings[1]) * 1e12:.0f} pH")
    print(f"M by part               coil-coil {terms['coil', 'coil'] * 1e12:+.3f}, lead I-coil Q"
          f" {terms['lead', 'coil'] * 1e12:+.3f}, coil I-lead Q {terms['coil', 'lead'] * 1e12:+.3f},"
          f" lead-lead {terms['lead', 'lead'] * 1e12:+.3f} pH")
    print(f"M                       {chosen['mutual'] * 1e12:+.3f} pH, or"
          f" {chosen['mutual'] / math.sqrt(windings[0] * windings[1]):+.3e} of the windings' own L")
    print(f"closed-circuit k        {chosen['k']:+.3e} ({chosen['k'] * 100:+.4f}%)")


if __name__ == "__main__":
    sys.exit(main())
