# ---------------------------------------------------------------------------
# test_dynamics.py  known answers of the dynamics bench measurements
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dynamics  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402

CURRENT = 125e-6
FIXTURE_HEADER = (ROOT / "tests" / "fixtures" / "header_tt.spice").read_text()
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


def test_output_span_takes_p_less_n_and_mean_end_levels():
    time = time_axis(101)
    charge_p = (3e-6 * time + np.where(time > 5e-9, 1e-6 * (time - 5e-9), 0.0)) / dynamics.INTEGRATOR_F
    columns = {"x": time, "v(qp_u1)": charge_p, "v(qn_u1)": time * 1e-6 / dynamics.INTEGRATOR_F}
    area, first, last = dynamics.output_span(columns, "pn", "u1", 1e-9, 9e-9, sign=-1)
    assert area == pytest.approx(-(2e-6 * 8e-9 + 1e-6 * 4e-9), rel=1e-9)
    assert (first, last) == pytest.approx((-2e-6, -3e-6), rel=1e-9)
    assert dynamics.output_span(columns, "n", "u1", 1e-9, 9e-9) == pytest.approx((8e-15, 1e-6, 1e-6), rel=1e-9)


def test_end_levels_are_means_and_not_the_points_at_the_ends():
    """A current that sits 10 nA above its level for the last 0.1 ns moves the end level by 2 nA."""
    time = np.array([0.0, 1e-9, 8.9e-9, 9e-9, 10e-9])
    integral = np.array([0.0, 1e-6 * 1e-9, 1e-6 * 8.9e-9, 1e-6 * 9e-9 + 1e-8 * 1e-10, 1e-6 * 10e-9])
    _, first, last = dynamics.integral_span(time, integral, 1e-9, 9e-9)
    assert first == pytest.approx(1e-6, rel=1e-12)
    assert last == pytest.approx(1e-6 + 1e-8 * 0.1 / 0.5, rel=1e-9)


def test_a_window_too_short_for_its_end_means_fails():
    time = time_axis()
    with pytest.raises(MeasureError, match="no mean"):
        dynamics.integral_span(time, time, 1e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="outside"):
        dynamics.integral_span(time, time, 1e-9, 11e-9)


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
    states = dynamics.sequence_states(dynamics.ARRAY_SEQUENCE)
    columns = {"x": np.array([0.0, 20e-9]), "cells": ["U1"]}
    for switch, level in zip(dynamics.SWITCHES, states[0]):
        columns[f"v(g{switch.lower()}_u1)"] = np.full(2, 1.2 * level)
    dynamics.check_gates(columns, states[:1], 1.2, [1e-9])
    columns["v(gap_u1)"] = np.full(2, 0.3)
    with pytest.raises(MeasureError, match="gate AP of U1"):
        dynamics.check_gates(columns, states[:1], 1.2, [1e-9])


# ---------------------------------------------------------------- handoff sequences
def test_array_sequence_makes_every_handoff_once_after_its_lead():
    edges = dynamics.measured_edges(dynamics.ARRAY_SEQUENCE)
    assert [edge for edge, *_ in edges] == list(range(2, 10))
    assert sorted((kind, entering) for _, entering, _, kind in edges) == sorted(dynamics.ARRAY_HANDOFFS)
    assert len(set(dynamics.ARRAY_HANDOFFS)) == 8
    dynamics.check_coverage(dynamics.ARRAY_SEQUENCE, dynamics.ARRAY_HANDOFFS)
    dynamics.check_coverage(dynamics.SIZES_SEQUENCE, dynamics.SIZES_HANDOFFS)


def test_kinds_of_handoffs():
    assert dynamics.kind_of("BP", "AP") == "same"
    assert dynamics.kind_of("AN", "BP") == "opposite"
    assert dynamics.sequence_states(["BN", "AP"]) == [(0, 0, 0, 1), (1, 0, 0, 0)]


@pytest.mark.parametrize("sequence", [
    ["BN", "AP", "BP", "AN", "BN", "AP", "BN", "AN", "BP"],
    ["BN", "AP", "BP", "AN", "BN", "AP", "BN", "AN", "BP", "AP", "BP"],
    ["AP", "BN", "AP", "BP", "AN", "BN", "AP", "BN", "AN", "BP"],
])
def test_a_sequence_that_misses_or_repeats_a_handoff_fails(sequence):
    with pytest.raises(dynamics.BenchError, match="measures"):
        dynamics.check_coverage(sequence, dynamics.ARRAY_HANDOFFS)


