#!/usr/bin/env python3
"""Figures of the macro strike testbenches, from their waveforms and plans."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

EDGES = {"wl15": "xdut.wl15", "pre_n": "xdut.pre_n"}
SHIFT_NAMES = {"wl15": "wl_shift", "pre_n": "pre_shift"}
LABELS = {"wl15": "wl", "pre_n": "pre_n"}
SHIFTS = "strike_shifts.txt"


def rising_edge(signals, cycle, name, vdd):
    """First rise of a vector through half VPWR within the cycle."""
    time = signals["time"]
    edge = measure.clock_edge(signals, cycle, vdd)
    found = measure.crossing(time, measure.vector(signals, name), vdd / 2, True, edge,
                             edge + cycle["period_ns"] * 1e-9)
    if found is None:
        raise MeasureError(f"{name} does not rise in the cycle at {cycle['clock_ns']} ns")
    return found


def read_shifts(path):
    """Shifts of the timed strikes that the deck measured, in seconds, by reference edge."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, _, number = line.partition("=")
        try:
            values[name.strip()] = float(number)
        except ValueError:
            raise MeasureError(f"{path}: no name = number in {line!r}") from None
    missing = [name for name in SHIFT_NAMES.values() if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {after: values[name] for after, name in SHIFT_NAMES.items()}


def strike_time(strike, shifts):
    return strike["time_ns"] * 1e-9 + (shifts[strike["after"]] if strike["after"] else 0.0)


# HOLD STRIKES

def hold_upsets(signals, cycles, vdd):
    """Read bits changed after the hold strikes, for each charge."""
    result = {}
    for charge in (40, 100):
        group = [cycle for cycle in cycles if cycle["op"] == "read" and cycle.get("charge_fc") == charge]
        if not group:
            raise MeasureError(f"no read back after the {charge} fC strikes")
        result[f"upsets_{charge}fc"] = measure.read_errors(signals, group, vdd)
    return result


# STRIKES WHILE THE WORDLINE IS OPEN

def strike_offsets(signals, plan, vdd, after, shifts):
    """Each strike time minus the rise of its reference edge in the struck cycle, in seconds."""
    cycles = plan["cycles"]
    offsets = []
    for strike in plan["strikes"]:
        if strike["after"] != after:
            continue
        edge = rising_edge(signals, cycles[strike["cycle"]], EDGES[after], vdd)
        offsets.append(strike_time(strike, shifts) - edge)
    if not offsets:
        raise MeasureError(f"no strike follows {after}")
    return offsets


def strikes_outside_wordline(signals, plan, vdd, shifts):
    """Strikes meant for an open wordline that landed with WL15 below half VPWR."""
    time, wordline = signals["time"], measure.vector(signals, EDGES["wl15"])
    return sum(1 for strike in plan["strikes"] if strike["after"] == "wl15"
               and measure.value_at(time, wordline, strike_time(strike, shifts)) < vdd / 2)


def access_figures(signals, plan, vdd, shifts):
    cycles = plan["cycles"]
    struck = [cycles[number] for number in sorted({strike["cycle"] for strike in plan["strikes"]})]
    readbacks = [cycle for cycle in cycles if cycle.get("readback")]
    if not readbacks:
        raise MeasureError("no read back after the strikes")
    offsets = strike_offsets(signals, plan, vdd, "wl15", shifts)
    return {"upsets_access": measure.read_errors(signals, readbacks, vdd),
            "struck_read_errors": measure.read_errors(signals, struck, vdd),
            "strike_after_wl_min_ns": min(offsets) * 1e9,
            "strike_after_wl_max_ns": max(offsets) * 1e9,
            "strikes_wl_low": strikes_outside_wordline(signals, plan, vdd, shifts),
            "strike_shift_wl_ns": shifts["wl15"] * 1e9}


# REPLICA STRIKES

def rdone_delays(signals, cycles, vdd):
    """WL15 to RDONE, both rising at 50%, for each read, as (cycle number, mode, seconds).

    Timing from WL15 leaves out the shift of up to 10 ps that the finer timestep of a
    struck read gives the edges before the strike."""
    found = []
    for number, cycle in enumerate(cycles):
        if cycle["op"] == "read":
            delay = rising_edge(signals, cycle, "xdut.rdone", vdd) - rising_edge(signals, cycle, "xdut.wl15", vdd)
            found.append((number, cycle["mode"], delay))
    return found


def rdone_shifts(signals, plan, vdd):
    """WL15 to RDONE of each struck read minus the longest unstruck one in the same mode.

    A negative shift is an RDONE earlier than in any unstruck read of that mode."""
    struck = {strike["cycle"] for strike in plan["strikes"]}
    delays = rdone_delays(signals, plan["cycles"], vdd)
    shifts = []
    for number, mode, delay in delays:
        if number not in struck:
            continue
        unstruck = [other for index, kind, other in delays if kind == mode and index not in struck]
        if not unstruck:
            raise MeasureError(f"no unstruck {mode} read to compare RDONE with")
        shifts.append(delay - max(unstruck))
    if not shifts:
        raise MeasureError("no struck read")
    return shifts


def replica_figures(signals, plan, vdd, shifts):
    moves = rdone_shifts(signals, plan, vdd)
    result = {"errors": measure.read_errors(signals, plan["cycles"], vdd),
              "rdone_shift_min_ns": min(moves) * 1e9,
              "rdone_shift_max_ns": max(moves) * 1e9}
    for after in EDGES:
        offsets = strike_offsets(signals, plan, vdd, after, shifts)
        result[f"strike_shift_{LABELS[after]}_ns"] = shifts[after] * 1e9
        result[f"strike_after_{LABELS[after]}_min_ns"] = min(offsets) * 1e9
        result[f"strike_after_{LABELS[after]}_max_ns"] = max(offsets) * 1e9
    return result


def figures(bench, plan, signals, storage, shifts=None):
    cycles = plan["cycles"]
    vdd = measure.supply(signals)
    if bench == "strike":
        result = hold_upsets(signals, cycles, vdd)
    elif bench == "strike_access":
        result = access_figures(signals, plan, vdd, shifts)
    elif bench == "strike_replica":
        result = replica_figures(signals, plan, vdd, shifts)
    else:
        raise MeasureError(f"unknown bench {bench}")
    result["midrail_nodes"] = measure.midrail_nodes(storage, cycles, vdd)
    return result


def compute(bench, plan, signals, storage, folder):
    timed = any(strike["after"] for strike in plan.get("strikes", []))
    shifts = read_shifts(folder / SHIFTS) if timed else None
    return figures(bench, plan, signals, storage, shifts)


def main(argv=None):
    return measure.run(argv, "strike_measure", compute, ["strike", "strike_access", "strike_replica"])


if __name__ == "__main__":
    sys.exit(main())
