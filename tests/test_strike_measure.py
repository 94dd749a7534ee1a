import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import make_strike  # noqa: E402
import measure  # noqa: E402
import strike_measure  # noqa: E402
from measure_files import run_command  # noqa: E402

VDD = 1.8
NS = 1e-9
STOP_NS = 60.0


def sample(waves, step_ns=0.01):
    """Waveforms from piecewise-linear corners given as (ns, volts)."""
    times = [index * step_ns * NS for index in range(int(STOP_NS / step_ns) + 1)]
    signals = {"time": times}
    for name, corners in waves.items():
        xs = [time * NS for time, _ in corners]
        ys = [value for _, value in corners]
        signals[name] = [measure.value_at(xs, ys, time) for time in times]
    return signals


def clock(edges_ns, period_ns=12.0):
    corners = [(0, 0)]
    for edge in edges_ns:
        corners += [(edge, 0), (edge + 0.1, VDD), (edge + period_ns / 2, VDD), (edge + period_ns / 2 + 0.1, 0)]
    return corners + [(STOP_NS, 0)]


def pulses(starts_ns, width_ns=0.8):
    corners = [(0, 0)]
    for start in starts_ns:
        corners += [(start, 0), (start + 0.2, VDD), (start + width_ns, VDD), (start + width_ns + 0.2, 0)]
    return corners + [(STOP_NS, 0)]


def read(clock_ns, expect, mode="fast", **extra):
    cycle = {"op": "read", "row": 15, "column": 3, "mode": mode, "data": None, "measure": True,
             "clock_ns": clock_ns, "period_ns": 12.0 if mode == "fast" else 20.0, "expect": expect}
    cycle.update(extra)
    return cycle


class Upsets(unittest.TestCase):
    def signals(self, wrong_in_first, wrong_in_second):
        # reads at 5 and 17 ns are sampled at 17 and 29 ns
        waves = {"clk": clock([5.0, 17.0, 29.0])}
        for bit in range(4):
            first = 0 if wrong_in_first and bit == 3 else VDD
            second = VDD if wrong_in_second and bit == 3 else 0
            waves[f"dout{bit}"] = [(0, first), (20.0, first), (20.2, second), (STOP_NS, second)]
        return sample(waves)

    def cycles(self):
        return [read(5.0, [1] * 4, charge_fc=40), read(17.0, [0] * 4, charge_fc=100)]

    def test_each_charge_counts_its_own_reads(self):
        result = strike_measure.upsets(self.signals(True, False), self.cycles(), VDD)
        self.assertEqual(result, {"upsets_40fc": 1, "upsets_100fc": 0})
        result = strike_measure.upsets(self.signals(False, True), self.cycles(), VDD)
        self.assertEqual(result, {"upsets_40fc": 0, "upsets_100fc": 1})

    def test_missing_charge_fails(self):
        cycles = [read(5.0, [1] * 4, charge_fc=40), read(17.0, [0] * 4)]
        with self.assertRaises(measure.MeasureError):
            strike_measure.upsets(self.signals(False, False), cycles, VDD)


