# ---------------------------------------------------------------------------
# params.py  cell parameters of the DAC model
# ---------------------------------------------------------------------------
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from floorplan import CELLS  # noqa: E402

STATIC_FILE = "static.json"
DYNAMIC_FILE = "dynamics.json"
CELL_NAMES = [name for name, _ in CELLS]
UNITS = np.array([units for _, units in CELLS], dtype=float)
COUNT = len(CELLS)


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------- checks
def _numeric(value):
    if isinstance(value, np.ndarray):
        return value.dtype.kind in "iuf"
    if isinstance(value, (list, tuple)):
        return all(_numeric(item) for item in value)
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)


def _array(data, key, shape, rule, source):
    if key not in data:
        raise ModelError(f"{source}: key {key!r} missing")
    value = data[key]
    where = f"{source}: key {key!r}"
    if not _numeric(value):
        raise ModelError(f"{where}: not a number or an array of numbers of shape {shape}")
    try:
        array = np.array(value, dtype=float)
    except ValueError:
        raise ModelError(f"{where}: ragged, expected shape {shape}") from None
    if array.shape != shape:
        raise ModelError(f"{where}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where}: holds nan or inf")
    if rule == "positive" and not np.all(array > 0):
        raise ModelError(f"{where}: must be positive")
    if rule == "non-negative" and not np.all(array >= 0):
        raise ModelError(f"{where}: must not be negative")
    return array if shape else float(array)


def _check_cells(data, source):
    if "cells" in data and list(data["cells"]) != CELL_NAMES:
        raise ModelError(f"{source}: key 'cells': order {data['cells']} is not {CELL_NAMES}")
    if "units" in data and [float(units) for units in data["units"]] != UNITS.tolist():
        raise ModelError(f"{source}: key 'units': {data['units']} is not {UNITS.astype(int).tolist()}")


def _mapping(data, source):
    if not isinstance(data, dict):
        raise ModelError(f"{source}: expected a JSON object, found {type(data).__name__}")
    return data


# ---------------------------------------------------------------- parameter sets
@dataclasses.dataclass(frozen=True)
class StaticParams:
    avdd: float
    r_load: float
    v_ref: float
    current_a: np.ndarray
    current_b: np.ndarray
    conductance: np.ndarray
    gradient: np.ndarray

    @classmethod
    def from_dict(cls, data, source=STATIC_FILE):
        data = _mapping(data, source)
        _check_cells(data, source)
        cell = (COUNT,)
        return cls(
            avdd=_array(data, "avdd", (), "positive", source),
            r_load=_array(data, "r_load", (), "positive", source),
            v_ref=_array(data, "v_ref", (), "finite", source),
            current_a=_array(data, "current_a", cell, "positive", source),
            current_b=_array(data, "current_b", cell, "positive", source),
            conductance=_array(data, "conductance", cell, "finite", source),
            gradient=_array(data, "gradient", cell, "finite", source),
        )

    def to_dict(self):
        return {field.name: np.asarray(getattr(self, field.name)).tolist()
                for field in dataclasses.fields(self)}


@dataclasses.dataclass(frozen=True)
class OutputCapacitance:
    """C(V) of one output, fixed + per_unit_on * units on + per_unit_off * units off, each part
    linear between the voltages of its table."""
    voltage_v: np.ndarray
    fixed: np.ndarray
    per_unit_on: np.ndarray
    per_unit_off: np.ndarray

    PARTS = ("fixed", "per_unit_on", "per_unit_off")

    # A constant table spans every voltage that an output can take, so that it is written and read
    # back as any other table.
    CONSTANT_SPAN_V = (0.0, 100.0)

    @classmethod
    def constant(cls, fixed, per_unit_on, per_unit_off):
        return cls(np.array(cls.CONSTANT_SPAN_V), np.full(2, float(fixed)), np.full(2, float(per_unit_on)),
                   np.full(2, float(per_unit_off)))

    @classmethod
    def from_dict(cls, data, source):
        data = _mapping(data, source)
        if "voltage_v" not in data:
            raise ModelError(f"{source}: key 'voltage_v' missing")
        listed = data["voltage_v"]
        if not isinstance(listed, (list, tuple)) or len(listed) < 2:
            raise ModelError(f"{source}: key 'voltage_v': a table needs a list of at least two voltages")
        voltage = _array(data, "voltage_v", (len(listed),), "finite", source)
        if not np.all(np.diff(voltage) > 0):
            raise ModelError(f"{source}: key 'voltage_v': {voltage.tolist()} does not increase")
        parts = {name: _array(data, name, voltage.shape, "non-negative", source) for name in cls.PARTS}
        return cls(voltage, **parts)

    def to_dict(self):
        return {"voltage_v": self.voltage_v.tolist(), **{name: getattr(self, name).tolist() for name in self.PARTS}}

    def _integral(self, part, voltage):
        """The integral of one part from the first voltage of the table, piecewise quadratic."""
        values = getattr(self, part)
        low, high = self.voltage_v[0], self.voltage_v[-1]
        if np.any(voltage < low) or np.any(voltage > high):
            raise ModelError(f"output voltage {np.min(voltage):.4f} to {np.max(voltage):.4f} V lies outside "
                             f"the capacitance table, {low:.4f} to {high:.4f} V")
        widths = np.diff(self.voltage_v)
        knots = np.concatenate([[0.0], np.cumsum(widths * (values[1:] + values[:-1]) / 2)])
        index = np.clip(np.searchsorted(self.voltage_v, voltage, side="right") - 1, 0, widths.size - 1)
        step = voltage - self.voltage_v[index]
        slope = (values[index + 1] - values[index]) / widths[index]
        return knots[index] + values[index] * step + slope * step ** 2 / 2

    def charge(self, units_on, units_off, start_v, end_v):
        """Charge into the output's capacitance as it moves from start_v to end_v, the integral of
        C(V) dV with units_on and units_off held."""
        part = {name: self._integral(name, end_v) - self._integral(name, start_v) for name in self.PARTS}
        return part["fixed"] + units_on * part["per_unit_on"] + units_off * part["per_unit_off"]


