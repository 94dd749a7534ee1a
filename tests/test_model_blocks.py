import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import make_stimulus  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402

VDD = 1.8
NS = 1e-9
STOP_NS = 89.0

# Times from the clock edge (ns, at 50%) of each kind of access, and from WL rising after that
TIMES = {
    "fast": {"sae": 0.25, "rdone": 0.3, "open": 0.45, "pre": 1.3, "rdone_fall": 0.4, "dout": 0.5},
    "margin": {"sae": 1.3, "rdone": 1.4, "open": 1.6, "pre": 2.4, "rdone_fall": 0.6, "dout": 0.7},
    "write": {"rdone": 1.35, "open": 1.55, "pre": 2.0, "rdone_fall": 0.5, "flip": 0.2},
}
CLOCK_TO_PRE, CLOCK_TO_WL = 0.6, 1.2
SLOPE, DELAY = 4.0, 0.05  # V/ns and ns, the far bitline in the measured fast read


def edge(corners, at, high):
    """A 0.1 ns ramp whose 50% point is at `at`."""
    corners += [(at - 0.05, corners[-1][1]), (at + 0.05, VDD if high else 0.0)]


def waves(changes=None, slow_bit=None):
    """Waveforms of the model_blocks sequence. `changes` replaces TIMES entries of one
    access, keyed by its clock time."""
    names = ["clk", "pre_n", "wl15_3", "rdone", "sae", "bl15", "blb15", "xr15c15.x1"]
    names += [f"dout{bit}" for bit in range(4)]
    corners = {name: [(0.0, 0.0)] for name in names}
    corners["bl15"] = [(0.0, VDD)]
    corners["blb15"] = [(0.0, VDD)]
    cycles = model_blocks.plan()
    for cycle in cycles:
        clock = cycle["clock_ns"]
        kind = cycle["mode"] if cycle["op"] == "read" else "write"
        times = dict(TIMES[kind], **(changes or {}).get(clock, {}))
        wordline = clock + CLOCK_TO_WL
        precharge = wordline + times["pre"]
        edge(corners["clk"], clock, True)
        edge(corners["clk"], clock + cycle["period_ns"] / 2, False)
        edge(corners["pre_n"], clock + CLOCK_TO_PRE, True)
        edge(corners["pre_n"], precharge, False)
        edge(corners["wl15_3"], wordline, True)
        edge(corners["wl15_3"], wordline + times["open"], False)
        edge(corners["rdone"], wordline + times["rdone"], True)
        edge(corners["rdone"], precharge + times["rdone_fall"], False)
        if cycle["op"] == "write":
            edge(corners["xr15c15.x1"], wordline + times["flip"], cycle["data"][3])
            continue
        sense = wordline + times["sae"]
        edge(corners["sae"], sense, True)
        edge(corners["sae"], precharge, False)
        for bit in range(4):
            late = 0.2 if bit == slow_bit and clock == 73.0 else 0.0
            edge(corners[f"dout{bit}"], sense + times["dout"] + late, cycle["expect"][bit])
        if cycle["measure"] and cycle["mode"] == "fast":
            start = wordline + DELAY
            corners["blb15"] += [(start, VDD), (start + VDD / SLOPE, 0.0), (precharge, 0.0), (precharge + 0.3, VDD)]
    time = [index * 0.01 * NS for index in range(int(STOP_NS / 0.01) + 1)]
    signals = {"time": time, "vpwr": [VDD] * len(time)}
    for name, points in corners.items():
        points.append((STOP_NS, points[-1][1]))
        xs, ys = [point[0] * NS for point in points], [point[1] for point in points]
        signals[name] = [measure.value_at(xs, ys, at) for at in time]
    return signals


