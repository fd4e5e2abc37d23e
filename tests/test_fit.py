"""Tests of model/fit.py: known answers, both orders, and input it must refuse."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

LEVELS = [-0.6 + 0.075 * k for k in range(17)]


def textbook_line(x, y):
    """Closed-form least-squares line: b = (n Sxy - Sx Sy) / (n Sxx - Sx^2)."""
    n = len(x)
    sx, sy = math.fsum(x), math.fsum(y)
    sxx = math.fsum(v * v for v in x)
    sxy = math.fsum(u * v for u, v in zip(x, y))
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    return (sy - slope * sx) / n, slope


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# known answers

# line plus cubic, as in tests/cases/line_cubic.txt
OFFSET, GAIN, CUBIC = 0.5e-3, 0.9995, 2e-3


def cubic_split():
    """Symmetric levels: the line takes c S4/S2 of the cubic into its slope."""
    s2 = math.fsum(x**2 for x in LEVELS)
    s4 = math.fsum(x**4 for x in LEVELS)
    slope = GAIN + CUBIC * s4 / s2
    residual = [CUBIC * (x**3 - x * s4 / s2) for x in LEVELS]
    return slope, residual, max(abs(r) for r in residual)


def test_line_plus_cubic():
    result = fit.split(LEVELS, [OFFSET + GAIN * x + CUBIC * x**3 for x in LEVELS])
    slope, residual, worst = cubic_split()

    assert worst == pytest.approx(141.75e-6, rel=1e-3)
    assert result.worst == pytest.approx(worst, rel=1e-9)
    assert list(result.residual) == pytest.approx(residual, abs=1e-12)
    assert result.slope == pytest.approx(slope, rel=1e-12)
    assert result.offset == pytest.approx(OFFSET / slope, rel=1e-9)


@pytest.mark.parametrize("first, last", [(300e-6, -100e-6), (-100e-6, 300e-6)])
def test_worst_from_either_end(first, last):
    held = list(LEVELS)
    held[0] += first
    held[-1] += last
    intercept, slope = textbook_line(LEVELS, held)
    expected = [y - intercept - slope * x for x, y in zip(LEVELS, held)]
    worst_at = max(range(17), key=lambda k: abs(expected[k]))

    result = fit.split(LEVELS, held)
    assert worst_at == (0 if abs(first) > abs(last) else 16)
    assert int(abs(result.residual).argmax()) == worst_at
    assert result.worst == pytest.approx(abs(expected[worst_at]), rel=1e-9)


@pytest.mark.parametrize("gain, offset", [(1.002, 3e-3), (0.998, -2e-3)])
def test_offset_and_gain_of_a_line(gain, offset):
    result = fit.split(LEVELS, [offset + gain * x for x in LEVELS])
    assert result.gain_error_pct == pytest.approx(100 * (gain - 1), rel=1e-9)
    assert result.offset == pytest.approx(offset / gain, rel=1e-9)
    assert result.worst < 1e-12


def test_wrong_sign_gain():
    with pytest.raises(fit.FitError, match="gain of the wrong sign"):
        fit.split(LEVELS, [-x for x in LEVELS])


# the command line, as the dc bench's post script

def test_command_line_reads_the_run_folder(tmp_path):
    (tmp_path / fit.PAIRS_FILE).write_text((CASES / "line_cubic.txt").read_text())
    done = run_cli(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    slope, _, worst = cubic_split()
    assert printed["residual_uv"] == pytest.approx(1e6 * worst, rel=1e-3)
    assert printed["gain_error_pct"] == pytest.approx(100 * abs(slope - 1), rel=1e-3)
    assert printed["offset_mv"] == pytest.approx(1e3 * OFFSET / slope, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no pairs file"),
    ("short.txt", "16 levels, expected 17"),
    ("nonnumeric.txt", "not a number"),
    ("garbled.txt", "expected two numbers"),
    ("repeated.txt", "repeated level"),
    ("wrong_sign.txt", "gain of the wrong sign"),
])
def test_command_line_refuses(case, message):
    done = run_cli(CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
    assert "gain_error" not in done.stderr
