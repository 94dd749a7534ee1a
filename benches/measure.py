#!/usr/bin/env python3
"""Figures of a macro testbench, from its waveforms and its expected results."""

import argparse
import json
import os
import re
import sys
from bisect import bisect_left
from pathlib import Path

HERE = Path(__file__).resolve().parent
SIGNALS = "signals.txt"
STORAGE = "storage.raw"


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_signals(path):
    """wrdata output with one time column and a header of vector names."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return {plain(name): values for name, values in columns.items()}


def read_raw(path):
    """An ngspice ASCII raw file of real vectors."""
    text = Path(path).read_text()
    head, _, body = text.partition("Values:\n")
    if not body:
        raise MeasureError(f"{path}: no Values section")
    count = re.search(r"No. Variables:\s*(\d+)", head)
    points = re.search(r"No. Points:\s*(\d+)", head)
    if not count or not points:
        raise MeasureError(f"{path}: no variable or point count")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:\n")[2], re.M)
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} words for {points} points of {count} variables")
    columns = {plain(name): [] for name in names}
    keys = list(columns)
    for point in range(points):
        row = words[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for key, word in zip(keys, row):
            columns[key].append(float(word))
    return columns


def plain(name):
    """v(xdut.bl15) and xdut.bl15 are the same vector."""
    match = re.fullmatch(r"v\((.*)\)", name, re.I)
    return (match[1] if match else name).lower()


# WAVEFORM ARITHMETIC

def value_at(time, values, at):
    index = bisect_left(time, at)
    if index <= 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def crossing(time, values, level, rising, after, before=None):
    """First time after `after` that values pass level in the given direction."""
    start = max(bisect_left(time, after), 1)
    for index in range(start, len(time)):
        if before is not None and time[index - 1] > before:
            return None
        v0, v1 = values[index - 1], values[index]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            t0, t1 = time[index - 1], time[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def integral(time, values, start, stop):
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = max(time[index - 1], start), min(time[index], stop)
        if t1 > t0:
            total += (value_at(time, values, t0) + value_at(time, values, t1)) / 2 * (t1 - t0)
    return total


def vector(signals, name):
    if name not in signals:
        raise MeasureError(f"no vector {name} in the waveforms")
    return signals[name]


# FIGURES

def supply(signals):
    """VPWR once it has settled; the power-up bench ramps it from 0 V."""
    values = vector(signals, "vpwr")
    return max(values)


def read_errors(signals, cycles, vdd):
    """Bit errors, each DOUT sampled at the next clock edge against the expected word."""
    time = signals["time"]
    errors = 0
    for cycle in cycles:
        if cycle["op"] != "read":
            continue
        sample = (cycle["clock_ns"] + cycle["period_ns"]) * 1e-9
        for bit, expect in enumerate(cycle["expect"]):
            if expect is None:
                continue
            level = value_at(time, vector(signals, f"dout{bit}"), sample)
            errors += int((level > vdd / 2) != bool(expect))
    return errors


def clock_edge(signals, cycle, vdd):
    time = signals["time"]
    nominal = cycle["clock_ns"] * 1e-9
    edge = crossing(time, vector(signals, "clk"), vdd / 2, True, nominal - 0.5e-9, nominal + 1e-9)
    if edge is None:
        raise MeasureError(f"no CLK edge near {cycle['clock_ns']} ns")
    return edge


def access_times(signals, cycles, vdd):
    """CLK at 50% to the slowest DOUT bit past 90% (a 1) or 10% (a 0), per measured read."""
    time = signals["time"]
    found = []
    for cycle in cycles:
        if cycle["op"] != "read" or not cycle["measure"]:
            continue
        edge = clock_edge(signals, cycle, vdd)
        end = edge + cycle["period_ns"] * 1e-9
        slowest = 0.0
        for bit, expect in enumerate(cycle["expect"]):
            level = 0.9 * vdd if expect else 0.1 * vdd
            valid = crossing(time, vector(signals, f"dout{bit}"), level, bool(expect), edge, end)
            if valid is None:
                raise MeasureError(f"DOUT{bit} never valid in the read at {cycle['clock_ns']} ns")
            slowest = max(slowest, valid - edge)
        found.append((cycle["mode"], slowest))
    return found


def sense_edges(signals, cycles, vdd, column=15):
    """(cycle, SAE rising at 50%) for each measured read of the far column's address."""
    time = signals["time"]
    found = []
    for cycle in cycles:
        if cycle["op"] != "read" or not cycle["measure"] or column % 4 != cycle["column"]:
            continue
        edge = clock_edge(signals, cycle, vdd)
        sense = crossing(time, vector(signals, "xdut.sae"), vdd / 2, True, edge, edge + cycle["period_ns"] * 1e-9)
        if sense is None:
            raise MeasureError(f"no SAE in the read at {cycle['clock_ns']} ns")
        found.append((cycle, sense))
    return found


def splits(signals, cycles, vdd, column=15):
    """|BL - BLB| of the far column when SAE passes 50%, per measured read of that column."""
    time = signals["time"]
    found = []
    for cycle, sense in sense_edges(signals, cycles, vdd, column):
        split = value_at(time, vector(signals, f"xdut.bl{column}"), sense) - \
            value_at(time, vector(signals, f"xdut.blb{column}"), sense)
        found.append((cycle["mode"], abs(split)))
    return found


