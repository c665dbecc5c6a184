#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py  full-scale trim code from one measurement
# ---------------------------------------------------------------------------
import argparse
import math
import sys

# ---------------------------------------------------------------- trim law
FIXED_UNITS = 117
NOMINAL_UNITS = 133
NOMINAL_CODE = 16
CODE_MIN = 0
CODE_MAX = 31
NOMINAL_FULL_SCALE_MA = 4.0

# errors that the end codes null exactly
TRIMMABLE_MIN = NOMINAL_UNITS / (FIXED_UNITS + CODE_MAX) - 1.0
TRIMMABLE_MAX = NOMINAL_UNITS / (FIXED_UNITS + CODE_MIN) - 1.0


def _finite(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return number


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"trim code must be an integer, not {code!r}")
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return code


def trim_code(error):
    """Code for a relative full-scale error measured at code 16 (0.03 is +3 %)."""
    error = _finite(error, "error")
    if error <= -1.0:
        raise ValueError(f"error {error} leaves no full-scale current")
    code = round(NOMINAL_UNITS / (1.0 + error) - FIXED_UNITS)
    return max(CODE_MIN, min(CODE_MAX, code))


def full_scale(i16, code):
    """Full scale at a trim code, from the full scale i16 at code 16."""
    i16 = _finite(i16, "full-scale current")
    code = _code(code)
    return i16 * (FIXED_UNITS + code) / NOMINAL_UNITS


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Trim code from the full-scale current measured at code 16.")
    parser.add_argument("--measured-ma", required=True,
                        help="full-scale current at code 16, mA")
    parser.add_argument("--nominal-ma", default=str(NOMINAL_FULL_SCALE_MA),
                        help="target full-scale current, mA (default 4.0)")
    args = parser.parse_args(argv)

    try:
        measured = _finite(args.measured_ma, "--measured-ma")
        nominal = _finite(args.nominal_ma, "--nominal-ma")
        if measured <= 0 or nominal <= 0:
            raise ValueError("currents must be positive")
        error = measured / nominal - 1.0
        code = trim_code(error)
    except ValueError as problem:
        print(f"trim.py: {problem}", file=sys.stderr)
        return 2

    if not TRIMMABLE_MIN <= error <= TRIMMABLE_MAX:
        print(f"trim.py: error {100 * error:+.2f} % is outside the trimmable "
              f"{100 * TRIMMABLE_MIN:+.1f} % to {100 * TRIMMABLE_MAX:+.1f} %, "
              f"code {code} leaves a residual", file=sys.stderr)
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
