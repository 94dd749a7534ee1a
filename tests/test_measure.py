import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure_files import run_command  # noqa: E402

VDD = 1.8
NS = 1e-9


def ramp(points):
    """Piecewise-linear waveform from (time in ns, volts) corners."""
    return [(time * NS, value) for time, value in points]


def sample(waves, step_ns=0.01, stop_ns=40.0):
    times = [index * step_ns * NS for index in range(int(stop_ns / step_ns) + 1)]
    signals = {"time": times}
    for name, corners in waves.items():
        xs, ys = zip(*ramp(corners))
        signals[name] = [measure.value_at(list(xs), list(ys), time) for time in times]
    return signals


def cycle(op, clock_ns, expect=None, mode="fast", measure_it=True, row=15, column=3):
    period = 12.0 if mode == "fast" else 20.0
    return {"op": op, "row": row, "column": column, "mode": mode, "data": None, "measure": measure_it,
            "clock_ns": clock_ns, "period_ns": period, "expect": expect}


def dout_waves(level_fn):
    return {f"dout{bit}": level_fn(bit) for bit in range(4)}


class AccessTime(unittest.TestCase):
    def waves(self, first_ns, second_ns):
        clock = [(0, 0), (5.0, 0), (5.1, VDD), (11, VDD), (11.1, 0), (17, 0), (17.1, VDD), (40, VDD)]
        dout = [(0, VDD), (5 + first_ns, VDD), (5 + first_ns + 0.2, 0), (17 + second_ns, 0),
                (17 + second_ns + 0.2, VDD), (40, VDD)]
        waves = {"clk": clock, "vpwr": [(0, VDD), (40, VDD)]}
        waves.update(dout_waves(lambda bit: dout))
        return sample(waves)

    def test_known_answer(self):
        signals = self.waves(3.0, 4.0)
        cycles = [cycle("read", 5.0, [0] * 4), cycle("read", 17.0, [1] * 4)]
        times = [value for _, value in measure.access_times(signals, cycles, VDD)]
        # falling: 10% reached 0.18 ns into the 0.2 ns edge; rising: 90% likewise
        self.assertAlmostEqual(times[0] / NS, 3.0 + 0.18 - 0.05, delta=0.01)
        self.assertAlmostEqual(times[1] / NS, 4.0 + 0.18 - 0.05, delta=0.01)

    def test_worst_in_both_orders(self):
        for first, second in ((2.0, 4.0), (4.0, 2.0)):
            signals = self.waves(first, second)
            cycles = [cycle("read", 5.0, [0] * 4), cycle("read", 17.0, [1] * 4)]
            plan = {"cycles": cycles}
            signals["xdut.sae"] = [0.0] * len(signals["time"])
            result = max(value for _, value in measure.access_times(signals, plan["cycles"], VDD))
            self.assertAlmostEqual(result / NS, 4.13, delta=0.01)

    def test_swapped_edge_fails(self):
        signals = self.waves(3.0, 4.0)
        cycles = [cycle("read", 5.0, [1] * 4)]  # DOUT falls, a 1 was expected
        with self.assertRaises(measure.MeasureError):
            measure.access_times(signals, cycles, VDD)


class Errors(unittest.TestCase):
    def test_one_wrong_bit(self):
        waves = {"clk": [(0, 0), (40, 0)], "vpwr": [(0, VDD), (40, VDD)]}
        waves.update(dout_waves(lambda bit: [(0, VDD if bit != 2 else 0), (40, VDD if bit != 2 else 0)]))
        signals = sample(waves)
        self.assertEqual(measure.read_errors(signals, [cycle("read", 5.0, [1] * 4)], VDD), 1)
        self.assertEqual(measure.read_errors(signals, [cycle("read", 5.0, [0] * 4)], VDD), 3)
        self.assertEqual(measure.read_errors(signals, [cycle("write", 5.0)], VDD), 0)
        # a word spoiled by reset is not judged, bit by bit
        self.assertEqual(measure.read_errors(signals, [cycle("read", 5.0, [None, None, 1, None])], VDD), 1)


