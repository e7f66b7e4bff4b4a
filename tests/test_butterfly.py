"""tools/butterfly.py: read static noise margin from two half-cell transfer curves.

Known answers, worked by hand from the piecewise-linear curves in tests/cases/ (VDD = 1 V there):
- snm_sym: both inverters at 1 V below 0.3 V input, falling linearly to 0 V at 0.5 V (gain 5). The
  butterfly is symmetric; the curves meet at 0.41667 V (y = 2.5 - 5x on y = x). In the lobe of
  state Q low the square's lower-left corner sits at (0, 0.5), the top of the QB-forced curve's fall,
  and its upper-right corner on the other curve's fall: 0.5 + s = 2.5 - 5 s, so s = 1/3 V. Both lobes
  give 333.33 mV. Reporting the diagonal (x sqrt2) or half the side fails; so does reading either
  curve with its axes swapped (the curves then do not form a butterfly).
- snm_unequal: near-step inverters (a 1 mV wide fall), QB falls at Q = 0.400 V and Q at QB = 0.300 V.
  Lobe of state Q high: corner (0.401, 0) on the first curve, the opposite corner on the second's fall
  x = 1 - 1000 (y - 0.3): 0.401 + 1001 s = 301, s = 300.599 / 1001 = 0.30030 V. Lobe of state Q low:
  corner (0, 0.301), 0.301 + s = 1 - 1000 (s - 0.4), s = 400.699 / 1001 = 0.40030 V. The margin is
  the smaller, 300.30 mV; with the curves exchanged (snm_unequal_swapped) the lobes exchange and the
  margin is again 300.30 mV, so the smaller lobe is picked in either order.
- snm_tails: as a real cell, the outputs stop short of the swept range (0.1 to 0.9 V over a 0 to
  1 V sweep), so the stable points (0.1, 0.9) and (0.9, 0.1) lie inside and the curves run on past
  them (tails, which are no lobe). Falls between 0.3 and 0.5 V: y = 2.1 - 4x. Corner (0.1, 0.5) on
  the QB-forced curve's knee, opposite corner on the fall: 0.5 + s = 2.1 - 4 (0.1 + s), s = 0.24 V
  in both lobes.
"""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tools", "butterfly.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import butterfly  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_cli(name):
    return subprocess.run([sys.executable, SCRIPT, case(name)], capture_output=True, text=True)


def test_symmetric_known_square():
    snm, high, low = butterfly.read_snm(case("snm_sym"))
    assert snm == pytest.approx(1 / 3, abs=1e-6)
    assert high == pytest.approx(1 / 3, abs=1e-6)
    assert low == pytest.approx(1 / 3, abs=1e-6)
    # not the diagonal, not half the side
    assert abs(snm - math.sqrt(2) / 3) > 0.1
    assert abs(snm - 1 / 6) > 0.1


def test_tails_beyond_stable_points_are_not_lobes():
    snm, high, low = butterfly.read_snm(case("snm_tails"))
    assert high == pytest.approx(0.24, abs=1e-6)
    assert low == pytest.approx(0.24, abs=1e-6)
    assert snm == pytest.approx(0.24, abs=1e-6)


def test_unequal_lobes_smaller_picked():
    snm, high, low = butterfly.read_snm(case("snm_unequal"))
    assert high == pytest.approx(300.599 / 1001, abs=1e-6)
    assert low == pytest.approx(400.699 / 1001, abs=1e-6)
    assert snm == pytest.approx(300.599 / 1001, abs=1e-6)


def test_unequal_lobes_other_order():
    snm, high, low = butterfly.read_snm(case("snm_unequal_swapped"))
    assert high == pytest.approx(400.699 / 1001, abs=1e-6)
    assert low == pytest.approx(300.599 / 1001, abs=1e-6)
    assert snm == pytest.approx(300.599 / 1001, abs=1e-6)


def test_swapped_axes_do_not_pass():
    """Either curve read with its columns exchanged is no longer a falling function of its input."""
    q_in, qb_out = butterfly.read_curve(os.path.join(case("snm_unequal"), "snm_q.dat"))
    qb_in, q_out = butterfly.read_curve(os.path.join(case("snm_unequal"), "snm_qb.dat"))
    # the second curve taken as (out, in) in place of (in, out): both curves then fall at Q ~ 0.3..0.4
    # in the same orientation, and no butterfly is left
    with pytest.raises(butterfly.ButterflyError):
        butterfly.lobes(q_in, qb_out, q_out[::-1], qb_in[::-1])


def test_cli_prints_figure():
    res = run_cli("snm_unequal")
    assert res.returncode == 0, res.stderr
    lines = [ln for ln in res.stdout.splitlines() if ln.startswith("read_snm_mv")]
    assert lines == ["read_snm_mv = 300.30"]


@pytest.mark.parametrize("name, words", [
    ("snm_monostable", "monostable"),
    ("snm_nonmonotonic", "rises"),
    ("snm_garbled", "not two numbers"),
    ("snm_nan", "not finite"),
    ("snm_empty", "empty"),
    ("snm_missing", "missing"),
    ("snm_short", "leaves the swept range"),
])
def test_bad_input_fails(name, words):
    with pytest.raises(butterfly.ButterflyError, match=words):
        butterfly.read_snm(case(name))
    res = run_cli(name)
    assert res.returncode != 0
    assert "read_snm_mv" not in res.stdout
    assert words in res.stderr


def test_no_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert res.returncode != 0
    assert "read_snm_mv" not in res.stdout
