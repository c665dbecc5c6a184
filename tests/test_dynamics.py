# ---------------------------------------------------------------------------
# test_dynamics.py  known answers of the dynamics bench measurements
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dynamics  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CURRENT = 125e-6
START, END = 0.0, 10e-9


# ---------------------------------------------------------------- synthetic waveforms
def time_axis(points=4001):
    return np.linspace(START, END, points)


def ramp_step(time, at, width=40e-12, low=0.0, high=CURRENT):
    """A linear step centred on at, so its centroid is at exactly."""
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def doublet(time, at, charge, width=30e-12):
    """A positive lobe of area charge followed by a negative lobe of area -charge / 2."""
    first = np.exp(-0.5 * ((time - at) / width) ** 2) / (width * np.sqrt(2 * np.pi))
    second = np.exp(-0.5 * ((time - at - 4 * width) / width) ** 2) / (width * np.sqrt(2 * np.pi))
    return charge * (first - second / 2)


# ---------------------------------------------------------------- crossings and skew
@pytest.mark.parametrize("delay", [0.0, 3e-12, -7e-12, 41.5e-12])
def test_delayed_step_gives_its_skew(delay):
    time = time_axis()
    reference = measure.crossing(time, ramp_step(time, 2e-9), CURRENT / 2, 1e-9, 4e-9)
    delayed = measure.crossing(time, ramp_step(time, 2e-9 + delay), CURRENT / 2, 1e-9, 4e-9)
    assert delayed - reference == pytest.approx(delay, abs=1e-15)


def test_falling_crossing_and_first_crossing_only():
    time = time_axis()
    signal = ramp_step(time, 2e-9, high=1.2) - ramp_step(time, 6e-9, high=1.2)
    assert measure.crossing(time, signal, 0.6, 0, END, rising=False) == pytest.approx(6e-9, abs=1e-15)
    assert measure.crossing(time, signal, 0.6, 0, END) == pytest.approx(2e-9, abs=1e-15)


def test_gate_times_from_a_record():
    """Pair A starts high, falls at the first edge and rises at the second; pair B rises at the first."""
    time = np.linspace(0, 20e-9, 20001)
    first, second = dynamics.fall_time(1), dynamics.fall_time(2)
    delays = {"AP": 400e-12, "AN": 402e-12, "BP": 395e-12, "BN": 399e-12}
    columns = {"x": time}
    for switch, delay in delays.items():
        if switch[0] == "A":
            gate = 1.2 - ramp_step(time, first + 600e-12, high=1.2) + ramp_step(time, second + delay, high=1.2)
        else:
            gate = ramp_step(time, first + delay, high=1.2)
        columns[f"v(g{switch.lower()}_u1)"] = gate
    times = dynamics.rise_times(columns, dynamics.ARRAY_STATES, 1.2, "U1")
    assert times == pytest.approx(delays, abs=1e-15)


# ---------------------------------------------------------------- charges
@pytest.mark.parametrize("charge", [2e-15, -2e-15, 0.3e-15])
def test_doublet_gives_its_charge(charge):
    time = time_axis(20001)
    signal = ramp_step(time, 2e-9) + doublet(time, 2.1e-9, charge)
    net = charge / 2
    assert measure.step_charge(time, signal, 1e-9, 9e-9, 2e-9) == pytest.approx(net, rel=1e-4)


def test_late_step_reads_as_charge_and_centroid():
    time = time_axis()
    late = 20e-12
    signal = ramp_step(time, 2e-9 + late)
    assert measure.step_charge(time, signal, 1e-9, 9e-9, 2e-9) == pytest.approx(-CURRENT * late, rel=1e-6)
    assert measure.step_time(*measure.span(time, signal, 1e-9, 9e-9), 1e-9, 9e-9) == pytest.approx(2e-9 + late, abs=1e-16)
    falling = ramp_step(time, 3e-9, low=CURRENT, high=0.0)
    assert measure.step_time(*measure.span(time, falling, 1e-9, 9e-9), 1e-9, 9e-9) == pytest.approx(3e-9, abs=1e-16)


def test_charge_window_between_samples():
    time = time_axis(11)
    signal = np.full(time.shape, CURRENT)
    assert measure.step_charge(time, signal, 0.5e-9, 7.3e-9, 1e-9) == pytest.approx(0.0, abs=1e-24)


def running_integral(time, signal):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])


