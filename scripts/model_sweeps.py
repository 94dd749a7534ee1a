#!/usr/bin/env python3
"""Collect the model bench's access figures from a swept sign-off run into one CSV."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("model_access_fast_ns", "model_access_margin_ns", "transistor_access_fast_ns", "access_error_pct")
COLUMNS = {"vdd": "vdd_v", "temp": "temp_c"}


class SweepError(Exception):
    pass


def point_value(folder, swept):
    """The swept value from a run folder's name, such as tt_vdd_1.62 or tt_temp_-40."""
    match = re.fullmatch(rf".+_{swept}_(-?[0-9.]+)", folder.name)
    if not match:
        raise SweepError(f"{folder}: no {swept} in the folder's name")
    return float(match.group(1))


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        name, sep, text = line.partition(" = ")
        if sep and name in FIGURES:
            if name in found:
                raise SweepError(f"{log}: {name} printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise SweepError(f"{log}: {name} is not a number: {text!r}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"{log}: no {', '.join(missing)}")
    return found


def collect(runs, swept):
    rows = []
    for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        rows.append((point_value(folder, swept), figures(folder / "command.log")))
    if not rows:
        raise SweepError(f"{runs}: no runs")
    return sorted(rows, key=lambda row: row[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("swept", choices=sorted(COLUMNS))
    parser.add_argument("runs", type=Path, help="the bench's folder of a signoff sim --at run")
    parser.add_argument("csv", type=Path)
    args = parser.parse_args(argv)
    try:
        rows = collect(args.runs, args.swept)
    except (SweepError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    lines = [",".join((COLUMNS[args.swept],) + FIGURES)]
    lines += [",".join([f"{value:g}"] + [f"{found[name]:.4f}" for name in FIGURES]) for value, found in rows]
    args.csv.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
