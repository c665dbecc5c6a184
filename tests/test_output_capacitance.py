# ---------------------------------------------------------------------------
# test_output_capacitance.py  output capacitance table and its charge
# ---------------------------------------------------------------------------
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import dac  # noqa: E402
import dynamics  # noqa: E402
import params  # noqa: E402
import sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402
from params import COUNT, UNITS, DynamicParams, ModelError, OutputCapacitance, StaticParams  # noqa: E402

UNIT = 4e-3 / 1023
AVDD = 1.2
R_LOAD = 25.0
CODES = np.array([0, 1023, 512, 100, 700, 1023, 3, 511])


def matched():
    return StaticParams(AVDD, R_LOAD, 1.15, UNITS * UNIT, UNITS * UNIT, np.zeros(COUNT), np.zeros(COUNT))


def with_c_out(c_out):
    return dataclasses.replace(DynamicParams.quiet(), c_out=c_out)


def output_voltages(codes):
    """Matched cells without conductance: output P carries exactly code units, N the rest."""
    units_p = np.asarray(codes, dtype=float)
    return units_p, 1023 - units_p, AVDD - R_LOAD * UNIT * units_p, AVDD - R_LOAD * UNIT * (1023 - units_p)


def linear_table(voltages, coefficients):
    """Each part a + b V, sampled at the voltages."""
    voltages = np.asarray(voltages, dtype=float)
    return OutputCapacitance(voltages, *(a + b * voltages for a, b in coefficients))


# ---------------------------------------------------------------- model charge
FIXED, ON, OFF = 0.15e-12, 1.3e-15, 0.9e-15


@pytest.mark.parametrize("c_out", [
    OutputCapacitance.constant(FIXED, ON, OFF),
    OutputCapacitance(np.array([1.05, 1.1, 1.225]), np.full(3, FIXED), np.full(3, ON), np.full(3, OFF)),
])
def test_a_constant_capacitance_gives_the_step_charge(c_out):
    """-R (C_p dI_p - C_n dI_n), with the present code's units on each side."""
    units_p, units_n, _, _ = output_voltages(CODES)
    current_p, current_n = units_p * UNIT, units_n * UNIT
    c_p = FIXED + ON * units_p + OFF * units_n
    c_n = FIXED + ON * units_n + OFF * units_p
    expected = -R_LOAD * (c_p * (current_p - np.roll(current_p, 1)) - c_n * (current_n - np.roll(current_n, 1)))
    charges = dac.period_charges(matched(), with_c_out(c_out), CODES)
    assert np.max(np.abs(expected)) > 1e-14
    assert charges.capacitance == pytest.approx(expected, rel=1e-9, abs=1e-24)


@pytest.mark.parametrize("slope", [-2e-12, 3e-12])
@pytest.mark.parametrize("voltages", [[1.05, 1.225], np.linspace(1.05, 1.225, 8)])
def test_a_linear_capacitance_gives_the_analytic_charge(slope, voltages):
    """C = a + b V for each part: Q = a (V1 - V0) + b (V1^2 - V0^2) / 2 from the previous voltage V0."""
    coefficients = [(FIXED, slope * 10), (ON, slope / 100), (OFF, -slope / 300)]
    units_p, units_n, voltage_p, voltage_n = output_voltages(CODES)

    def charge(on, off, voltage):
        before = np.roll(voltage, 1)
        parts = [a * (voltage - before) + b * (voltage ** 2 - before ** 2) / 2 for a, b in coefficients]
        return parts[0] + on * parts[1] + off * parts[2]

    expected = charge(units_p, units_n, voltage_p) - charge(units_n, units_p, voltage_n)
    charges = dac.period_charges(matched(), with_c_out(linear_table(voltages, coefficients)), CODES)
    assert charges.capacitance == pytest.approx(expected, rel=1e-9, abs=1e-24)


def test_the_charge_runs_from_the_previous_voltage():
    c_out = linear_table([1.0, 1.3], [(1e-12, 1e-12), (0.0, 0.0), (0.0, 0.0)])
    assert c_out.charge(0, 0, 1.1, 1.2) == pytest.approx(1e-12 * 0.1 + 1e-12 * (1.2 ** 2 - 1.1 ** 2) / 2)
    assert c_out.charge(0, 0, 1.2, 1.1) == pytest.approx(-c_out.charge(0, 0, 1.1, 1.2))


