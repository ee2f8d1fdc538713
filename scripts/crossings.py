#!/usr/bin/env python3
"""Sign-off configuration for the corner crossings, written under build/."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ditphase.limits.toml"
CONFIG = ROOT / "signoff" / "ditphase.toml"
BENCHES = ("quadrature", "tuning", "wake", "filters")

# Crossings of the specification's ranges that the locked corners leave out
CROSSINGS = [
    dict(name="ss_85C_1v71", process="ss", vdd=1.71, temp=85, res="high", cap="high"),
    dict(name="ff_m40C_1v89", process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
    dict(name="ff_85C_1v71", process="ff", vdd=1.71, temp=85, res="low", cap="low"),
    dict(name="ss_m40C_1v71_rc_low", process="ss", vdd=1.71, temp=-40, res="low", cap="low"),
    dict(name="ff_85C_1v89_rc_high", process="ff", vdd=1.89, temp=85, res="high", cap="high"),
    dict(name="tt_27C_1v80_rc_high", process="tt", vdd=1.80, temp=27, res="high", cap="high"),
    dict(name="tt_27C_1v80_rc_low", process="tt", vdd=1.80, temp=27, res="low", cap="low"),
]


def value(item):
    """TOML text of a scalar, list or inline table."""
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"cannot write {item!r}")


def table(header, entries):
    return [header] + [f"{key} = {value(entry)}" for key, entry in entries.items()] + [""]


def load_configs():
    """The project's limits and configuration."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return limits, config


def config_head(writer, name, limits, config, corners):
    """Lines of a configuration with the project's kind, kit, cells and layouts, at the given corners."""
    lines = [f"# Written by {writer} from {LIMITS.name} and {CONFIG.name}; do not edit",
             f"kind = {value(limits['kind'])}", f"kit = {value(limits['kit'])}", f"name = {value(name)}", ""]
    for corner in corners:
        lines += table("[[corner]]", corner)
    lines += table("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += table("[[cell]]", cell)
    lines += table("[models]", config["models"])
    return lines


def rows(*sources):
    """Rows of those benches that hold at every corner, with no sample run."""
    for source in sources:
        for row in source.get("spec", []):
            if row["figure"].split(".")[0] in BENCHES and "samples" not in row and "corners" not in row:
                yield row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings/crossings.toml")
    args = parser.parse_args()

    limits, config = load_configs()

    # Keep the project's cells, layouts and benches
    lines = config_head("scripts/crossings.py", "crossings", limits, config, CROSSINGS)
    for bench in config["bench"]:
        if bench["name"] in BENCHES:
            lines += table("[[bench]]", bench)
    count = 0
    for row in rows(limits, config):
        lines += table("[[spec]]", row)
        count += 1

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"crossings: {len(CROSSINGS)} corners, {count} rows, written to {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