def test_a_sequence_that_keeps_a_switch_or_names_no_switch_fails():
    with pytest.raises(dynamics.BenchError, match="keeps AP"):
        dynamics.measured_edges(["BN", "AP", "AP"])
    with pytest.raises(dynamics.BenchError, match="CP"):
        dynamics.sequence_states(["BN", "CP"])


# ---------------------------------------------------------------- synthetic handoff records
DVDD = 1.2
STEP_PS = 5


def handoff_columns(cells, sequence):
    """A record of cells handing CURRENT from switch to switch along sequence.

    cells maps a cell name to {"gate": {edge: delay}, "centroid": {edge: delay after the gate},
    "ending": {edge: net charge}, "other": {edge: net charge}}. The entering gate crosses DVDD/2
    at the falling edge plus its delay, and the leaving gate falls 100 ps later. An opposite-side
    handoff moves the current at the gate crossing plus its centroid delay, and the net charges
    are doublets into the output the cell ends on and into the other output.
    """
    _, stop = dynamics.window_of(len(sequence) - 1)
    time = np.arange(0, round((stop + 0.5e-9) * 1e12), STEP_PS) * 1e-12
    columns = {"x": time, "cells": list(cells), "v(clk)": np.zeros(time.shape)}
    for name, spec in cells.items():
        gates = {switch: np.full(time.shape, DVDD * (sequence[0] == switch)) for switch in dynamics.SWITCHES}
        currents = {side: np.full(time.shape, CURRENT * (sequence[0][1] == side)) for side in "PN"}
        for edge in range(1, len(sequence)):
            entering, leaving = sequence[edge], sequence[edge - 1]
            crossing = dynamics.fall_time(edge) + spec["gate"][edge]
            gates[entering] += ramp_step(time, crossing, high=DVDD)
            gates[leaving] -= ramp_step(time, crossing + 100e-12, high=DVDD)
            side, other = entering[1], "N" if entering[1] == "P" else "P"
            if side != leaving[1]:
                moved = ramp_step(time, crossing + spec["centroid"][edge])
                currents[side] += moved
                currents[other] -= moved
            currents[side] += doublet(time, crossing + 60e-12, 2 * spec["ending"].get(edge, 0.0))
            currents[other] += doublet(time, crossing + 60e-12, 2 * spec["other"].get(edge, 0.0))
        lower = name.lower()
        for switch, gate in gates.items():
            columns[f"v(g{switch.lower()}_{lower})"] = gate
        for side, current in currents.items():
            columns[f"v(q{side.lower()}_{lower})"] = running_integral(time, current) / dynamics.INTEGRATOR_F
    return columns


def array_cell():
    """Unequal gate delays, centroid delays and charges for every edge of the array sequence."""
    return {"gate": {edge: (400 + 5 * edge) * 1e-12 for edge in range(1, 10)},
            "centroid": {1: 140e-12, 3: 150e-12, 5: 155e-12, 6: 145e-12, 8: 160e-12},
            "ending": {2: 0.02e-15, 4: -0.03e-15, 7: 0.05e-15, 9: -0.01e-15, 3: 0.07e-15},
            "other": {2: -0.004e-15, 4: 0.006e-15}}


def test_handoffs_of_a_cell_give_offset_gate_times_and_charges():
    spec = array_cell()
    columns = handoff_columns({"U7": spec}, dynamics.ARRAY_SEQUENCE)
    handoffs = dynamics.cell_handoffs(columns, "U7", dynamics.ARRAY_SEQUENCE, DVDD)
    assert sorted(handoffs) == sorted(dynamics.ARRAY_HANDOFFS)

    # opposite-side handoffs enter AN at edge 3, AP at 5, BN at 6 and BP at 8, and the charge
    # at edge 3 moves its centroid early by q / 2I
    offset = dynamics.mean_offset(handoffs)
    assert offset == pytest.approx(152.5e-12 - 0.07e-15 / (2 * CURRENT) / 4, abs=1e-16)
    for switch, edge in {"AN": 3, "AP": 5, "BN": 6, "BP": 8}.items():
        rise = handoffs["opposite", switch]["gate"] - dynamics.fall_time(edge)
        assert rise == pytest.approx(spec["gate"][edge], abs=1e-16)

    charges = dynamics.handoff_charges(handoffs, offset)
    for switch, edge in {"AN": 3, "AP": 5, "BN": 6, "BP": 8}.items():
        late = spec["centroid"][edge] - offset
        ending, other = charges["opposite", switch]
        assert ending == pytest.approx(-2 * CURRENT * late + spec["ending"].get(edge, 0.0), abs=1e-20)
        assert other == pytest.approx(CURRENT * late, abs=1e-20)
    for switch, edge in {"BP": 2, "BN": 4, "AN": 7, "AP": 9}.items():
        ending, other = charges["same", switch]
        assert ending == pytest.approx(spec["ending"].get(edge, 0.0) - spec["other"].get(edge, 0.0), abs=1e-20)
        assert other == pytest.approx(spec["other"].get(edge, 0.0), abs=1e-20)


def test_an_opposite_handoff_that_leaves_current_behind_fails():
    columns = handoff_columns({"U7": array_cell()}, dynamics.ARRAY_SEQUENCE)
    columns["v(qn_u7)"] = columns["v(qn_u7)"] + 0.2 * CURRENT * columns["x"] / dynamics.INTEGRATOR_F
    with pytest.raises(MeasureError, match="did not hand its current into AN at edge 3"):
        dynamics.cell_handoffs(columns, "U7", dynamics.ARRAY_SEQUENCE, DVDD)


def test_a_gate_that_never_rises_fails():
    columns = handoff_columns({"U7": array_cell()}, dynamics.ARRAY_SEQUENCE)
    columns["v(gbp_u7)"] = np.zeros(columns["x"].shape)
    with pytest.raises(MeasureError, match="no rising crossing"):
        dynamics.cell_handoffs(columns, "U7", dynamics.ARRAY_SEQUENCE, DVDD)


def test_no_opposite_handoff_gives_no_offset():
    with pytest.raises(MeasureError, match="no opposite-side handoff"):
        dynamics.mean_offset({("same", "BP"): {"gate": 0.0, "centroid": None}})


def write_record(path, columns):
    names = [name for name in columns if name not in ("x", "cells")]
    table = np.column_stack([columns["x"]] + [columns[name] for name in names])
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row)
                                                                  for row in table) + "\n")


def test_a_run_record_checks_the_gates_of_every_state(tmp_path):
    columns = handoff_columns({"U7": array_cell()}, dynamics.ARRAY_SEQUENCE)
    write_record(tmp_path / "array.dat", columns)
    read = dynamics.read_run(tmp_path / "array.dat", ["U7"], dynamics.ARRAY_SEQUENCE, DVDD)
    assert read["v(gap_u7)"] == pytest.approx(columns["v(gap_u7)"], abs=1e-9)
    with pytest.raises(MeasureError, match="gate"):
        dynamics.read_run(tmp_path / "array.dat", ["U7"], dynamics.SIZES_SEQUENCE[:1] + ["AN", "BP", "AN"], DVDD)
    with pytest.raises(MeasureError, match="no column"):
        dynamics.read_run(tmp_path / "array.dat", ["U8"], dynamics.ARRAY_SEQUENCE, DVDD)
    with pytest.raises(MeasureError, match="no such file"):
        dynamics.array_figures(tmp_path / "missing", DVDD)


# ---------------------------------------------------------------- level steps
def sizes_cell(centroid, same):
    return {"gate": {edge: 410e-12 for edge in range(1, 4)}, "centroid": {1: 150e-12, 3: centroid},
            "ending": {2: same}, "other": {}}


def test_sizes_record_gives_the_level_step_of_each_size_and_kind(tmp_path):
    """Copy L ends on its high N output when AN enters, copy H on its high P output when BP enters."""
    cells = {}
    for number, units in enumerate(dynamics.SIZES):
        late = 5 * (1 + number) * 1e-12
        cells[dynamics.size_name(units, "H")] = sizes_cell(160e-12 + late, 0.01e-15 * (number + 1))
        cells[dynamics.size_name(units, "L")] = sizes_cell(160e-12 - late, -0.02e-15)
    write_record(tmp_path / "sizes.dat", handoff_columns(cells, dynamics.SIZES_SEQUENCE))
    steps = dynamics.sizes_figures(tmp_path, DVDD)
    for number, units in enumerate(dynamics.SIZES):
        late = 5 * (1 + number) * 1e-12
        # both copies step at 160 ps, so copy H hands over late by late and copy L early by late
        assert steps[units]["opposite"] == pytest.approx(2 * CURRENT * late - (-2 * CURRENT * late), abs=1e-20)
        assert steps[units]["same"] == pytest.approx(0.01e-15 * (number + 1) + 0.02e-15, abs=1e-20)


