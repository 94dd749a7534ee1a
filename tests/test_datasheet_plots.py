import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402
from datasheet_plots import DataError  # noqa: E402

PARAMS = {
    "vdd": 1.8, "clk_to_pre_ns": 0.6, "clk_to_wl_ns": 1.0,
    "wl_to_sae_fast_ns": 0.35, "wl_to_sae_margin_ns": 1.1,
    "wl_to_rdone_fast_ns": 0.3, "wl_to_rdone_margin_ns": 1.05, "wl_to_rdone_write_ns": 1.05,
    "wl_open_fast_ns": 0.7, "wl_open_margin_ns": 1.4, "wl_open_write_ns": 1.4,
    "wl_to_pre_fast_ns": 1.2, "wl_to_pre_margin_ns": 1.9, "wl_to_pre_write_ns": 1.9,
    "pre_to_rdone_fall_ns": 0.4, "bitline_slope_v_per_ns": 4.0, "bitline_delay_ns": 0.1,
    "sae_to_dout_fast_ns": 0.75, "sae_to_dout_margin_ns": 0.9, "write_flip_ns": 0.3,
}


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path


class ParamsFile(Files):
    def text(self, params):
        return "".join(f"{name} = {value}\n" for name, value in params.items())

    def test_known_values(self):
        params = plots.read_params(self.write("params.txt", "# block runs at tt\n\n" + self.text(PARAMS)))
        self.assertEqual(params["wl_to_sae_margin_ns"], 1.1)
        self.assertEqual(params["vdd"], 1.8)

    def test_missing_file(self):
        with self.assertRaises(DataError):
            plots.read_params(Path(self.folder.name) / "params_tt.txt")

    def test_missing_figure(self):
        params = dict(PARAMS)
        del params["sae_to_dout_margin_ns"]
        with self.assertRaisesRegex(DataError, "sae_to_dout_margin_ns"):
            plots.read_params(self.write("params.txt", self.text(params)))

    def test_garbled_lines(self):
        for bad in ("clk_to_wl_ns 1.0\n", "clk_to_wl_ns = 1.0 ns\n", "clk_to_wl_ns = nan\n", "= 1.0\n"):
            with self.subTest(line=bad), self.assertRaises(DataError):
                plots.read_params(self.write("params.txt", self.text(PARAMS) + bad))

    def test_figure_given_twice(self):
        with self.assertRaisesRegex(DataError, "twice"):
            plots.read_params(self.write("params.txt", self.text(PARAMS) + "vdd = 1.62\n"))


class FigureTables(Files):
    HEADER = "# run\nrow,where,value,unit,netlist\n"

    def test_committed_copy(self):
        figures = plots.read_figures(ROOT / "doc" / "data" / plots.MACRO_CSV)
        values, netlist = plots.by_corner(figures, "read_access_fast")
        self.assertEqual(values[plots.CORNERS.index("ss_cold")], 3.52543)
        self.assertEqual(netlist, "schematic")
        drawn = plots.read_figures(ROOT / "doc" / "data" / plots.SLICE_CSV)
        self.assertEqual(plots.by_corner(drawn, "col_slice_decision_time")[1], "layout")

    def test_every_plotted_row_has_every_corner(self):
        figures = plots.read_figures(ROOT / "doc" / "data" / plots.MACRO_CSV)
        for row in ("read_access_fast", "read_access_margin", "split_fast", "margin_split", "slice_decision_time"):
            with self.subTest(row=row):
                self.assertEqual(len(plots.by_corner(figures, row)[0]), len(plots.CORNERS))

    def test_missing_file(self):
        with self.assertRaises(DataError):
            plots.read_figures(Path(self.folder.name) / "values.csv")

    def test_header_only(self):
        with self.assertRaises(DataError):
            plots.read_figures(self.write("values.csv", self.HEADER))

    def test_missing_column(self):
        with self.assertRaisesRegex(DataError, "netlist"):
            plots.read_figures(self.write("values.csv", "row,where,value,unit\nread_energy,tt,5.48,pJ\n"))

    def test_garbled_rows(self):
        for bad in ("read_energy,tt,five,pJ,schematic\n", "read_energy,tt,5.48,pJ\n", "read_energy,tt,,pJ,schematic\n"):
            with self.subTest(row=bad), self.assertRaises(DataError):
                plots.read_figures(self.write("values.csv", self.HEADER + bad))

    def test_row_given_twice(self):
        text = self.HEADER + "read_energy,tt,5.48,pJ,schematic\nread_energy,tt,5.37,pJ,schematic\n"
        with self.assertRaisesRegex(DataError, "twice"):
            plots.read_figures(self.write("values.csv", text))

    def test_missing_corner(self):
        text = self.HEADER + "".join(f"split_fast,{corner},100,mV,schematic\n" for corner in plots.CORNERS[:-1])
        figures = plots.read_figures(self.write("values.csv", text))
        with self.assertRaisesRegex(DataError, plots.CORNERS[-1]):
            plots.by_corner(figures, "split_fast")

    def test_mixed_netlists(self):
        text = self.HEADER + "".join(f"split_fast,{corner},100,mV,{'layout' if corner == 'tt' else 'schematic'}\n"
                                     for corner in plots.CORNERS)
        with self.assertRaises(DataError):
            plots.by_corner(plots.read_figures(self.write("values.csv", text)), "split_fast")