def wordline_gaps(signals, cycles, vdd, row=15):
    """Wordline of the far row falling at 50% to PRE_N falling at 50%, per access of that row."""
    time = signals["time"]
    found = []
    for cycle in cycles:
        if cycle["op"] not in ("read", "write") or cycle["row"] != row:
            continue
        edge = clock_edge(signals, cycle, vdd)
        end = edge + cycle["period_ns"] * 1e-9
        wordline = vector(signals, f"xdut.wl{row}_{cycle['column']}")
        rise = crossing(time, wordline, vdd / 2, True, edge, end)
        fall = rise and crossing(time, wordline, vdd / 2, False, rise, end)
        if fall is None:
            raise MeasureError(f"WL{row}_{cycle['column']} does not pulse in the access at {cycle['clock_ns']} ns")
        precharge = crossing(time, vector(signals, "xdut.pre_n"), vdd / 2, False, rise, end)
        if precharge is None:
            raise MeasureError(f"PRE_N does not fall in the access at {cycle['clock_ns']} ns")
        found.append(precharge - fall)
    return found


def bitline_dips(signals, cycles, vdd, column=15):
    """How far the higher bitline of the far column sits below VPWR, lowest point from
    SAE at 50% to 0.5 ns later, per measured read of that column. Kickback from the
    sense amplifier and the mux turning off show here."""
    time = signals["time"]
    found = []
    for _, sense in sense_edges(signals, cycles, vdd, column):
        true, complement = vector(signals, f"xdut.bl{column}"), vector(signals, f"xdut.blb{column}")
        high = true if value_at(time, true, sense) > value_at(time, complement, sense) else complement
        start, stop = bisect_left(time, sense), bisect_left(time, sense + 0.5e-9)
        lowest = min([value_at(time, high, sense)] + high[start:stop])
        found.append(vdd - lowest)
    return found


def read_energy(signals, cycles, vdd):
    """Charge from VPWR over each measured fast read cycle, times VPWR, in pJ."""
    time, current = signals["time"], vector(signals, "i(vvpwr)")
    found = []
    for cycle in cycles:
        if cycle["op"] == "read" and cycle["measure"] and cycle["mode"] == "fast":
            start = cycle["clock_ns"] * 1e-9
            charge = -integral(time, current, start, start + cycle["period_ns"] * 1e-9)
            found.append(charge * vdd * 1e12)
    return found


def midrail_nodes(storage, cycles, vdd, windows_ns=()):
    """Storage nodes between 10% and 90% of VPWR at the clock edge of each measured read
    and at each extra window."""
    time = storage.get("time")
    nodes = [name for name in storage if re.search(r"\.x[1-4]$", name)]
    if not time or not nodes:
        raise MeasureError("no storage nodes in the waveforms")
    windows = [cycle["clock_ns"] for cycle in cycles if cycle["op"] == "read" and cycle["measure"]]
    count = 0
    for at in [*windows, *windows_ns]:
        for node in nodes:
            level = value_at(time, storage[node], at * 1e-9)
            count += int(0.1 * vdd < level < 0.9 * vdd)
    return count


def figures(bench, plan, signals, storage):
    cycles = plan["cycles"]
    vdd = supply(signals)
    result = {"errors": read_errors(signals, cycles, vdd), "midrail_nodes": midrail_nodes(storage, cycles, vdd, plan.get("windows_ns", []))}
    if bench == "read":
        times = access_times(signals, cycles, vdd)
        split = splits(signals, cycles, vdd)
        for mode in ("fast", "margin"):
            result[f"access_{mode}_ns"] = max(value for kind, value in times if kind == mode) * 1e9
            result[f"split_{mode}_mv"] = min(value for kind, value in split if kind == mode) * 1e3
        # Each margin read against every fast one, so the worst pair is judged.
        result["margin_later_ns"] = (min(value for kind, value in times if kind == "margin")
                                     - result["access_fast_ns"] * 1e-9) * 1e9
        result["margin_wider_mv"] = (result["split_margin_mv"]
                                     - max(value for kind, value in split if kind == "fast") * 1e3)
        result["bitline_dip_mv"] = max(bitline_dips(signals, cycles, vdd)) * 1e3
        result["energy_fast_pj"] = max(read_energy(signals, cycles, vdd))
    if bench == "model_read":
        times = access_times(signals, cycles, vdd)
        result["access_fast_ns"] = max(value for kind, value in times if kind == "fast") * 1e9
    if bench == "power_up":
        first = cycles[0]["clock_ns"] * 1e-9
        result["pre_n_first_edge_mv"] = value_at(signals["time"], vector(signals, "xdut.pre_n"), first) * 1e3
    if any(cycle["row"] == 15 for cycle in cycles):
        result["wl_pre_gap_ns"] = min(wordline_gaps(signals, cycles, vdd)) * 1e9
    return result


def run(argv, program, compute, benches=None):
    """Command line shared by the measurement scripts: read the plan and the
    waveforms of a run, compute its figures and print them as name = value."""
    parser = argparse.ArgumentParser(prog=program, description=__doc__)
    parser.add_argument("bench", choices=benches)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), type=Path)
    parser.add_argument("--plan", type=Path)
    args = parser.parse_args(argv)
    plan_path = args.plan or HERE / "stimulus" / f"{args.bench}.json"
    try:
        plan = json.loads(Path(plan_path).read_text())
        signals = read_signals(args.dir / SIGNALS)
        storage = read_raw(args.dir / STORAGE)
        result = compute(args.bench, plan, signals, storage, args.dir)
    except (MeasureError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run(argv, "measure", lambda bench, plan, signals, storage, folder: figures(bench, plan, signals, storage))


if __name__ == "__main__":
    sys.exit(main())
