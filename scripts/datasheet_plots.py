#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc" / "data"

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
MODES = ("fast", "margin")
CLOCK_PERIOD_NS = {"fast": 12.0, "margin": 20.0}
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted layout", "configured": "own netlist"}
# The macro decks take the extracted slice, and signoff marks their rows schematic
# because the other blocks are.
MACRO_WORDS = {"schematic": "extracted slices"}
RUN = "4a845bd"
MACRO_CSV = f"signoff_{RUN}_noodice.csv"
SLICE_CSV = f"signoff_{RUN}_col_slice.csv"

PARAMETERS = (
    "vdd", "clk_to_pre_ns", "clk_to_wl_ns",
    "wl_to_sae_fast_ns", "wl_to_sae_margin_ns",
    "wl_to_rdone_fast_ns", "wl_to_rdone_margin_ns", "wl_to_rdone_write_ns",
    "wl_open_fast_ns", "wl_open_margin_ns", "wl_open_write_ns",
    "wl_to_pre_fast_ns", "wl_to_pre_margin_ns", "wl_to_pre_write_ns",
    "pre_to_rdone_fall_ns", "bitline_slope_v_per_ns", "bitline_delay_ns",
    "sae_to_dout_fast_ns", "sae_to_dout_margin_ns", "write_flip_ns",
)
FIGURE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SWEEP_COLUMNS = ("model_access_fast_ns", "model_access_margin_ns", "transistor_access_fast_ns")

EDGE_NS = 0.04          # drawn rise and fall of the digital traces
TRACE_HEIGHT = 0.7      # of one row of the timing diagram
LARGEST_PNG = 100_000   # bytes


class DataError(Exception):
    pass


# READERS

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text!r} is not a finite number")
    return value


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    params = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith(("#", "//")):
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        where = f"{path}:{line_number}"
        if not equals or not name or " " in name:
            raise DataError(f"{where}: expected 'name = value', found {text!r}")
        if name in params:
            raise DataError(f"{where}: {name} is given twice")
        params[name] = number(value, where)
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise DataError(f"{path}: no value for {', '.join(missing)}")
    return params


def read_table(path, columns):
    """Rows of a CSV file as dictionaries. Lines starting with # name the run and are skipped."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise DataError(f"{path}: no header and no rows")
    reader = csv.reader(lines)
    header = [name.strip() for name in next(reader)]
    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for index, fields in enumerate(reader, 2):
        if len(fields) != len(header):
            raise DataError(f"{path}: data line {index} has {len(fields)} fields, the header {len(header)}")
        rows.append({name: field.strip() for name, field in zip(header, fields)})
    if not rows:
        raise DataError(f"{path}: header only")
    return rows


def read_figures(path):
    """{(row, where): (value, unit, netlist)} from a copy of signoff's values.csv."""
    figures = {}
    for fields in read_table(path, FIGURE_COLUMNS):
        key = (fields["row"], fields["where"])
        if key in figures:
            raise DataError(f"{path}: {key[0]} at {key[1]} is given twice")
        value = number(fields["value"], f"{path}: {key[0]} at {key[1]}")
        figures[key] = (value, fields["unit"], fields["netlist"])
    return figures


def by_corner(figures, row):
    """Values of one row at every corner, and the one kind of netlist they come from."""
    missing = [corner for corner in CORNERS if (row, corner) not in figures]
    if missing:
        raise DataError(f"{row}: no figure at {', '.join(missing)}")
    netlists = {figures[(row, corner)][2] for corner in CORNERS}
    if len(netlists) != 1:
        raise DataError(f"{row}: figures from more than one kind of netlist ({', '.join(sorted(netlists))})")
    return [figures[(row, corner)][0] for corner in CORNERS], netlists.pop()


