# ---------------------------------------------------------------------------
# test_sample_compare.py  tests of the dynamic error at one mismatch draw
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import dac  # noqa: E402
import levels  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import sample_compare  # noqa: E402
import sampled  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402
from test_compare import UNIT, matched, quiet, write_static  # noqa: E402

HEADER = spicerun.sample_header((ROOT / "tests" / "fixtures" / "header_tt.spice").read_text(), 8)
SAMPLES = stimulus.SINE_SAMPLES
SKEW = 2e-12

# Unary and binary weight errors of the static levels, in units of UNIT
UNARY_ERROR = np.random.default_rng(3).normal(0.0, 0.3, 31)
BINARY_ERROR = np.array([0.05, -0.04, 0.08, -0.1, 0.12])


def static_level(code):
    """Differential level of a mismatched DAC that superposition rebuilds exactly."""
    error = UNARY_ERROR[:code >> 5].sum() + sum(BINARY_ERROR[bit] for bit in range(5) if code >> bit & 1)
    return (2 * code - 1023 + error) * UNIT


def spurs(cycles, hd2=0.0, hd3=0.0, image=0.0):
    """Period offsets of the given amplitudes, each a fraction of the tone's, at HD2, HD3 and the image."""
    codes = np.array(stimulus.sine(cycles))
    carrier = measure.amplitudes(np.array([static_level(code) for code in codes]))[cycles]
    angle = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES
    sign = (-1.0) ** np.arange(SAMPLES)
    return carrier * (hd2 * np.cos(2 * angle + 0.4) + hd3 * np.sin(3 * angle - 1.1) + image * sign * np.sin(angle + 0.7))


# ---------------------------------------------------------------- synthetic runs
def write_segment(folder, sequence, levels_of, header=HEADER):
    """A dac_sine segment: its deck's header and stimulus line, and a record of steps 1 ps long."""
    folder.mkdir(parents=True)
    (folder / "dac_sine.sp").write_text("dac_sine whole circuit through the decoder\n" + header
                                        + f"\n* Codes: {' '.join(map(str, sequence))}\n.end\n")
    time, level = [0.0], [static_level(512)]
    for sample, value in enumerate(levels_of):
        edge = stimulus.output_edge(sample)
        time += [edge, edge + 1e-3]
        level += [level[-1], value]
    time.append(stimulus.stop_time(len(sequence)))
    level.append(level[-1])
    rows = []
    for t, value in zip(np.array(time) * 1e-9, level):
        rows.append(f"{t:.15e} {2e-3 + value / 2:.15e} {t:.15e} {2e-3 - value / 2:.15e} {t:.15e} -5e-3 {t:.15e} -1e-3")
    (folder / "levels.dat").write_text("\n".join(rows) + "\n")


def write_tone(folder, cycles, offsets, header=HEADER):
    codes = stimulus.sine(cycles)
    for index, (first, count) in enumerate(stimulus.SINE_SEGMENTS):
        sequence = stimulus.segment_sequence(first, count, codes)
        samples = [first - 1, *range(first, first + count)]
        write_segment(folder / f"segment{index}", sequence,
                      [static_level(codes[sample]) + offsets[sample] for sample in samples], header)
    return folder


def write_static_run(folder, header=HEADER):
    folder.mkdir(parents=True)
    (folder / "static.sp").write_text("qsdac operating points\n" + header + "\n.end\n")
    write_static(folder, static_level)
    return folder


def write_model(folder, corner="tt", seed="8", skew=SKEW, **changes):
    """Matched cells whose pair-A switches all turn skew late."""
    skew_s = np.zeros((params.COUNT, 4))
    skew_s[:, :2] = skew
    params.write(folder, matched(), dataclasses.replace(params.DynamicParams.quiet(), skew_s=skew_s, **changes))
    for name in (params.STATIC_FILE, params.DYNAMIC_FILE):
        data = json.loads((folder / name).read_text())
        (folder / name).write_text(json.dumps(data | {"corner": corner, "seed": seed}))
    return folder


def model_image_dbc(cycles, skew=SKEW):
    """A pair late by s moves each of its period means by -s/T times its step, half of which
    alternates in sign and lands at fs/2 - fin."""
    return 20 * math.log10(skew / dac.PERIOD * math.sin(math.pi * cycles / SAMPLES))


def runs(tmp_path, cycles=7, offsets=None, **model):
    offsets = spurs(cycles, 1e-3, 10 ** (-70 / 20), 10 ** (model_image_dbc(cycles) / 20)) if offsets is None else offsets
    return (write_tone(tmp_path / "tone", cycles, offsets), write_static_run(tmp_path / "static"),
            write_model(tmp_path / "model", **model))


