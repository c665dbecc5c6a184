# ---------------------------------------------------------------------------
# test_compare.py  model step figures and the comparison table
# ---------------------------------------------------------------------------
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import compare  # noqa: E402
import dac  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import spicerun  # noqa: E402
from params import COUNT, UNITS, DynamicParams, StaticParams  # noqa: E402

UNIT = 4e-3 / 1023
DELAY = 300e-12
PAD_DELAY_PS = 25.0
U16 = params.CELL_NAMES.index("U16")
CASES = ROOT / "tests" / "cases" / "compare"


def matched(**changes):
    static = StaticParams(1.2, 25.0, 1.15, UNITS * UNIT, UNITS * UNIT, np.zeros(COUNT), np.zeros(COUNT))
    return dataclasses.replace(static, **changes)


def quiet(**changes):
    return dataclasses.replace(DynamicParams.quiet(), delay_s=DELAY, **changes)


# ---------------------------------------------------------------- model steps
def test_a_matched_model_gives_its_delay_and_no_excess():
    result = compare.model_steps(matched(), quiet())
    for pair in "ab":
        assert result[f"delay_{pair}_ps"] == pytest.approx(DELAY * 1e12 + PAD_DELAY_PS, abs=1e-6)
        assert result[f"excess_{pair}_lsb_ns"] == pytest.approx(0.0, abs=1e-9)
    assert result["handoff_lsb_ns"] == pytest.approx(0.0, abs=1e-9)


