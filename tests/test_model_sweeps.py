import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_sweeps  # noqa: E402

LOG = ("clk_to_wl_ns = 1.0\nmodel_access_fast_ns = {fast}\nmodel_access_margin_ns = {margin}\n"
       "transistor_access_fast_ns = {transistor}\naccess_error_pct = 1.5\n")


def sweep(points):
    """Exit code and CSV lines of a sweep whose run folders hold these logs."""
    with tempfile.TemporaryDirectory() as folder:
        runs = Path(folder) / "model"
        for name, text in points.items():
            (runs / name).mkdir(parents=True)
            if text is not None:
                (runs / name / "command.log").write_text(text)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = model_sweeps.main(["temp", str(runs), str(Path(folder) / "sweep.csv")])
        return code, out.getvalue().splitlines()


class ModelSweepsTest(unittest.TestCase):
    def test_rows_in_order_of_the_swept_value(self):
        code, lines = sweep({"tt_temp_125": LOG.format(fast=2.5, margin=3.4, transistor=2.6),
                             "tt_temp_-40": LOG.format(fast=1.9, margin=2.7, transistor=2.0)})
        self.assertEqual(code, 0)
        self.assertEqual(lines[0].split(",")[0], "temp_c")
        self.assertEqual(lines[1].split(",")[:4], ["-40", "1.9000", "2.7000", "2.0000"])
        self.assertEqual(lines[2].split(",")[:4], ["125", "2.5000", "3.4000", "2.6000"])

    def test_missing_or_garbled_fails(self):
        self.assertEqual(sweep({"tt_temp_27": None})[0], 1)
        self.assertEqual(sweep({"tt_temp_27": "model_access_fast_ns = 2.0\n"})[0], 1)
        self.assertEqual(sweep({"tt_temp_27": LOG.format(fast="late", margin=3, transistor=2)})[0], 1)
        self.assertEqual(sweep({"tt_vdd_1.8": LOG.format(fast=2, margin=3, transistor=2)})[0], 1)
        self.assertEqual(sweep({})[0], 1)


if __name__ == "__main__":
    unittest.main()
