#!/usr/bin/env python3
"""Figures of the macro strike testbenches, from their waveforms and plans."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

from make_strike import TIMING, parameter, strike_seconds, timed_edges  # noqa: E402

LABELS = {"wl": "wl", "pre_n": "pre_n"}
REFERENCES = {"pre_n": "xdut.pre_n", "rdone": "xdut.rdone"}


def wordline(cycle):
    """The far row's wordline at the cycle's column address."""
    return f"xdut.wl{cycle['row']}_{cycle['column']}"


def reference(cycle, after):
    return wordline(cycle) if after == "wl" else REFERENCES[after]


def rising_edge(signals, cycle, name, vdd):
    """First rise of a vector through half VPWR within the cycle."""
    time = signals["time"]
    edge = measure.clock_edge(signals, cycle, vdd)
    found = measure.crossing(time, measure.vector(signals, name), vdd / 2, True, edge,
                             edge + cycle["period_ns"] * 1e-9)
    if found is None:
        raise MeasureError(f"{name} does not rise in the cycle at {cycle['clock_ns']} ns")
    return found


def falling_edge(signals, cycle, name, vdd, after):
    time = signals["time"]
    found = measure.crossing(time, measure.vector(signals, name), vdd / 2, False, after,
                             measure.clock_edge(signals, cycle, vdd) + cycle["period_ns"] * 1e-9)
    if found is None:
        raise MeasureError(f"{name} does not fall in the cycle at {cycle['clock_ns']} ns")
    return found


def read_timing(path, strikes):
    """Edges that the deck measured and placed its strikes from, in seconds, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, _, number = line.partition("=")
        try:
            values[name.strip()] = float(number)
        except ValueError:
            raise MeasureError(f"{path}: no name = number in {line!r}") from None
    needed = {parameter(kind, edge) for kind, edges in timed_edges(strikes).items() for edge in edges}
    missing = sorted(needed - set(values))
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def strike_time(strike, timing):
    return strike_seconds(strike, timing)


# HOLD STRIKES

def upsets(signals, cycles, vdd):
    """Read bits wrong, for each charge, in the reads during and after the strikes of
    that charge, in hold and with the wordline open."""
    result = {}
    for charge in (40, 100):
        group = [cycle for cycle in cycles if cycle["op"] == "read" and cycle.get("charge_fc") == charge]
        if not group:
            raise MeasureError(f"no read back after the {charge} fC strikes")
        result[f"upsets_{charge}fc"] = measure.read_errors(signals, group, vdd)
    return result


# STRIKES WHILE THE WORDLINE IS OPEN

def strike_offsets(signals, plan, vdd, after, timing):
    """Each strike time minus the rise of its reference edge in the struck cycle, in seconds."""
    cycles = plan["cycles"]
    offsets = []
    for strike in plan["strikes"]:
        if strike["after"] != after:
            continue
        cycle = cycles[strike["cycle"]]
        offsets.append(strike_time(strike, timing) - rising_edge(signals, cycle, reference(cycle, after), vdd))
    if not offsets:
        raise MeasureError(f"no strike follows {after}")
    return offsets


def pulse_fractions(signals, plan, vdd, timing):
    """Where each wordline strike landed in its own access's wordline pulse, from 0 at
    its rise to 1 at its fall, both at half VPWR."""
    cycles = plan["cycles"]
    fractions = []
    for strike in plan["strikes"]:
        if strike["after"] != "wl":
            continue
        cycle = cycles[strike["cycle"]]
        rise = rising_edge(signals, cycle, wordline(cycle), vdd)
        fall = falling_edge(signals, cycle, wordline(cycle), vdd, rise)
        fractions.append((strike_time(strike, timing) - rise) / (fall - rise))
    if not fractions:
        raise MeasureError("no strike follows the wordline")
    return fractions


def strikes_outside_wordline(signals, plan, vdd, timing):
    """Strikes meant for an open wordline that landed with it below half VPWR."""
    time, cycles = signals["time"], plan["cycles"]
    return sum(1 for strike in plan["strikes"] if strike["after"] == "wl"
               and measure.value_at(time, measure.vector(signals, wordline(cycles[strike["cycle"]])),
                                    strike_time(strike, timing)) < vdd / 2)