def test_level_steps_take_high_less_low_in_both_orders():
    charges = {}
    for units in dynamics.SIZES:
        charges[units, "H"] = {("same", "BP"): (3e-18, 0.0), ("opposite", "AN"): (-1e-15, 0.0),
                               ("opposite", "AP"): (0.9e-15, 0.0)}
        charges[units, "L"] = {("same", "BP"): (1e-18, 0.0), ("opposite", "AN"): (0.8e-15, 0.0),
                               ("opposite", "AP"): (-1.1e-15, 0.0)}
    steps = dynamics.level_steps(charges)
    assert steps[32]["same"] == pytest.approx(2e-18)
    assert steps[32]["opposite"] == pytest.approx(((0.8e-15 + 1e-15) + (0.9e-15 + 1.1e-15)) / 2)
    del charges[16, "L"][("opposite", "AP")]
    with pytest.raises(MeasureError, match="size 16: a opposite handoff into AP in one copy only"):
        dynamics.level_steps(charges)


def test_level_tables_put_the_middle_level_half_way():
    middle = np.arange(len(dynamics.netlists.CELLS) * 4, dtype=float).reshape(-1, 4) * 1e-18
    steps = {units: units * 1e-17 for units in dynamics.SIZES}
    table = dynamics.level_tables(middle, steps)
    assert table.shape == (36, 4, 2)
    assert table[0, 2].tolist() == pytest.approx([2e-18 + 16e-17, 2e-18 - 16e-17])
    assert table[31, 0].tolist() == pytest.approx([124e-18 + 0.5e-17, 124e-18 - 0.5e-17])
    assert table.mean(axis=-1) == pytest.approx(middle)


def test_nominal_models_drop_the_mismatch_sections_only():
    header = (FIXTURE_HEADER.replace("mos_tt\n", "mos_tt_mismatch\n").replace("res_typ\n", "res_typ_mismatch\n"))
    assert "mos_tt_mismatch" in header
    assert dynamics.nominal_models(header) == FIXTURE_HEADER
    assert dynamics.nominal_models(FIXTURE_HEADER) == FIXTURE_HEADER


# ---------------------------------------------------------------- mismatch draws
MACRO_CELLS = ["bias", "trim_dac", "cs_array", "dac_cell", "driver", "clkbuf", "decap"]
TOP = dynamics.TOP_NETLIST.read_text()
EXTRACTED = """.subckt cs_array VBN VSS U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22
+ U23 U24 U25 U26 U27 U28 U29 U30 U31 L0 L1 L2 L3 L4 DUMMY
X0 DUMMY VBN VSS VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=2.5u pre_layout=0
X1 U23 VBN VSS VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=2.5u pre_layout=0
X2 U1 VBN VSS VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=2.5u pre_layout=0
Cw0 DUMMY L0 2.16671e-15
.ends cs_array
"""


def project_netlist(array=None, replace=None):
    """The macro's schematic cells, with the current-source array replaced by array when given."""
    texts = []
    for cell in MACRO_CELLS:
        text = array if cell == "cs_array" and array else (ROOT / "spice" / f"{cell}.spice").read_text()
        texts.append(text.replace(*replace) if replace else text)
    return "\n".join(texts)


def test_draws_ahead_of_the_clock_buffer_are_counted_from_the_netlist():
    prefix = dict(dynamics.draw_prefix(project_netlist(), TOP))
    assert list(prefix) == ["XBIAS", "XTRIM", "XARRAY"]
    # 38 MOS devices, rsil, rhigh, rppd and two cap_cmim
    assert sum(prefix["XBIAS"]) == 38 * 24 + 3 * 3 + 2 * 2
    assert prefix["XTRIM"] == [24] * 84 + [0, 0]
    assert prefix["XARRAY"] == [24] * 1156
    extracted = dict(dynamics.draw_prefix(project_netlist(EXTRACTED), TOP))
    assert extracted["XARRAY"] == [24] * 3