def read_sweep(path, axis):
    """Sorted sweep points. The transistor column may be blank where only the model ran."""
    points = []
    for index, fields in enumerate(read_table(path, (axis, *SWEEP_COLUMNS)), 1):
        where = f"{path}: point {index}"
        transistor = fields["transistor_access_fast_ns"]
        points.append({
            axis: number(fields[axis], where),
            "model_access_fast_ns": number(fields["model_access_fast_ns"], where),
            "model_access_margin_ns": number(fields["model_access_margin_ns"], where),
            "transistor_access_fast_ns": number(transistor, where) if transistor else None,
        })
    if len(points) < 2:
        raise DataError(f"{path}: a sweep needs at least two points")
    points.sort(key=lambda point: point[axis])
    return points


# TIMING OF ONE READ
# Times in ns from CLK rising, computed the way model/noodice_model.sv does

def timing_events(params, mode):
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}")
    if params["vdd"] <= 0 or params["bitline_slope_v_per_ns"] <= 0:
        raise DataError("vdd and bitline_slope_v_per_ns must be positive")
    wl_rise = params["clk_to_wl_ns"]
    wl_to_sae = params[f"wl_to_sae_{mode}_ns"]
    split = params["bitline_slope_v_per_ns"] * (wl_to_sae - params["bitline_delay_ns"])
    pre_fall = wl_rise + params[f"wl_to_pre_{mode}_ns"]
    sae_rise = wl_rise + wl_to_sae
    dout = sae_rise + params[f"sae_to_dout_{mode}_ns"]
    return {
        "pre_rise": params["clk_to_pre_ns"],
        "wl_rise": wl_rise,
        "wl_fall": wl_rise + params[f"wl_open_{mode}_ns"],
        "bitline_start": wl_rise + params["bitline_delay_ns"],
        "sae_rise": sae_rise,
        "pre_fall": pre_fall,
        "sae_fall": pre_fall + params["pre_to_rdone_fall_ns"],
        "dout": dout,
        "split_v": min(max(split, 0.0), params["vdd"]),
    }


def digital_points(initial, changes, start, stop, edge=EDGE_NS):
    """(time, level) corners of a logic trace with ramps of the given edge."""
    level = initial
    points = [(start, level)]
    for time, new in sorted(changes):
        if new == level or time >= stop:
            continue
        if time <= start:
            level = new
            points = [(start, level)]
            continue
        points += [(time, level), (time + edge, new)]
        level = new
    points.append((stop, level))
    return points


def bitline_points(events, slope, vdd, start, stop):
    """The bitline that the cell pulls: it falls while the wordline is open and
    comes back once PRE_N falls. The other bitline stays at VPWR."""
    begin = events["bitline_start"]
    end = max(begin, min(events["wl_fall"], begin + vdd / slope))
    low = vdd - slope * (end - begin)
    restore = max(events["pre_fall"], end)
    return [(start, vdd), (begin, vdd), (end, low), (restore, low),
            (restore + (vdd - low) / slope, vdd), (stop, vdd)]


# PLOTS

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DataError("matplotlib is missing: run with python3 or $PYTHON_EXE, whichever has it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.spines.top": False, "axes.spines.right": False})
    return plt


def save(plt, figure, path):
    # No Software entry, so that a rerun with another matplotlib leaves the file unchanged
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise DataError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote {path} ({size} bytes)")


def corner_bars(plt, series, limits, ylabel, title, path):
    """series: (label, values by corner); limits: (label, value, colour)."""
    figure, axes = plt.subplots(figsize=(4.8, 3.0))
    width = 0.8 / len(series)
    top = max(max(values) for _, values in series)
    for index, (label, values) in enumerate(series):
        offset = (index - (len(series) - 1) / 2) * width
        positions = [corner + offset for corner in range(len(CORNERS))]
        axes.bar(positions, values, width, label=label, color=f"C{index}")
        for position, value in zip(positions, values):
            axes.text(position, value, f"{value:.3g}" if value < 1000 else f"{value:.0f}", ha="center", va="bottom", fontsize=6)
    for label, value, colour in limits:
        axes.axhline(value, color=colour, linestyle="--", linewidth=1, label=label)
        top = max(top, value)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_ylim(0, top * 1.35)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(loc="upper center", ncol=2, frameon=False)
    figure.tight_layout()
    save(plt, figure, path)


def plot_access(plt, figures, out):
    fast, fast_netlist = by_corner(figures, "read_access_fast")
    margin, margin_netlist = by_corner(figures, "read_access_margin")
    corner_bars(plt,
                [(f"fast ({MACRO_WORDS[fast_netlist]})", fast),
                 (f"margin ({MACRO_WORDS[margin_netlist]})", margin)],
                [("fast, at most 6 ns", 6.0, "C0"), ("margin, at most 12 ns (stretch)", 12.0, "C1")],
                "CLK to DOUT valid (ns)", "Read access at the far cell",
                out / "datasheet_access.png")


def plot_split(plt, figures, out):
    fast, fast_netlist = by_corner(figures, "split_fast")
    margin, margin_netlist = by_corner(figures, "margin_split")
    corner_bars(plt,
                [(f"fast ({MACRO_WORDS[fast_netlist]})", fast),
                 (f"margin ({MACRO_WORDS[margin_netlist]})", margin)],
                [("fast, at least 60 mV", 60.0, "C0"), ("margin, at least 100 mV", 100.0, "C1")],
                "split (mV)", "Bitline split at SAE, far cell",
                out / "datasheet_split.png")


def plot_decision(plt, figures, slice_figures, out):
    schematic, schematic_netlist = by_corner(figures, "slice_decision_time")
    drawn, drawn_netlist = by_corner(slice_figures, "col_slice_decision_time")
    corner_bars(plt,
                [(f"macro configuration ({MACRO_WORDS[schematic_netlist]})", schematic),
                 (f"slice configuration ({NETLIST_WORDS[drawn_netlist]})", drawn)],
                [("at most 0.3 ns", 0.3, "0.3")],
                "SAE to SET_N or RESET_N (ns)", "Sense-amplifier decision, 60 mV split",
                out / "datasheet_decision.png")


def plot_timing(plt, params, out):
    events = {mode: timing_events(params, mode) for mode in MODES}
    vdd = params["vdd"]
    slope = params["bitline_slope_v_per_ns"]
    start = -0.5
    stop = max(max(times["sae_fall"], times["dout"]) for times in events.values()) + 0.5
    names = ("CLK", "PRE_N", "WL", "SAE", "BL, BLB", "DOUT")
    base = {name: len(names) - 1 - index for index, name in enumerate(names)}

    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.4), sharey=True)
    for axes, mode in zip(panels, MODES):
        times = events[mode]

        # Logic traces
        changes = {
            "CLK": [(0.0, 1), (CLOCK_PERIOD_NS[mode] / 2, 0)],
            "PRE_N": [(times["pre_rise"], 1), (times["pre_fall"], 0)],
            "WL": [(times["wl_rise"], 1), (times["wl_fall"], 0)],
            "SAE": [(times["sae_rise"], 1), (times["sae_fall"], 0)],
        }
        for name, edges in changes.items():
            xs, ys = zip(*digital_points(0, edges, start, stop))
            axes.plot(xs, [base[name] + TRACE_HEIGHT * y for y in ys], color="black", linewidth=1)

        # Bitline pair
        row = base["BL, BLB"]
        xs, volts = zip(*bitline_points(times, slope, vdd, start, stop))
        axes.plot([start, stop], [row + TRACE_HEIGHT] * 2, color="C0", linewidth=1)
        axes.plot(xs, [row + TRACE_HEIGHT * volt / vdd for volt in volts], color="C0", linewidth=1)
        low = row + TRACE_HEIGHT * (vdd - times["split_v"]) / vdd
        axes.annotate("", xy=(times["sae_rise"], low), xytext=(times["sae_rise"], row + TRACE_HEIGHT),
                      arrowprops={"arrowstyle": "<->", "linewidth": 0.6})
        axes.text(times["sae_rise"] + 0.05, row + 0.2, f"{times['split_v'] * 1000:.0f} mV", fontsize=6)

        # DOUT changes once, drawn as a bus
        row = base["DOUT"]
        change = times["dout"]
        axes.plot([start, change, change + EDGE_NS, stop], [row + TRACE_HEIGHT, row + TRACE_HEIGHT, row, row],
                  color="black", linewidth=1)
        axes.plot([start, change, change + EDGE_NS, stop], [row, row, row + TRACE_HEIGHT, row + TRACE_HEIGHT],
                  color="black", linewidth=1)
        axes.annotate("", xy=(change, row - 0.25), xytext=(0.0, row - 0.25),
                      arrowprops={"arrowstyle": "<->", "linewidth": 0.6})
        axes.text(change / 2, row - 0.32, f"access {change:.2f} ns", ha="center", va="top", fontsize=6)

        axes.axvline(times["sae_rise"], color="C3", linestyle=":", linewidth=0.8)
        axes.set_xlim(start, stop)
        axes.set_xlabel("ns from CLK rising")
        axes.set_title(f"{mode} read (SPEED = {1 if mode == 'fast' else 0})")
        axes.spines["left"].set_visible(False)
        axes.tick_params(axis="y", length=0)

    panels[0].set_ylim(-0.7, len(names))
    panels[0].set_yticks([base[name] + TRACE_HEIGHT / 2 for name in names])
    panels[0].set_yticklabels(names)
    figure.suptitle(f"Read cycle from the model's block figures, VPWR = {vdd:g} V", fontsize=9)
    figure.tight_layout()
    save(plt, figure, out / "datasheet_timing.png")