def access_figures(signals, plan, vdd, timing):
    fractions = pulse_fractions(signals, plan, vdd, timing)
    return {"strike_fraction_min": min(fractions),
            "strike_fraction_max": max(fractions),
            "strikes_wl_low": strikes_outside_wordline(signals, plan, vdd, timing)}


# STRIKES AS THE WORDLINE OPENS

def opening_offsets(signals, plan, vdd, timing):
    """Each strike's onset less the wordline rising that the deck placed it from, less
    its own read's wordline rising and less its own read's SAE rising, all at 50%, in
    seconds, as lists keyed by (stored value, node index)."""
    cycles = plan["cycles"]
    series = {}
    for strike in plan["strikes"]:
        if strike["after"] != "opening":
            continue
        cycle = cycles[strike["cycle"]]
        onset = strike_time(strike, timing)
        placed = cycle["clock_ns"] * 1e-9 + timing[parameter(strike["kind"], "rise")]
        rise = rising_edge(signals, cycle, wordline(cycle), vdd)
        sense = rising_edge(signals, cycle, "xdut.sae", vdd)
        index = int(strike["node"].rsplit(".x", 1)[1])
        stored = strike["holds"] if index in (1, 3) else 1 - strike["holds"]
        series.setdefault((stored, index), []).append((onset - placed, onset - rise, onset - sense))
    if not series:
        raise MeasureError("no strike follows the wordline's opening")
    return series


def opening_figures(signals, plan, vdd, timing):
    """Wrong bits of the struck reads and of the reads back, and how the onsets cover
    the opening, each the worst over the node series: the widest step between
    neighbouring onsets as placed, the widest distance of a read's own wordline from
    the one they were placed from, the shortest lead on the own wordline and the least
    reach past the own SAE."""
    cycles = plan["cycles"]
    struck = [cycle for cycle in cycles if cycle["op"] == "read" and cycle.get("strike")]
    back = [cycle for cycle in cycles if cycle.get("readback")]
    if not struck or not back:
        raise MeasureError("no struck read or no read back")
    series = opening_offsets(signals, plan, vdd, timing)
    steps, shifts = [], []
    for (stored, index), offsets in series.items():
        placed = sorted(offset[0] for offset in offsets)
        if len(placed) < 2:
            raise MeasureError(f"X{index} holding {stored} is struck at one onset only")
        steps.append(max(later - earlier for earlier, later in zip(placed, placed[1:])))
        shifts += [abs(after_placed - after_rise) for after_placed, after_rise, _ in offsets]
    return {"errors": measure.read_errors(signals, struck, vdd),
            "readback_errors": measure.read_errors(signals, back, vdd),
            "series": len(series),
            "step_max_ps": max(steps) * 1e12,
            "shift_max_ps": max(shifts) * 1e12,
            "lead_ns": min(-min(offset[1] for offset in offsets) for offsets in series.values()) * 1e9,
            "past_sae_ns": min(max(offset[2] for offset in offsets) for offsets in series.values()) * 1e9}


# REPLICA STRIKES

def rdone_delays(signals, cycles, vdd):
    """Wordline to RDONE, both rising at 50%, for each read, as (cycle number, mode, seconds).

    Timing from the wordline leaves out the shift of up to 10 ps that the finer
    timestep of a struck read gives the edges before the strike."""
    found = []
    for number, cycle in enumerate(cycles):
        if cycle["op"] == "read":
            delay = rising_edge(signals, cycle, "xdut.rdone", vdd) - rising_edge(signals, cycle, wordline(cycle), vdd)
            found.append((number, cycle["mode"], delay))
    return found


