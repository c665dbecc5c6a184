# ---------------------------------------------------------------------------
# test_model.py  known answers of the DAC model
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import dac  # noqa: E402
import floorplan  # noqa: E402
import params  # noqa: E402
import spectrum  # noqa: E402
import sweeps  # noqa: E402
from params import COUNT, UNITS, DynamicParams, ModelError, StaticParams  # noqa: E402

UNIT = 4e-3 / 1023
PERIOD = 1e-8
RECORD = spectrum.RECORD
TONES = list(spectrum.TONES.items())


def matched(**changes):
    static = StaticParams(1.2, 25.0, 1.15, UNITS * UNIT, UNITS * UNIT, np.zeros(COUNT), np.zeros(COUNT))
    return dataclasses.replace(static, **changes)


def quiet(**changes):
    return dataclasses.replace(DynamicParams.quiet(), **changes)


# ---------------------------------------------------------------- independent spectrum
def reference_codes(cycles):
    angle = 2 * np.pi * cycles * np.arange(RECORD) / RECORD + spectrum.PHASE
    return np.floor(511.5 + 511.5 * np.sin(angle) + 0.5).astype(int)


def one_sided(values):
    amplitude = np.abs(np.fft.fft(values))[:RECORD // 2 + 1] / RECORD
    amplitude[1:RECORD // 2] *= 2
    return amplitude


def tone_charge(cycles):
    """Amplitude of the tone's charge through the hold, for matched cells of UNIT."""
    held = PERIOD * UNIT * (2 * reference_codes(cycles) - 1023)
    return one_sided(held)[cycles] * np.sinc(cycles / RECORD)


def cell_side(cycles, cell):
    """+1 where the cell steers to P, -1 where to N, over the record."""
    codes = reference_codes(cycles)
    name = floorplan.CELLS[cell][0]
    if name.startswith("U"):
        on = codes >> 5 >= int(name[1:])
    else:
        on = (codes >> int(name[1:])) & 1 == 1
    return np.where(on, 1.0, -1.0)


def largest_other(amplitude, cycles):
    others = amplitude.copy()
    others[0] = others[cycles] = 0
    return int(np.argmax(others)), others.max()


# ---------------------------------------------------------------- ideal DAC
@pytest.mark.parametrize("name, cycles", TONES)
def test_ideal_dac_is_quantisation_limited(name, cycles):
    assert np.array_equal(spectrum.tone_codes(cycles), reference_codes(cycles))
    amplitude = one_sided(2 * reference_codes(cycles) - 1023) * np.abs(np.sinc(np.arange(RECORD // 2 + 1) / RECORD))
    spur, level = largest_other(amplitude, cycles)
    expected = 20 * math.log10(amplitude[cycles] / level)

    result = dac.evaluate(matched(), quiet())
    total = result.spurs[name]["total"]
    assert total.sfdr_dbc == pytest.approx(expected, abs=1e-6)
    assert total.spur_bin == spur
    assert result.spurs[name]["ideal"].sfdr_dbc == pytest.approx(expected, abs=1e-6)
    assert result.figures[f"sfdr_{name}_dbc"] == pytest.approx(expected, abs=1e-6)
    assert 75 < expected < 90
    assert result.figures["inl_lsb"] < 1e-9 and result.figures["dnl_lsb"] < 1e-9


def test_tone_bins():
    assert [cycles for _, cycles in TONES] == [819, 4001]
    assert all(math.gcd(cycles, RECORD) == 1 for _, cycles in TONES)
    with pytest.raises(ModelError):
        spectrum.tone_codes(820)


# ---------------------------------------------------------------- charge and skew on matched cells
def per_unit_charges(same, opposite):
    table = UNITS[:, None, None] * np.ones((COUNT, 4, 2))
    return {"charge_same_c": table * same, "charge_opposite_c": table * opposite}


@pytest.mark.parametrize("name, cycles", TONES)
def test_matched_charges_and_skew_are_linear(name, cycles):
    dynamic = quiet(skew_s=np.full((COUNT, 4), 30e-12), **per_unit_charges(0.05e-15, 0.1e-15))
    result = dac.evaluate(matched(), dynamic)
    total = result.spurs[name]["total"]
    ideal = result.spurs[name]["ideal"]
    # the error is a linear filter of the codes, so only the codes' own spurs pass, far down
    assert total.error_spur_dbc < -ideal.sfdr_dbc - 40
    assert total.sfdr_dbc == pytest.approx(ideal.sfdr_dbc, abs=0.05)


def test_equal_charge_per_cell_is_not_linear():
    dynamic = quiet(charge_same_c=np.full((COUNT, 4, 2), 2e-15), charge_opposite_c=np.full((COUNT, 4, 2), 2e-15))
    result = dac.evaluate(matched(), dynamic)
    total = result.spurs["fs10"]["total"]
    assert total.error_spur_dbc > -result.spurs["fs10"]["ideal"].sfdr_dbc - 20


CELL = 4
SKEW = 40e-12
CHARGE = 5e-15


@pytest.mark.parametrize("name, cycles", TONES)
def test_skew_on_one_cell(name, cycles):
    skew = np.zeros((COUNT, 4))
    skew[CELL] = SKEW
    result = dac.evaluate(matched(), quiet(skew_s=skew))

    # e[n] = dt I (s[n-1] - s[n]), so |E(k)| = 2 sin(pi k / N) dt I |S(k)|
    bins = np.arange(RECORD // 2 + 1)
    error = 2 * np.abs(np.sin(np.pi * bins / RECORD)) * SKEW * UNITS[CELL] * UNIT * one_sided(cell_side(cycles, CELL))
    spur, level = largest_other(error, cycles)

    total = result.spurs[name]["total"]
    assert total.error_spur_bin == spur
    assert total.error_spur_dbc == pytest.approx(20 * math.log10(level / tone_charge(cycles)), abs=0.01)
    assert result.spurs[name]["skew"].error_spur_dbc == pytest.approx(total.error_spur_dbc, abs=1e-9)


@pytest.mark.parametrize("name, cycles", TONES)
def test_charge_on_one_cell(name, cycles):
    table = np.zeros((COUNT, 4, 2))
    table[CELL] = CHARGE
    result = dac.evaluate(matched(), quiet(charge_same_c=table, charge_opposite_c=table))

    # e[n] = q s[n], so |E(k)| = q |S(k)|
    spur, level = largest_other(CHARGE * one_sided(cell_side(cycles, CELL)), cycles)

    total = result.spurs[name]["total"]
    assert total.error_spur_bin == spur
    assert total.error_spur_dbc == pytest.approx(20 * math.log10(level / tone_charge(cycles)), abs=0.01)


@pytest.mark.parametrize("delay", [10e-12, -10e-12])
@pytest.mark.parametrize("name, cycles", TONES)
def test_pair_skew_gives_the_image(name, cycles, delay):
    skew = np.zeros((COUNT, 4))
    skew[:, 2:] = delay
    result = dac.evaluate(matched(), quiet(skew_s=skew))

    fin = cycles / RECORD
    formula = 20 * math.log10(abs(delay) / PERIOD * math.sin(math.pi * fin))
    # the skew charge is an edge pulse while the tone passes the hold
    hold = -20 * math.log10(np.sinc(fin))
    total = result.spurs[name]["total"]
    if name == "fs10":
        assert total.error_image_dbc == pytest.approx(formula, abs=0.2)
    assert total.error_image_dbc == pytest.approx(formula + hold, abs=0.02)

    # The record's image bin also holds the codes' own content, and the skew moves the tone
    # by about dt/T, which the 0.01 dB allows for.
    codes = result.spurs[name]["ideal"].image_dbc
    bound = 20 * math.log10(1 + 10 ** ((codes - total.error_image_dbc) / 20))
    assert abs(total.image_dbc - total.error_image_dbc) <= bound + 0.01
    assert result.spurs[name]["image"].error_image_dbc == pytest.approx(total.error_image_dbc, abs=0.01)
    assert result.spurs[name]["skew"].error_image_dbc < formula - 40


def test_pair_current_difference_lands_in_the_image_mechanism():
    difference = np.zeros(COUNT)
    difference[:floorplan.UNARY] = 0.01
    static = matched(current_a=UNITS * UNIT * (1 + difference), current_b=UNITS * UNIT * (1 - difference))
    spurs = dac.evaluate(static, quiet()).spurs["fs10"]
    assert spurs["image"].error_image_dbc == pytest.approx(spurs["total"].error_image_dbc, abs=0.01)
    assert spurs["mismatch"].error_spur_dbc == -math.inf


# ---------------------------------------------------------------- static
@pytest.mark.parametrize("cell, error", [(10, 0.05), (1, -0.08), (31, 0.1)])
def test_one_unary_cell_off(cell, error):
    currents = UNITS * UNIT
    currents[cell - 1] *= 1 + error
    result = dac.linearity(matched(current_a=currents))

    codes = np.arange(1024)
    raised = 32 * error * (codes >> 5 >= cell)
    inl = (codes + raised) / (1 + 32 * error / 1023) - codes
    assert np.allclose(result.inl, inl, atol=1e-9)
    assert result.dnl[32 * cell] == pytest.approx((1 + 32 * error) / (1 + 32 * error / 1023) - 1, abs=1e-9)
    assert result.inl_max == pytest.approx(np.max(np.abs(inl)), abs=1e-9)
    assert result.dnl_max == pytest.approx(abs(result.dnl[32 * cell]), abs=1e-9)


def test_inl_figure_is_the_worse_pair():
    currents = UNITS * UNIT
    currents[9] *= 1.05
    figures = dac.evaluate(matched(current_b=currents), quiet()).figures
    assert figures["inl_lsb"] == pytest.approx(dac.linearity(matched(current_a=currents)).inl_max)
    assert dac.linearity(matched(current_b=currents), "A").inl_max < 1e-9


def test_gradient_matches_the_floor_plan():
    nets = floorplan.placement()
    weights = floorplan.cell_weights(nets, floorplan.radial)
    gradient = np.array([weights[name] / units - 1 for name, units in floorplan.CELLS])
    inl, dnl = floorplan.linearity(floorplan.levels(weights))
    result = dac.linearity(matched(gradient=gradient))
    assert result.inl_max == pytest.approx(inl, abs=1e-9)
    assert result.dnl_max == pytest.approx(dnl, abs=1e-9)


def test_output_conductance_is_solved_exactly():
    static = matched(conductance=UNITS * 2e-6, v_ref=1.1)
    current_p, current_n = dac.static_sides(static)
    on = dac.on_cells(np.arange(1024))
    for current, mask in ((current_p, on), (current_n, ~on)):
        voltage = static.avdd - static.r_load * current
        expected = mask @ static.current_a + (mask @ static.conductance) * (voltage - static.v_ref)
        assert np.allclose(current, expected, rtol=1e-12)
    assert dac.linearity(static).inl_max > 0.01


def test_trim_code_from_full_scale():
    assert dac.evaluate(matched(current_a=UNITS * UNIT * 1.03), quiet()).figures["trim_code"] == 12
    assert dac.evaluate(matched(), quiet()).figures["trim_code"] == 16


def test_noise_variance():
    codes = spectrum.tone_codes(819)
    charges = dac.period_charges(matched(), quiet(noise_a2_hz=4e-22), codes)
    assert np.var(charges.noise) == pytest.approx(4e-22 * PERIOD / 2, rel=0.05)
    assert np.array_equal(charges.noise, dac.period_charges(matched(), quiet(noise_a2_hz=4e-22), codes).noise)


# ---------------------------------------------------------------- worst of several runs
def test_worst_in_both_orders():
    first = {"sfdr_fs10_dbc": 70.0, "image_fs10_dbc": -80.0, "inl_lsb": 0.5, "dnl_lsb": 0.2, "trim_code": 16}
    second = {"sfdr_fs10_dbc": 65.0, "image_fs10_dbc": -90.0, "inl_lsb": 0.3, "dnl_lsb": 0.4, "trim_code": 12}
    expected = {"sfdr_fs10_dbc": (65.0, "tt 2"), "image_fs10_dbc": (-80.0, "tt 1"),
                "inl_lsb": (0.5, "tt 1"), "dnl_lsb": (0.4, "tt 2")}
    assert dac.worst({"tt 1": first, "tt 2": second}) == expected
    assert dac.worst({"tt 2": second, "tt 1": first}) == expected


def test_worst_refuses_a_missing_figure():
    with pytest.raises(ModelError, match="tt 2"):
        dac.worst({"tt 1": {"inl_lsb": 0.5}, "tt 2": {"inl_lsb": math.nan}})
    with pytest.raises(ModelError, match="tt 2"):
        dac.worst({"tt 1": {"inl_lsb": 0.5}, "tt 2": {}})


# ---------------------------------------------------------------- parameter files
@pytest.fixture
def folder(tmp_path):
    params.write(tmp_path, *sweeps.nominal())
    return tmp_path


def edit(folder, name, change):
    path = folder / name
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_files_round_trip(folder):
    static, dynamic = params.read(folder)
    nominal_static, nominal_dynamic = sweeps.nominal()
    assert np.array_equal(static.current_a, nominal_static.current_a)
    assert np.array_equal(dynamic.charge_same_c, nominal_dynamic.charge_same_c)


def test_bench_keys_are_allowed(folder):
    edit(folder, "static.json", lambda data: data.update(
        bench="cells", cells=params.CELL_NAMES, units=UNITS.astype(int).tolist(), trim_code=16))
    params.read(folder)


def drop(key):
    return lambda data: data.pop(key)


def put(key, value):
    return lambda data: data.__setitem__(key, value)


def put_at(key, index, value):
    return lambda data: data[key].__setitem__(index, value)


@pytest.mark.parametrize("name, change, key", [
    ("static.json",  drop("current_a"),                       "current_a"),
    ("static.json",  put("current_b", [UNIT] * 35),           "current_b"),
    ("static.json",  put_at("conductance", 3, math.nan),      "conductance"),
    ("static.json",  put_at("current_a", 7, 0.0),             "current_a"),
    ("static.json",  put_at("current_b", 0, -UNIT),           "current_b"),
    ("static.json",  put("r_load", "25"),                     "r_load"),
    ("static.json",  put("avdd", True),                       "avdd"),
    ("static.json",  put("cells", params.CELL_NAMES[::-1]),   "cells"),
    ("dynamics.json", drop("skew_s"),                          "skew_s"),
    ("dynamics.json", put("charge_same_c", [[0.0] * 4] * 36),  "charge_same_c"),
    ("dynamics.json", put("level_v", [1.1, 1.2]),              "level_v"),
    ("dynamics.json", put("c_out_f", {"fixed": 1e-12}),        "by_voltage"),
    ("dynamics.json", put("noise_a2_hz", math.inf),            "noise_a2_hz"),
])
def test_bad_parameter_refused(folder, name, change, key):
    edit(folder, name, change)
    with pytest.raises(ModelError) as caught:
        params.read(folder)
    assert name in str(caught.value) and key in str(caught.value)


@pytest.mark.parametrize("name", ["static.json", "dynamics.json"])
def test_missing_or_garbled_file_refused(folder, name):
    text = (folder / name).read_text()
    (folder / name).write_text(text[:len(text) // 2])
    with pytest.raises(ModelError, match=name):
        params.read(folder)
    (folder / name).unlink()
    with pytest.raises(ModelError, match=f"{name}: no such file"):
        params.read(folder)


def test_command_line(folder):
    good = subprocess.run([sys.executable, str(ROOT / "model" / "dac.py"), str(folder)],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "sfdr_fs10_dbc = " in good.stdout and "inl_lsb = " in good.stdout

    (folder / "dynamics.json").write_text("{")
    bad = subprocess.run([sys.executable, str(ROOT / "model" / "dac.py"), str(folder)],
                         capture_output=True, text=True)
    assert bad.returncode == 1
    assert "dynamics.json" in bad.stderr and "sfdr" not in bad.stdout


# ---------------------------------------------------------------- sweeps
def test_sweeps_write_their_results(tmp_path):
    assert sweeps.main(["codes", "--draws", "3", "--out", str(tmp_path)]) == 0
    assert sweeps.main(["yield", "--draws", "2", "--out", str(tmp_path)]) == 0
    assert "max |INL|" in (tmp_path / "codes.txt").read_text()
    assert "yield at 62 dBc" in (tmp_path / "yield.txt").read_text()


def test_drawn_currents_sum_their_units():
    rng = np.random.default_rng(3)
    currents = sweeps.drawn_currents(rng, 0.0)
    assert np.allclose(currents, UNITS * sweeps.UNIT_CURRENT)
    spread = np.array([sweeps.drawn_currents(rng, 0.02) for _ in range(400)])
    sigma = np.std(spread[:, 0]) / (32 * sweeps.UNIT_CURRENT)
    assert sigma == pytest.approx(0.02 / math.sqrt(32), rel=0.15)