# ---------------------------------------------------------------- bins
@pytest.mark.parametrize("cycles, bins", [(7, {"hd2": 14, "hd3": 21, "image": 25}), (31, {"hd2": 2, "hd3": 29, "image": 1})])
def test_harmonics_and_image_fold_into_their_bins(cycles, bins):
    assert sample_compare.tone_bins(cycles, SAMPLES) == bins


@pytest.mark.parametrize("cycles", [16, 32, 0])
def test_a_tone_whose_bins_coincide_is_refused(cycles):
    with pytest.raises(measure.MeasureError):
        sample_compare.tone_bins(cycles, SAMPLES)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_other_bin_is_picked_in_either_order(order):
    dbc = np.full(33, -150.0)
    dbc[[5, 9]] = [-90.0, -80.0][::order]
    dbc[14] = -60.0
    found = sample_compare.largest_other(dbc, [0, 7, 14], 2)
    assert found == ([(9, -80.0), (5, -90.0)] if order == 1 else [(5, -80.0), (9, -90.0)])


# ---------------------------------------------------------------- error spectrum
@pytest.mark.parametrize("cycles", [7, 31])
def test_a_known_error_reads_its_harmonics_and_image(cycles):
    codes = np.array(stimulus.sine(cycles))
    static = np.array([static_level(code) for code in codes])
    error = spurs(cycles, 10 ** (-60 / 20), 10 ** (-70 / 20), 10 ** (-65 / 20))
    dbc, fundamental = measure.error_spectrum(error, static + error)
    bins = sample_compare.tone_bins(cycles, SAMPLES)
    assert fundamental == cycles
    assert dbc[bins["hd2"]] == pytest.approx(-60, abs=0.01)
    assert dbc[bins["hd3"]] == pytest.approx(-70, abs=0.01)
    assert dbc[bins["image"]] == pytest.approx(-65, abs=0.01)


def test_twice_the_error_reads_6_db_higher():
    codes = np.array(stimulus.sine())
    static = np.array([static_level(code) for code in codes])
    error = spurs(7, 10 ** (-60 / 20), 10 ** (-70 / 20), 10 ** (-65 / 20))
    once, _ = measure.error_spectrum(error, static)
    twice, _ = measure.error_spectrum(2 * error, static)
    for index in (14, 21, 25):
        assert twice[index] - once[index] == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("error, tone", [(np.zeros(63), np.ones(64)), (np.full(64, np.nan), np.ones(64)),
                                         (np.zeros(64), np.zeros(64))])
def test_an_error_spectrum_of_a_garbled_record_is_refused(error, tone):
    with pytest.raises(measure.MeasureError):
        measure.error_spectrum(error, tone)


# ---------------------------------------------------------------- pair split
@pytest.mark.parametrize("cycles", [7, 3])
@pytest.mark.parametrize("gain, late", [(-300e-6, 2e-12), (150e-6, -1e-12)])
def test_the_pair_split_recovers_a_known_pair_gain_and_lateness(cycles, gain, late):
    held = np.array([static_level(code) for code in stimulus.sine(cycles)])
    step = held - np.roll(held, 1)
    pair_b = np.array([stimulus.tone_pair(sample) == "B" for sample in range(SAMPLES)])
    error = 1e-7 - step * 500e-12 / dac.PERIOD + np.where(pair_b, gain * held - step * late / dac.PERIOD, 0.0)
    terms = sample_compare.pair_terms(error, held)
    assert terms["pair_gain_ppm"] == pytest.approx(gain * 1e6, rel=1e-6)
    assert terms["pair_late_ps"] == pytest.approx(late * 1e12, rel=1e-6)
    assert terms["delay_ps"] == pytest.approx(500 + late * 1e12 / 2, rel=1e-6)
    assert terms["rest_lsb"] < 1e-9


def test_the_pair_split_leaves_a_harmonic_in_its_rest():
    held = np.array([static_level(code) for code in stimulus.sine()])
    error = spurs(7, hd3=1e-3)
    rest = sample_compare.pair_terms(error, held)["rest_lsb"]
    assert rest == pytest.approx(np.sqrt(np.mean(error ** 2)) / levels.NOMINAL_LSB_A, rel=0.05)


def test_the_pair_split_of_the_nyquist_tone_is_refused():
    held = np.array([static_level(code) for code in stimulus.sine(31)])
    with pytest.raises(measure.MeasureError, match="condition"):
        sample_compare.pair_terms(np.zeros(SAMPLES), held)


