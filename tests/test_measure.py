# ---------------------------------------------------------------------------
# test_measure.py  unit tests of the bench measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# ---------------------------------------------------------------------------
# read_columns
# ---------------------------------------------------------------------------

def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


PAIRS = (" 0.0e+00  1.0  0.0e+00  -2.0\n"
         " 1.0e-09  1.5  1.0e-09  -2.5\n"
         " 2.0e-09  2.0  2.0e-09  -3.0\n")


def test_wrdata_pairs(tmp_path):
    columns = measure.read_columns(write(tmp_path, PAIRS), ["ioutp", "ioutn"])
    assert columns["x"].tolist() == [0.0, 1e-9, 2e-9]
    assert columns["ioutp"].tolist() == [1.0, 1.5, 2.0]
    assert columns["ioutn"].tolist() == [-2.0, -2.5, -3.0]


def test_wrdata_header_picks_by_name(tmp_path):
    text = " time  v(a)  time  v(b)\n" + PAIRS
    columns = measure.read_columns(write(tmp_path, text), ["v(b)"])
    assert columns["v(b)"].tolist() == [-2.0, -2.5, -3.0]
    assert columns["x"].tolist() == [0.0, 1e-9, 2e-9]


def test_singlescale_and_plain_table(tmp_path):
    single = measure.read_columns(write(tmp_path, "0 1 2\n1 3 4\n"), ["a", "b"])
    assert single["x"].tolist() == [0, 1] and single["b"].tolist() == [2, 4]
    plain = measure.read_columns(write(tmp_path, "# levels\n5 0.25\n6 0.5\n"), ["code", "level"])
    assert plain["code"].tolist() == [5, 6] and plain["level"].tolist() == [0.25, 0.5]
    named = measure.read_columns(write(tmp_path, "code level\n5 0.25\n6 0.5\n"), ["level"])
    assert named["level"].tolist() == [0.25, 0.5] and named["x"].tolist() == [5, 6]


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("* only a comment\n", "no data rows"),
    (PAIRS + " 3.0e-09  2.5  3.0e-09\n", "truncated"),
    (PAIRS.replace("1.5", "1.5x"), "not a number"),
    (PAIRS.replace("-2.5", "nan"), "nan or inf"),
    ("1 2 3 4 5\n", "do not fit"),
    (PAIRS.replace(" 1.0e-09  -2.5", " 1.1e-09  -2.5"), "differs"),
    (" time  v(a)  time  v(c)\n" + PAIRS, "no column"),
])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_columns(write(tmp_path, text), ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_columns(str(tmp_path / "absent.txt"), ["a"])


# ---------------------------------------------------------------------------
# sfdr_dbc and ideal_codes
# ---------------------------------------------------------------------------

N = 64


def tone(bin_, amplitude, phase=0.3):
    return amplitude * np.cos(2 * np.pi * bin_ * np.arange(N) / N + phase)


def test_sfdr_known_spur():
    result = measure.sfdr_dbc(500 + tone(7, 1.0) + tone(21, 1e-3))
    assert result.dbc == pytest.approx(60.0, abs=1e-9)
    assert (result.fundamental_bin, result.spur_bin) == (7, 21)


def test_sfdr_spur_amplitude_doubled():
    single = measure.sfdr_dbc(tone(7, 1.0) + tone(21, 1e-3)).dbc
    double = measure.sfdr_dbc(tone(7, 1.0) + tone(21, 2e-3)).dbc
    assert single - double == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("first, second", [(14, 21), (21, 14)])
def test_sfdr_takes_larger_spur_in_either_order(first, second):
    result = measure.sfdr_dbc(tone(7, 1.0) + tone(first, 3e-3) + tone(second, 1e-3))
    assert result.spur_bin == first
    assert result.dbc == pytest.approx(-20 * math.log10(3e-3), abs=1e-9)


def test_sfdr_nyquist_spur_not_doubled():
    nyquist = 1e-3 * np.cos(np.pi * np.arange(N))
    result = measure.sfdr_dbc(tone(7, 1.0) + nyquist)
    assert result.spur_bin == N // 2
    assert result.dbc == pytest.approx(60.0, abs=1e-9)


def test_ideal_sequence_at_fixed_phase():
    codes = measure.ideal_codes()
    assert codes.min() >= 0 and codes.max() <= 1023
    assert codes.min() == 0 and codes.max() == 1023
    result = measure.sfdr_dbc(codes)
    assert result.dbc == pytest.approx(72.8, abs=0.1)
    assert result.fundamental_bin == 7


def test_ideal_sequence_depends_on_phase_and_bin():
    best = measure.sfdr_dbc(measure.ideal_codes()).dbc
    other_phase = measure.sfdr_dbc(measure.ideal_codes(phase=0.0)).dbc
    slipped = measure.sfdr_dbc(measure.ideal_codes(cycles=8))
    assert other_phase < best - 1.0
    assert slipped.fundamental_bin == 8
    assert abs(slipped.dbc - best) > 1.0


def test_ideal_sequence_spur_doubled():
    ideal = measure.ideal_codes().astype(float)
    small = measure.sfdr_dbc(ideal + tone(3, 8.0)).dbc
    large = measure.sfdr_dbc(ideal + tone(3, 16.0)).dbc
    assert small - large == pytest.approx(6.0, abs=0.3)


@pytest.mark.parametrize("record", [np.zeros(N), np.full(N, 3.0), [1.0] * 4,
                                    np.r_[tone(7, 1.0)[:-1], np.nan]])
def test_sfdr_bad_records_fail(record):
    with pytest.raises(MeasureError):
        measure.sfdr_dbc(record)


# ---------------------------------------------------------------------------
# settle_ns and worst_settle
# ---------------------------------------------------------------------------

# Piecewise-linear steps, so that linear interpolation is exact. The rising
# step is last outside 1.0 +/- 0.01 at 3.0 ns after its edge at 10 ns, the
# falling step at 1.5 ns after its edge at 20 ns.
BREAKS = [(0e-9, 0.0), (10e-9, 0.0), (10.5e-9, 1.2), (11e-9, 0.95),
          (12e-9, 1.03), (13e-9, 1.0), (20e-9, 1.0), (20.5e-9, -0.1),
          (21.5e-9, 0.0), (30e-9, 0.0)]


def synthetic(times):
    return np.interp(times, [t for t, _ in BREAKS], [v for _, v in BREAKS])


def irregular_times():
    generator = np.random.default_rng(7)
    steps = generator.uniform(5e-12, 60e-12, 2000)
    return np.cumsum(np.r_[0.0, steps])[:-1]


def exact_exit(start, peak, end, edge, final, band):
    # Time after the edge at which the segment start -> end crosses the band
    (t0, v0), (t1, v1) = start, end
    boundary = final + math.copysign(band, peak - final)
    return (t0 + (boundary - v0) / (v1 - v0) * (t1 - t0) - edge) * 1e9


RISE_NS = exact_exit((12e-9, 1.03), 1.03, (13e-9, 1.0), 10e-9, 1.0, 0.01)
FALL_NS = exact_exit((20.5e-9, -0.1), -0.1, (21.5e-9, 0.0), 20e-9, 0.0, 0.01)


def test_settle_two_directions():
    times = np.r_[np.array([t for t, _ in BREAKS]), irregular_times()]
    times = np.unique(times[times <= 30e-9])
    signal = synthetic(times)
    rise = measure.settle_ns(times, signal, 10e-9, 1.0, 0.01, end_time=20e-9)
    fall = measure.settle_ns(times, signal, 20e-9, 0.0, 0.01)
    assert RISE_NS == pytest.approx(2.0 + 2.0 / 3.0)
    assert FALL_NS == pytest.approx(1.4)
    assert rise == pytest.approx(RISE_NS, abs=1e-9)
    assert fall == pytest.approx(FALL_NS, abs=1e-9)


def test_settle_interpolates_between_sparse_samples():
    times = np.array([t for t, _ in BREAKS])
    signal = synthetic(times)
    rise = measure.settle_ns(times, signal, 10e-9, 1.0, 0.01, end_time=20e-9)
    assert rise == pytest.approx(RISE_NS, abs=1e-9)


def test_settle_swapped_edge_changes_answer():
    times = np.unique(np.r_[np.array([t for t, _ in BREAKS]), irregular_times()])
    times = times[times <= 30e-9]
    signal = synthetic(times)
    right = measure.settle_ns(times, signal, 20e-9, 0.0, 0.01)
    assert measure.settle_ns(times, signal, 10e-9, 0.0, 0.01) == pytest.approx(right + 10.0)
    assert measure.settle_ns(times, signal, 19e-9, 0.0, 0.01) == pytest.approx(right + 1.0)
    with pytest.raises(MeasureError, match="end of the window"):
        measure.settle_ns(times, signal, 20e-9, 1.0, 0.01)
    with pytest.raises(MeasureError, match="end of the window"):
        measure.settle_ns(times, signal, 10e-9, 1.0, 0.01)


def test_settle_inside_band_is_zero_and_unsettled_fails():
    times = np.linspace(0, 10e-9, 101)
    assert measure.settle_ns(times, np.full(101, 0.5), 2e-9, 0.5, 0.01) == 0.0
    with pytest.raises(MeasureError, match="end of the window"):
        measure.settle_ns(times, np.linspace(0, 1, 101), 2e-9, 2.0, 0.01)


@pytest.mark.parametrize("arguments", [
    ([0, 1e-9], [0.0], 0.0, 0.0, 0.1),
    ([0, 1e-9, 2e-9], [0.0, np.nan, 0.0], 0.0, 0.0, 0.1),
    ([0, 2e-9, 1e-9], [0.0, 0.0, 0.0], 0.0, 0.0, 0.1),
    ([0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.0, 0.0, 0.0),
    ([0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 5e-9, 0.0, 0.1),
    ([0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 1e-9, 0.0, 0.1, 0.5e-9),
])
def test_settle_bad_input_fails(arguments):
    with pytest.raises(MeasureError):
        measure.settle_ns(*arguments)


@pytest.mark.parametrize("results", [
    [("rise", RISE_NS), ("fall", FALL_NS)],
    [("fall", FALL_NS), ("rise", RISE_NS)],
])
def test_worst_settle_either_order(results):
    assert measure.worst_settle(results) == ("rise", RISE_NS)


def test_worst_settle_bad_input_fails():
    with pytest.raises(MeasureError):
        measure.worst_settle([])
    with pytest.raises(MeasureError):
        measure.worst_settle([("rise", 1.0), ("fall", math.nan)])


# ---------------------------------------------------------------------------
# static_linearity and superposition_error
# ---------------------------------------------------------------------------

LSB = 7.82e-6


def converter(unary_error=None, binary_error=None, offset=-4e-3):
    """Levels of a converter whose cells are off by the given LSB amounts."""
    unary = np.full(31, 32.0)
    binary = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
    for cell, error in (unary_error or {}).items():
        unary[cell - 1] += error
    for bit, error in (binary_error or {}).items():
        binary[bit] += error

    def level(code):
        steps = unary[: code >> 5].sum() + sum(binary[j] for j in range(5) if code >> j & 1)
        return offset + LSB * steps

    return level


def table(level):
    return {code: level(code) for code in measure.required_codes()}


def test_required_codes():
    codes = measure.required_codes()
    assert len(codes) == 38
    assert {0, 1, 2, 4, 8, 16, 32, 512, 992, 1023} <= set(codes)


def test_ideal_converter_is_linear():
    result = measure.static_linearity(table(converter()))
    assert result.lsb == pytest.approx(LSB)
    assert result.dnl_max < 1e-9 and result.inl_max < 1e-9
    assert result.levels[700] == pytest.approx(-4e-3 + 700 * LSB)


def test_heavy_unary_cell():
    # U5 one LSB heavy: the step into code 160 is 2 LSB, against an LSB of 1024/1023
    result = measure.static_linearity(table(converter({5: 1.0})))
    lsb = 1024 / 1023
    assert result.dnl[160] == pytest.approx(2 / lsb - 1, abs=1e-9)
    assert result.dnl_max == pytest.approx(2 / lsb - 1, abs=1e-9)
    assert result.inl[160] == pytest.approx((161 - 160 * lsb) / lsb, abs=1e-9)
    assert result.inl[0] == 0 and result.inl[1023] == pytest.approx(0, abs=1e-9)


def test_half_weight_binary_cell():
    # L4 at half weight: a factor of 2 on one cell
    result = measure.static_linearity(table(converter(binary_error={4: -8.0})))
    lsb = 1015 / 1023
    assert result.dnl[16] == pytest.approx((8 - 15) / lsb - 1, abs=1e-9)
    assert result.dnl[32] == pytest.approx((32 - 23) / lsb - 1, abs=1e-9)
    assert result.dnl_max == pytest.approx((32 - 23) / lsb - 1, abs=1e-9)


def test_swapped_sign_binary_cell():
    result = measure.static_linearity(table(converter(binary_error={2: -8.0})))
    assert result.dnl[4] == pytest.approx((-4 - 3) / (1015 / 1023) - 1, abs=1e-9)


@pytest.mark.parametrize("errors", [{3: 0.6, 20: -0.9}, {3: -0.9, 20: 0.6}])
def test_dnl_takes_larger_magnitude_in_either_order(errors):
    # The light cell's carry step is 0.1 LSB (DNL near -0.9), the heavy
    # cell's 1.6 LSB (DNL near +0.6)
    result = measure.static_linearity(table(converter(errors)))
    lsb = 1022.7 / 1023
    light = min(errors, key=errors.get)
    heavy = max(errors, key=errors.get)
    assert result.dnl[32 * light] == pytest.approx(0.1 / lsb - 1, abs=1e-9)
    assert result.dnl[32 * heavy] == pytest.approx(1.6 / lsb - 1, abs=1e-9)
    assert result.dnl_max == pytest.approx(1 - 0.1 / lsb, abs=1e-9)


def test_inverted_output_gives_the_same_figures():
    level = converter({5: 1.0})
    straight = measure.static_linearity(table(level))
    inverted = measure.static_linearity({code: -value for code, value in table(level).items()})
    assert inverted.lsb == pytest.approx(-straight.lsb)
    assert inverted.dnl_max == pytest.approx(straight.dnl_max)
    assert inverted.inl_max == pytest.approx(straight.inl_max)


def test_superposition_uses_own_operating_level():
    # A bowed output: every code's level depends on its total current, so
    # superposition is exact at the measured codes and off in between.
    def bowed(code):
        current = code * LSB
        return current - 2e-3 * current * current / (1023 * LSB)

    result = measure.static_linearity(table(bowed))
    for code in measure.required_codes()[:-1]:
        assert result.levels[code] == pytest.approx(bowed(code), rel=1e-12)
    held_out = {code: bowed(code) for code in (31, 100, 555, 1000)}
    error = measure.superposition_error(result, held_out)
    expected = max(abs(result.levels[code] - value) for code, value in held_out.items())
    assert error == pytest.approx(expected / abs(result.lsb))
    assert 0 < error < 0.05


@pytest.mark.parametrize("first, second", [(0.02, -0.04), (-0.04, 0.02)])
def test_superposition_takes_larger_error_in_either_order(first, second):
    result = measure.static_linearity(table(converter()))
    direct = {300: result.levels[300] + first * LSB, 700: result.levels[700] + second * LSB}
    assert measure.superposition_error(result, direct) == pytest.approx(0.04)
    assert measure.superposition_error(result.levels, direct) == pytest.approx(0.04)


@pytest.mark.parametrize("change, message", [
    (lambda levels: levels.pop(512), "missing"),
    (lambda levels: levels.pop(1023), "missing"),
    (lambda levels: levels.pop(16), "missing"),
    (lambda levels: levels.update({1024: 0.0}), "outside"),
    (lambda levels: levels.update({-1: 0.0}), "outside"),
    (lambda levels: levels.update({2.5: 0.0}), "not an integer"),
    (lambda levels: levels.update({"512": 0.0}), "not an integer"),
    (lambda levels: levels.update({64: math.nan}), "nan"),
    (lambda levels: levels.update({64: "garbled"}), "garbled"),
    (lambda levels: levels.update({1023: levels[0]}), "same level"),
])
def test_static_linearity_bad_input_fails(change, message):
    levels = table(converter())
    change(levels)
    with pytest.raises(MeasureError, match=message):
        measure.static_linearity(levels)


def test_superposition_bad_input_fails():
    result = measure.static_linearity(table(converter()))
    with pytest.raises(MeasureError):
        measure.superposition_error(result, {})
    with pytest.raises(MeasureError):
        measure.superposition_error(result, {1024: 0.0})
    with pytest.raises(MeasureError):
        measure.superposition_error(result.levels[:-1], {5: 0.0})
