# ---------------------------------------------------------------------------
# test_trim.py  trim law and its command line
# ---------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import trim  # noqa: E402

SCRIPT = ROOT / "model" / "trim.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args],
                          capture_output=True, text=True)


# ---------------------------------------------------------------- trim law
@pytest.mark.parametrize("error_pct, code", [
    (-12, 31), (-10, 31), (-6, 24), (0, 16), (6, 8), (12, 2)])
def test_codes_over_range(error_pct, code):
    assert trim.trim_code(error_pct / 100) == code


def test_known_answer():
    # +3 % gives 133 / 1.03 - 117 = 12.13; +6 % would give 8 and -3 % gives 20
    assert trim.trim_code(0.03) == 12
    assert trim.trim_code(-0.03) == 20


def test_trimmable_limits():
    assert trim.TRIMMABLE_MIN == pytest.approx(-0.1014, abs=1e-4)
    assert trim.TRIMMABLE_MAX == pytest.approx(0.1368, abs=1e-4)


def test_full_scale_values():
    assert trim.full_scale(4.0, 16) == pytest.approx(4.0)
    assert trim.full_scale(4.0, 31) == pytest.approx(4.0 * 148 / 133)
    assert trim.full_scale(4.0, 0) == pytest.approx(4.0 * 117 / 133)
    assert trim.full_scale(4.0, 17) - trim.full_scale(4.0, 16) == pytest.approx(4.0 / 133)


def test_residual_within_half_step():
    for tenth_pct in range(-101, 137):
        error = tenth_pct / 1000
        code = trim.trim_code(error)
        residual = trim.full_scale(4.0 * (1 + error), code) / 4.0 - 1
        assert abs(residual) <= 0.5 / 133 * (1 + error) + 1e-12


# ---------------------------------------------------------------- refused input
@pytest.mark.parametrize("code", [-1, 32, 16.5, "16", True, None])
def test_code_outside_range_refused(code):
    with pytest.raises(ValueError):
        trim.full_scale(4.0, code)


@pytest.mark.parametrize("error", [math.nan, math.inf, "abc", None, -1.0])
def test_garbled_error_refused(error):
    with pytest.raises(ValueError):
        trim.trim_code(error)


def test_garbled_current_refused():
    with pytest.raises(ValueError):
        trim.full_scale(math.nan, 16)


# ---------------------------------------------------------------- command line
def test_cli_prints_code():
    result = run("--measured-ma", "4.12")
    assert result.returncode == 0
    assert result.stdout.strip() == "trim_code = 12"


def test_cli_low_measurement():
    result = run("--measured-ma", "3.76")
    assert result.returncode == 0
    assert result.stdout.strip() == "trim_code = 24"


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-4", "0", ""])
def test_cli_garbled_fails(value):
    result = run("--measured-ma", value)
    assert result.returncode != 0
    assert "trim.py" in result.stderr
    assert "trim_code" not in result.stdout


def test_cli_missing_argument_fails():
    result = run()
    assert result.returncode != 0
