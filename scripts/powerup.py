#!/usr/bin/env python3
"""Power-up from a 1 ns supply ramp: bias settling and lock after 1.5 us."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import kit_deck

ROOT = kit_deck.ROOT


def powerup(name, out):
    """Band search, then the power-up run at the chosen band."""
    entry = kit_deck.corner(name)
    folder = out / name
    print(f"{name}: band search", flush=True)
    search = kit_deck.figures(kit_deck.run(ROOT / "benches" / "lock.sp", entry,
                                           {"fin_ghz": 4.88}, folder / "search"))
    band = int(search["band"])
    print(f"{name}: power-up run at band {band}", flush=True)
    log = kit_deck.run(ROOT / "benches" / "powerup.sp", entry,
                       {"search": 0, "band": band, "powerup": 1}, folder / "run")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "quadrature.py"),
                             str(folder / "run")], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: quadrature script failed: {result.stderr.strip()}")
    figures = kit_deck.figures(log)
    figures.update(kit_deck.figures(result.stdout))
    return name, band, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt_27C_1v80", "ss_m40C_1v71"])
    parser.add_argument("--out", default="build/powerup")
    args = parser.parse_args()
    out = ROOT / args.out
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        results = list(pool.map(lambda name: powerup(name, out), args.corners))
    for name, band, figures in results:
        print(f"{name}: band {band}, locked {figures['locked']:.0f}, "
              f"error {figures['error_deg']:.2f} deg, supply at 0.5/1.0/1.5 us "
              f"{figures['powerup_supply_0u5_ma']:.3f}/{figures['powerup_supply_1u0_ma']:.3f}/"
              f"{figures['powerup_supply_1u5_ma']:.3f} mA")


if __name__ == "__main__":
    main()