class Split(unittest.TestCase):
    def signals(self, first_mv, second_mv):
        clock = [(0, 0), (5.0, 0), (5.1, VDD), (15, VDD), (15.1, 0), (25, 0), (25.1, VDD), (40, VDD)]
        sae = [(0, 0), (9.0, 0), (9.1, VDD), (10, VDD), (10.1, 0), (29.0, 0), (29.1, VDD), (30, VDD), (30.1, 0), (40, 0)]
        blb = [(0, VDD), (9.05, VDD - first_mv / 1e3), (12, VDD), (29.05, VDD - second_mv / 1e3), (32, VDD), (40, VDD)]
        return sample({"clk": clock, "xdut.sae": sae, "xdut.bl15": [(0, VDD), (40, VDD)], "xdut.blb15": blb})

    def test_smallest_in_both_orders(self):
        for first, second in ((150, 250), (250, 150)):
            cycles = [cycle("read", 5.0, [1] * 4, "margin"), cycle("read", 25.0, [1] * 4, "margin")]
            found = measure.splits(self.signals(first, second), cycles, VDD)
            self.assertAlmostEqual(min(value for _, value in found) * 1e3, 150, delta=3)

    def test_no_sense_enable_fails(self):
        signals = self.signals(150, 150)
        signals["xdut.sae"] = [0.0] * len(signals["time"])
        with self.assertRaises(measure.MeasureError):
            measure.splits(signals, [cycle("read", 5.0, [1] * 4, "margin")], VDD)


class BitlineDip(unittest.TestCase):
    def signals(self, first_mv, second_mv):
        # BL15 is the high side; after each SAE edge it dips, and it dips once more 1 ns later
        clock = [(0, 0), (5.0, 0), (5.1, VDD), (15, VDD), (15.1, 0), (25, 0), (25.1, VDD), (40, VDD)]
        sae = [(0, 0), (9.0, 0), (9.1, VDD), (10, VDD), (10.1, 0), (29.0, 0), (29.1, VDD), (30, VDD), (30.1, 0), (40, 0)]
        high = [(0, VDD), (9.05, VDD), (9.3, VDD - first_mv / 1e3), (9.6, VDD), (10.3, VDD), (10.4, VDD - 0.5),
                (10.6, VDD), (29.05, VDD), (29.3, VDD - second_mv / 1e3), (29.6, VDD), (40, VDD)]
        low = [(0, VDD), (9.05, 0.2), (12, VDD), (29.05, 0.2), (32, VDD), (40, VDD)]
        return sample({"clk": clock, "xdut.sae": sae, "xdut.bl15": high, "xdut.blb15": low})

    def test_largest_in_both_orders(self):
        cycles = [cycle("read", 5.0, [0] * 4), cycle("read", 25.0, [0] * 4)]
        for first, second in ((100, 250), (250, 100)):
            dips = measure.bitline_dips(self.signals(first, second), cycles, VDD)
            # the later 500 mV dip falls outside the 0.5 ns window
            self.assertAlmostEqual(max(dips) * 1e3, 250, delta=5)
            self.assertAlmostEqual(min(dips) * 1e3, 100, delta=5)


class Energy(unittest.TestCase):
    def test_constant_current(self):
        signals = sample({"i(vvpwr)": [(0, -1e-3), (40, -1e-3)]})
        energy = measure.read_energy(signals, [cycle("read", 5.0, [1] * 4)], VDD)
        self.assertAlmostEqual(energy[0], 1e-3 * 12e-9 * VDD * 1e12, delta=0.05)


class Gap(unittest.TestCase):
    def signals(self, gap_ns):
        clock = [(0, 0), (5.0, 0), (5.1, VDD), (11, VDD), (11.1, 0), (40, 0)]
        wordline = [(0, 0), (7.0, 0), (7.2, VDD), (8.0, VDD), (8.2, 0), (40, 0)]
        precharge = [(0, 0), (6.0, 0), (6.1, VDD), (8.1 + gap_ns, VDD), (8.1 + gap_ns + 0.1, 0), (40, 0)]
        return sample({"clk": clock, "xdut.wl15_3": wordline, "xdut.pre_n": precharge})

    def test_sign(self):
        cycles = [cycle("read", 5.0, [1] * 4)]
        self.assertAlmostEqual(measure.wordline_gaps(self.signals(0.3), cycles, VDD)[0] / NS, 0.35, delta=0.02)
        self.assertLess(measure.wordline_gaps(self.signals(-0.5), cycles, VDD)[0], 0)