def test_output_capacitance_adds_its_pole_to_the_delay():
    """512 units on one output and 511 on the other: each output carries about C_fixed plus 511.5
    units, on or off, behind 25 ohm."""
    dynamic = quiet(c_out=params.OutputCapacitance.constant(0.2e-12, 1e-15, 1e-15))
    result = compare.model_steps(matched(), dynamic)
    pole_ps = 25 * (0.2e-12 + 1023e-15) * 1e12
    assert result["delay_a_ps"] == pytest.approx(DELAY * 1e12 + PAD_DELAY_PS + pole_ps, abs=0.01)
    assert result["excess_a_lsb_ns"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("skew", [1e-12, -2e-12])
@pytest.mark.parametrize("pair", ["A", "B"])
def test_a_late_u16_gives_the_carry_excess(pair, skew):
    """U16 enters on output P of the carry's pair: 32 units late by skew lose 32 skew LSB."""
    table = np.zeros((COUNT, 4))
    table[U16, 0 if pair == "A" else 2] = skew
    result = compare.model_steps(matched(), quiet(skew_s=table))
    other = "b" if pair == "A" else "a"
    assert result[f"excess_{pair.lower()}_lsb_ns"] == pytest.approx(-32 * skew * 1e9, rel=1e-6)
    assert result[f"excess_{other}_lsb_ns"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("charge", [2e-15, -1e-15])
def test_a_same_side_charge_gives_the_handoff_area(charge):
    """The handoff at 513 has 17 cells on output P and 19 on output N."""
    table = np.full((COUNT, 4, 2), charge)
    result = compare.model_steps(matched(), quiet(charge_same_c=table))
    assert result["handoff_lsb_ns"] == pytest.approx((17 - 19) * charge / (2 * UNIT) * 1e9, rel=1e-6)


def test_period_means_carry_the_delay():
    codes = np.array([0, 1023, 512, 513])
    means = dac.period_means(matched(), quiet(), codes)
    current = (2 * codes - 1023) * UNIT
    late = (DELAY + 25e-12) / dac.PERIOD
    assert means == pytest.approx(current - (current - np.roll(current, 1)) * late, rel=1e-9)


def test_model_figures_match_the_bench_names():
    transistor_names = {"delay_a_ps", "delay_b_ps", "excess_a_lsb_ns", "excess_b_lsb_ns", "handoff_lsb_ns", "glitch_pvs"}
    assert set(compare.model_steps(matched(), quiet())) == transistor_names


# ---------------------------------------------------------------- static records
def write_static(folder, levels_of, wrong_gate=None):
    """A dac_static table with every required code at its level and its gates at their rails."""
    rows = []
    for index, code in enumerate(measure.required_codes()):
        gates = [1.2 if high else 0.0 for high in spicerun.expected_gates(code)]
        if code == wrong_gate:
            gates[0] = 1.2 - gates[0]
        level = levels_of(code)
        values = [index, code, 16, 0, 2e-3 + level / 2, 2e-3 - level / 2, 1.2, 1.2, *[0.0] * 5, *gates]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "static.dat").write_text("\n".join(rows) + "\n")


def test_ideal_static_levels_give_the_quantisation_sfdr(tmp_path):
    write_static(tmp_path, lambda code: (2 * code - 1023) * UNIT)
    built = compare.superposed(compare.static_table(tmp_path))
    ideal = measure.sfdr_dbc(dac.spectrum.tone_codes(dac.spectrum.TONES["fs10"]).astype(float)).dbc
    assert compare.tone_sfdr(built) == pytest.approx(ideal, abs=1e-6)


def test_a_heavy_unary_cell_lowers_the_static_sfdr(tmp_path):
    """U16 one LSB heavy: superposition rebuilds every code above 511 one LSB high."""
    heavy = lambda code: (2 * code - 1023 + 2 * (code >= 512)) * UNIT  # noqa: E731
    write_static(tmp_path, heavy)
    codes = dac.spectrum.tone_codes(dac.spectrum.TONES["fs10"])
    direct = measure.sfdr_dbc(np.array([heavy(code) for code in codes])).dbc
    assert compare.tone_sfdr(compare.superposed(compare.static_table(tmp_path))) == pytest.approx(direct, abs=1e-6)
    assert direct < 70


def test_a_gate_off_its_rail_is_refused(tmp_path):
    write_static(tmp_path, lambda code: (2 * code - 1023) * UNIT, wrong_gate=64)
    with pytest.raises(spicerun.BenchError, match="code 64"):
        compare.static_table(tmp_path)


def test_missing_static_records_are_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="no static"):
        compare.static_table(tmp_path)
    write_static(tmp_path, lambda code: (2 * code - 1023) * UNIT)
    lines = (tmp_path / "static.dat").read_text().splitlines()
    (tmp_path / "static.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="1023"):
        compare.static_table(tmp_path)


def test_header_value_is_read_or_refused():
    assert compare.header_value(CASES, "dvdd") == pytest.approx(1.32)
    with pytest.raises(measure.MeasureError, match="sets no vcas"):
        compare.header_value(CASES, "vcas")
    with pytest.raises(measure.MeasureError, match="no such file"):
        compare.header_value(CASES / "none", "dvdd")


# ---------------------------------------------------------------- table
@pytest.mark.parametrize("model, transistors, met", [
    (105.0, 100.0, True), (95.0, 100.0, True), (111.0, 100.0, False), (89.0, 100.0, False),
    (float("nan"), 100.0, False),
])
def test_a_row_is_met_within_its_tolerance_in_both_directions(model, transistors, met):
    assert compare.Row("x", model, transistors, 10.0, "model").met is met


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    assert compare.main([str(tmp_path), "--nominal", str(tmp_path), "--steps", str(tmp_path)]) == 1
    assert "error: compare" in capsys.readouterr().err


def test_the_gradient_is_left_out(tmp_path):
    flat = params.OutputCapacitance(np.array([1.0, 1.3]), np.full(2, 0.15e-12), np.full(2, 1e-15), np.full(2, 1e-15))
    static, dynamic = matched(gradient=np.full(COUNT, 0.01)), quiet(c_out=flat)
    params.write(tmp_path, static, dynamic)
    read_static, read_dynamic = compare.model_params(tmp_path)
    assert not np.any(read_static.gradient)
    assert read_dynamic.delay_s == pytest.approx(DELAY)


def test_an_even_step_sequence_is_refused():
    """The reset code must lead the record on pair B, so the sequence must have an odd length."""
    with pytest.raises(params.ModelError, match="odd"):
        compare.model_steps(matched(), quiet(), [511, 512, 513, 511, 512, 513])
