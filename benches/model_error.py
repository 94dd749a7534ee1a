#!/usr/bin/env python3
"""Fast-mode access of the model against the transistor read of the same corner."""

import argparse
import math
import sys
from pathlib import Path


class FigureError(Exception):
    pass


def read_figure(path, name):
    """The one value printed as 'name = number' in a run's output."""
    values = []
    for line in Path(path).read_text().splitlines():
        key, sep, text = line.partition("=")
        if sep and key.strip() == name:
            try:
                values.append(float(text))
            except ValueError:
                raise FigureError(f"{path}: {name} is not a number: {text.strip()!r}")
    if len(values) != 1:
        raise FigureError(f"{path}: {name} is printed {len(values)} times")
    if not math.isfinite(values[0]) or values[0] <= 0:
        raise FigureError(f"{path}: {name} = {values[0]} is not a positive access time")
    return values[0]


def access_error_pct(model_ns, transistor_ns):
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_log", type=Path)
    parser.add_argument("transistor_figures", type=Path)
    args = parser.parse_args(argv)
    try:
        model = read_figure(args.model_log, "access_fast_ns")
        transistor = read_figure(args.transistor_figures, "access_fast_ns")
    except (FigureError, OSError) as error:
        print(f"model_error: {error}", file=sys.stderr)
        return 1
    print(f"transistor_access_fast_ns = {transistor:.4f}")
    print(f"access_error_pct = {access_error_pct(model, transistor):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
