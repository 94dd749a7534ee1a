#!/usr/bin/env python3
"""Block timing for the real-number model, from the waveforms of benches/model_blocks.sp."""

import argparse
import os
import sys
from pathlib import Path

import make_stimulus
from measure import MeasureError, clock_edge, crossing, read_signals, value_at, vector

ROW, ADDRESS = make_stimulus.MODEL_WORD
BIT = 3  # the far cell's bit of the word
COLUMN = 4 * BIT + ADDRESS
CELL = f"xr{ROW}c{COLUMN}.x1"


def plan():
    cycles, _ = make_stimulus.schedule("far", make_stimulus.model_blocks_sequence())
    return cycles


# EDGES

def edge(signals, name, level, rising, after, before, access):
    found = crossing(signals["time"], vector(signals, name), level, rising, after, before)
    if found is None:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"{name.upper()} not {direction} through {level:.3f} V in the {access}")
    return found


def access_edges(signals, cycle, vdd):
    """Times of the control edges of one access at 50% of VPWR. Each edge is searched from
    the clock edge or from the same signal's earlier edge, never from the edge it is later
    compared with, so an edge out of order gives a negative figure and not a later pulse."""
    half = vdd / 2
    access = f"{cycle['op']} at {cycle['clock_ns']} ns"
    clock = clock_edge(signals, cycle, vdd)
    end = clock + cycle["period_ns"] * 1e-9
    found = {"clock": clock, "end": end}
    found["pre_off"] = edge(signals, "pre_n", half, True, clock, end, access)
    found["pre_on"] = edge(signals, "pre_n", half, False, found["pre_off"], end, access)
    found["wl_rise"] = edge(signals, "wl15_3", half, True, clock, end, access)
    found["wl_fall"] = edge(signals, "wl15_3", half, False, found["wl_rise"], end, access)
    found["rdone_rise"] = edge(signals, "rdone", half, True, clock, end, access)
    found["rdone_fall"] = edge(signals, "rdone", half, False, found["rdone_rise"], end, access)
    if cycle["op"] == "read":
        found["sae"] = edge(signals, "sae", half, True, clock, end, access)
    return found


def only(accesses, op, mode):
    found = [(cycle, edges) for cycle, edges in accesses if cycle["op"] == op and cycle["mode"] == mode]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} measured {mode} {op}s, one expected")
    return found[0]


# FIGURES

def bitline_fall(signals, edges):
    """Fall rate of the far column's discharging bitline through dips of 50 and 150 mV below
    its level at WL rising, and where that straight line meets the starting level."""
    time = signals["time"]
    start, stop = edges["wl_rise"], edges["pre_on"]
    lines = {name: vector(signals, name) for name in (f"bl{COLUMN}", f"blb{COLUMN}")}
    drop = {name: value_at(time, values, start) - value_at(time, values, stop) for name, values in lines.items()}
    name = max(drop, key=drop.get)
    level = value_at(time, lines[name], start)
    access = f"read at {edges['clock'] * 1e9:.1f} ns"
    first = edge(signals, name, level - 0.05, False, start, stop, access)
    second = edge(signals, name, level - 0.15, False, first, stop, access)
    slope = 0.1 / (second - first)
    return slope, first - 0.05 / slope - start


def dout_valid(signals, cycle, edges, vdd):
    """SAE rising to the slowest DOUT bit past 90% (a 1) or 10% (a 0)."""
    slowest = None
    for bit, expect in enumerate(cycle["expect"]):
        level = 0.9 * vdd if expect else 0.1 * vdd
        valid = edge(signals, f"dout{bit}", level, bool(expect), edges["sae"], edges["end"],
                     f"read at {cycle['clock_ns']} ns")
        slowest = valid if slowest is None else max(slowest, valid)
    return slowest - edges["sae"]


def write_flips(signals, cycles, accesses, vdd):
    """WL rising to X1 of the far cell crossing 50%, per measured write that changes it."""
    stored = make_stimulus.make_array.checkerboard(ROW, COLUMN)
    edges_of = {id(cycle): edges for cycle, edges in accesses}
    found = []
    for cycle in cycles:
        if cycle["op"] != "write":
            continue
        new = cycle["data"][BIT]
        if cycle["measure"] and new != stored:
            edges = edges_of[id(cycle)]
            flip = edge(signals, CELL, vdd / 2, bool(new), edges["wl_rise"], edges["end"],
                        f"write at {cycle['clock_ns']} ns")
            found.append(flip - edges["wl_rise"])
        stored = new
    if not found:
        raise MeasureError("no measured write changes the far cell")
    return found


def figures(signals, cycles):
    vdd = max(vector(signals, "vpwr"))
    accesses = [(cycle, access_edges(signals, cycle, vdd)) for cycle in cycles if cycle["measure"]]
    fast_read, fast = only(accesses, "read", "fast")
    margin_read, margin = only(accesses, "read", "margin")
    writes = [edges for cycle, edges in accesses if cycle["op"] == "write"]
    if not writes:
        raise MeasureError("no measured write")

    result = {"clk_to_pre_ns": fast["pre_off"] - fast["clock"], "clk_to_wl_ns": fast["wl_rise"] - fast["clock"]}
    result["wl_to_sae_fast_ns"] = fast["sae"] - fast["wl_rise"]
    result["wl_to_sae_margin_ns"] = margin["sae"] - margin["wl_rise"]
    for stop, name in (("rdone_rise", "wl_to_rdone"), ("wl_fall", "wl_open"), ("pre_on", "wl_to_pre")):
        result[f"{name}_fast_ns"] = fast[stop] - fast["wl_rise"]
        result[f"{name}_margin_ns"] = margin[stop] - margin["wl_rise"]
        result[f"{name}_write_ns"] = max(edges[stop] - edges["wl_rise"] for edges in writes)
    result["pre_to_rdone_fall_ns"] = max(edges["rdone_fall"] - edges["pre_on"] for _, edges in accesses)
    result["sae_to_dout_fast_ns"] = dout_valid(signals, fast_read, fast, vdd)
    result["sae_to_dout_margin_ns"] = dout_valid(signals, margin_read, margin, vdd)
    result["write_flip_ns"] = max(write_flips(signals, cycles, accesses, vdd))
    result = {name: value * 1e9 for name, value in result.items()}

    slope, delay = bitline_fall(signals, fast)
    result["bitline_slope_v_per_ns"] = slope * 1e-9
    result["bitline_delay_ns"] = delay * 1e9
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_blocks", description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), type=Path,
                        help=f"folder holding {make_stimulus.MODEL_DATA}")
    args = parser.parse_args(argv)
    try:
        result = figures(read_signals(args.dir / make_stimulus.MODEL_DATA), plan())
    except (MeasureError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