class Figures(unittest.TestCase):
    def test_known_answers(self):
        result = model_blocks.figures(waves(), model_blocks.plan())
        fast, margin, write = TIMES["fast"], TIMES["margin"], TIMES["write"]
        expect = {
            "clk_to_pre_ns": CLOCK_TO_PRE, "clk_to_wl_ns": CLOCK_TO_WL,
            "wl_to_sae_fast_ns": fast["sae"], "wl_to_sae_margin_ns": margin["sae"],
            "wl_to_rdone_fast_ns": fast["rdone"], "wl_to_rdone_margin_ns": margin["rdone"],
            "wl_to_rdone_write_ns": write["rdone"],
            "wl_open_fast_ns": fast["open"], "wl_open_margin_ns": margin["open"], "wl_open_write_ns": write["open"],
            "wl_to_pre_fast_ns": fast["pre"], "wl_to_pre_margin_ns": margin["pre"], "wl_to_pre_write_ns": write["pre"],
            "pre_to_rdone_fall_ns": margin["rdone_fall"],
            "bitline_slope_v_per_ns": SLOPE, "bitline_delay_ns": DELAY,
            # 90% or 10% comes 0.04 ns after the 50% point of a 0.1 ns edge
            "sae_to_dout_fast_ns": fast["dout"] + 0.04, "sae_to_dout_margin_ns": margin["dout"] + 0.04,
            "write_flip_ns": write["flip"],
        }
        self.assertEqual(set(result), set(expect))
        for name, value in expect.items():
            self.assertAlmostEqual(result[name], value, delta=0.01, msg=name)

    def test_worst_in_both_orders(self):
        # the measured writes are at 29 and 61 ns; the margin read's PRE_N to RDONE is 0.6 ns
        for first, second in ((29.0, 61.0), (61.0, 29.0)):
            changes = {first: {"flip": 0.3, "pre": 2.2, "rdone_fall": 0.9}, second: {"flip": 0.25}}
            result = model_blocks.figures(waves(changes), model_blocks.plan())
            self.assertAlmostEqual(result["write_flip_ns"], 0.3, delta=0.01)
            self.assertAlmostEqual(result["wl_to_pre_write_ns"], 2.2, delta=0.01)
            self.assertAlmostEqual(result["pre_to_rdone_fall_ns"], 0.9, delta=0.01)
        for bit in (0, 3):
            result = model_blocks.figures(waves(slow_bit=bit), model_blocks.plan())
            self.assertAlmostEqual(result["sae_to_dout_fast_ns"], TIMES["fast"]["dout"] + 0.24, delta=0.01)

    def test_unmeasured_accesses_are_left_out(self):
        # the first write and read only settle the blocks
        result = model_blocks.figures(waves({5.0: {"flip": 0.9}, 17.0: {"sae": 0.9}}), model_blocks.plan())
        self.assertAlmostEqual(result["write_flip_ns"], TIMES["write"]["flip"], delta=0.01)
        self.assertAlmostEqual(result["wl_to_sae_fast_ns"], TIMES["fast"]["sae"], delta=0.01)

    def test_missing_edges_fail(self):
        signals = waves()
        cycles = model_blocks.plan()
        for name, level in (("sae", 0.0), ("xr15c15.x1", VDD), ("blb15", VDD), ("rdone", 0.0)):
            broken = dict(signals, **{name: [level] * len(signals["time"])})
            with self.assertRaises(measure.MeasureError, msg=name):
                model_blocks.figures(broken, cycles)
        # DOUT moving the wrong way is no read
        broken = dict(signals, dout2=[VDD - value for value in signals["dout2"]])
        with self.assertRaises(measure.MeasureError):
            model_blocks.figures(broken, cycles)


class Files(unittest.TestCase):
    def run_main(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                (Path(folder) / make_stimulus.MODEL_DATA).write_text(text)
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                code = model_blocks.main(["--dir", folder])
            return code, out.getvalue(), err.getvalue()

    def test_good_file(self):
        signals = waves()
        names = list(signals)
        rows = [" " + " ".join(f"v({name})" if name != "time" else name for name in names)]
        rows += [" ".join(f"{signals[name][index]:.6e}" for name in names) for index in range(len(signals["time"]))]
        code, out, _ = self.run_main("\n".join(rows) + "\n")
        self.assertEqual(code, 0)
        self.assertIn("write_flip_ns = 0.2", out)

    def test_missing_or_garbled_file_fails(self):
        for text in (None, "", " time v(clk)\n 0 0\n 1e-9 oops\n", " 0 0\n 1e-9 0\n"):
            code, out, err = self.run_main(text)
            self.assertEqual(code, 1)
            self.assertEqual(out, "")
            self.assertIn("model_blocks:", err)


if __name__ == "__main__":
    unittest.main()
