#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sample_compare.py  model's dynamic error against transistor tones, one draw
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

import compare  # noqa: E402
import dac  # noqa: E402
import levels  # noqa: E402
import measure  # noqa: E402
import oplevels  # noqa: E402
import params  # noqa: E402
import stimulus  # noqa: E402

ORDERS = ("hd2", "hd3", "image")
TOLERANCE_DB = compare.TOLERANCE["spur_db"]
OTHER_BINS = 3
MISMATCH_SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
SOURCE = "extracted array"
SPLIT_CONDITION = 10.0


@dataclasses.dataclass
class Side:
    record: np.ndarray
    held: np.ndarray
    error: np.ndarray
    dbc: np.ndarray


@dataclasses.dataclass
class Tone:
    label: str
    cycles: int
    bins: dict
    codes: list
    transistors: Side
    model: Side
    pair_image_dbc: float

    @property
    def rows(self):
        return [compare.Row(f"{self.label}, {order} bin {self.bins[order]}", float(self.model.dbc[self.bins[order]]),
                            float(self.transistors.dbc[self.bins[order]]), TOLERANCE_DB, SOURCE)
                for order in ORDERS]


# ---------------------------------------------------------------- bins
def tone_bins(cycles, size):
    """Bins of HD2, HD3 and the image at fs/2 - fin of a coherent tone, folded into DC to Nyquist."""
    if size % 2 or not 0 < cycles < size // 2:
        raise measure.MeasureError(f"{cycles} cycles in {size} samples: need an even record and a tone below Nyquist")

    def folded(frequency):
        frequency %= size
        return size - frequency if frequency > size // 2 else frequency

    bins = {"hd2": folded(2 * cycles), "hd3": folded(3 * cycles), "image": size // 2 - cycles}
    if len(set(bins.values()) | {0, cycles}) != len(bins) + 2:
        raise measure.MeasureError(f"HD2, HD3 and the image of {cycles} cycles in {size} samples share a bin "
                                   f"with each other, with DC or with the tone: {bins}")
    return bins


def largest_other(dbc, excluded, count=OTHER_BINS):
    """The count largest bins outside excluded, largest first, as (bin, dBc)."""
    others = [(index, float(value)) for index, value in enumerate(dbc) if index not in set(excluded)]
    return sorted(others, key=lambda item: item[1], reverse=True)[:count]


# ---------------------------------------------------------------- pair split
def pair_basis(held):
    """Offset, level and step of the held levels, each common and alternating with the pair, and
    the condition number of the basis with its columns scaled to one length."""
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 8 or held.size % 2 or not np.all(np.isfinite(held)):
        raise measure.MeasureError("a pair split needs finite held levels of an even length, at least 8")
    step = held - np.roll(held, 1)
    sign = np.array([1.0 if stimulus.tone_pair(sample) == "A" else -1.0 for sample in range(held.size)])
    basis = np.vstack([np.ones(held.size), held, step, sign, sign * held, sign * step]).T
    lengths = np.linalg.norm(basis, axis=0)
    if not np.all(lengths > 0):
        return basis, np.inf
    return basis, float(np.linalg.cond(basis / lengths))


def pair_terms(error, held):
    """Least-squares split of a dynamic error into an offset, a gain on the held level and a delay
    of its step, each common to both pairs and alternating with the pair of the tone's samples.

    Returns the common delay, pair B's gain less pair A's, the time by which pair B's steps lag
    pair A's, and the rms of what neither part holds. Near Nyquist each step is nearly twice the
    level, so the split is refused where the scaled basis has a condition number over SPLIT_CONDITION.
    """
    error = np.asarray(error, dtype=float)
    basis, condition = pair_basis(held)
    if error.shape != (basis.shape[0],) or not np.all(np.isfinite(error)):
        raise measure.MeasureError("a pair split needs a finite error as long as its held levels")
    if condition > SPLIT_CONDITION:
        raise measure.MeasureError(f"the held levels separate level and step only with a condition number "
                                   f"of {condition:.3g}, over {SPLIT_CONDITION}")
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    rest = error - basis @ coefficients
    return {"delay_ps": -coefficients[2] * dac.PERIOD * 1e12,
            "pair_gain_ppm": -2 * coefficients[4] * 1e6,
            "pair_late_ps": 2 * coefficients[5] * dac.PERIOD * 1e12,
            "rest_lsb": float(np.sqrt(np.mean(rest ** 2)) / levels.NOMINAL_LSB_A)}


# ---------------------------------------------------------------- draws
def header_draw(text, where="the deck"):
    """Corner and mismatch seed of a deck whose title line is followed by a signoff header."""
    lines = text.splitlines()
    corner = re.match(r"\*\s+(\w+)", lines[1]) if len(lines) > 1 else None
    sections = [re.findall(rf"(?m)^\.lib \S+/corner{name}\.lib (\w+)$", text) for name in MISMATCH_SECTIONS]
    seeds = re.findall(r"(?m)^\.option seed=(\d+)\b", text)
    if not corner or any(len(found) != 1 for found in sections) or len(seeds) != 1:
        raise measure.MeasureError(f"{where}: no corner line, kit sections and seed of a signoff header")
    if not all(found[0].endswith("_mismatch") for found in sections):
        raise measure.MeasureError(f"{where} ran without the kit's mismatch sections")
    return corner[1], int(seeds[0])


def deck_draw(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    return header_draw(path.read_text(errors="replace"), path)


def folder_draw(decks, what):
    """The one draw that every deck of a run ran with."""
    draws = {deck_draw(path) for path in decks}
    if not draws:
        raise measure.MeasureError(f"{what} holds no decks")
    if len(draws) != 1:
        raise measure.MeasureError(f"the decks of {what} ran with different draws: {sorted(draws)}")
    return draws.pop()


def model_draw(folder):
    """Corner and seed that both parameter files of a model run record."""
    draws = set()
    for name in (params.STATIC_FILE, params.DYNAMIC_FILE):
        data = params.read_json(Path(folder) / name)
        if not isinstance(data, dict) or not str(data.get("seed", "")).isdigit():
            raise params.ModelError(f"{Path(folder) / name} records no mismatch seed")
        draws.add((str(data.get("corner")), int(data["seed"])))
    if len(draws) != 1:
        raise params.ModelError(f"the parameter files of {folder} come from different draws: {sorted(draws)}")
    return draws.pop()


# ---------------------------------------------------------------- transistor records
def segment_decks(folder):
    decks = sorted(Path(folder).glob("segment*/dac_sine.sp"), key=lambda path: int(path.parent.name[7:]))
    if len(decks) != len(stimulus.SINE_SEGMENTS):
        raise measure.MeasureError(f"{folder} holds {len(decks)} segment decks, not {len(stimulus.SINE_SEGMENTS)}")
    return decks


def tone_codes(folder):
    """The tone's codes, joined from the stimulus of every segment deck less its lead-in sample."""
    sequences = []
    for path, (first, count) in zip(segment_decks(folder), stimulus.SINE_SEGMENTS):
        found = re.findall(r"(?m)^\* Codes: ([\d ]+)$", path.read_text(errors="replace"))
        if len(found) != 1 or len(found[0].split()) != count + stimulus.TONE_LEAD:
            raise measure.MeasureError(f"{path}: no stimulus of a lead-in and {count} tone samples")
        sequences.append([int(code) for code in found[0].split()])
    codes = [code for sequence in sequences for code in sequence[stimulus.TONE_LEAD:]]
    for sequence, (first, count) in zip(sequences, stimulus.SINE_SEGMENTS):
        if sequence != stimulus.segment_sequence(first, count, codes):
            raise measure.MeasureError(f"segment at sample {first} is led in by codes "
                                       f"{sequence[:stimulus.TONE_LEAD]}, not by the tone's own")
    return codes


def transistor_side(tone_folder, static_folder):
    """The tone's period means, the superposed static levels of the same codes, the difference,
    the codes, and the draw that both runs share."""
    tone_folder, static_folder = Path(tone_folder), Path(static_folder)
    codes = tone_codes(tone_folder)
    draw = folder_draw(segment_decks(tone_folder), tone_folder)
    static_draw = folder_draw(sorted(static_folder.glob("static*.sp")), static_folder)
    if static_draw != draw:
        raise measure.MeasureError(f"the tone ran with draw {draw}, the static levels with {static_draw}")
    record = levels.tone_record(levels.run_parts(tone_folder), codes)
    held = compare.superposed(compare.static_table(static_folder))[codes]
    return record, held, record - held, codes, draw


# ---------------------------------------------------------------- model
def model_error(static, dynamic, codes):
    """The model's period means, its held levels and the edge and delay terms between them, each
    sample on the pair that carries it in the transistor tone."""
    means, held = compare.tone_means(static, dynamic, codes)
    return means, held, means - held


def model_side(folder, codes):
    """model_error() of a model run's parameters without the gradient term, and its static set."""
    static, dynamic = compare.model_params(folder)
    return (*model_error(static, dynamic, codes), static)


def pair_difference(static, codes):
    """The model's held levels of the tone less those of the same codes all on pair A, the part
    that a static bench on pair A leaves in the transistor error."""
    current_p, current_n = dac.static_levels(static)
    codes = np.asarray(codes)
    pair = np.array([dac.PAIRS.index(stimulus.tone_pair(sample)) for sample in range(codes.size)])
    return current_p[pair, codes] - current_n[pair, codes] - (current_p[0, codes] - current_n[0, codes])


# ---------------------------------------------------------------- comparison
def side(record, held, error, cycles, what):
    dbc, fundamental = measure.error_spectrum(error, record)
    if fundamental != cycles:
        raise measure.MeasureError(f"the {what} tone sits in bin {fundamental}, not in bin {cycles} of its codes")
    return Side(record, held, error, dbc)


def compare_tone(tone_folder, static_folder, model_folder):
    record, held, error, codes, draw = transistor_side(tone_folder, static_folder)
    parameters = model_draw(model_folder)
    if parameters != draw:
        raise measure.MeasureError(f"{model_folder} holds the parameters of corner {parameters[0]} seed "
                                   f"{parameters[1]}, the tone ran at corner {draw[0]} seed {draw[1]}")
    cycles = measure.sfdr_dbc(np.asarray(codes, dtype=float)).fundamental_bin
    bins = tone_bins(cycles, len(codes))
    means, model_held, model_error, static = model_side(model_folder, codes)
    transistors = side(record, held, error, cycles, "transistor")
    model = side(means, model_held, model_error, cycles, "model")
    pair_dbc, _ = measure.error_spectrum(pair_difference(static, codes), means)
    label = f"{draw[0]} sample {draw[1]}, {cycles} cycles"
    return Tone(label, cycles, bins, codes, transistors, model, float(pair_dbc[bins["image"]]))


def dynamic_figures(side, bins, cycles):
    """Largest bin of a dynamic error other than DC and the tone's, and its HD2, HD3 and image."""
    (spur, value), = largest_other(side.dbc, [0, cycles], 1)
    return {"spur_dbc": value, "spur_bin": spur, **{f"{order}_dbc": float(side.dbc[bins[order]]) for order in ORDERS}}


def tone_figures(tone):
    """Figures of the transistor tone as dac_sine prints them, and those of its dynamic error."""
    record = tone.transistors.record
    sfdr = measure.sfdr_dbc(record)
    spurs = measure.error_spurs(record, tone.codes)
    figures = {"sfdr_dbc": sfdr.dbc, "sfdr_bin": sfdr.spur_bin, "error_spur_dbc": spurs.spur_dbc,
               "error_spur_bin": spurs.spur_bin, "image_dbc": spurs.image_dbc}
    return figures | {f"dynamic_{name}": value for name, value in dynamic_figures(tone.transistors, tone.bins,
                                                                                  tone.cycles).items()}


# ---------------------------------------------------------------- report
def report(tones):
    rows = [row for tone in tones for row in tone.rows]
    lines = ["dynamic error: period means less the static levels of the same draw, dBc of the tone", "",
             compare.table(rows), "", "largest other bins of the dynamic error (bin dBc)"]
    for tone in tones:
        excluded = [0, tone.cycles, *tone.bins.values()]
        for name, side in (("transistors", tone.transistors), ("model", tone.model)):
            found = "  ".join(f"{index:>3d} {value:7.1f}" for index, value in largest_other(side.dbc, excluded))
            lines.append(f"{tone.label:<30}{name:<13}{found}")
    lines += ["", "pair-B static levels of the model less pair A's at the image, left in the transistor error (dBc)"]
    lines += [f"{tone.label:<30}{tone.pair_image_dbc:7.1f}" for tone in tones]
    lines += ["", "dynamic error split into terms common to both pairs and alternating with the pair",
              f"{'tone':<30}{'':<13}{'delay ps':>10}{'B-A gain ppm':>14}{'B late ps':>11}{'rest LSB':>10}"]
    for tone in tones:
        _, condition = pair_basis(tone.transistors.held)
        if condition > SPLIT_CONDITION:
            lines.append(f"{tone.label:<30}not split, level and step lie too close (condition {condition:.0f})")
            continue
        for name, part in (("transistors", tone.transistors), ("model", tone.model)):
            terms = pair_terms(part.error, part.held)
            lines.append(f"{tone.label:<30}{name:<13}{terms['delay_ps']:>10.1f}{terms['pair_gain_ppm']:>14.1f}"
                         f"{terms['pair_late_ps']:>11.2f}{terms['rest_lsb']:>10.4f}")
    lines += ["", "transistor tones (dBc, bin): the record, then its dynamic error",
              f"{'tone':<30}{'sfdr':>7}{'bin':>5}{'error spur':>12}{'bin':>5}{'image':>8}"
              f"{'dynamic spur':>14}{'bin':>5}" + "".join(f"{order:>8}" for order in ORDERS)]
    for tone in tones:
        figures = tone_figures(tone)
        lines.append(f"{tone.label:<30}{figures['sfdr_dbc']:>7.2f}{figures['sfdr_bin']:>5d}"
                     f"{figures['error_spur_dbc']:>12.2f}{figures['error_spur_bin']:>5d}{figures['image_dbc']:>8.2f}"
                     f"{figures['dynamic_spur_dbc']:>14.2f}{figures['dynamic_spur_bin']:>5d}"
                     + "".join(f"{figures[f'dynamic_{order}_dbc']:>8.2f}" for order in ORDERS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's dynamic error against transistor tones of the same draw.")
    parser.add_argument("--tone", nargs=3, action="append", required=True, metavar=("TONE", "STATIC", "MODEL"),
                        help="run folders of a tone's segments, of dac_static and of the model bench, one corner and sample")
    parser.add_argument("--out", required=True, help="file that the table is written to")
    args = parser.parse_args(argv)
    try:
        tones = [compare_tone(*folders) for folders in args.tone]
    except (measure.MeasureError, params.ModelError, oplevels.BenchError, OSError) as error:
        print(f"error: sample compare: {error}", file=sys.stderr)
        return 1
    return compare.report(report(tones), args.out, [row for tone in tones for row in tone.rows])


if __name__ == "__main__":
    sys.exit(main())
