"""Runs a measurement script's command line on waveform files written to a scratch folder."""

import io
import json
import sys
import tempfile
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def run_command(main, bench, plan, signals_text, raw_text, extra=None):
    """Exit code and standard output; a text of None leaves that file out. Extra
    files are given by name and text."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "plan.json").write_text(json.dumps(plan))
        if signals_text is not None:
            (folder / measure.SIGNALS).write_text(signals_text)
        if raw_text is not None:
            (folder / measure.STORAGE).write_text(raw_text)
        for name, text in (extra or {}).items():
            (folder / name).write_text(text)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = main([bench, "--dir", str(folder), "--plan", str(folder / "plan.json")])
        return code, out.getvalue()
