#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# supply.py  the tone behind a board supply network
# ---------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import levels  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402
import transient  # noqa: E402

SAMPLE = 8
INDUCTANCE = "1n"
RESISTANCE = 0.5
# The network's ring takes about three times the ideal run's time points, so its segments
# run all at once and the ideal ones two at a time beside them.
WORKERS = {"network": 4, "ideal": 2}
SEGMENT_MINUTES = 150
LIMIT_DBC = -80.0
PINS = ("avdd", "dvdd", "vss")


# ---------------------------------------------------------------- decks
def control_lines(path=HERE / "dac_sine.sp"):
    block = re.search(r"(?ms)^\.control\n(.*?)^\.endc", path.read_text())
    if not block or "run" not in block[1].split():
        raise spicerun.BenchError(f"{path.name} has no control block that runs the tone")
    return block[1].strip().splitlines()


def network_fixture():
    """fixture.inc with the macro's supply pins behind the network; the loads, pads and every
    source stay on the board's ideal AVDD and ground.

    The deck writes the supply currents alone, so this fixture carries a control block that runs
    the tone as the deck's own block does, writes the pins as well, prints the run's cost, and
    quits. ngspice runs its control blocks in order, so the deck's block is never reached.
    """
    text = (HERE / "fixture.inc").read_text()
    macro = "XDUT AVDD DVDD 0 "
    if text.count(macro) != 1:
        raise spicerun.BenchError("fixture.inc no longer connects the macro as XDUT AVDD DVDD 0")
    pins = " ".join(f"v({pin}_pin)" for pin in PINS)
    lines = [
        text.replace(macro, "XDUT AVDD_PIN DVDD_PIN VSS_PIN "),
        "* ---------------------------------------------------------------- board supply network",
        f"LAVDD AVDD AVDD_L {INDUCTANCE}",
        f"RAVDD AVDD_L AVDD_PIN {RESISTANCE}",
        f"LDVDD DVDD DVDD_L {INDUCTANCE}",
        f"RDVDD DVDD_L DVDD_PIN {RESISTANCE}",
        f"LVSS VSS_PIN VSS_L {INDUCTANCE}",
        f"RVSS VSS_L 0 {RESISTANCE}",
        f".save {pins}",
        "",
        ".control",
        *control_lines(),
        f"wrdata pins.dat {pins}",
        "rusage all",
        "quit",
        ".endc",
        "",
    ]
    return "\n".join(lines)


def board_nodesets(nodesets):
    """The nodesets less those of the board's AVDD and DVDD, which their sources set anyway.

    Behind the network those nodes meet only sources and inductors, so they have no diagonal
    element, and KLU stops on a nodeset there. Both runs take the same list.
    """
    kept = [line for line in nodesets.splitlines() if not re.match(r"\.nodeset v\((avdd|dvdd)\)=", line, re.I)]
    if len(kept) != len(nodesets.splitlines()) - 2:
        raise spicerun.BenchError("the seed solution has no nodesets of AVDD and DVDD to leave out")
    return "\n".join(kept)


# ---------------------------------------------------------------- droop
def period_droop(time, columns, first, vdd, dvdd):
    """Peak and settled supply error over each tone period of one segment (V).

    The settled value is read where the output is read, just before the next output edge.
    """
    supplies = {"dvdd": columns["dvdd"] - columns["vss"] - dvdd, "avdd": columns["avdd"] - columns["vss"] - vdd,
                "vss": columns["vss"]}
    rows = []
    for sample in range(1, 1 + levels.part_length(time, first, stimulus.SINE_SAMPLES)):
        start, stop = stimulus.output_edge(sample), stimulus.output_edge(sample + 1)
        inside = (time >= start) & (time <= stop)
        row = {"sample": first + sample - 1}
        for name, error in supplies.items():
            worst = np.argmax(np.abs(error[inside]))
            row[f"{name}_peak"] = float(error[inside][worst])
            row[f"{name}_settled"] = levels.level_at(time, error, stimulus.read_time(sample))
        rows.append(row)
    return rows