@dataclasses.dataclass(frozen=True)
class DynamicParams:
    skew_s: np.ndarray
    charge_same_c: np.ndarray
    charge_opposite_c: np.ndarray
    level_v: np.ndarray
    c_out: OutputCapacitance
    noise_a2_hz: float
    delay_s: float = 0.0

    @classmethod
    def from_dict(cls, data, source=DYNAMIC_FILE):
        data = _mapping(data, source)
        _check_cells(data, source)
        level_v = _array(data, "level_v", (2,), "finite", source)
        if not level_v[0] > level_v[1]:
            raise ModelError(f"{source}: key 'level_v': {level_v.tolist()} is not [V_high, V_low] "
                             f"with V_high above V_low")
        if "c_out_f" not in data:
            raise ModelError(f"{source}: key 'c_out_f' missing")
        c_out = _mapping(data["c_out_f"], f"{source}: key 'c_out_f'")
        if "by_voltage" not in c_out:
            raise ModelError(f"{source}: c_out_f: key 'by_voltage' missing")
        return cls(
            skew_s=_array(data, "skew_s", (COUNT, 4), "finite", source),
            charge_same_c=_array(data, "charge_same_c", (COUNT, 4, 2), "finite", source),
            charge_opposite_c=_array(data, "charge_opposite_c", (COUNT, 4, 2), "finite", source),
            level_v=level_v,
            c_out=OutputCapacitance.from_dict(c_out["by_voltage"], f"{source}: c_out_f: by_voltage"),
            noise_a2_hz=_array(data, "noise_a2_hz", (), "non-negative", source),
            delay_s=_array(data, "delay_s", (), "non-negative", source),
        )

    @classmethod
    def quiet(cls):
        """No skew, charge, output capacitance, noise or delay."""
        return cls(np.zeros((COUNT, 4)), np.zeros((COUNT, 4, 2)), np.zeros((COUNT, 4, 2)),
                   np.array([1.0, 0.0]), OutputCapacitance.constant(0.0, 0.0, 0.0), 0.0)

    def to_dict(self):
        return {
            "skew_s": self.skew_s.tolist(),
            "charge_same_c": self.charge_same_c.tolist(),
            "charge_opposite_c": self.charge_opposite_c.tolist(),
            "level_v": self.level_v.tolist(),
            "c_out_f": {"by_voltage": self.c_out.to_dict()},
            "noise_a2_hz": self.noise_a2_hz,
            "delay_s": self.delay_s,
        }


# ---------------------------------------------------------------- files
def read_json(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None


def read(folder):
    """StaticParams and DynamicParams from the two files in folder."""
    folder = Path(folder)
    static = StaticParams.from_dict(read_json(folder / STATIC_FILE), str(folder / STATIC_FILE))
    dynamic = DynamicParams.from_dict(read_json(folder / DYNAMIC_FILE), str(folder / DYNAMIC_FILE))
    return static, dynamic


def write(folder, static, dynamic):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, params in ((STATIC_FILE, static), (DYNAMIC_FILE, dynamic)):
        (folder / name).write_text(json.dumps(params.to_dict(), indent=1) + "\n")
