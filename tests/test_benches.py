# ---------------------------------------------------------------------------
# test_benches.py  tests of the whole-circuit bench measurements
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import levels  # noqa: E402
import measure  # noqa: E402
import oplevels  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

LSB = levels.NOMINAL_LSB_A


# ---------------------------------------------------------------- synthetic outputs
def staircase(codes, settle_ns=None, offset=0.0):
    """Differential output of an ideal DAC: one level a period, with exponential edges.

    settle_ns gives, for each pair, the time a 1 LSB step takes to come within 0.5 LSB.
    """
    time = np.arange(0, stimulus.output_edge(len(codes)) + 1, 0.002)
    signal = np.full(time.shape, (512 - 511.5) * LSB)
    for sample, code in enumerate(codes):
        edge = stimulus.output_edge(sample)
        target = (code - 511.5) * LSB + offset
        tau = (settle_ns or {}).get(stimulus.pair(sample), 0.05) / np.log(2)
        after = time >= edge
        start = np.interp(edge, time, signal)
        signal[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
    return time, signal


def write_table(path, time, ioutp, ioutn):
    lines = [f"{t * 1e-9:.12e} {p:.12e} {t * 1e-9:.12e} {n:.12e}" for t, p, n in zip(time, ioutp, ioutn)]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- function
def test_function_ideal_has_no_errors():
    time, signal = staircase(stimulus.FUNCTION)
    figures = levels.function_figures(time, signal)
    assert figures["code_errors"] == 0
    assert figures["lsb_ua"] == pytest.approx(LSB * 1e6, rel=1e-3)


def test_function_counts_a_level_off_by_more_than_half_an_lsb():
    codes = list(stimulus.FUNCTION)
    time, signal = staircase(codes)
    index = codes.index(8)
    late = (time > stimulus.output_edge(index) + 1) & (time < stimulus.output_edge(index + 1))
    signal[late] += 0.6 * LSB
    assert levels.function_figures(time, signal)["code_errors"] == 1
    signal[late] -= 0.2 * LSB
    assert levels.function_figures(time, signal)["code_errors"] == 0


def test_function_refuses_a_swapped_output():
    time, signal = staircase(stimulus.FUNCTION)
    with pytest.raises(measure.MeasureError):
        levels.function_figures(time, -signal)


def test_function_refuses_a_record_too_short():
    time, signal = staircase(stimulus.FUNCTION)
    keep = time < stimulus.output_edge(5)
    with pytest.raises(measure.MeasureError):
        levels.function_figures(time[keep], signal[keep])


# ---------------------------------------------------------------- step
@pytest.mark.parametrize("a_ns, b_ns", [(1.0, 2.5), (2.5, 1.0)])
def test_step_reports_the_worse_pair(a_ns, b_ns):
    time, signal = staircase(stimulus.STEP, {"A": a_ns, "B": b_ns})
    figures = levels.step_figures(time, signal)
    assert figures["settle_a_ns"] == pytest.approx(a_ns, abs=0.05)
    assert figures["settle_b_ns"] == pytest.approx(b_ns, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(max(a_ns, b_ns), abs=0.05)


def test_step_needs_a_step_on_each_pair():
    codes = [511, 512, 512, 512, 512, 512]
    time, signal = staircase(codes)
    with pytest.raises(measure.MeasureError):
        levels.step_figures(time, signal, codes)


# ---------------------------------------------------------------- sine
def test_sine_of_ideal_codes_gives_the_ideal_sfdr_and_power():
    codes = stimulus.sine()
    time, signal = staircase(stimulus.sine_sequence())
    columns = {"ioutp": signal / 2 + 2e-3, "ioutn": -signal / 2 + 2e-3,
               "iavdd": np.full(time.shape, -5e-3), "idvdd": np.full(time.shape, -1e-3)}
    figures = levels.sine_figures(time, columns, 1.2, 1.1)
    assert figures["ideal_sfdr_dbc"] == pytest.approx(72.8, abs=0.1)
    assert figures["sfdr_dbc"] == pytest.approx(figures["ideal_sfdr_dbc"], abs=0.5)
    assert figures["power_mw"] == pytest.approx(5e-3 * 1.2 * 1e3 + 1e-3 * 1.1 * 1e3, rel=1e-6)


def test_sine_refuses_a_tone_in_the_wrong_bin():
    codes = [int(code) for code in measure.ideal_codes(64, 9)]
    time, signal = staircase([codes[-1]] + codes)
    columns = {"ioutp": signal, "ioutn": 0 * signal, "iavdd": 0 * signal, "idvdd": 0 * signal}
    with pytest.raises(measure.MeasureError):
        levels.sine_figures(time, columns, 1.2, 1.2, codes)


def sine_columns():
    return staircase(stimulus.sine_sequence())


def test_compare_of_one_record_with_itself_is_zero():
    record = sine_columns()
    figures = levels.compare_sines(record, record)
    assert figures["mean_difference_lsb"] == 0
    assert figures["sfdr_difference_db"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_compare_finds_one_period_off_by_a_known_amount(order):
    time, signal = sine_columns()
    shifted = signal.copy()
    period = (time >= stimulus.output_edge(20)) & (time < stimulus.output_edge(21))
    shifted[period] += 0.03 * LSB
    first, second = [(time, signal), (time, shifted)][::order]
    figures = levels.compare_sines(first, second)
    assert figures["mean_difference_lsb"] == pytest.approx(0.03, rel=0.02)
    assert figures["sfdr_first_dbc"] != figures["sfdr_second_dbc"]


def test_compare_needs_both_records_to_cover_the_tone():
    time, signal = sine_columns()
    keep = time < stimulus.output_edge(40)
    with pytest.raises(measure.MeasureError):
        levels.compare_sines((time, signal), (time[keep], signal[keep]))


def test_compare_command_wants_two_files(tmp_path):
    with pytest.raises(SystemExit, match="usage"):
        levels.main(["compare", str(tmp_path / "one.dat")])


# ---------------------------------------------------------------- files
def test_load_reads_a_written_table(tmp_path):
    time, signal = staircase(stimulus.FUNCTION)
    write_table(tmp_path / "levels.dat", time, signal / 2, -signal / 2)
    read_time, columns = levels.load(tmp_path / "levels.dat")
    assert np.allclose(read_time, time)
    assert np.allclose(levels.differential(columns), signal)


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        levels.load(tmp_path / "levels.dat")


def test_load_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "levels.dat").write_text("0 1e-3 0 2e-3\n1e-9 x 1e-9 2e-3\n")
    with pytest.raises(measure.MeasureError):
        levels.load(tmp_path / "levels.dat")


def test_main_fails_cleanly_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="error: function"):
        levels.main(["function", str(tmp_path / "none.dat")])


# ---------------------------------------------------------------- codes
@pytest.mark.parametrize("code", [-1, 1024, 2.5])
def test_codes_outside_the_range_are_refused(code):
    with pytest.raises(spicerun.BenchError):
        spicerun.data_bits(code)
    with pytest.raises(ValueError):
        stimulus.include("function", [0, code])


def test_q_levels_of_mid_scale():
    q = spicerun.q_levels(512, 1.0)
    assert len(q) == 144
    assert q[0:4] == [1.0, 0.0, 0.0, 0.0]          # U1 on P, pair A
    assert q[4 * 16:4 * 16 + 4] == [0.0, 1.0, 0.0, 0.0]  # U17 on N
    assert q[4 * 35:] == [0.0, 1.0, 0.0, 0.0]       # L4 on N


def test_q_levels_of_binary_bits():
    q = spicerun.q_levels(0b10001, 1.0)
    assert q[4 * 31] == 1.0 and q[4 * 35] == 1.0 and q[4 * 32] == 0.0


def test_nominal_header_sets_27_c_and_1v2():
    header = ".lib x mos_ss\n.temp 85\n.param vdd=1.08\n.param dvdd=1.08\n"
    text = oplevels.nominal_header(header)
    assert ".temp 27" in text and ".param vdd=1.2" in text and ".param dvdd=1.2" in text
    assert "mos_ss" in text


def test_nominal_header_refuses_a_header_without_temperature():
    with pytest.raises(oplevels.BenchError):
        oplevels.nominal_header(".param vdd=1.08\n.param dvdd=1.08\n")
