"""The flip-flop bank's measurement code, by its own known-answer self-test (tools/ffbank.py selftest)."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_ffbank_selftest():
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "ffbank.py"), "selftest"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr
