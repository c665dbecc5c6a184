# ---------------------------------------------------------------------------
# test_sine.py  tests of the dac_sine record, its segments and spurs
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import levels  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
from test_benches import LSB, staircase  # noqa: E402

CODES = stimulus.sine()
IMAGE_BIN = stimulus.SINE_SAMPLES // 2 - stimulus.SINE_CYCLES


def columns_of(signal, time):
    return {"ioutp": signal / 2 + 2e-3, "ioutn": -signal / 2 + 2e-3,
            "iavdd": np.full(time.shape, -5e-3), "idvdd": np.full(time.shape, -1e-3)}


def segment_parts(offsets=None):
    """Segments of an ideal DAC, each from reset with its own lead-in; offsets per tone sample."""
    parts = []
    for first, count in stimulus.SINE_SEGMENTS:
        time, signal = staircase(stimulus.segment_sequence(first, count))
        if offsets is not None:
            for index in range(count):
                period = (time >= stimulus.output_edge(index + 1)) & (time < stimulus.output_edge(index + 2))
                signal[period] += offsets[first + index]
        parts.append((first, time, columns_of(signal, time)))
    return parts


def whole_part():
    time, signal = staircase(stimulus.sine_sequence())
    return [(0, time, columns_of(signal, time))]


# ---------------------------------------------------------------- segments
def test_segments_cover_the_tone_once_and_start_on_pair_b():
    stimulus.check_segments(stimulus.SINE_SEGMENTS)
    for first, count in stimulus.SINE_SEGMENTS:
        assert stimulus.pair(first + 1) == stimulus.pair(1)
        assert stimulus.segment_sequence(first, count)[0] == CODES[first - 1]


@pytest.mark.parametrize("segments", [[(0, 30), (32, 32)], [(0, 34), (32, 32)], [(0, 64), (0, 2)]])
def test_segments_with_a_gap_or_overlap_are_refused(segments):
    with pytest.raises(ValueError):
        stimulus.check_segments(segments)


def test_a_segment_on_an_odd_sample_is_refused():
    with pytest.raises(ValueError):
        stimulus.segment_sequence(3, 10)


def test_joined_segments_give_the_whole_record():
    whole = levels.tone_record(whole_part())
    joined = levels.tone_record(segment_parts())
    assert np.max(np.abs(whole - joined)) < 1e-4 * LSB


def test_a_missing_segment_fails():
    with pytest.raises(measure.MeasureError, match="no record"):
        levels.tone_record(segment_parts()[:-1])


def test_overlapping_parts_fail():
    parts = segment_parts()
    with pytest.raises(measure.MeasureError, match="overlaps"):
        levels.tone_record(parts + parts[:1])


# ---------------------------------------------------------------- figures
@pytest.mark.parametrize("parts", [whole_part, segment_parts])
def test_sine_of_ideal_codes_gives_the_ideal_sfdr_and_power(parts):
    figures = levels.sine_figures(parts(), 1.2, 1.1)
    assert figures["ideal_sfdr_dbc"] == pytest.approx(72.8, abs=0.1)
    assert figures["sfdr_dbc"] == pytest.approx(figures["ideal_sfdr_dbc"], abs=0.5)
    assert figures["power_mw"] == pytest.approx(5e-3 * 1.2 * 1e3 + 1e-3 * 1.1 * 1e3, rel=1e-6)
    assert figures["error_spur_dbc"] < -100


def test_sine_refuses_a_tone_in_the_wrong_bin():
    codes = [int(code) for code in measure.ideal_codes(64, 9)]
    time, signal = staircase([codes[-1]] + codes)
    columns = {"ioutp": signal, "ioutn": 0 * signal, "iavdd": 0 * signal, "idvdd": 0 * signal}
    with pytest.raises(measure.MeasureError):
        levels.sine_figures([(0, time, columns)], 1.2, 1.2, codes)