def test_a_kinked_table_is_integrated_piece_by_piece():
    """1 fF up to 1.1 V, rising to 3 fF at 1.2 V: 0.1 fC below the kink, 0.2 fC above it."""
    c_out = OutputCapacitance(np.array([1.0, 1.1, 1.2]), np.array([1e-15, 1e-15, 3e-15]),
                              np.full(3, 1e-15), np.full(3, 1e-15))
    assert c_out.charge(0, 0, 1.0, 1.2) == pytest.approx(0.3e-15, rel=1e-12)
    assert c_out.charge(0, 0, 1.15, 1.2) == pytest.approx((2e-15 + 3e-15) / 2 * 0.05, rel=1e-12)
    assert c_out.charge(2, 1, 1.0, 1.1) == pytest.approx(0.1e-15 * 4, rel=1e-12)


def test_an_output_outside_the_table_is_refused():
    c_out = OutputCapacitance(np.array([1.15, 1.225]), np.full(2, FIXED), np.full(2, ON), np.full(2, OFF))
    with pytest.raises(ModelError, match="outside the capacitance table"):
        dac.period_charges(matched(), with_c_out(c_out), CODES)


def test_the_capacitance_mechanism_takes_the_table():
    static, dynamic = sweeps.nominal()
    table = linear_table(sweeps.C_OUT_V, [(1e-12, 0.0), (1e-15, -5e-15), (1e-15, -1e-15)])
    sets = dac.mechanisms(static, dataclasses.replace(dynamic, c_out=table))
    assert sets["capacitance"][1].c_out is table
    assert not np.any(sets["capacitance"][1].skew_s)


# ---------------------------------------------------------------- tables in dynamics.json
@pytest.fixture
def folder(tmp_path):
    params.write(tmp_path, *sweeps.nominal())
    return tmp_path


def edit_table(folder, change):
    path = folder / params.DYNAMIC_FILE
    data = json.loads(path.read_text())
    change(data["c_out_f"]["by_voltage"])
    path.write_text(json.dumps(data))


def test_a_table_round_trips(folder):
    _, dynamic = params.read(folder)
    assert dynamic.c_out.voltage_v.tolist() == sweeps.C_OUT_V
    assert dynamic.c_out.per_unit_on.tolist() == [sweeps.C_OUT_PER_UNIT_ON] * 2


def put(key, value):
    return lambda table: table.__setitem__(key, value)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("voltage_v"),             "'voltage_v' missing"),
    (lambda table: table.pop("per_unit_off"),          "'per_unit_off' missing"),
    (put("voltage_v", [1.225, 1.05]),                  "does not increase"),
    (put("voltage_v", [1.1, 1.1]),                     "does not increase"),
    (put("voltage_v", [1.1]),                          "at least two voltages"),
    (put("voltage_v", 1.1),                            "at least two voltages"),
    (put("fixed", [1e-13, 1e-13, 1e-13]),              "'fixed': shape"),
    (put("per_unit_on", [1e-15]),                      "'per_unit_on': shape"),
    (put("per_unit_off", [-1e-18, 1e-15]),             "'per_unit_off': must not be negative"),
    (put("per_unit_on", [1e-15, -1e-15]),              "'per_unit_on': must not be negative"),
    (put("fixed", ["1e-13", 1e-13]),                   "'fixed': not a number"),
    (put("voltage_v", [1.05, float("nan")]),           "'voltage_v': holds nan"),
])
def test_a_wrong_table_is_refused(folder, change, message):
    edit_table(folder, change)
    with pytest.raises(ModelError, match=message) as caught:
        params.read(folder)
    assert "by_voltage" in str(caught.value)


def test_a_file_without_the_table_is_refused(folder):
    path = folder / params.DYNAMIC_FILE
    data = json.loads(path.read_text())
    data["c_out_f"] = {"fixed": 1.5e-13, "per_unit_on": 1.3e-15, "per_unit_off": 0.9e-15}
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="'by_voltage' missing"):
        params.read(folder)


# ---------------------------------------------------------------- small-signal measurement
def per_unit(voltage, at_avdd, slope, avdd):
    return at_avdd + slope * (voltage - avdd)


def write_small_signal(folder, avdd, skip=None, change=None):
    """The files of a small_signal run with C linear in V: per unit on 1.25 fF at AVDD falling
    0.5 fF/V, per unit off 0.9 fF falling 0.1 fF/V, and a flat 150 fF bus."""
    (folder / "bias.dat").write_text(f" avdd v(vbn) v(vcas) v(avdd)\n {avdd} 0.45 0.66 {avdd}\n")
    frequency = np.linspace(10e6, 50e6, 5)
    for index, drop in enumerate(dynamics.CAPACITANCE_DROPS):
        if index == skip:
            continue
        voltage = avdd - drop
        on = np.full(5, 32 * per_unit(voltage, 1.25e-15, -0.5e-15, avdd))
        off = np.full(5, 32 * per_unit(voltage, 0.9e-15, -0.1e-15, avdd))
        bare = np.full(5, 150e-15)
        if change and change[0] == index:
            on, off, bare = change[1](on, off, bare)
        rows = "".join(f" {f:.6e} {a:.10e} {b:.10e} {c:.10e}\n" for f, a, b, c in zip(frequency, on, off, bare))
        (folder / f"capacitance_{index}.dat").write_text(" frequency c_on c_off c_bare\n" + rows)
    noise = np.linspace(1e6, 50e6, dynamics.NOISE_POINTS)
    for name, density in (("sum", 3e-12), ("difference", 2e-12)):
        rows = "".join(f" {f:.6e} {density:.6e}\n" for f in noise)
        (folder / f"noise_{name}.dat").write_text(" frequency onoise_spectrum\n" + rows)