class ReadFigures(unittest.TestCase):
    """figures() of the read bench on four reads: fast at 5 and 17 ns, margin at 29
    and 49 ns. Each read's DOUT edge, split and supply charge are set apart."""
    EDGES = (5.0, 17.0, 29.0, 49.0)
    MODES = ("fast", "fast", "margin", "margin")

    def waves(self, access_ns, split_mv, charge_pc, slow_bit=None, column=(3, 3, 3, 3)):
        clock, sae, blb, current, dout = [(0, 0)], [(0, 0)], [(0, VDD)], [(0, 0)], [(0, VDD)]
        level = VDD
        for edge, access, split, charge in zip(self.EDGES, access_ns, split_mv, charge_pc):
            clock += [(edge, 0), (edge + 0.1, VDD), (edge + 3, VDD), (edge + 3.1, 0)]
            sae += [(edge + 1.0, 0), (edge + 1.1, VDD), (edge + 1.5, VDD), (edge + 1.6, 0)]
            blb += [(edge + 0.5, VDD), (edge + 1.05, VDD - split / 1e3), (edge + 1.7, VDD)]
            # a 1 ns square of current carries the cycle's charge
            current += [(edge + 2.0, 0), (edge + 2.01, -charge * 1e-3), (edge + 2.99, -charge * 1e-3), (edge + 3.0, 0)]
            new = 0 if level else VDD
            dout.append((edge + access - 0.1, level))
            dout.append((edge + access + 0.1, new))
            level = new
        for corners in (clock, sae, blb, current, dout):
            corners.append((60, corners[-1][1]))
        waves = {"clk": clock, "vpwr": [(0, VDD), (60, VDD)], "xdut.sae": sae, "i(vvpwr)": current,
                 "xdut.bl15": [(0, VDD), (60, VDD)], "xdut.blb15": blb,
                 "xdut.wl15_3": [(0, 0), (60, 0)], "xdut.pre_n": [(0, 0), (60, 0)]}
        for bit in range(4):
            corners = dout
            if bit == slow_bit:
                corners = [(time + (1.0 if 17 < time < 29 else 0.0), value) for time, value in dout]
            waves[f"dout{bit}"] = corners
        signals = sample(waves, stop_ns=60.0)
        cycles = []
        expect = 0
        for edge, mode, address in zip(self.EDGES, self.MODES, column):
            cycles.append(cycle("read", edge, [expect] * 4, mode, row=14, column=address))
            expect = 1 - expect
        return signals, cycles

    def figures(self, *args, **options):
        signals, cycles = self.waves(*args, **options)
        storage = {"time": [0.0, 60 * NS], "xdut.xarray.xr0c0.x1": [VDD, VDD]}
        return measure.figures("read", {"cycles": cycles}, signals, storage)

    def test_known_answers(self):
        result = self.figures((2.0, 2.5, 3.0, 3.5), (400, 300, 700, 600), (1.0, 2.0, 4.0, 8.0))
        self.assertAlmostEqual(result["access_fast_ns"], 2.5 + 0.03, delta=0.02)
        self.assertAlmostEqual(result["access_margin_ns"], 3.5 + 0.03, delta=0.02)
        self.assertAlmostEqual(result["split_fast_mv"], 300, delta=5)
        self.assertAlmostEqual(result["split_margin_mv"], 600, delta=5)
        # earliest margin read against the slowest fast read, narrowest margin split against the widest fast one
        self.assertAlmostEqual(result["margin_later_ns"], 0.5, delta=0.02)
        self.assertAlmostEqual(result["margin_wider_mv"], 200, delta=8)
        # margin reads draw more, but the energy is of fast reads only
        self.assertAlmostEqual(result["energy_fast_pj"], 2.0 * 0.98 * VDD, delta=0.05)

    def test_worst_in_both_orders(self):
        first = self.figures((2.0, 2.5, 3.0, 3.5), (400, 300, 700, 600), (1.0, 2.0, 4.0, 8.0))
        second = self.figures((2.5, 2.0, 3.5, 3.0), (300, 400, 600, 700), (2.0, 1.0, 8.0, 4.0))
        for name in ("access_fast_ns", "access_margin_ns", "split_fast_mv", "split_margin_mv", "margin_later_ns",
                     "margin_wider_mv", "energy_fast_pj"):
            self.assertAlmostEqual(first[name], second[name], delta=0.02 * abs(first[name]) + 0.01, msg=name)

    def test_one_slow_bit_sets_the_access(self):
        result = self.figures((2.0, 2.5, 3.0, 3.5), (400, 300, 700, 600), (1.0, 2.0, 4.0, 8.0), slow_bit=2)
        self.assertAlmostEqual(result["access_fast_ns"], 3.5 + 0.03, delta=0.02)

    def test_split_of_another_column_is_not_taken(self):
        # the second fast read is of column address 2, whose split is not on BL15
        result = self.figures((2.0, 2.5, 3.0, 3.5), (400, 50, 700, 600), (1.0, 2.0, 4.0, 8.0), column=(3, 2, 3, 3))
        self.assertAlmostEqual(result["split_fast_mv"], 400, delta=5)