def plot_sweeps(plt, supply, temperature, out):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 2.8), sharey=True)
    for axes, points, axis, label in ((panels[0], supply, "vdd_v", "VPWR (V)"),
                                      (panels[1], temperature, "temp_c", "temperature (C)")):
        xs = [point[axis] for point in points]
        axes.plot(xs, [point["model_access_fast_ns"] for point in points], color="C0", label="model, fast")
        axes.plot(xs, [point["model_access_margin_ns"] for point in points], color="C1", label="model, margin")
        measured = [(point[axis], point["transistor_access_fast_ns"]) for point in points
                    if point["transistor_access_fast_ns"] is not None]
        if measured:
            axes.plot(*zip(*measured), linestyle="none", marker="o", markerfacecolor="none",
                      color="C0", label="transistors, fast")
        axes.set_xlabel(label)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("CLK to DOUT valid (ns)")
    panels[0].set_ylim(bottom=0)
    panels[0].legend(frameon=False)
    figure.suptitle("Read access against supply and temperature", fontsize=9)
    figure.tight_layout()
    save(plt, figure, out / "datasheet_sweeps.png")


# MAIN

PLOTS = ("timing", "access", "split", "decision", "sweeps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the committed figures.")
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "params_tt.txt",
                        help="the model's block figures at tt, for the timing diagram")
    parser.add_argument("--data", type=Path, default=DATA, help="folder of the CSV copies")
    parser.add_argument("--sweeps", action="store_true",
                        help="also draw access against supply and temperature from the sweep CSVs")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw only these plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    args = parser.parse_args(argv)

    chosen = args.only or [name for name in PLOTS if name != "sweeps" or args.sweeps]
    try:
        # Read every input first, so a bad file fails before any PNG is rewritten
        params = read_params(args.params) if "timing" in chosen else None
        figures = read_figures(args.data / MACRO_CSV)
        slice_figures = read_figures(args.data / SLICE_CSV)
        if "sweeps" in chosen:
            supply = read_sweep(args.data / "sweep_supply.csv", "vdd_v")
            temperature = read_sweep(args.data / "sweep_temperature.csv", "temp_c")

        plt = pyplot()
        args.out.mkdir(parents=True, exist_ok=True)
        if "timing" in chosen:
            plot_timing(plt, params, args.out)
        if "access" in chosen:
            plot_access(plt, figures, args.out)
        if "split" in chosen:
            plot_split(plt, figures, args.out)
        if "decision" in chosen:
            plot_decision(plt, figures, slice_figures, args.out)
        if "sweeps" in chosen:
            plot_sweeps(plt, supply, temperature, args.out)
    except DataError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
