#!/usr/bin/env python3
"""Kit decks for the design runs outside sign-off."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ditphase.limits.toml"
NETLISTS = ["build/netlists/dividers.spice", "build/netlists/bias.spice",
            "build/netlists/cml_buffer.spice"]
EXTRACTED = {"build/netlists/dividers.spice": "build/extracted/dividers.spice"}
RESCAP = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def corner(name):
    """Return the corner of that name from the locked limits file."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"unknown corner {name}; known: {', '.join(c['name'] for c in corners)}")


def header(entry):
    """Model includes of the kit's continuous SKY130 models at one corner."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    base = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    process = entry["process"]
    level, rescap = RESCAP[entry.get("res")]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice",
              f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f"* {entry['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = base / name
        if not path.exists():
            raise SystemExit(f"kit file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return lines


def inline(deck):
    """Deck text with its includes read in and $ROOT set, as sign-off gives it."""
    out = []
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            path = (Path(deck).parent / match.group(1)).resolve()
            if not path.exists():
                raise SystemExit(f"{deck}: include not found: {path}")
            out += inline(path)
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def assemble(deck, entry, params):
    """Whole deck: title, kit header, the cells, bench, then parameter overrides."""
    body = inline(deck)
    lines = [body[0]] + header(entry) + [".include cells.spice"]
    lines += body[1:-1] if body[-1].strip().lower() == ".end" else body[1:]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(deck, entry, params, folder, name="run"):
    """Run one deck in its own folder and return the log; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Lay out the folder as sign-off does, because the benches probe cells.spice
    cells = []
    for netlist in NETLISTS:
        # Take the drawn dividers as extracted, where the layout has been extracted
        extracted = EXTRACTED.get(netlist)
        if extracted and (ROOT / extracted).exists():
            netlist = extracted
        path = ROOT / netlist
        if not path.exists():
            raise SystemExit(f"netlist missing: {path} (run make netlists)")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))
    (folder / f"{name}.sp").write_text(assemble(deck, entry, params))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # A deck checks its own measures, so a failed meas alone is no error here
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    failed = [line for line in lines
              if re.search(r"\berror\b|failed", line, re.I) and not re.match(r"(error: )?meas(ure)?\b", line, re.I)]
    if result.returncode != 0 or failed:
        reason = failed[-1] if failed else (lines[-1] if lines else "no output")
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode}): {reason}")
    return log


def figures(log):
    """The name = number lines of a log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: kit_deck.py DECK CORNER FOLDER [NAME=VALUE ...]")
    extra = dict(item.split("=", 1) for item in sys.argv[4:])
    print(run(sys.argv[1], corner(sys.argv[2]), extra, sys.argv[3]))