class AccessStrikes(unittest.TestCase):
    # nominal edges of fast reads: wordline 2.1 ns after the clock edge, 0.8 ns wide
    TIMING = {"rise_fast": 2.1 * NS, "width_fast": 0.8 * NS, "pre_fast": 1.0 * NS}

    # WL15_3 rises through half VPWR at 7.1 ns and 19.1 ns, and falls at 7.9 ns and 19.9 ns
    def signals(self):
        return sample({"clk": clock([5.0, 17.0]), "xdut.wl15_3": pulses([7.0, 19.0])})

    def plan(self, fractions):
        strikes = [{"after": "wl", "kind": "fast", "fraction": fraction, "delay_ns": None, "cycle": number // 2,
                    "clock_ns": 5.0 + 12.0 * (number // 2)} for number, fraction in enumerate(fractions)]
        return {"cycles": [read(5.0, [1] * 4), read(17.0, [0] * 4)], "strikes": strikes}

    def test_known_offsets(self):
        offsets = strike_measure.strike_offsets(self.signals(), self.plan([0.2, 0.8, 0.25, 0.5]), VDD, "wl",
                                                self.TIMING)
        self.assertEqual([round(offset / NS, 3) for offset in offsets], [0.16, 0.64, 0.2, 0.4])

    def test_known_fractions(self):
        fractions = strike_measure.pulse_fractions(self.signals(), self.plan([0.2, 0.8]), VDD, self.TIMING)
        self.assertAlmostEqual(fractions[0], 0.2, delta=0.01)
        self.assertAlmostEqual(fractions[1], 0.8, delta=0.01)

    def test_measured_edges_move_the_strike(self):
        # the deck measured a wordline 0.3 ns later and twice as wide as the real one
        timing = dict(self.TIMING, rise_fast=2.4 * NS, width_fast=1.6 * NS)
        fractions = strike_measure.pulse_fractions(self.signals(), self.plan([0.2, 0.5]), VDD, timing)
        self.assertAlmostEqual(fractions[0], (0.3 + 0.32) / 0.8, delta=0.01)
        self.assertAlmostEqual(fractions[1], (0.3 + 0.8) / 0.8, delta=0.01)

    def test_extremes_in_both_orders(self):
        for order in ([0.2, 0.8, 0.3, 0.5], [0.5, 0.3, 0.8, 0.2]):
            fractions = strike_measure.pulse_fractions(self.signals(), self.plan(order), VDD, self.TIMING)
            self.assertAlmostEqual(min(fractions), 0.2, delta=0.01)
            self.assertAlmostEqual(max(fractions), 0.8, delta=0.01)

    def test_strikes_with_wordline_low(self):
        plan = self.plan([0.2, 1.5, 0.5, -0.5])
        self.assertEqual(strike_measure.strikes_outside_wordline(self.signals(), plan, VDD, self.TIMING), 2)
        late = dict(self.TIMING, rise_fast=2.8 * NS)
        self.assertEqual(strike_measure.strikes_outside_wordline(self.signals(), plan, VDD, late), 3)

    def test_no_wordline_fails(self):
        signals = sample({"clk": clock([5.0, 17.0]), "xdut.wl15_3": [(0, 0), (STOP_NS, 0)]})
        with self.assertRaises(measure.MeasureError):
            strike_measure.strike_offsets(signals, self.plan([0.2, 0.8]), VDD, "wl", self.TIMING)


class ReplicaShift(unittest.TestCase):
    EDGES = [5.0, 17.0, 29.0, 41.0]

    def signals(self, struck_delays_ns, wordline_ns=(0.5, 0.5, 0.5, 0.5)):
        # RDONE and WL15_3 cross half VPWR at their start plus 0.1 ns
        starts = [1.0, 1.0] + list(struck_delays_ns)
        return sample({"clk": clock(self.EDGES),
                       "xdut.wl15_3": pulses([edge + delay for edge, delay in zip(self.EDGES, wordline_ns)]),
                       "xdut.rdone": pulses([edge + delay for edge, delay in zip(self.EDGES, starts)])})

    def plan(self, mode_of_unstruck="fast"):
        cycles = [read(5.0, [1] * 4, mode_of_unstruck), read(17.0, [0] * 4, mode_of_unstruck),
                  read(29.0, [1] * 4), read(41.0, [0] * 4)]
        for cycle in cycles:
            cycle["period_ns"] = 12.0
        return {"cycles": cycles, "strikes": [{"cycle": 2}, {"cycle": 3}]}

    def test_known_delay(self):
        delays = strike_measure.rdone_delays(self.signals((1.3, 0.9)), self.plan()["cycles"], VDD)
        self.assertEqual([round(delay / NS, 3) for _, _, delay in delays], [0.5, 0.5, 0.8, 0.4])

    def test_late_and_early_in_both_orders(self):
        for delays in ((1.3, 0.9), (0.9, 1.3)):
            shifts = strike_measure.rdone_shifts(self.signals(delays), self.plan(), VDD)
            self.assertAlmostEqual(min(shifts) / NS, -0.1, delta=0.005)
            self.assertAlmostEqual(max(shifts) / NS, 0.3, delta=0.005)

    def test_wordline_moving_with_rdone_is_no_shift(self):
        signals = self.signals((0.9, 1.0), wordline_ns=(0.5, 0.5, 0.4, 0.5))
        shifts = strike_measure.rdone_shifts(signals, self.plan(), VDD)
        self.assertAlmostEqual(min(shifts) / NS, 0.0, delta=0.005)

    def test_no_unstruck_read_of_the_mode_fails(self):
        with self.assertRaises(measure.MeasureError):
            strike_measure.rdone_shifts(self.signals((1.3, 0.9)), self.plan("margin"), VDD)

    def test_missing_rdone_fails(self):
        signals = self.signals((1.3, 0.9))
        del signals["xdut.rdone"]
        with self.assertRaises(measure.MeasureError):
            strike_measure.rdone_shifts(signals, self.plan(), VDD)


CONTROL_EDGES = [5.0, 17.0, 29.0, 41.0]


def control_signals(falls=None, douts=None):
    """Four fast reads. WL15_3 crosses half VPWR at the edge plus 2.1 and 2.9 ns, RDONE at
    plus 2.5 and 3.3 ns, PRE_N at plus 1.0 and 4.0 ns unless falls gives another fall for
    the cycle, and ACTIVE is above 90% from plus 0.68 to 3.5 ns. DOUT is low unless given."""
    precharge = [(0, 0)]
    for number, edge in enumerate(CONTROL_EDGES):
        fall = edge + (falls or {}).get(number, 3.9)
        precharge += [(edge + 0.9, 0), (edge + 1.1, VDD), (fall, VDD), (fall + 0.2, 0)]
    waves = {"clk": clock(CONTROL_EDGES), "vpwr": [(0, VDD), (STOP_NS, VDD)],
             "xdut.wl15_3": pulses([edge + 2.0 for edge in CONTROL_EDGES]),
             "xdut.rdone": pulses([edge + 2.4 for edge in CONTROL_EDGES]),
             "xdut.pre_n": precharge + [(STOP_NS, 0)],
             "xdut.xreplica.active": pulses([edge + 0.5 for edge in CONTROL_EDGES], width_ns=2.8)}
    for bit in range(4):
        waves[f"dout{bit}"] = (douts or {}).get(bit, [(0, 0), (STOP_NS, 0)])
    return sample(waves)


class ControlStrikes(unittest.TestCase):
    EDGES = CONTROL_EDGES
    # as the deck would measure them from the waveforms above
    TIMING = {"rise_fast": 2.1 * NS, "width_fast": 0.8 * NS, "pre_fast": 1.0 * NS, "rdone_fast": 2.5 * NS}

    def signals(self, open_cycle=None, douts=None):
        # PRE_N of open_cycle falls 4 ns after the next edge
        return control_signals({open_cycle: 16.0}, douts)

    def strike(self, cycle, after, holds=1, delay_ns=None, fraction=None):
        return {"node": "xdut.xreplica.active", "holds": holds, "after": after, "kind": "fast", "cycle": cycle,
                "clock_ns": self.EDGES[cycle], "delay_ns": delay_ns, "fraction": fraction}

    def plan(self, strikes, targets=("a", "a", "b", "b")):
        cycles = [read(edge, [0] * 4, target=target) for edge, target in zip(self.EDGES, targets)]
        return {"cycles": cycles, "strikes": strikes}

    def test_known_offsets_after_rdone(self):
        plan = self.plan([self.strike(0, "rdone", delay_ns=0.1), self.strike(2, "rdone", delay_ns=0.3)])
        offsets = strike_measure.strike_offsets(self.signals(), plan, VDD, "rdone", self.TIMING)
        self.assertEqual([round(offset / NS, 3) for offset in offsets], [0.1, 0.3])
        late = dict(self.TIMING, rdone_fast=2.7 * NS)
        offsets = strike_measure.strike_offsets(self.signals(), plan, VDD, "rdone", late)
        self.assertEqual([round(offset / NS, 3) for offset in offsets], [0.3, 0.5])

    def test_off_level(self):
        strikes = [self.strike(0, "rdone", 1, delay_ns=0.1),  # active high: right
                   self.strike(1, None, 1, delay_ns=8.0),     # active low: wrong
                   self.strike(2, None, 0, delay_ns=8.0),     # right
                   self.strike(3, "rdone", 0, delay_ns=0.1)]  # wrong
        self.assertEqual(strike_measure.strikes_off_level(self.signals(), self.plan(strikes), VDD, self.TIMING), 2)

    def test_half_level_is_off_for_both(self):
        # ACTIVE rises from 0 at the edge plus 0.5 ns to VPWR at plus 0.7 ns
        strikes = [self.strike(0, None, 1, delay_ns=0.6), self.strike(1, None, 0, delay_ns=0.6)]
        self.assertEqual(strike_measure.strikes_off_level(self.signals(), self.plan(strikes), VDD, self.TIMING), 2)

    def test_precharge_open_counts_its_cycle(self):
        for cycle in (0, 2):
            signals = self.signals(open_cycle=cycle)
            cycles = self.plan([])["cycles"]
            self.assertEqual(strike_measure.precharge_open(signals, cycles, VDD), 1)
            self.assertEqual(strike_measure.precharge_open(signals, cycles[cycle + 1:], VDD), 0)
        self.assertEqual(strike_measure.precharge_open(self.signals(), self.plan([])["cycles"], VDD), 0)

    def test_precharge_late_but_back_is_no_harm(self):
        # PRE_N of the first read falls 8 ns after its edge, 4 ns before the next
        signals = control_signals({0: 8.0})
        self.assertEqual(strike_measure.precharge_open(signals, self.plan([])["cycles"], VDD), 0)

    def test_failed_checks_by_node_in_both_orders(self):
        # DOUT1 and DOUT2 read 1 in the read at 29 ns (sampled at 41 ns), DOUT3 in the read at 5 ns
        douts = {1: [(0, 0), (35.0, 0), (35.2, VDD), (45.0, VDD), (45.2, 0), (STOP_NS, 0)],
                 2: [(0, 0), (35.0, 0), (35.2, VDD), (45.0, VDD), (45.2, 0), (STOP_NS, 0)],
                 3: [(0, 0), (15.0, 0), (15.2, VDD), (20.0, VDD), (20.2, 0), (STOP_NS, 0)]}
        signals = self.signals(open_cycle=1, douts=douts)
        result = strike_measure.failed_checks(signals, self.plan([])["cycles"], VDD)
        self.assertEqual(result, {"a": 2, "b": 2})
        result = strike_measure.failed_checks(signals, self.plan([], ("b", "a", "a", "a"))["cycles"], VDD)
        self.assertEqual(result, {"b": 1, "a": 3})
        result = strike_measure.failed_checks(signals, self.plan([], ("a", "b", "a", None))["cycles"], VDD)
        self.assertEqual(result, {"a": 3, "b": 1})

    def test_no_struck_node_fails(self):
        with self.assertRaises(measure.MeasureError):
            strike_measure.failed_checks(self.signals(), self.plan([], (None,) * 4)["cycles"], VDD)

    def test_extremes_in_both_orders(self):
        for delays in ((0.1, 0.4), (0.4, 0.1)):
            strikes = [self.strike(0, "rdone", delay_ns=delays[0]), self.strike(2, "rdone", delay_ns=delays[1]),
                       self.strike(1, "wl", fraction=0.5)]
            result = strike_measure.control_figures(self.signals(), self.plan(strikes), VDD, self.TIMING)
            self.assertAlmostEqual(result["strike_after_rdone_min_ns"], 0.1, delta=0.005)
            self.assertAlmostEqual(result["strike_after_rdone_max_ns"], 0.4, delta=0.005)
            self.assertAlmostEqual(result["strike_fraction_min"], 0.5, delta=0.01)

    def test_missing_node_or_rdone_fails(self):
        strikes = [self.strike(0, "rdone", delay_ns=0.1), self.strike(1, "wl", fraction=0.5)]
        for name in ("xdut.rdone", "xdut.xreplica.active", "xdut.pre_n"):
            signals = self.signals()
            del signals[name]
            with self.assertRaises(measure.MeasureError):
                strike_measure.control_figures(signals, self.plan(strikes), VDD, self.TIMING)


class Timing(unittest.TestCase):
    STRIKES = [{"after": "wl", "kind": "fast"}, {"after": None, "kind": "fast"}]

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / strike_measure.TIMING
            if text is not None:
                path.write_text(text)
            return strike_measure.read_timing(path, self.STRIKES)

    def test_known_values(self):
        timing = self.read("rise_fast = 1.5e-09\nwidth_fast = 6.5e-10\npre_fast = -1.25e-10\n")
        self.assertEqual(timing, {"rise_fast": 1.5e-9, "width_fast": 6.5e-10, "pre_fast": -1.25e-10})

    def test_rdone_needed_only_by_strikes_after_it(self):
        text = "rise_fast = 1.5e-09\nwidth_fast = 6.5e-10\npre_fast = -1.25e-10\n"
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / strike_measure.TIMING
            path.write_text(text)
            strikes = self.STRIKES + [{"after": "rdone", "kind": "fast"}]
            with self.assertRaises(measure.MeasureError):
                strike_measure.read_timing(path, strikes)
            path.write_text(text + "rdone_fast = 2.5e-09\n")
            self.assertEqual(strike_measure.read_timing(path, strikes)["rdone_fast"], 2.5e-9)

    def test_sae_needed_by_strikes_at_the_opening(self):
        text = "rise_fast = 1.5e-09\nwidth_fast = 6.5e-10\npre_fast = -1.25e-10\n"
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / strike_measure.TIMING
            path.write_text(text)
            strikes = [{"after": "opening", "kind": "fast"}]
            with self.assertRaises(measure.MeasureError):
                strike_measure.read_timing(path, strikes)
            path.write_text(text + "sae_fast = 1.8e-09\n")
            self.assertEqual(strike_measure.read_timing(path, strikes)["sae_fast"], 1.8e-9)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(OSError):
            self.read(None)
        with self.assertRaises(measure.MeasureError):
            self.read("rise_fast = 1.5e-09\nwidth_fast = 6.5e-10\n")
        with self.assertRaises(measure.MeasureError):
            self.read("rise_fast = 1.5e-09\nwidth_fast = 6.5e-10\npre_fast = nothing\n")
        with self.assertRaises(measure.MeasureError):
            self.read("rise_fast 1.5e-09\nwidth_fast = 6.5e-10\npre_fast = 0\n")


class Files(unittest.TestCase):
    RAW = ("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
           "\t1\tv(xdut.xarray.xr0c15.x1)\tvoltage\nValues:\n 0\t0\n\t1.8\n\n 1\t6e-8\n\t1.8\n")

    # one fast read struck at a fifth of its wordline pulse, then a read back
    TIMING_TEXT = "rise_fast = 2.1e-09\nwidth_fast = 8e-10\npre_fast = 1e-09\n"

    def signals_text(self):
        signals = sample({"clk": clock([5.0, 17.0]), "vpwr": [(0, VDD), (STOP_NS, VDD)],
                          "xdut.wl15_3": pulses([7.0]),
                          **{f"dout{bit}": [(0, VDD), (STOP_NS, VDD)] for bit in range(4)}}, step_ns=0.05)
        names = list(signals)
        lines = [" ".join(names)]
        lines += [" ".join(f"{signals[name][index]:.6g}" for name in names) for index in range(len(signals["time"]))]
        return "\n".join(lines) + "\n"

    def run_main(self, signals_text, raw_text, plan=None, timing_text=TIMING_TEXT):
        plan = plan or {"cycles": [read(5.0, [1] * 4, charge_fc=40), read(17.0, [0] * 4, charge_fc=100)],
                        "strikes": [{"after": "wl", "kind": "fast", "fraction": 0.2, "delay_ns": None,
                                     "cycle": 0, "clock_ns": 5.0}]}
        extra = {strike_measure.TIMING: timing_text} if timing_text is not None else {}
        return run_command(strike_measure.main, "strike", plan, signals_text, raw_text, extra)

    def test_good_files(self):
        code, out = self.run_main(self.signals_text(), self.RAW)
        self.assertEqual(code, 0)
        self.assertIn("upsets_40fc = 0", out)
        self.assertIn("upsets_100fc = 4", out)
        self.assertIn("midrail_nodes = 0", out)
        self.assertIn("strike_fraction_min = 0.2", out)
        self.assertIn("strikes_wl_low = 0", out)

    def test_missing_file_fails(self):
        self.assertEqual(self.run_main(None, self.RAW)[0], 1)
        self.assertEqual(self.run_main(self.signals_text(), None)[0], 1)
        self.assertEqual(self.run_main(self.signals_text(), self.RAW, timing_text=None)[0], 1)

    def test_garbled_input_fails(self):
        self.assertEqual(self.run_main(self.signals_text().replace("1.8", "1.8x", 1), self.RAW)[0], 1)
        self.assertEqual(self.run_main(self.signals_text(), self.RAW.replace("Values:", "Numbers:"))[0], 1)
        self.assertEqual(self.run_main(self.signals_text(), self.RAW, {"steps": []})[0], 1)


class ControlFiles(unittest.TestCase):
    RAW = Files.RAW
    TIMING_TEXT = "rise_fast = 2.1e-09\nwidth_fast = 8e-10\npre_fast = 1e-09\nrdone_fast = 2.5e-09\n"

    def signals_text(self):
        # two fast reads of 0000 and 1111, the second struck 0.1 ns after RDONE
        signals = control_signals(douts={bit: [(0, 0), (20.0, 0), (20.2, VDD), (STOP_NS, VDD)] for bit in range(4)})
        names = list(signals)
        lines = [" ".join(names)]
        step = 5
        lines += [" ".join(f"{signals[name][index]:.6g}" for name in names)
                  for index in range(0, len(signals["time"]), step)]
        return "\n".join(lines) + "\n"

    def plan(self):
        cycles = [read(5.0, [0] * 4, target="active"), read(17.0, [1] * 4, target="active")]
        strikes = [{"node": "xdut.xreplica.active", "holds": 1, "after": "rdone", "kind": "fast", "cycle": 1,
                    "clock_ns": 17.0, "delay_ns": 0.1, "fraction": None},
                   {"node": "xdut.xreplica.active", "holds": 1, "after": "wl", "kind": "fast", "cycle": 0,
                    "clock_ns": 5.0, "delay_ns": None, "fraction": 0.2}]
        return {"cycles": cycles, "strikes": strikes}

    def run_main(self, plan=None, timing_text=TIMING_TEXT, signals_text=None, bench="strike_latch"):
        extra = {strike_measure.TIMING: timing_text} if timing_text is not None else {}
        return run_command(strike_measure.main, bench, plan or self.plan(),
                           signals_text or self.signals_text(), self.RAW, extra)

    def test_good_files(self):
        code, out = self.run_main()
        self.assertEqual(code, 0)
        self.assertIn("errors = 0", out)
        self.assertIn("harm_active = 0", out)
        self.assertIn("strikes_off_level = 0", out)
        self.assertIn("strike_after_rdone_min_ns = 0.1", out)
        self.assertIn("strike_fraction_min = 0.2", out)

    def test_chain_without_wordline_strikes(self):
        plan = self.plan()
        plan["strikes"] = plan["strikes"][:1]
        code, out = self.run_main(plan, bench="strike_chain")
        self.assertEqual(code, 0)
        self.assertIn("strike_after_rdone_max_ns = 0.1", out)
        self.assertNotIn("strike_fraction_min", out)

    def test_wrong_word_is_harm(self):
        plan = self.plan()
        plan["cycles"][1]["expect"] = [1, 1, 0, 1]
        code, out = self.run_main(plan)
        self.assertEqual(code, 0)
        self.assertIn("harm_active = 1", out)

    def test_missing_or_garbled_fails(self):
        self.assertEqual(self.run_main(timing_text=None)[0], 1)
        self.assertEqual(self.run_main(timing_text=self.TIMING_TEXT.replace("rdone_fast", "rdone"))[0], 1)
        self.assertEqual(self.run_main(signals_text=self.signals_text().replace("xdut.rdone", "xdut.rdonx"))[0], 1)
        plan = self.plan()
        for cycle in plan["cycles"]:
            del cycle["target"]
        self.assertEqual(self.run_main(plan)[0], 1)


if __name__ == "__main__":
    unittest.main()


class OpeningStrikes(unittest.TestCase):
    EDGES = [5.0, 17.0, 29.0, 41.0, 53.0]

    def setUp(self):
        # onsets from 50 ps before the wordline to 20 ps past SAE
        for name, value in (("OPENING_LEAD_NS", 0.05), ("OPENING_TAIL_NS", 0.02)):
            patcher = mock.patch.object(make_strike, name, value)
            patcher.start()
            self.addCleanup(patcher.stop)
    # as the deck would measure them: wordline 2.1 ns and SAE 2.4 ns after the clock edge
    TIMING = {"rise_fast": 2.1 * NS, "width_fast": 0.8 * NS, "pre_fast": 1.0 * NS, "sae_fast": 2.4 * NS}

    def signals(self, wordline_ns=(2.0,) * 5, wrong=()):
        # WL15_0 and WL15_1 cross half VPWR at the edge plus the delay plus 0.1 ns, SAE
        # 0.3 ns later; DOUT3 is wrong in the reads numbered in wrong
        starts = [edge + delay for edge, delay in zip(self.EDGES, wordline_ns)]
        waves = {"clk": clock(self.EDGES), "xdut.wl15_0": pulses(starts[0::2]),
                 "xdut.wl15_1": pulses(starts[1::2]), "xdut.sae": pulses([start + 0.3 for start in starts])}
        for bit in range(4):
            corners = [(0, 0)]
            for number, edge in enumerate(self.EDGES):
                level = (number + 1) % 2 * VDD
                if bit == 3 and number in wrong:
                    level = VDD - level
                corners += [(edge + 4.0, corners[-1][1]), (edge + 4.2, level)]
            waves[f"dout{bit}"] = corners + [(STOP_NS, corners[-1][1])]
        return sample(waves)

    def plan(self, fractions=(0.0, 0.5, 1.0, 0.25)):
        """Reads of 1111 at column address 0 and 0000 at 1, each struck at its fraction
        of the sweep, then one read back."""
        cycles, strikes = [], []
        for number, edge in enumerate(self.EDGES):
            value = (number + 1) % 2
            cycle = read(edge, [value] * 4, column=1 - value)
            if number < len(fractions):
                cycle["strike"] = True
                for bit in range(4):
                    index = bit + 1
                    strikes.append({"node": f"xdut.xarray.xr15c{4 * bit + 1 - value}.x{index}",
                                    "holds": value if index in (1, 3) else 1 - value, "after": "opening",
                                    "kind": "fast", "fraction": fractions[number], "delay_ns": None,
                                    "cycle": number, "clock_ns": edge})
            else:
                cycle["readback"] = True
            cycles.append(cycle)
        return {"cycles": cycles, "strikes": strikes}

    def test_known_offsets(self):
        series = strike_measure.opening_offsets(self.signals(), self.plan(), VDD, self.TIMING)
        self.assertEqual(sorted(series), [(0, 1), (0, 2), (0, 3), (0, 4), (1, 1), (1, 2), (1, 3), (1, 4)])
        # onset at the edge plus 2.05 ns plus the fraction of 0.37 ns, against the placed
        # and the own wordline at 2.1 ns and SAE at 2.4 ns
        rounded = [tuple(round(offset / NS, 4) for offset in offsets) for offsets in series[(1, 2)]]
        self.assertEqual(rounded, [(-0.05, -0.05, -0.35), (0.32, 0.32, 0.02)])
        self.assertEqual([round(offsets[1] / NS, 4) for offsets in series[(0, 3)]], [0.135, 0.0425])

    def test_figures(self):
        result = strike_measure.opening_figures(self.signals(), self.plan(), VDD, self.TIMING)
        self.assertEqual(result["errors"], 0)
        self.assertEqual(result["readback_errors"], 0)
        self.assertEqual(result["series"], 8)
        self.assertAlmostEqual(result["step_max_ps"], 370, delta=1)
        self.assertAlmostEqual(result["shift_max_ps"], 0, delta=1)
        self.assertAlmostEqual(result["past_sae_ns"], -0.165, delta=0.002)
        self.assertAlmostEqual(result["lead_ns"], -0.0425, delta=0.002)

    def test_worst_series_in_both_orders(self):
        for fractions in ((0.0, 1.0, 0.5, 0.5), (1.0, 0.0, 0.5, 0.5)):
            result = strike_measure.opening_figures(self.signals(), self.plan(fractions), VDD, self.TIMING)
            self.assertAlmostEqual(result["lead_ns"], -0.135, delta=0.002)
            self.assertAlmostEqual(result["past_sae_ns"], -0.165, delta=0.002)
        for fractions in ((0.0, 0.0, 1.0, 0.5), (0.0, 0.0, 0.5, 1.0)):
            result = strike_measure.opening_figures(self.signals(), self.plan(fractions), VDD, self.TIMING)
            self.assertAlmostEqual(result["step_max_ps"], 370, delta=1)

    def test_measured_edges_move_the_offsets(self):
        # the wordline and SAE of the read at 29 ns come 0.1 ns late
        signals = self.signals((2.0, 2.0, 2.1, 2.0, 2.0))
        series = strike_measure.opening_offsets(signals, self.plan(), VDD, self.TIMING)
        self.assertEqual([tuple(round(offset / NS, 4) for offset in offsets) for offsets in series[(1, 1)]],
                         [(-0.05, -0.05, -0.35), (0.32, 0.22, -0.08)])
        result = strike_measure.opening_figures(signals, self.plan(), VDD, self.TIMING)
        self.assertAlmostEqual(result["shift_max_ps"], 100, delta=1)
        self.assertAlmostEqual(result["step_max_ps"], 370, delta=1)
        # the deck measured SAE 0.1 ns later, which spreads the onsets over 0.47 ns
        timing = dict(self.TIMING, sae_fast=2.5 * NS)
        series = strike_measure.opening_offsets(signals, self.plan(), VDD, timing)
        self.assertEqual([tuple(round(offset / NS, 4) for offset in offsets) for offsets in series[(1, 1)]],
                         [(-0.05, -0.05, -0.35), (0.42, 0.32, 0.02)])

    def test_wrong_bits_counted_apart(self):
        result = strike_measure.opening_figures(self.signals(wrong=(1,)), self.plan(), VDD, self.TIMING)
        self.assertEqual((result["errors"], result["readback_errors"]), (1, 0))
        result = strike_measure.opening_figures(self.signals(wrong=(4, 2)), self.plan(), VDD, self.TIMING)
        self.assertEqual((result["errors"], result["readback_errors"]), (1, 1))

    def test_missing_sae_read_back_or_step_fails(self):
        signals = self.signals()
        del signals["xdut.sae"]
        with self.assertRaises(measure.MeasureError):
            strike_measure.opening_figures(signals, self.plan(), VDD, self.TIMING)
        with self.assertRaises(measure.MeasureError):
            strike_measure.opening_figures(self.signals(), self.plan((0.0, 0.5, 1.0, 0.5, 0.0)), VDD, self.TIMING)
        # one onset for the reads of 0000 is no sweep
        with self.assertRaises(measure.MeasureError):
            strike_measure.opening_figures(self.signals(), self.plan((0.0, 0.5, 1.0)), VDD, self.TIMING)