class ModelReadFigures(unittest.TestCase):
    def test_measured_read_only(self):
        # the first read settles DOUT and is slower, but is not measured
        clock = [(0, 0), (5.0, 0), (5.1, VDD), (11, VDD), (11.1, 0), (17, 0), (17.1, VDD), (23, VDD), (23.1, 0),
                 (40, 0)]
        dout = [(0, 0), (7.9, 0), (8.1, VDD), (18.9, VDD), (19.1, 0), (40, 0)]
        waves = {"clk": clock, "vpwr": [(0, VDD), (40, VDD)]}
        waves.update(dout_waves(lambda bit: dout))
        cycles = [cycle("read", 5.0, [1] * 4, measure_it=False, row=14), cycle("read", 17.0, [0] * 4, row=14)]
        storage = {"time": [0.0, 40 * NS], "xdut.xarray.xr0c0.x1": [VDD, VDD]}
        result = measure.figures("model_read", {"cycles": cycles}, sample(waves), storage)
        # 10% is reached 0.18 ns into the 0.2 ns edge, CLK is at 50% 0.05 ns into its own
        self.assertAlmostEqual(result["access_fast_ns"], 2.0 - 0.1 + 0.18 - 0.05, delta=0.01)
        self.assertEqual(result["errors"], 0)
        self.assertNotIn("access_margin_ns", result)


class PowerUp(unittest.TestCase):
    def test_precharge_at_first_edge(self):
        # VPWR ramps from 0 V, so the thresholds follow its settled level
        waves = {"vpwr": [(0, 0), (1, 0), (11, VDD), (40, VDD)], "clk": [(0, 0), (40, 0)],
                 "xdut.pre_n": [(0, 0), (19.5, 0.05), (20.0, VDD), (40, VDD)]}
        signals = sample(waves)
        for bit in range(4):
            signals[f"dout{bit}"] = [0.0] * len(signals["time"])
        storage = {"time": [0.0, 40 * NS], "xdut.xarray.xr0c0.x1": [VDD, VDD]}
        cycles = [cycle("write", 19.0, row=14)]
        result = measure.figures("power_up", {"cycles": cycles}, signals, storage)
        self.assertAlmostEqual(result["pre_n_first_edge_mv"], 19 / 19.5 * 50, delta=2)
        self.assertAlmostEqual(measure.supply(signals), VDD)


class Midrail(unittest.TestCase):
    def test_count(self):
        storage = sample({"xdut.xarray.xr0c0.x1": [(0, VDD), (40, VDD)],
                          "xdut.xarray.xr0c0.x2": [(0, 0.9), (40, 0.9)],
                          "xdut.xarray.xr0c0.x3": [(0, 0.1), (40, 0.1)]})
        cycles = [cycle("read", 5.0, [1] * 4), cycle("read", 17.0, [1] * 4, measure_it=False)]
        self.assertEqual(measure.midrail_nodes(storage, cycles, VDD), 1)

    def test_extra_window(self):
        storage = sample({"xdut.xarray.xr0c0.x1": [(0, VDD), (19, VDD), (21, 0.9), (40, 0.9)]})
        self.assertEqual(measure.midrail_nodes(storage, [], VDD, [10.0]), 0)
        self.assertEqual(measure.midrail_nodes(storage, [], VDD, [10.0, 30.0]), 1)

    def test_no_nodes_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.midrail_nodes({"time": [0.0, 1.0]}, [cycle("read", 5.0, [1] * 4)], VDD)


class Files(unittest.TestCase):
    def run_main(self, signals_text, raw_text):
        plan = {"cycles": [cycle("write", 5.0, row=0)]}
        return run_command(measure.main, "checker_fast", plan, signals_text, raw_text)

    RAW = ("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
           "\t1\tv(xdut.xarray.xr0c0.x1)\tvoltage\nValues:\n 0\t0\n\t1.8\n\n 1\t1e-9\n\t1.8\n")
    SIGNALS = " time v(vpwr)\n 0 1.8\n 1e-9 1.8\n"

    def test_good_files(self):
        code, out = self.run_main(self.SIGNALS, self.RAW)
        self.assertEqual(code, 0)
        self.assertIn("errors = 0", out)
        self.assertIn("midrail_nodes = 0", out)

    def test_missing_file_fails(self):
        self.assertEqual(self.run_main(None, self.RAW)[0], 1)
        self.assertEqual(self.run_main(self.SIGNALS, None)[0], 1)

    def test_garbled_files_fail(self):
        self.assertEqual(self.run_main(" 0 1.8\n 1e-9 1.8\n", self.RAW)[0], 1)
        self.assertEqual(self.run_main(" time v(vpwr)\n 0 1.8\n 1e-9 oops\n", self.RAW)[0], 1)
        self.assertEqual(self.run_main(self.SIGNALS, self.RAW.replace("No. Points: 2", "No. Points: 3"))[0], 1)
        self.assertEqual(self.run_main(self.SIGNALS, self.RAW.replace("Values:", "Numbers:"))[0], 1)


if __name__ == "__main__":
    unittest.main()