def test_error_spur_of_a_known_tone():
    # 0.1 LSB at bin 21 against a 511.5 LSB tone
    record = np.array(CODES, dtype=float) + 0.1 * np.cos(2 * np.pi * 21 * np.arange(64) / 64 + 0.3)
    spurs = measure.error_spurs(record, CODES)
    assert spurs.spur_bin == 21
    assert spurs.spur_dbc == pytest.approx(20 * math.log10(0.1 / 511.5), abs=0.05)


@pytest.mark.parametrize("skew", [1e-3, -1e-3, 2e-3])
def test_pair_skew_gives_the_image_of_the_formula(skew):
    # A pair that switches skew * T late moves each period mean by skew times the step, with the
    # sign of the pair: (-1)^n skew / 2 (x(n) - x(n-1)) lands at fs/2 - fin.
    codes = np.array(CODES, dtype=float)
    step = codes - np.roll(codes, 1)
    record = codes + (-1.0) ** np.arange(64) * skew / 2 * step
    spurs = measure.error_spurs(record, CODES)
    expected = 20 * math.log10(abs(skew) * math.sin(math.pi * stimulus.SINE_CYCLES / stimulus.SINE_SAMPLES))
    assert spurs.image_bin == IMAGE_BIN
    assert spurs.image_dbc == pytest.approx(expected, abs=0.1)
    assert spurs.spur_bin == IMAGE_BIN


def test_error_spurs_ignore_gain_and_offset():
    record = 3.0 + 1.02 * np.array(CODES, dtype=float)
    assert measure.error_spurs(record, CODES).spur_dbc < -200


@pytest.mark.parametrize("record", [np.full(64, np.nan), np.zeros(63)])
def test_error_spurs_refuse_a_garbled_record(record):
    with pytest.raises(measure.MeasureError):
        measure.error_spurs(record, CODES)


# ---------------------------------------------------------------- two runs of one tone
def test_compare_of_one_record_with_itself_is_zero():
    record = levels.tone_record(whole_part())
    figures = levels.compare_sines(record, record)
    assert figures["mean_difference_lsb"] == 0
    assert figures["sfdr_difference_db"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_compare_finds_one_period_off_by_a_known_amount(order):
    offsets = np.zeros(64)
    offsets[20] = 0.03 * LSB
    first, second = [levels.tone_record(whole_part()), levels.tone_record(segment_parts(offsets))][::order]
    figures = levels.compare_sines(first, second)
    assert figures["mean_difference_lsb"] == pytest.approx(0.03, rel=0.02)
    assert figures["sfdr_first_dbc"] != figures["sfdr_second_dbc"]


def write_sine_table(path, time, columns):
    rows = zip(*(values[::10] for values in (time * 1e-9, columns["ioutp"], columns["ioutn"], columns["iavdd"], columns["idvdd"])))
    path.write_text("".join(f"{t:.12e} {p:.12e} {t:.12e} {n:.12e} {t:.12e} {a:.12e} {t:.12e} {d:.12e}\n"
                            for t, p, n, a, d in rows))


def test_compare_reads_a_folder_of_segments_against_one_file(tmp_path):
    (_, time, columns), = whole_part()
    write_sine_table(tmp_path / "whole.dat", time, columns)
    for index, (_, time, columns) in enumerate(segment_parts()):
        folder = tmp_path / "run" / f"segment{index}"
        folder.mkdir(parents=True)
        write_sine_table(folder / "levels.dat", time, columns)
    whole = levels.tone_record(levels.run_parts(tmp_path / "whole.dat"))
    joined = levels.tone_record(levels.run_parts(tmp_path / "run"))
    # the files hold every tenth point, whose edges interpolate a little apart
    assert np.max(np.abs(whole - joined)) < 0.05 * LSB


def test_a_folder_without_segments_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="segment"):
        levels.run_parts(tmp_path)


def test_compare_command_wants_two_runs(tmp_path):
    with pytest.raises(SystemExit, match="usage"):
        levels.main(["compare", str(tmp_path / "one.dat")])