def rdone_shifts(signals, plan, vdd):
    """Wordline to RDONE of each struck read minus the longest unstruck one in the same mode.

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


def replica_figures(signals, plan, vdd, timing):
    moves = rdone_shifts(signals, plan, vdd)
    result = {"errors": measure.read_errors(signals, plan["cycles"], vdd),
              "rdone_shift_min_ns": min(moves) * 1e9,
              "rdone_shift_max_ns": max(moves) * 1e9}
    for after, label in LABELS.items():
        offsets = strike_offsets(signals, plan, vdd, after, timing)
        result[f"strike_after_{label}_min_ns"] = min(offsets) * 1e9
        result[f"strike_after_{label}_max_ns"] = max(offsets) * 1e9
    return result


# ACCESS LATCH AND RDONE CHAIN STRIKES

def strikes_off_level(signals, plan, vdd, timing):
    """Strikes whose node was not within 10% of VPWR of the level it should hold at onset."""
    time = signals["time"]
    count = 0
    for strike in plan["strikes"]:
        level = measure.value_at(time, measure.vector(signals, strike["node"]), strike_time(strike, timing)) / vdd
        count += int(level < 0.9 if strike["holds"] else level > 0.1)
    return count


def precharge_open(signals, cycles, vdd):
    """Cycles that end with PRE_N above 10% of VPWR, the precharge still off at the next clock edge."""
    time, precharge = signals["time"], measure.vector(signals, "xdut.pre_n")
    return sum(1 for cycle in cycles
               if measure.value_at(time, precharge, (cycle["clock_ns"] + cycle["period_ns"]) * 1e-9) > 0.1 * vdd)


def failed_checks(signals, cycles, vdd):
    """For each struck node, read bits wrong plus cycles left with the precharge off,
    over its struck cycles and the accesses after them."""
    targets = {}
    for cycle in cycles:
        if cycle.get("target"):
            targets.setdefault(cycle["target"], []).append(cycle)
    if not targets:
        raise MeasureError("no struck node in the plan")
    return {target: measure.read_errors(signals, group, vdd) + precharge_open(signals, group, vdd)
            for target, group in targets.items()}


def control_figures(signals, plan, vdd, timing):
    cycles = plan["cycles"]
    result = {"errors": measure.read_errors(signals, cycles, vdd),
              "precharge_open": precharge_open(signals, cycles, vdd)}
    for target, count in failed_checks(signals, cycles, vdd).items():
        result[f"harm_{target}"] = count
    result["strikes_off_level"] = strikes_off_level(signals, plan, vdd, timing)
    offsets = strike_offsets(signals, plan, vdd, "rdone", timing)
    result["strike_after_rdone_min_ns"] = min(offsets) * 1e9
    result["strike_after_rdone_max_ns"] = max(offsets) * 1e9
    if any(strike["after"] == "wl" for strike in plan["strikes"]):
        fractions = pulse_fractions(signals, plan, vdd, timing)
        result["strike_fraction_min"] = min(fractions)
        result["strike_fraction_max"] = max(fractions)
    return result


def figures(bench, plan, signals, storage, timing=None):
    cycles = plan["cycles"]
    vdd = measure.supply(signals)
    if bench == "strike":
        result = upsets(signals, cycles, vdd)
        result.update(access_figures(signals, plan, vdd, timing))
    elif bench == "strike_opening":
        result = opening_figures(signals, plan, vdd, timing)
    elif bench == "strike_replica":
        result = replica_figures(signals, plan, vdd, timing)
    elif bench in ("strike_latch", "strike_chain"):
        result = control_figures(signals, plan, vdd, timing)
    else:
        raise MeasureError(f"unknown bench {bench}")
    result["midrail_nodes"] = measure.midrail_nodes(storage, cycles, vdd)
    return result


def compute(bench, plan, signals, storage, folder):
    strikes = plan.get("strikes", [])
    timing = read_timing(folder / TIMING, strikes) if any(strike["after"] for strike in strikes) else None
    return figures(bench, plan, signals, storage, timing)


def main(argv=None):
    return measure.run(argv, "strike_measure", compute, ["strike", "strike_opening", "strike_replica", "strike_latch",
                                                                "strike_chain"])


if __name__ == "__main__":
    sys.exit(main())