@pytest.mark.parametrize("error, held", [(np.zeros(63), np.arange(63.0)), (np.zeros(64), np.ones(64)),
                                         (np.zeros(62), np.array(stimulus.sine(), dtype=float))])
def test_a_pair_split_of_an_odd_flat_or_short_record_is_refused(error, held):
    with pytest.raises(measure.MeasureError):
        sample_compare.pair_terms(error, held)


# ---------------------------------------------------------------- model side
def test_the_model_error_of_a_delay_is_the_step_times_the_delay():
    codes = stimulus.sine()
    means, held, error = sample_compare.model_error(matched(), quiet(), codes)
    current = (2 * np.array(codes) - 1023) * UNIT
    late = (300e-12 + 25e-12) / dac.PERIOD
    assert error == pytest.approx(-(current - np.roll(current, 1)) * late, rel=1e-9, abs=1e-15)
    assert held == pytest.approx(current, rel=1e-12)
    assert means - error == pytest.approx(current, rel=1e-12)


def test_a_late_pair_a_gives_the_image_of_the_formula(tmp_path):
    """The pad's 25 ps move every step as well, whose quantisation spurs shift the image by 0.1 dB."""
    codes = stimulus.sine()
    means, _, error, _ = sample_compare.model_side(write_model(tmp_path), codes)
    current = (2 * np.array(codes) - 1023) * UNIT
    step = current - np.roll(current, 1)
    pair_a = np.array([stimulus.tone_pair(sample) == "A" for sample in range(SAMPLES)])
    late = np.where(pair_a, SKEW, 0.0) + 25 * dac.PAD_CAPACITANCE
    assert error == pytest.approx(-step * late / dac.PERIOD, rel=1e-9, abs=1e-15)
    dbc, _ = measure.error_spectrum(error, means)
    assert dbc[25] == pytest.approx(model_image_dbc(7), abs=0.2)


def test_the_pair_difference_of_matched_pairs_is_zero_and_of_a_heavy_pair_b_known():
    codes = stimulus.sine()
    assert not np.any(sample_compare.pair_difference(matched(), codes))
    heavy = matched(current_b=1.001 * matched().current_b)
    difference = sample_compare.pair_difference(heavy, codes)
    current = (2 * np.array(codes) - 1023) * UNIT
    assert difference[1::2] == pytest.approx(0, abs=1e-18)
    assert difference[0::2] == pytest.approx(1e-3 * current[0::2], rel=1e-9)


def test_the_tone_puts_its_first_sample_on_pair_b():
    sequence = stimulus.sine_sequence()
    assert sequence[stimulus.TONE_LEAD:] == stimulus.sine()
    assert stimulus.tone_pair(0) == "B" and stimulus.tone_pair(1) == "A"
    for first, _ in stimulus.SINE_SEGMENTS:
        assert stimulus.tone_pair(first) == "B"


# ---------------------------------------------------------------- whole comparison
@pytest.mark.parametrize("cycles", [7, 31])
def test_runs_with_a_known_dynamic_error_read_it_through_the_static_mismatch(tmp_path, cycles):
    tone = sample_compare.compare_tone(*runs(tmp_path, cycles))
    hd2, hd3, image = tone.rows
    assert tone.label == f"tt sample 8, {cycles} cycles"
    assert hd2.transistors == pytest.approx(-60, abs=0.05)
    assert hd3.transistors == pytest.approx(-70, abs=0.05)
    assert image.transistors == pytest.approx(model_image_dbc(cycles), abs=0.1)
    assert image.model == pytest.approx(model_image_dbc(cycles), abs=0.2)
    assert image.met and not hd2.met and not hd3.met
    assert tone.pair_image_dbc == -math.inf


@pytest.mark.parametrize("factor", [1.0, 2.0, 0.5])
def test_an_image_twice_or_half_the_model_misses_by_6_db(tmp_path, factor):
    offsets = spurs(7, image=factor * 10 ** (model_image_dbc(7) / 20))
    image = sample_compare.compare_tone(*runs(tmp_path, offsets=offsets)).rows[2]
    assert image.transistors == pytest.approx(model_image_dbc(7) + 20 * math.log10(factor), abs=0.1)
    assert image.met is (factor == 1.0)


def test_the_command_writes_its_table_and_fails_on_a_missed_row(tmp_path, capsys):
    near = runs(tmp_path / "fs10")
    far = runs(tmp_path / "nyquist", 31)
    out = tmp_path / "table.txt"
    arguments = ["--tone", *map(str, near), "--tone", *map(str, far), "--out", str(out)]
    assert sample_compare.main(arguments) == 1
    text = out.read_text()
    assert "tt sample 8, 7 cycles, image bin 25" in text and "tt sample 8, 31 cycles, image bin 1" in text
    assert "B-A gain ppm" in text and "31 cycles        not split" in text
    assert "4 of 6 comparisons missed" in capsys.readouterr().err