def test_stubs_take_the_draws_in_order_and_leave_out_devices_without_draws():
    lines = dynamics.draw_stubs([("XBIAS", [24, 3, 0, 2]), ("XARRAY", [24])])
    assert lines[:3] == [".subckt draws2 a", "R1 a 0 r='1e15+0*agauss(0,1,1)+0*agauss(0,1,1)'", ".ends draws2"]
    assert [line.split()[-1] for line in lines if line.startswith("XDRAW")] == ["draws24", "draws3", "draws2",
                                                                                  "draws24"]
    assert lines[-1] == "XDRAW_XARRAY_0 DRAWS draws24"
    assert sum(line.count("agauss") for line in lines if line.startswith("R1")) == 24 + 3 + 2


@pytest.mark.parametrize("netlist, top, message", [
    (project_netlist(replace=("XRF   ITRIM  VBN    VSS    rhigh", "XRF   ITRIM  VBN    VSS    rhigh_new")), TOP,
     "rhigh_new"),
    (project_netlist(replace=("XVR   nvx    VSS    VSS    rppd     w=0.5u l=36u m=5",
                              "RVR nvx VSS r='36k*agauss(1, 0.01, 1)'")), TOP, "draws in its own line"),
    (project_netlist(), TOP.replace("XCLK ", "XCLOCK "), "no XCLK"),
    (project_netlist(), TOP.replace("XDRVA_U2 ", "XDRVX_U2 "), "order"),
    (project_netlist(), TOP.replace(".subckt qsdac", ".subckt top"), "no subcircuit qsdac"),
    (project_netlist().replace(".ends bias", ""), TOP, ".subckt inside"),
])
def test_a_netlist_whose_draws_cannot_be_counted_fails(netlist, top, message):
    with pytest.raises(dynamics.BenchError, match=message):
        dynamics.draw_prefix(netlist, top)


def mismatch_header(seed=5):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = [("cornerMOSlv", "mos_tt_mismatch"), ("cornerMOShv", "mos_tt_mismatch"),
                ("cornerRES", "res_typ_mismatch"), ("cornerCAP", "cap_typ_mismatch"),
                ("cornerHBT", "hbt_typ_mismatch"), ("cornerDIO", "dio_tt")]
    lines = [f".lib {models / name}.lib {section}" for name, section in sections]
    return "\n".join(lines + [f".option seed={seed} method=gear", ".temp 27", ".param vdd=1.2", ".param dvdd=1.2"])


PROBES = ["VPD PD 0 1.2", "VPG PG 0 0.8", "XPROBE1 PD PG 0 0 sg13_lv_nmos w=1u l=0.5u",
          "VPD2 PD2 0 1.2", "XPROBE2 PD2 PG 0 0 sg13_lv_nmos w=2u l=0.3u",
          "VPS3 PS3 0 1.2", "VPG3 PG3 0 0.4", "XPROBE3 0 PG3 PS3 PS3 sg13_lv_pmos w=1u l=0.5u"]


def probe_currents(folder, name, lines):
    netlist = folder / "cells.spice"
    body = [*lines, *PROBES, ".control", "op", "wrdata probes.dat i(vpd) i(vpd2) i(vps3)", ".endc", ".end", ""]
    (folder / "probes.dat").unlink(missing_ok=True)
    spicerun.simulate(folder, name, "\n".join(["draw alignment", mismatch_header(), f'.include "{netlist}"', *body]), 5)
    return measure.read_columns(folder / "probes.dat", ["vpd", "vpd2", "vps3"])


def test_stubs_leave_the_devices_behind_them_the_draws_of_the_real_prefix(tmp_path):
    (tmp_path / "cells.spice").write_text(project_netlist(EXTRACTED))
    real = [*dynamics.supplies(iref="100u"), "XARRAY VBN 0 " + " ".join(["D"] * 36) + " 0 cs_array", "VD D 0 0.3"]
    own = [line for line in real if not line.startswith(("XBIAS", "XTRIM", "XARRAY", ".nodeset"))]
    prefix = dynamics.draw_prefix(project_netlist(EXTRACTED), TOP)
    short = [(prefix[0][0], [prefix[0][1][0] - 1, *prefix[0][1][1:]]), *prefix[1:]]

    with_devices = probe_currents(tmp_path, "real", real)
    with_stubs = probe_currents(tmp_path, "stubs", own + dynamics.draw_stubs(prefix))
    one_short = probe_currents(tmp_path, "short", own + dynamics.draw_stubs(short))
    without = probe_currents(tmp_path, "none", own)
    for probe in ("vpd", "vpd2", "vps3"):
        assert with_stubs[probe][0] == with_devices[probe][0], probe
        assert one_short[probe][0] != with_devices[probe][0], probe
        assert without[probe][0] != with_devices[probe][0], probe
