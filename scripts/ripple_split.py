#!/usr/bin/env python3
"""Split the supply ripple's sidebands into their paths with the diagnostic deck (outside CI)."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import mixer  # noqa: E402
from crossings import config_head, load_configs, table  # noqa: E402

OUT = ROOT / "build" / "ripple_split"
WINDOW_S = 50e-9

# Paths that the diagnostic deck can clean, one bit of its case each
PATHS = ("buffers clean", "bias clean", "dividers clean", "vgate ideal", "vbuf ideal", "vtail ideal")
CASES = (0, 1, 2, 4, 8, 16, 32, 1 + 2, 1 + 4, 1 + 8, 1 + 16, 1 + 32, 2 + 4, 1 + 2 + 4)


def describe(case):
    names = [path for bit, path in enumerate(PATHS) if case >> bit & 1]
    return ", ".join(names) if names else "as built"


def write_config(path):
    limits, config = load_configs()
    lines = config_head("scripts/ripple_split.py", "ripple_split", limits, config, limits["corner"])
    lines += table("[[bench]]", {"name": "split", "deck": "benches/diagnostics/ripple_split.sp"})
    lines += table("[[bench]]", {"name": "pbuf", "deck": "benches/diagnostics/pbuf_probe.sp"})
    lines += table("[[bench]]", {"name": "rg", "deck": "benches/diagnostics/rg_probe.sp"})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def simulate(config, corner, case, bench="split"):
    out = OUT / corner / f"{bench}_{case}".replace(" ", "_")
    setting = f"case={case}" if bench == "split" else case
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT))]
    for item in setting.split():
        command += ["--at", item]
    log_path = OUT / f"{corner}_{bench}_{case}.log".replace(" ", "_")
    with open(log_path, "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)
    runs = list((out / "spec" / bench).glob(f"{corner}*/split.dat"))
    if len(runs) != 1:
        raise measure.MeasureError(f"{corner}, {bench} {case}: no split.dat (see {log_path})")
    return runs[0].parent


def ripple_mv(record, name, window):
    """Peak of the ripple-frequency part of a column over the window."""
    time = record.time
    values = record.columns[name]
    return 1e3 * abs(mixer.tone(time, values, mixer.RIPPLE_HZ, window.start, window.end))


def figures(folder):
    columns = ("rf", "if_i", "if_q", "ref_i", "ref_q", "gate_cm", "vgate", "vbuf", "vtail")
    record = measure.Record(str(folder), "split.dat", extra=columns)
    end = record.time[-1]
    window = measure.Window(end - WINDOW_S, end, 2)
    result = dict(mixer.sideband_figures({"time": record.time, **record.columns}, record.fin / 32, WINDOW_S))
    result.update(mixer.record_figures(record))
    for name in ("gate_cm", "vgate", "vbuf", "vtail"):
        result[f"{name}_mv"] = ripple_mv(record, name, window)
    lo = record.output("lo_i", record.last_window())
    result["swing_mv"] = lo.swing_mv
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt_27C_1v80,ss_m40C_1v71,ff_85C_1v89")
    parser.add_argument("--cases", default=",".join(str(case) for case in CASES),
                        help="cases of the split deck, each a sum of the bits of PATHS")
    parser.add_argument("--deck", choices=("split", "pbuf", "rg"), default="split",
                        help="split: the paths of the circuit as built; pbuf: pfet-pair buffers; rg: low gate resistors")
    parser.add_argument("--at", action="append", default=[], metavar="SETTINGS",
                        help="with pbuf or rg, one run per corner with these space-separated NAME=VALUE settings")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    corners = args.corners.split(",")
    if args.deck != "split":
        jobs = [(corner, setting, args.deck) for setting in args.at or [""] for corner in corners]
    else:
        jobs = [(corner, int(case), "split") for case in args.cases.split(",") for corner in corners]

    # Run every corner and case, one thread a run
    config = OUT / "split.toml"
    write_config(config)
    print(f"ripple split: {len(jobs)} runs, {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        folders = list(pool.map(lambda job: simulate(config, *job), jobs))

    # Print the sidebands, the mixer gain and the ripple on each line
    print(f"{'corner':14} {'case':40} {'upper':>7} {'lower':>7} {'floor':>7} {'gain':>6} {'swing':>6} "
          f"{'gate cm':>8} {'vgate':>7} {'vbuf':>7} {'vtail':>7}")
    for (corner, case, bench), folder in zip(jobs, folders):
        result = figures(folder)
        label = describe(case) if bench == "split" else f"{bench} {case}".strip()
        print(f"{corner:14} {label:40} {result['sideband_upper_dbc']:7.1f} {result['sideband_lower_dbc']:7.1f} "
              f"{result['sideband_floor_dbc']:7.1f} {result['gain_vs_ideal_db']:+6.2f} {result['swing_mv']:6.0f} "
              f"{result['gate_cm_mv']:8.2f} {result['vgate_mv']:7.2f} {result['vbuf_mv']:7.2f} {result['vtail_mv']:7.2f}",
              flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"ripple split: {error}", file=sys.stderr)
        sys.exit(1)