def test_the_command_passes_when_every_row_is_met(tmp_path, monkeypatch):
    tone, static, model = runs(tmp_path)
    monkeypatch.setattr(sample_compare, "ORDERS", ("image",))
    assert sample_compare.main(["--tone", str(tone), str(static), str(model), "--out", str(tmp_path / "t.txt")]) == 0


# ---------------------------------------------------------------- refused records
def refused(tmp_path, capsys, tone, static, model, match):
    assert sample_compare.main(["--tone", str(tone), str(static), str(model), "--out", str(tmp_path / "t.txt")]) == 1
    assert match in capsys.readouterr().err
    assert not (tmp_path / "t.txt").exists()


def test_a_missing_segment_is_refused(tmp_path, capsys):
    tone, static, model = runs(tmp_path)
    (tone / "segment2" / "levels.dat").unlink()
    refused(tmp_path, capsys, tone, static, model, "segments")


def test_a_garbled_record_is_refused(tmp_path, capsys):
    tone, static, model = runs(tmp_path)
    path = tone / "segment1" / "levels.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(tmp_path, capsys, tone, static, model, "not a number")


def test_missing_static_levels_are_refused(tmp_path, capsys):
    tone, static, model = runs(tmp_path)
    (static / "static.dat").unlink()
    refused(tmp_path, capsys, tone, static, model, "no static")


def test_a_missing_parameter_file_is_refused(tmp_path, capsys):
    tone, static, model = runs(tmp_path)
    (model / params.DYNAMIC_FILE).unlink()
    refused(tmp_path, capsys, tone, static, model, "no such file")


def test_parameters_of_another_seed_are_refused(tmp_path, capsys):
    tone, static, model = runs(tmp_path, seed="7")
    refused(tmp_path, capsys, tone, static, model, "seed 7")


def test_static_levels_of_another_draw_are_refused(tmp_path, capsys):
    tone, _, model = runs(tmp_path)
    static = write_static_run(tmp_path / "other", HEADER.replace(".option seed=8", ".option seed=3"))
    refused(tmp_path, capsys, tone, static, model, "draw")


def test_a_tone_without_mismatch_is_refused(tmp_path, capsys):
    nominal = (ROOT / "tests" / "fixtures" / "header_tt.spice").read_text()
    tone = write_tone(tmp_path / "tone", 7, np.zeros(SAMPLES), nominal)
    refused(tmp_path, capsys, tone, write_static_run(tmp_path / "static"), write_model(tmp_path / "model"),
            "without the kit's mismatch")


def test_a_segment_led_in_by_the_wrong_code_is_refused(tmp_path, capsys):
    tone, static, model = runs(tmp_path)
    deck = tone / "segment1" / "dac_sine.sp"
    codes = stimulus.sine()
    deck.write_text(deck.read_text().replace(f"* Codes: {codes[15]} ", f"* Codes: {codes[15] + 1} "))
    refused(tmp_path, capsys, tone, static, model, "led in")


# ---------------------------------------------------------------- sample benches
def test_a_sample_bench_runs_on_the_header_and_seed_of_its_sample(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text((ROOT / "tests" / "fixtures" / "header_tt.spice").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_DVDD": "1.2", "SIGNOFF_SEED": ""}.items():
        monkeypatch.setenv(name, str(value))
    sampled.use_sample(8)
    assert Path(spicerun.environment()[0] / sampled.HEADER_FILE).read_text() == HEADER
    assert spicerun.environment()[1] == HEADER
    assert sample_compare.header_draw("title\n" + HEADER) == ("tt", 8)


@pytest.mark.parametrize("arguments", [[], ["sine"], ["sine", "0"], ["square", "8"], ["sine", "eight"]])
def test_a_sample_bench_wants_a_bench_and_a_sample(arguments):
    with pytest.raises(SystemExit, match="usage"):
        sampled.main(arguments)


def test_the_tone_of_dac_sine_is_unchanged_and_the_nyquist_tone_led_in_by_its_own_codes():
    assert stimulus.sine(stimulus.SINE_CYCLES) == stimulus.sine()
    assert stimulus.segment_sequence(16, 16) == stimulus.segment_sequence(16, 16, stimulus.sine())
    nyquist = stimulus.sine(sampled.TONES["nyquist"])
    assert stimulus.segment_sequence(16, 16, nyquist) == nyquist[15:32]
    assert measure.sfdr_dbc(np.array(nyquist, dtype=float)).fundamental_bin == 31
