#!/usr/bin/env python3
"""One-sided lock range of the dividers by bisection on the carrier frequency."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit_deck

sys.path.insert(0, str(kit_deck.ROOT / "benches" / "post"))
import measure  # noqa: E402

ROOT = kit_deck.ROOT
STEPS = 7


def locked(entry, band, fin_ghz, folder):
    """Run the fixed-band deck at one carrier frequency and judge lock with the lock script."""
    params = {"search": 0, "band": band, "fin_ghz": f"{fin_ghz:.5f}"}
    kit_deck.run(ROOT / "benches" / "lockrange.sp", entry, params, folder)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "lock.py"), str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"lock script failed in {folder}: {result.stderr.strip()}")
    figures = kit_deck.figures(result.stdout)
    return figures["locked"] == 1


def free_running(table, name):
    """Frequency of one output over the last 20 ns of a carrier-off run."""
    time = table["time"]
    keep = time > time[-1] - 20e-9
    values = table[name][keep]
    crossings = measure.rising_crossings(time[keep], values, 0.25 * measure.half_peak(values))
    if crossings.size < 8:
        raise RuntimeError(f"{name} has {crossings.size} crossings in the fine-range run")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def edge(entry, band, centre, inside, outside, folder):
    """Bisect between a locked and an unlocked carrier frequency."""
    if not locked(entry, band, inside, folder / "inside"):
        raise RuntimeError(f"not locked at {inside:.4f} GHz")
    if locked(entry, band, outside, folder / "outside"):
        raise RuntimeError(f"still locked at {outside:.4f} GHz; widen the search")
    for step in range(STEPS):
        middle = (inside + outside) / 2
        state = locked(entry, band, middle, folder / f"step{step}")
        print(f"  {middle:.4f} GHz {'locked' if state else 'unlocked'}", flush=True)
        if state:
            inside = middle
        else:
            outside = middle
    return (inside + outside) / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--out", help="run folder (default build/lockrange/CORNER)")
    args = parser.parse_args()
    entry = kit_deck.corner(args.corner)
    out = ROOT / (args.out or f"build/lockrange/{args.corner}")

    # Find the band and its free-running frequency with the band search
    print(f"band search at {args.corner}", flush=True)
    log = kit_deck.run(ROOT / "benches" / "lock.sp", entry, {"fin_ghz": 4.88}, out / "search")
    figures = kit_deck.figures(log)
    band = int(figures["band"])
    centre = 2 * figures[f"band{band}_ghz"]
    print(f"band {band}, free-running {centre / 2:.4f} GHz at fine codes 16", flush=True)

    # Fine range: free-running I at code 0 and Q at code 31
    params = {"search": 0, "band": band, "carrier_on": 0, "fine_i": 0, "fine_q": 31}
    kit_deck.run(ROOT / "benches" / "lockrange.sp", entry, params, out / "fine")
    table = measure.read_table(str(out / "fine" / "lock.dat"), ["lo_i", "lo_q"])
    top = free_running(table, "lo_i")
    bottom = free_running(table, "lo_q")
    print(f"fine_0_ghz = {top / 1e9:.4f}")
    print(f"fine_31_ghz = {bottom / 1e9:.4f}")
    print(f"fine_range_pct = {100 * (top - bottom) / (centre * 0.5e9):.2f}", flush=True)

    # Bisect both edges in parallel
    with ThreadPoolExecutor(max_workers=2) as pool:
        upper = pool.submit(edge, entry, band, centre, centre, centre * 1.15, out / "upper")
        lower = pool.submit(edge, entry, band, centre, centre, centre * 0.85, out / "lower")
        high, low = upper.result(), lower.result()
    above = 100 * (high - centre) / centre
    below = 100 * (centre - low) / centre
    print(f"lock_low_ghz = {low:.4f}")
    print(f"lock_high_ghz = {high:.4f}")
    print(f"lock_above_pct = {above:.2f}")
    print(f"lock_below_pct = {below:.2f}")
    print(f"lock_range_pct = {(above + below) / 2:.2f}")


if __name__ == "__main__":
    main()