def droop_rows(folder, vdd, dvdd):
    files = sorted(Path(folder).glob("segment*/pins.dat"), key=lambda name: int(name.parent.name[7:]))
    starts = [first for first, _ in stimulus.SINE_SEGMENTS]
    if len(files) != len(starts):
        raise measure.MeasureError(f"{folder} holds {len(files)} pin records, not {len(starts)}")
    rows = []
    for first, path in zip(starts, files):
        columns = measure.read_columns(path, list(PINS))
        rows += period_droop(columns["x"] * 1e9, columns, first, vdd, dvdd)
    if sorted(row["sample"] for row in rows) != list(range(stimulus.SINE_SAMPLES)):
        raise measure.MeasureError("the pin records do not cover every tone period once")
    return rows


# ---------------------------------------------------------------- difference spectrum
def difference_spectrum(network, ideal):
    """Amplitudes of the difference record in dBc of the ideal tone, bin by bin from DC to Nyquist."""
    network, ideal = np.asarray(network, dtype=float), np.asarray(ideal, dtype=float)
    if network.shape != ideal.shape or network.ndim != 1 or network.size < 8:
        raise measure.MeasureError("the two records must be one-dimensional and of one length, at least 8")
    return measure.error_spectrum(network - ideal, ideal)


def difference_figures(network, ideal):
    """The worst bin of the difference other than DC and the tone's own, the image bin, and those two.

    A difference at DC is an offset and one in the tone's bin a gain change, neither of them a spur.
    """
    dbc, fundamental = difference_spectrum(network, ideal)
    image = len(network) // 2 - fundamental
    spurs = dbc.copy()
    spurs[[0, fundamental]] = -np.inf
    worst = int(np.argmax(spurs))
    return {
        "difference_worst_dbc": float(spurs[worst]),
        "difference_worst_bin": worst,
        "difference_image_dbc": float(dbc[image]),
        "difference_tone_dbc": float(dbc[fundamental]),
        "difference_dc_dbc": float(dbc[0]),
        "bins_above_limit": int(np.sum(spurs > LIMIT_DBC)),
    }


# ---------------------------------------------------------------- record
def write_record(path, rows, network, ideal):
    dbc, _ = difference_spectrum(network, ideal)
    lines = ["# supply run, droop per tone period (mV): peak and settled before the next output edge",
             "# sample  dvdd_peak dvdd_settled  avdd_peak avdd_settled  vss_peak vss_settled"]
    for row in sorted(rows, key=lambda row: row["sample"]):
        values = [row[f"{name}_{kind}"] * 1e3 for name in ("dvdd", "avdd", "vss") for kind in ("peak", "settled")]
        lines.append(f"{row['sample']:6d}  " + "  ".join(f"{value:9.3f}" for value in values))
    lines += ["", "# difference record (network less ideal), dBc of the ideal tone", "# bin  dbc"]
    lines += [f"{index:5d}  {value:8.2f}" for index, value in enumerate(dbc)]
    path.write_text("\n".join(lines) + "\n")


def figures(folder, vdd, dvdd):
    records = {name: levels.tone_record(levels.run_parts(folder / name)) for name in ("ideal", "network")}
    result = {}
    for name in ("ideal", "network"):
        tone = levels.sine_figures(levels.run_parts(folder / name), vdd, dvdd)
        result |= {f"{name}_{key}": value for key, value in tone.items() if key != "ideal_sfdr_dbc"}
    result |= difference_figures(records["network"], records["ideal"])
    rows = droop_rows(folder / "network", vdd, dvdd)
    for name in ("dvdd", "avdd", "vss"):
        result[f"{name}_peak_mv"] = max(abs(row[f"{name}_peak"]) for row in rows) * 1e3
        result[f"{name}_settled_mv"] = max(abs(row[f"{name}_settled"]) for row in rows) * 1e3
    write_record(folder / "supply.txt", rows, records["network"], records["ideal"])
    return result


def bench(folder, header, netlist, vdd, dvdd):
    header = spicerun.sample_header(header, SAMPLE)
    nodesets = board_nodesets(spicerun.seed_nodesets(folder, header, netlist, 16, spicerun.reference_current()))
    runs = {"network": {"fixture.inc": network_fixture()}, "ideal": None}
    for name in runs:
        (folder / name).mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(transient.run_segments, folder / name, header, netlist, nodesets, replaced,
                            workers=WORKERS[name], limit=SEGMENT_MINUTES)
                for name, replaced in runs.items()]
        for job in jobs:
            job.result()
    return figures(folder, vdd, dvdd)


if __name__ == "__main__":
    spicerun.command("supply", bench)