class Sweeps(Files):
    HEADER = "vdd_v,model_access_fast_ns,model_access_margin_ns,transistor_access_fast_ns\n"

    def test_sorted_with_blank_transistor_points(self):
        path = self.write("sweep.csv", self.HEADER + "1.98,2.0,3.0,\n1.62,3.0,4.0,3.2\n")
        points = plots.read_sweep(path, "vdd_v")
        self.assertEqual([point["vdd_v"] for point in points], [1.62, 1.98])
        self.assertEqual(points[0]["transistor_access_fast_ns"], 3.2)
        self.assertIsNone(points[1]["transistor_access_fast_ns"])

    def test_wrong_axis(self):
        path = self.write("sweep.csv", self.HEADER + "1.98,2.0,3.0,\n1.62,3.0,4.0,3.2\n")
        with self.assertRaisesRegex(DataError, "temp_c"):
            plots.read_sweep(path, "temp_c")

    def test_garbled(self):
        for bad in ("1.62,3.0,,3.2\n1.98,2.0,3.0,\n", "1.62,3.0,4.0,3.2\n", "1.62,3.0,4.0\n1.98,2.0,3.0\n"):
            with self.subTest(text=bad), self.assertRaises(DataError):
                plots.read_sweep(self.write("sweep.csv", self.HEADER + bad), "vdd_v")


class Timing(unittest.TestCase):
    def test_known_answer(self):
        fast = plots.timing_events(PARAMS, "fast")
        self.assertAlmostEqual(fast["sae_rise"], 1.35)
        self.assertAlmostEqual(fast["dout"], 1.0 + 0.35 + 0.75)
        self.assertAlmostEqual(fast["pre_fall"], 2.2)
        self.assertAlmostEqual(fast["sae_fall"], 2.6)
        self.assertAlmostEqual(fast["split_v"], 4.0 * (0.35 - 0.1))
        margin = plots.timing_events(PARAMS, "margin")
        self.assertAlmostEqual(margin["dout"], 1.0 + 1.1 + 0.9)
        self.assertAlmostEqual(margin["wl_fall"], 2.4)
        self.assertEqual(margin["split_v"], 1.8)

    def test_modes_not_swapped(self):
        swapped = dict(PARAMS)
        for figure in ("wl_to_sae", "wl_open", "wl_to_pre", "sae_to_dout"):
            swapped[f"{figure}_fast_ns"] = PARAMS[f"{figure}_margin_ns"]
            swapped[f"{figure}_margin_ns"] = PARAMS[f"{figure}_fast_ns"]
        self.assertEqual(plots.timing_events(swapped, "fast"), plots.timing_events(PARAMS, "margin"))
        self.assertLess(plots.timing_events(PARAMS, "fast")["dout"], plots.timing_events(PARAMS, "margin")["dout"])

    def test_split_never_negative(self):
        params = dict(PARAMS, wl_to_sae_fast_ns=0.05)
        self.assertEqual(plots.timing_events(params, "fast")["split_v"], 0.0)

    def test_bitline_at_sense_enable(self):
        events = plots.timing_events(PARAMS, "fast")
        points = plots.bitline_points(events, 4.0, 1.8, -0.5, 4.0)
        times, volts = zip(*points)
        self.assertEqual(list(times), sorted(times))
        (begin, high), (end, low) = points[1], points[2]
        at_sae = high + (low - high) * (events["sae_rise"] - begin) / (end - begin)
        self.assertAlmostEqual(1.8 - at_sae, events["split_v"])
        self.assertAlmostEqual(points[-2][0], events["pre_fall"] + (1.8 - low) / 4.0)

    def test_digital_edges(self):
        points = plots.digital_points(0, [(2.0, 0), (1.0, 1)], 0.0, 3.0, edge=0.1)
        self.assertEqual(points, [(0.0, 0), (1.0, 0), (1.1, 1), (2.0, 1), (2.1, 0), (3.0, 0)])
        self.assertEqual(plots.digital_points(0, [(-1.0, 1)], 0.0, 3.0), [(0.0, 1), (3.0, 1)])


if __name__ == "__main__":
    unittest.main()
