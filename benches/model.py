#!/usr/bin/env python3
# Model bench: fit the phase-domain model from transistor runs, then compare

import json
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "model"))
import adler  # noqa: E402
import measure  # noqa: E402

PAIRS = [(0, 31), (31, 0), (16, 16), (8, 24), (24, 8)]
K_PAIR = (8, 24)
CHANNELS_GHZ = (4.80, 4.88, 4.96)
MAX_RUNS = 20
JOBS = 4
RUN_SECONDS = 600
EDGE_STEPS = 7
EDGE_SPAN = 0.11
FREE_WINDOW = (14e-9, 29e-9)
OSDI = ROOT / "build" / "model" / "ilfd_adler.osdi"


class BenchError(Exception):
    pass


def with_params(lines, params, form="{}"):
    """Deck lines with .param overrides placed last, so they win, and the .end after them."""
    if lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    return lines + [f".param {key}={form.format(value)}" for key, value in params.items()] + [".end"]


def inline(deck):
    """Deck text with its includes read in and $ROOT set."""
    lines = []
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            path = (Path(deck).parent / match.group(1)).resolve()
            if not path.exists():
                raise BenchError(f"{deck}: include not found: {path}")
            lines += inline(path)
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


class Simulator:
    """Transistor runs through the models and cells that sign-off supplies, counted."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.runs = 0
        self.lock = threading.Lock()

    def run(self, name, deck, params):
        with self.lock:
            self.runs += 1
            if self.runs > MAX_RUNS:
                raise BenchError(f"run {name} would be transistor run {self.runs}, past {MAX_RUNS}")

        # Title, kit header, cells, bench, then the overrides
        body = inline(ROOT / "benches" / deck)
        lines = with_params([body[0], f".include {self.header}", ".include cells.spice", *body[1:]], params)

        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        # The band search probes the cells by name in cells.spice, as in a deck bench
        shutil.copy(self.netlist, folder / "cells.spice")
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

        print(f"{name}: {deck} {' '.join(f'{key}={value}' for key, value in params.items())}", flush=True)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name} ran past {RUN_SECONDS} s") from None
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)

        # A deck checks its own measures, so only errors and failed runs count
        failed = [line.strip() for line in log.splitlines()
                  if re.search(r"\berror\b|failed", line, re.I)
                  and not re.match(r"\s*(error: )?meas(ure)?\b", line, re.I)]
        if result.returncode != 0 or failed:
            reason = failed[-1] if failed else f"exit {result.returncode}"
            raise BenchError(f"{name}: ngspice failed: {reason}")
        return folder, log


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def free_running(record, name):
    """Frequency and peak swing of one output before the carrier starts."""
    start, end = FREE_WINDOW
    time, values = record.time, record.columns[name]
    inside = (time >= start) & (time <= end)
    peak = measure.half_peak(values[inside])
    if peak < measure.MIN_PEAK_V:
        raise BenchError(f"{record.name}: {name} is flat before the carrier starts")
    edges = measure.rising_crossings(time, values, measure.HYSTERESIS * peak)
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < measure.MIN_CROSSINGS:
        raise BenchError(f"{record.name}: {name} has {edges.size} crossings before the carrier starts")
    return (edges.size - 1) / (edges[-1] - edges[0]), measure.cycle_swing(time, values, edges)


def measure_point(folder, fine_i, fine_q):
    """Free-running figures before the carrier starts, locked figures over the last 20 ns."""
    try:
        record = measure.Record(str(folder), "model.dat", extra=("tank_i", "tank_q"))
        f0_i, free_i = free_running(record, "tank_i")
        f0_q, free_q = free_running(record, "tank_q")
        window = record.last_window()
        lo_i, lo_q = record.output("lo_i", window), record.output("lo_q", window)
        tank_i, tank_q = record.output("tank_i", window), record.output("tank_q", window)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return {
        "fc": record.fin, "fine_i": fine_i, "fine_q": fine_q,
        "f0_i": f0_i, "f0_q": f0_q,
        "free_i_mv": free_i * 1e3, "free_q_mv": free_q * 1e3,
        "locked_i_mv": tank_i.swing_mv, "locked_q_mv": tank_q.swing_mv,
        "locked": bool(lo_i.locked and lo_q.locked),
        "diff_deg": measure.difference_deg(lo_i, lo_q),
    }


def transistor_point(simulator, name, band, fin_ghz, fine_i, fine_q):
    """One run: free-running until 30 ns, then locked to the carrier."""
    params = {"band": band, "fin_ghz": f"{fin_ghz:.6f}", "fine_i": fine_i, "fine_q": fine_q}
    folder, _ = simulator.run(name, "model.sp", params)
    return measure_point(folder, fine_i, fine_q)


def lock_edge(simulator, side, band, inside, outside):
    """Bisect the carrier between a locked and an unlocked frequency, both in GHz."""
    points = []
    unlocked_seen = False
    for step in range(EDGE_STEPS):
        middle = (inside + outside) / 2
        point = transistor_point(simulator, f"{side}{step}", band, middle, 16, 16)
        points.append(point)
        print(f"{side} edge: {middle:.4f} GHz {'locked' if point['locked'] else 'unlocked'}", flush=True)
        if point["locked"]:
            inside = middle
        else:
            outside = middle
            unlocked_seen = True
    if not unlocked_seen:
        raise BenchError(f"the {side} edge lies past {outside:.4f} GHz, beyond the search")
    return (inside + outside) / 2, points


def fit_points(pairs, edge_points, low, high):
    """Model parameters from the transistor points alone.

    f0 against fine code comes from every free-running part, the lock range of each
    divider from the two edges against its own f0 at code 16, and K from the
    locked to free-running tank swing of every locked run.
    """
    # Free-running frequency of each divider against fine code
    codes = {"i": {}, "q": {}}
    for point in pairs + edge_points:
        codes["i"].setdefault(point["fine_i"], []).append(point["f0_i"])
        codes["q"].setdefault(point["fine_q"], []).append(point["f0_q"])
    table = {side: {code: sum(values) / len(values) for code, values in found.items()}
             for side, found in codes.items()}
    for side in ("i", "q"):
        if 16 not in table[side]:
            raise BenchError(f"no free-running {side.upper()} at fine code 16")

    # Lock range of each divider at fine code 16, against its own f0
    lock = {side: (high * 1e9 / (2 * table[side][16]) - 1, 1 - low * 1e9 / (2 * table[side][16]))
            for side in ("i", "q")}
    for side, (above, below) in lock.items():
        if not (0 < above < 1 and 0 < below < 1):
            raise BenchError(f"{side.upper()} lock range {above:.4f}, {below:.4f} leaves out its own f0")

    # Injection ratio from the locked to free-running tank swing of every locked run
    swings = []
    for point in pairs + edge_points:
        if not point["locked"]:
            continue
        for side in ("i", "q"):
            x = adler.detuning(point["fc"], point[f"f0_{side}"], *lock[side])
            if abs(x) <= 1:
                swings.append((x, point[f"locked_{side}_mv"] / point[f"free_{side}_mv"]))
    if len(swings) < 4:
        raise BenchError(f"only {len(swings)} locked swing points to fit K")
    k, residual = adler.fit_k(swings)
    return {"table": table, "lock": lock, "k": k, "swing_residual": residual, "swings": swings}


def phase_k(pairs, lock):
    """Injection ratio that puts the closed-form difference of K_PAIR on the transistors' own.

    The swing law overstates K when the oscillator's amplitude is not held by its tail
    current (0.43 to 0.47 against 0.31 at ff), so the law's shape is taken from one phase
    point in the middle of the tuning range, and the extreme pairs test it.
    """
    found = [pair for pair in pairs if (pair["fine_i"], pair["fine_q"]) == K_PAIR]
    if len(found) != 1 or not found[0]["locked"]:
        raise BenchError(f"no locked transistor run of the pair {K_PAIR} to fix K")
    pair = found[0]

    def miss(k):
        model = adler.phase_difference_deg(pair["fc"], (pair["f0_i"], *lock["i"]), (pair["f0_q"], *lock["q"]), k)
        if model is None:
            raise BenchError(f"the closed form leaves {K_PAIR} unlocked at K = {k:.3f}")
        return wrapped(model - pair["diff_deg"])

    # Bisect on K, since the closed form's reach grows with it
    low, high = 0.05, 0.9
    if miss(low) * miss(high) > 0:
        raise BenchError(f"no K from {low} to {high} meets the transistors' {pair['diff_deg']:.2f} deg at {K_PAIR}")
    for _ in range(50):
        middle = (low + high) / 2
        if miss(middle) * miss(low) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def lock_margin(bands_ghz, table, lock):
    """Least room inside the lock range at fine codes 0 and 31 on every channel, as a fraction of f0.

    Each channel takes the band nearest half its carrier, as the band search does. The
    fine codes of another band are scaled from the fitted one, and the lock range is
    taken as the same fraction of f0 in every band.
    """
    least = None
    for channel in CHANNELS_GHZ:
        half = channel * 1e9 / 2
        band_f0 = min(bands_ghz, key=lambda f0: abs(f0 * 1e9 - half)) * 1e9
        for side in ("i", "q"):
            for code in (0, 31):
                offset = half / (band_f0 * table[side][code] / table[side][16]) - 1
                room = (lock[side][0] if offset >= 0 else lock[side][1]) - abs(offset)
                if least is None or room < least[0]:
                    least = (room, channel, side, code)
    return least


def model_difference(folder, name, fc, divider_i, divider_q, swing_ratio):
    """Run the two-instance model deck and return its phase difference and drift."""
    run = Path(folder) / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(OSDI, run / OSDI.name)
    params = {"fc": fc, "f0_i": divider_i[0], "lock_above_i": divider_i[1], "lock_below_i": divider_i[2],
              "f0_q": divider_q[0], "lock_above_q": divider_q[1], "lock_below_q": divider_q[2],
              "swing_ratio": swing_ratio}
    body = with_params((ROOT / "model" / "quadrature.sp").read_text().rstrip().splitlines(), params, "{:.9g}")
    (run / "quadrature.sp").write_text("\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", "quadrature.sp"], cwd=run, capture_output=True,
                            text=True, timeout=RUN_SECONDS)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    found = figures(log)
    if result.returncode != 0 or "diff_deg" not in found or "drift_deg" not in found:
        raise BenchError(f"model run {name} failed: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return found["diff_deg"], found["drift_deg"]


def wrapped(difference):
    """A difference of two angles modulo 180, in [-90, 90)."""
    return (difference + 90) % 180 - 90


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing; run make model")
    simulator = Simulator(folder, header, netlist)

    # Band nearest half the carrier at 4.88 GHz
    _, log = simulator.run("search", "band.sp", {"fin_ghz": 4.88})
    search = figures(log)
    missing = [name for name in ("band", "band0_ghz", "band1_ghz", "band2_ghz", "band3_ghz") if name not in search]
    if missing:
        raise BenchError(f"the band search printed no {', '.join(missing)}")
    band = int(search["band"])
    centre = 2 * search[f"band{band}_ghz"]
    print(f"band {band}, free-running {centre / 2:.4f} GHz at fine codes 16", flush=True)

    # Pairs and both lock edges, four runs at a time
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        upper = pool.submit(lock_edge, simulator, "upper", band, 4.88, centre * (1 + EDGE_SPAN))
        lower = pool.submit(lock_edge, simulator, "lower", band, 4.88, centre * (1 - EDGE_SPAN))
        pairs = [pool.submit(transistor_point, simulator, f"pair_{a}_{b}", band, 4.88, a, b)
                 for a, b in PAIRS]
        high, upper_points = upper.result()
        low, lower_points = lower.result()
        pairs = [future.result() for future in pairs]

    fit = fit_points(pairs, upper_points + lower_points, low, high)
    lock = fit["lock"]
    fit["k_swing"] = fit.pop("k")
    k = fit["k"] = phase_k(pairs, lock)
    print(f"K = {k:.4f} from the pair {K_PAIR}, {fit['k_swing']:.4f} from the swings", flush=True)

    # Model against transistors at each pair, the model taking each run's own f0
    errors = []
    compared = []
    for pair in pairs:
        divider_i = (pair["f0_i"], *lock["i"])
        divider_q = (pair["f0_q"], *lock["q"])
        name = f"model_{pair['fine_i']}_{pair['fine_q']}"
        diff, drift = model_difference(folder, name, pair["fc"], divider_i, divider_q, 1 + k)
        # An unlocked output on either side leaves no phase to compare, so it counts as the worst
        unlocked = drift >= measure.DRIFT_LIMIT_DEG or not pair["locked"]
        error = 90.0 if unlocked else abs(wrapped(diff - pair["diff_deg"]))
        errors.append(error)
        compared.append({"pair": [pair["fine_i"], pair["fine_q"]], "model_deg": diff,
                         "transistor_deg": pair["diff_deg"], "error_deg": error})
        print(f"pair ({pair['fine_i']}, {pair['fine_q']}): transistors {pair['diff_deg']:.2f} deg, "
              f"model {diff:.2f} deg", flush=True)

    # Keep the fit beside the runs for the datasheet
    table = fit.pop("table")
    free_swings = [point["free_i_mv"] for point in pairs + upper_points + lower_points if point["fine_i"] == 16]
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "band": band, **fit,
              "free_swing_mv": sum(free_swings) / len(free_swings),
              "edges_ghz": [low, high], "bands_ghz": [search[f"band{n}_ghz"] for n in range(4)],
              "f0": {side: {str(code): value for code, value in sorted(found.items())}
                     for side, found in table.items()},
              "pairs": compared, "runs": simulator.runs}
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")

    margin, channel, side, code = lock_margin(record["bands_ghz"], table, lock)
    print(f"least lock margin at {channel:.2f} GHz, {side.upper()} at fine code {code}", flush=True)

    lines = [
        ("band", band),
        ("runs", simulator.runs),
        ("k", k),
        ("k_swing", fit["k_swing"]),
        ("swing_fit_residual", fit["swing_residual"]),
        ("lock_above_pct", 100 * lock["i"][0]),
        ("lock_below_pct", 100 * lock["i"][1]),
        ("fine_range_pct", 100 * (table["i"][0] - table["i"][31]) / table["i"][16]),
        ("lock_margin_pct", 100 * margin),
    ]
    lines += [(f"error_{a}_{b}_deg", entry["error_deg"]) for entry, (a, b) in zip(compared, PAIRS)]
    lines.append(("error_deg", max(errors)))
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
