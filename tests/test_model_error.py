import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_error  # noqa: E402


def run(model_text, transistor_text):
    with tempfile.TemporaryDirectory() as folder:
        model = Path(folder) / "model.log"
        transistor = Path(folder) / "read.txt"
        if model_text is not None:
            model.write_text(model_text)
        transistor.write_text(transistor_text)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = model_error.main([str(model), str(transistor)])
        figures = {}
        for line in out.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return code, figures


class ModelErrorTest(unittest.TestCase):
    def test_known_answer(self):
        code, figures = run("split_fast_mv = 900.0\naccess_fast_ns = 2.2000\n", "errors = 0\naccess_fast_ns = 2.0\n")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["access_error_pct"], 10.0, places=3)

    def test_both_orders_give_the_size_of_the_error(self):
        slow_model = run("access_fast_ns = 3.0\n", "access_fast_ns = 2.0\n")[1]["access_error_pct"]
        fast_model = run("access_fast_ns = 2.0\n", "access_fast_ns = 3.0\n")[1]["access_error_pct"]
        self.assertAlmostEqual(slow_model, 50.0, places=3)
        self.assertAlmostEqual(fast_model, 100.0 / 3.0, places=3)

    def test_missing_or_garbled_fails(self):
        self.assertEqual(run(None, "access_fast_ns = 2.0\n")[0], 1)
        self.assertEqual(run("access_fast_ns = fast\n", "access_fast_ns = 2.0\n")[0], 1)
        self.assertEqual(run("access_fast_ns = 2.0\naccess_fast_ns = 2.1\n", "access_fast_ns = 2.0\n")[0], 1)
        self.assertEqual(run("access_fast_ns = 2.0\n", "access_fast_ns = 0\n")[0], 1)
        self.assertEqual(run("split_fast_mv = 900\n", "access_fast_ns = 2.0\n")[0], 1)


if __name__ == "__main__":
    unittest.main()
