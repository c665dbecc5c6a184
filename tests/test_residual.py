# ---------------------------------------------------------------------------
# test_residual.py  line and cubic of the tone record less the model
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
import params  # noqa: E402
import residual  # noqa: E402
import stimulus  # noqa: E402
import sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402
from params import ModelError  # noqa: E402

LSB = residual.levels.NOMINAL_LSB_A
CODES = np.array(stimulus.sine())
X = (CODES - 511.5) / 511.5


def model_record():
    return 2e-3 + LSB * (CODES - 511.5)


@pytest.mark.parametrize("cubic", [-0.27, 0.13])
def test_a_known_cubic_is_fitted(cubic):
    model = model_record()
    record = model + LSB * (0.01 + 0.2 * X + cubic * X ** 3)
    fit = residual.cubic_fit(record, model, CODES)
    assert (fit.offset, fit.line, fit.cubic) == pytest.approx((0.01, 0.2, cubic), abs=1e-9)
    assert fit.rms == pytest.approx(0.0, abs=1e-9)
    swapped = residual.cubic_fit(model, record, CODES)
    assert swapped.cubic == pytest.approx(-cubic, abs=1e-9)


def test_what_the_fit_leaves_is_its_rms():
    model = model_record()
    fifth = LSB * 0.1 * X ** 5
    fit = residual.cubic_fit(model + fifth, model, CODES)
    basis = np.vstack([np.ones_like(X), X, X ** 3]).T
    left = fifth / LSB - basis @ np.linalg.lstsq(basis, fifth / LSB, rcond=None)[0]
    assert fit.rms == pytest.approx(np.sqrt(np.mean(left ** 2)), rel=1e-9)
    assert fit.rms > 1e-3


@pytest.mark.parametrize("record, model, codes", [
    (np.zeros(64), np.zeros(63), CODES),
    (np.zeros(64), np.zeros(64), CODES[:32]),
    (np.full(64, np.nan), np.zeros(64), CODES),
    (np.zeros(3), np.zeros(3), CODES[:3]),
])
def test_a_garbled_record_fails(record, model, codes):
    with pytest.raises(MeasureError):
        residual.cubic_fit(record, model, codes)


# ---------------------------------------------------------------- parameters
@pytest.fixture
def folder(tmp_path):
    params.write(tmp_path, *sweeps.nominal())
    path = tmp_path / params.DYNAMIC_FILE
    data = json.loads(path.read_text())
    data["c_out_f"].update(fixed=1.5e-13, per_unit_on=1.3e-15, per_unit_off=0.9e-15)
    path.write_text(json.dumps(data))
    return tmp_path


def test_the_constant_takes_the_middle_values(folder):
    static, dynamic = residual.model_params(folder, constant=True)
    assert not np.any(static.gradient)
    assert dynamic.c_out.voltage_v.tolist() == list(params.OutputCapacitance.CONSTANT_SPAN_V)
    assert np.ptp(dynamic.c_out.per_unit_on) == 0
    assert dynamic.c_out.charge(2, 1, 1.2, 1.1) == pytest.approx(-0.1 * (1.5e-13 + 2 * 1.3e-15 + 0.9e-15))
    _, table = residual.model_params(folder)
    assert table.c_out.per_unit_on.tolist() == [sweeps.C_OUT_PER_UNIT_ON] * 2


def test_a_file_without_the_table_reads_as_constant(folder):
    path = folder / params.DYNAMIC_FILE
    data = json.loads(path.read_text())
    del data["c_out_f"]["by_voltage"]
    path.write_text(json.dumps(data))
    _, dynamic = residual.model_params(folder, constant=True)
    codes = np.array([0, 1023, 512, 100])
    flat = params.OutputCapacitance(np.array([1.0, 1.3]), np.full(2, 1.5e-13), np.full(2, 1.3e-15),
                                    np.full(2, 0.9e-15))
    static = sweeps.nominal()[0]
    expected = dac.period_charges(static, dataclasses.replace(dynamic, c_out=flat), codes)
    assert dac.period_charges(static, dynamic, codes).capacitance == pytest.approx(expected.capacitance, rel=1e-12)
    with pytest.raises(ModelError, match="by_voltage"):
        residual.model_params(folder)


def test_a_constant_without_its_values_fails(folder):
    path = folder / params.DYNAMIC_FILE
    data = json.loads(path.read_text())
    del data["c_out_f"]["per_unit_off"]
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="per_unit_off"):
        residual.model_params(folder, constant=True)


def test_the_command_fails_on_a_missing_run(tmp_path, folder, capsys):
    assert residual.main([str(tmp_path / "none"), str(folder)]) == 1
    assert "error: residual" in capsys.readouterr().err