@pytest.mark.parametrize("avdd", [1.2, 1.32])
def test_the_small_signal_run_gives_the_table(tmp_path, avdd):
    write_small_signal(tmp_path, avdd)
    _, c_out, _ = dynamics.small_signal_figures(tmp_path)
    table = c_out["by_voltage"]
    voltage = np.array(table["voltage_v"])
    assert voltage == pytest.approx(avdd - np.array(dynamics.CAPACITANCE_DROPS), abs=1e-9)
    assert voltage[0] == pytest.approx(avdd - 0.15) and voltage[-1] == pytest.approx(avdd + 0.025)
    assert table["per_unit_on"] == pytest.approx(per_unit(voltage, 1.25e-15, -0.5e-15, avdd), rel=1e-9)
    assert table["per_unit_off"] == pytest.approx(per_unit(voltage, 0.9e-15, -0.1e-15, avdd), rel=1e-9)
    assert table["fixed"] == pytest.approx([150e-15] * len(voltage), rel=1e-9)
    assert c_out["per_unit_on"] == pytest.approx(1.25e-15 + 0.5e-15 * 0.05, rel=1e-9)
    assert c_out["per_unit_off"] == pytest.approx(0.9e-15 + 0.1e-15 * 0.05, rel=1e-9)
    read = OutputCapacitance.from_dict(table, "by_voltage")
    assert read.charge(32, 0, avdd - 0.1, avdd) == pytest.approx(
        0.1 * (150e-15 + 32 * (1.25e-15 + 0.5e-15 * 0.05)), rel=1e-9)


@pytest.mark.parametrize("skip, change, message", [
    (3, None, "no such file"),
    (None, (1, lambda on, off, bare: (on * np.linspace(1, 1.5, 5), off, bare)), "on output at 1.100 V is not flat"),
    (None, (3, lambda on, off, bare: (on, -off, bare)), "off output at 1.225 V is not flat"),
    (None, (0, lambda on, off, bare: (on, off, np.zeros(5))), "bare output at 1.050 V"),
])
def test_a_missing_or_bad_capacitance_record_fails(tmp_path, skip, change, message):
    write_small_signal(tmp_path, 1.2, skip, change)
    with pytest.raises(MeasureError, match=message):
        dynamics.small_signal_figures(tmp_path)


def test_the_record_without_the_supply_fails(tmp_path):
    write_small_signal(tmp_path, 1.2)
    (tmp_path / "bias.dat").write_text(" avdd v(vbn) v(vcas)\n 1.2 0.45 0.66\n")
    with pytest.raises(MeasureError, match="v\\(avdd\\)"):
        dynamics.small_signal_figures(tmp_path)


def test_each_level_is_altered_before_its_record():
    deck = dynamics.small_signal_deck("* header", "cells.spice", "100u").splitlines()
    for index, drop in enumerate(dynamics.CAPACITANCE_DROPS):
        written = deck.index(f"wrdata capacitance_{index}.dat c_on c_off c_bare")
        altered = [line for line in deck[:written] if line.startswith("alter vlevel")]
        assert altered[-1] == f"alter vlevel dc = {drop:g}"
    assert deck.index("noise v(noise_sum) iac_bare lin 50 1e+06 5e+07") < deck.index("alter vlevel dc = 0.15")
    assert dynamics.CAPACITANCE_DROPS == sorted(dynamics.CAPACITANCE_DROPS, reverse=True)


def test_a_quiet_model_is_written_and_read_back(tmp_path):
    static = params.StaticParams(1.2, 25.0, 1.15, params.UNITS * 4e-6, params.UNITS * 4e-6,
                                 np.zeros(params.COUNT), np.zeros(params.COUNT))
    params.write(tmp_path, static, params.DynamicParams.quiet())
    _, dynamic = params.read(tmp_path)
    assert dynamic.c_out.charge(512, 511, 1.1, 1.2) == 0.0
