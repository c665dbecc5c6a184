# ---------------------------------------------------------------------------
# test_benches.py  tests of the whole-circuit bench measurements
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import levels  # noqa: E402
import measure  # noqa: E402
import netlists  # noqa: E402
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
    index = codes.index(10)
    late = (time > stimulus.output_edge(index) + 1) & (time < stimulus.output_edge(index + 1))
    signal[late] += 0.6 * LSB
    assert levels.function_figures(time, signal)["code_errors"] == 1
    signal[late] -= 0.2 * LSB
    assert levels.function_figures(time, signal)["code_errors"] == 0


def binary_levels(codes, weights):
    """Codes as levels of a DAC whose binary cells weigh weights (LSB) and whose unary part is ideal."""
    return [code // 32 * 32 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in codes]


@pytest.mark.parametrize("first, second", [(i, j) for i in range(5) for j in range(i + 1, 5)])
def test_function_catches_two_binary_cells_wired_in_each_others_place(first, second):
    weights = [1, 2, 4, 8, 16]
    weights[first], weights[second] = weights[second], weights[first]
    time, signal = staircase(binary_levels(stimulus.FUNCTION, weights))
    assert levels.function_figures(time, signal, stimulus.FUNCTION)["code_errors"] >= 1


@pytest.mark.parametrize("cell", range(5))
@pytest.mark.parametrize("error", [-1.0, 0.6])
def test_function_catches_one_binary_cell_off(cell, error):
    weights = [1.0, 2.0, 4.0, 8.0, 16.0]
    weights[cell] += error
    time, signal = staircase(binary_levels(stimulus.FUNCTION, weights))
    assert levels.function_figures(time, signal, stimulus.FUNCTION)["code_errors"] >= 1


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
@pytest.mark.parametrize("a_ns, b_ns", [(0.6, 1.2), (1.2, 0.6)])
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


def pwl_level(text, source, time_ns):
    """Level of a PWL source of a stimulus include at time_ns, with dvdd at 1."""
    points = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", text)[1].replace("{dvdd}", "1").split()
    times = [float(value[:-1]) for value in points[0::2]]
    return float(np.interp(time_ns, times, [float(value) for value in points[1::2]]))


def clock_level(text, time_ns):
    """Level of the include's pulse clock at time_ns, with dvdd at 1."""
    fields = re.search(r"(?m)^VCLK CLKS 0 pulse\(0 \{dvdd\} (\S+)n (\S+)p (\S+)p (\S+)n (\S+)n\)$", text).groups()
    delay, rise, fall, high, period = (float(value) * (1e-3 if unit == "p" else 1) for value, unit in zip(fields, "nppnn"))
    phase = (time_ns - delay) % period if time_ns >= delay else -1
    return float(np.interp(phase, [0, rise, rise + high, rise + high + fall], [0, 1, 1, 0], left=0, right=0))


def test_each_sample_is_on_d_before_the_rising_edge_that_takes_it():
    codes = [0, 1023, 5, 5, 512]
    text = stimulus.include("step", codes)
    first_rise = stimulus.FIRST_RISE_NS + stimulus.EDGE_NS / 2
    assert pwl_level(text, "VRSTN", 0.0) == 0
    assert pwl_level(text, "VRSTN", first_rise - 0.5) == 1
    for sample, code in enumerate(codes):
        rise = first_rise + sample * stimulus.PERIOD_NS
        assert clock_level(text, rise - 0.5) == 0 and clock_level(text, rise + 0.5) == 1
        for bit in range(10):
            assert pwl_level(text, f"VD{bit}", rise - 0.5) == (code >> bit) & 1
            assert pwl_level(text, f"VD{bit}", rise + 0.5) == (code >> bit) & 1
        assert stimulus.output_edge(sample) == pytest.approx(rise + stimulus.PERIOD_NS + stimulus.PERIOD_NS / 2)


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


# ---------------------------------------------------------------- operating-point sweeps
def run_small_deck(folder, lines, sweep, columns):
    """A deck of B and V sources alone in ngspice, and the wrdata table of its .dc sweep."""
    deck = ["small deck", *lines, ".control", "set wr_singlescale", sweep, f"wrdata table.dat {' '.join(columns)}",
            ".endc", ".end", ""]
    (folder / "small.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "small.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_columns(folder / "table.dat", columns)


def test_static_drive_puts_every_code_on_pair_a(tmp_path):
    columns = [f"v(qs{index})" for index in range(144)]
    lines = ["VDVDD DVDD 0 1", f'.include "{ROOT}/benches/static_drive.inc"', "VCODE CODE 0 0"]
    table = run_small_deck(tmp_path, lines, "dc VCODE 0 1023 1", columns)
    assert np.array_equal(table["x"], np.arange(1024))
    for code in range(1024):
        assert [table[column][code] for column in columns] == spicerun.q_levels(code, 1.0), code


def test_trim_drive_sets_the_pins_of_every_trim_code(tmp_path):
    lines = [".param vdd=1.2", "VAVDD AVDD 0 1.2", "VINDEX INDEX 0 0", *spicerun.trim_drive(list(range(32)))]
    lines += [f"VTRIM{bit} TS{bit} 0 {{vdd*(floor(trim_code/{1 << bit}) - 2*floor(trim_code/{2 << bit}))}}"
              for bit in range(5)]
    lines += [f"RTRIM{bit} TS{bit} TRIM{bit} 1k" for bit in range(5)]
    table = run_small_deck(tmp_path, lines, "dc VINDEX 0 31 1", [f"v(trim{bit})" for bit in range(5)])
    for code in range(32):
        assert [table[f"v(trim{bit})"][code] for bit in range(5)] == pytest.approx(
            [1.2 * (code >> bit & 1) for bit in range(5)], abs=1e-9), code


def test_index_table_gives_each_code_at_its_index():
    codes = [3, 100, 255, 511, 513, 700, 901, 1022, 0, 1, 2, 4, 8, 16, 32]
    text = " ".join(spicerun.index_table("CODE", codes))
    numbers = [float(value) for value in re.findall(r"[-\d.]+", text.partition("v(INDEX),")[2])]
    assert dict(zip(numbers[0::2], numbers[1::2])) == {index: code for index, code in enumerate(codes)}


def test_one_code_sweep_still_has_a_table_of_two_points():
    assert spicerun.index_table("CODE", [512])[-1] == "+ 0, 512, 1, 512)"


def test_sweeps_reach_every_later_code_through_a_held_point():
    points, ranges = oplevels.sweep_points([[(3, 16), (100, 16)], [(0, 16), (1, 16), (2, 16)]])
    assert points == [(3, 16, 0), (100, 16, 1), (100, 16, 0),
                      (0, 16, 0), (1, 16, 1), (1, 16, 0), (2, 16, 1), (2, 16, 0)]
    assert ranges == [(0, 2), (3, 7)]


@pytest.mark.parametrize("code, trim_code, hold", [([0, 1], [16], None), ([0, 1], 32, None), ([0, 1], 16, [0, 2]),
                                                   ([0, 1024], 16, None)])
def test_code_drive_refuses_a_bad_table(code, trim_code, hold):
    with pytest.raises(spicerun.BenchError):
        spicerun.code_drive(code, trim_code, hold, "")


def test_held_points_need_nodesets():
    with pytest.raises(spicerun.BenchError):
        spicerun.code_drive([0, 1], 16, [0, 1], "")


def sweep_table(path, points, vdd=1.2, ioutp=None):
    """A table as the sweep's wrdata writes it, with every gate on its rail."""
    rows = []
    for index, (code, trim_code, hold) in enumerate(points):
        current = 4e-3 * code / 1023 if ioutp is None else ioutp[index]
        gates = [vdd if high else 0.0 for high in spicerun.expected_gates(code)]
        trims = [vdd * (trim_code >> bit & 1) for bit in range(5)]
        values = [index, code, trim_code, hold, current, 4e-3 - current, vdd, vdd, *trims, *gates]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return rows


POINTS = [(3, 16, 0), (100, 16, 1), (100, 16, 0), (0, 16, 0), (288, 16, 1), (288, 16, 0)]


def test_a_stopped_sweep_starts_again_at_the_code_that_failed(tmp_path, monkeypatch):
    # The first session stops at the free point of 288 in the second sweep; the table holds the
    # rows written up to there, and the second session must start that sweep at 288.
    sessions = []

    def run_sweeps(folder, name, header, netlist, sweeps, iref, nodesets, extra, raw):
        sessions.append(sweeps)
        points, _ = oplevels.sweep_points(sweeps)
        if len(sessions) == 1:
            sweep_table(folder / f"{name}.dat", points[:points.index((288, 16, 0))])
            raise spicerun.BenchError("ngspice failed on static.sp: timestep too small")
        levels = [4e-3 * code / 1023 for code, _ in (point for sweep in sweeps for point in sweep)]
        return np.array(levels), 4e-3 - np.array(levels)

    monkeypatch.setattr(oplevels, "run_sweeps", run_sweeps)
    sweeps = [[(3, 16), (100, 16)], [(0, 16), (288, 16), (511, 16)]]
    ioutp, _ = oplevels.solve(tmp_path, "static", "", "", sweeps, "100u", ".nodeset v(x)=0")
    assert sessions[1] == [[(288, 16), (511, 16)]]
    assert ioutp == pytest.approx([4e-3 * code / 1023 for code in (3, 100, 0, 288, 511)])


def test_a_sweep_whose_first_point_fails_goes_to_single_points(tmp_path, monkeypatch):
    def run_sweeps(folder, name, header, netlist, sweeps, iref, nodesets, extra, raw):
        points, _ = oplevels.sweep_points(sweeps)
        sweep_table(folder / f"{name}.dat", points[:1])
        raise spicerun.BenchError("ngspice failed on static.sp: timestep too small")

    singles = []
    monkeypatch.setattr(oplevels, "run_sweeps", run_sweeps)
    monkeypatch.setattr(oplevels, "run_points", lambda folder, name, header, netlist, points, *rest: (
        singles.append(points) or (np.array([1.0] * len(points)), np.array([2.0] * len(points)))))
    ioutp, ioutn = oplevels.solve(tmp_path, "static", "", "", [[(3, 16)], [(0, 16), (288, 16)]], "100u", ".nodeset v(x)=0")
    assert singles == [[(0, 16), (288, 16)]]
    assert list(ioutp) == [pytest.approx(4e-3 * 3 / 1023), 1.0, 1.0]


def test_read_sweep_keeps_the_free_points(tmp_path):
    sweep_table(tmp_path / "static.dat", POINTS)
    ioutp, ioutn = oplevels.read_sweep(tmp_path / "static.dat", POINTS)
    assert ioutp == pytest.approx([4e-3 * code / 1023 for code in (3, 100, 0, 288)])
    assert ioutp + ioutn == pytest.approx([4e-3] * 4)


def test_read_sweep_refuses_a_short_table(tmp_path):
    rows = sweep_table(tmp_path / "static.dat", POINTS)
    (tmp_path / "static.dat").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(oplevels.BenchError, match="indices"):
        oplevels.read_sweep(tmp_path / "static.dat", POINTS)


def test_read_sweep_refuses_a_garbled_table(tmp_path):
    rows = sweep_table(tmp_path / "static.dat", POINTS)
    rows[2] = rows[2].replace(rows[2].split()[4], "nan", 1)
    (tmp_path / "static.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        oplevels.read_sweep(tmp_path / "static.dat", POINTS)


def test_read_sweep_refuses_a_row_at_another_code(tmp_path):
    sweep_table(tmp_path / "static.dat", POINTS)
    moved = POINTS[:2] + [(101, 16, 0)] + POINTS[3:]
    with pytest.raises(oplevels.BenchError, match="index 2"):
        oplevels.read_sweep(tmp_path / "static.dat", moved)


def test_read_sweep_names_the_code_and_gate_of_a_wrong_state(tmp_path):
    rows = sweep_table(tmp_path / "static.dat", POINTS)
    fields = rows[5].split()
    column = 13 + netlists.gate_names().index("GAP_U9")
    fields[column] = "0"
    rows[5] = " ".join(fields)
    (tmp_path / "static.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(oplevels.BenchError, match=r"code 288: .*GAP_U9 0\.000 V"):
        oplevels.read_sweep(tmp_path / "static.dat", POINTS)


def test_read_sweep_checks_the_trim_pins(tmp_path):
    points = [(1023, 16, 0), (1023, 15, 1), (1023, 15, 0)]
    rows = sweep_table(tmp_path / "corner.dat", points)
    fields = rows[2].split()
    fields[2] = "14"
    rows[2] = " ".join(fields)
    (tmp_path / "corner.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(oplevels.BenchError, match="code 1023: trim code 14 not on the trim pins: TRIM0"):
        oplevels.read_sweep(tmp_path / "corner.dat", points[:2] + [(1023, 14, 0)])


# ---------------------------------------------------------------- forced latch, whole circuit at tt
MACRO_CELLS = tomllib.loads((ROOT / "signoff" / "qsdac.toml").read_text())["library"]["cells"]


def typical_corner(folder):
    """The typical corner's header and the macro's schematic cells, for a run outside signoff."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    libraries = [("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
                 ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt")]
    header = [f".lib {models / name}.lib {section}" for name, section in libraries]
    header += [f".include {models / 'sg13g2_bondpad.lib'}", ".temp 27", ".param vdd=1.2", ".param dvdd=1.2"]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in MACRO_CELLS))
    return "\n".join(header), netlist


def test_a_latch_forced_wrong_at_one_code_stops_the_sweep(tmp_path):
    header, netlist = typical_corner(tmp_path)
    nodesets = spicerun.seed_nodesets(tmp_path, header, netlist, 16, "100u")
    sweeps = [[(code, 16) for code in (256, 288, 320)]]
    ioutp, ioutn = oplevels.solve(tmp_path, "clean", header, netlist, sweeps, "100u", nodesets)
    assert np.diff(ioutp - ioutn) == pytest.approx([2 * 125e-6] * 2, rel=0.05)

    forced = f'.include "{ROOT}/tests/cases/forced_latch.inc"'
    with pytest.raises(oplevels.BenchError, match=r"^code 288: switch gates off their rail: GAP_U9 .*GAN_U9"):
        oplevels.solve(tmp_path, "forced", header, netlist, sweeps, "100u", nodesets, forced)