def test_integral_record_gives_the_area_of_coarse_samples():
    """A doublet narrower than the 50 ps samples falls between them, while its running integral
    from a fine record still holds it."""
    charge = 2e-15
    fine = time_axis(200001)
    wave = ramp_step(fine, 2e-9, width=1e-9) + doublet(fine, 5.02e-9, charge, width=3e-12)
    time = time_axis(201)
    signal = np.interp(time, fine, wave)
    integral = np.interp(time, fine, running_integral(fine, wave))
    area, first, last = measure.span(time, signal, 1e-9, 9e-9, integral)
    assert measure.beyond_step(area, first, last, 1e-9, 9e-9, 2e-9) == pytest.approx(charge / 2, rel=1e-3)
    assert abs(measure.step_charge(time, signal, 1e-9, 9e-9, 2e-9)) < 0.01 * charge


def test_output_span_takes_p_less_n():
    time = time_axis(11)
    columns = {"x": time, "i(vp_size1)": np.full(11, 3e-6), "i(vn_size1)": np.full(11, 1e-6),
               "v(qp_size1)": time * 3e-6 / dynamics.INTEGRATOR_F, "v(qn_size1)": time * 1e-6 / dynamics.INTEGRATOR_F}
    area, first, last = dynamics.output_span(columns, "pn", "size1", 1e-9, 9e-9, sign=-1)
    assert area == pytest.approx(-2e-6 * 8e-9, rel=1e-9)
    assert (first, last) == pytest.approx((-2e-6, -2e-6))
    assert dynamics.output_span(columns, "n", "size1", 1e-9, 9e-9)[0] == pytest.approx(1e-6 * 8e-9, rel=1e-9)


def test_noise_scaling():
    total, own, bias = dynamics.full_scale_noise([6.0, 1.9], [2.0, 2.0], 64)
    assert own.tolist() == [1.0, 1.0]
    assert bias.tolist() == [1.0, 0.0]
    assert total.tolist() == [2.0 + 4.0, 2.0]


# ---------------------------------------------------------------- failures
def test_no_crossing_fails():
    time = time_axis()
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, np.zeros(time.shape), 0.6, 1e-9, 2e-9)


@pytest.mark.parametrize("start, end, step", [(-1e-9, 5e-9, 1e-9), (1e-9, 11e-9, 2e-9), (1e-9, 5e-9, 6e-9)])
def test_window_outside_fails(start, end, step):
    time = time_axis()
    with pytest.raises(MeasureError):
        measure.step_charge(time, ramp_step(time, 2e-9), start, end, step)


def test_flat_record_has_no_centroid():
    time = time_axis()
    with pytest.raises(MeasureError, match="no step"):
        measure.step_time(*measure.span(time, np.full(time.shape, CURRENT), 1e-9, 9e-9), 1e-9, 9e-9)


def test_nan_in_record_fails():
    time = time_axis()
    signal = ramp_step(time, 2e-9)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        measure.step_charge(time, signal, 1e-9, 9e-9, 2e-9)


RECORD = " time v(gap_u1) i(vp_size1)\n 0.0 0.0 1e-6\n 1e-9 0.6 2e-6\n 2e-9 1.2 3e-6\n"


def test_record_reads_by_name(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text(RECORD)
    columns = dynamics.read_record(path, ["i(vp_size1)"])
    assert columns["x"].tolist() == [0.0, 1e-9, 2e-9]
    assert columns["i(vp_size1)"].tolist() == [1e-6, 2e-6, 3e-6]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (RECORD.replace("0.6", "0.6x"), "not a number"),
    (RECORD + " 3e-9 1.2\n", "truncated"),
    (RECORD.replace("i(vp_size1)", "i(vn_size1)"), "no column"),
    (" time v(gap_u1) i(vp_size1)\n 0.0 0.0 1e-6\n", "increasing record"),
    (RECORD.replace(" 2e-9 1.2", " 0.5e-9 1.2"), "increasing record"),
])
def test_missing_or_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        dynamics.read_record(path, ["i(vp_size1)"])


def test_gate_off_its_rail_fails():
    columns = {"x": np.array([0.0, 20e-9]), "cells": ["U1"]}
    for switch, level in zip(dynamics.SWITCHES, dynamics.ARRAY_STATES[0]):
        columns[f"v(g{switch.lower()}_u1)"] = np.full(2, 1.2 * level)
    dynamics.check_gates(columns, dynamics.ARRAY_STATES[:1], 1.2, [1e-9])
    columns["v(gbn_u1)"] = np.full(2, 0.3)
    with pytest.raises(MeasureError, match="gate BN of U1"):
        dynamics.check_gates(columns, dynamics.ARRAY_STATES[:1], 1.2, [1e-9])
