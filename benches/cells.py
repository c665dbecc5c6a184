#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cells.py  cell currents of the array with bias and cells
# ---------------------------------------------------------------------------
"""Static parameters of the model: every cell's current on each pair and its output conductance.

The deck holds the macro's bias, trim DAC and array, expanded first and in the order of the top
netlist, so that the units take the same mismatch draws as in the whole circuit. The cells follow
without their drivers: their gates are held at the rails by sources, and each cell reaches the
output through a 0 V source of its own, which reads its current. The cells' own devices (cascode
and switches) therefore draw other values than in the whole circuit, where the drivers come
between them. The output is held by a source at three levels across the 100 mV swing, and the
slope gives each cell's conductance.

A source between the bias's VBN and the array moves every unit gate by -1 mV, the same as a
1 mV rise of the unit sources without body effect, which gives the units' gm/ID. The model
turns the VSS grid's source voltages into each cell's current error with it.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import netlists  # noqa: E402
import spicerun  # noqa: E402

TRIM_CODE = 16
SWING_V = 0.1
GATE_STEP_V = 1e-3
LOAD_OHMS = 25.0
VSS_PROFILE = ROOT / "build" / "layout" / "cs_array_vss.json"
MINUTES = 10

BenchError = spicerun.BenchError


# ---------------------------------------------------------------- deck
def deck(header, netlist, vdd, dvdd, iref):
    names = [name for name, _ in netlists.CELLS]
    trim = [vdd * (TRIM_CODE >> bit & 1) for bit in range(5)]
    lines = [
        "qsdac cell currents",
        header,
        f'.include "{netlist}"',
        "",
        "* ---------------------------------------------------------------- supplies and reference",
        f"VAVDD AVDD 0 {vdd}",
        f"IIREF IREF 0 {iref}",
        "RIREF IREF 0 1meg",
        *(f"VTRIM{bit} TS{bit} 0 {level}\nRTRIM{bit} TS{bit} TRIM{bit} 1k" for bit, level in enumerate(trim)),
        "",
        "* ---------------------------------------------------------------- bias and array, as in qsdac",
        "XBIAS AVDD 0 IREF ITRIM PREF VBN_BIAS VCAS bias",
        "XTRIM AVDD 0 PREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ITRIM trim_dac",
        f"XARRAY VBN 0 {' '.join(names)} 0 cs_array",
        "VGATE VBN VBN_BIAS 0",
        "",
        "* ---------------------------------------------------------------- cells, gates held",
        f"VGAP GAP 0 {dvdd}",
        "VGAN GAN 0 0",
        "VGBP GBP 0 0",
        "VGBN GBN 0 0",
    ]
    for name, units in netlists.CELLS:
        lines += [f"XCELL_{name} {name} VCAS GAP GAN GBP GBN P_{name} N_{name} 0 dac_cell units={units}",
                  f"VSP_{name} OUTP P_{name} 0",
                  f"VSN_{name} OUTN N_{name} 0"]
    sweep = f"dc VOUTP {vdd - SWING_V:.6f} {vdd:.6f} {SWING_V / 2:.6f}"
    currents = " ".join(f"i(vsp_{name})" for name in names)
    lines += [
        f"VOUTP OUTP 0 {vdd - SWING_V / 2:.6f}",
        f"VOUTN OUTN 0 {vdd}",
        "",
        f".options reltol={spicerun.RELTOL * spicerun.reltol_scale():.0e} klu gmin=1e-15 rshunt=1e14",
        ".control",
        "set wr_singlescale",
        sweep,
        f"wrdata pair_a.dat {currents}",
        "alter VGAP dc=0",
        f"alter VGBP dc={dvdd}",
        sweep,
        f"wrdata pair_b.dat {currents}",
        f"alter VGBP dc=0",
        f"alter VGAP dc={dvdd}",
        f"alter VGATE dc={-GATE_STEP_V}",
        sweep,
        f"wrdata gate_step.dat {currents}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- run
def read_sweep(path):
    names = [name for name, _ in netlists.CELLS]
    table = measure.read_columns(path, names)
    levels = table["x"]
    if len(levels) != 3:
        raise BenchError(f"{path.name}: {len(levels)} output levels, expected 3")
    return levels, np.array([table[name] for name in names])


def vss_profile():
    """Mean source voltage of each cell's units over the VSS grid at full scale, from make layout."""
    try:
        data = json.loads(VSS_PROFILE.read_text())
        volts = {name: float(data["cells"][name]) for name, _ in netlists.CELLS}
    except FileNotFoundError:
        raise BenchError(f"no {VSS_PROFILE}; make layout writes it")
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{VSS_PROFILE} is garbled: {error!r}")
    return np.array([volts[name] for name, _ in netlists.CELLS])


def run(folder, header, netlist, vdd, dvdd, iref=None):
    """Writes static.json in folder and returns its contents."""
    iref = iref or spicerun.reference_current()
    spicerun.simulate(folder, "cells", deck(header, netlist, vdd, dvdd, iref), MINUTES)
    levels, pair_a = read_sweep(folder / "pair_a.dat")
    _, pair_b = read_sweep(folder / "pair_b.dat")
    _, stepped = read_sweep(folder / "gate_step.dat")
    middle = 1
    if not np.all(pair_a > 0) or not np.all(pair_b > 0):
        raise BenchError("a cell carries no current into its output")

    # i(V) flows from OUTP into the cell, so a higher output voltage gives more current
    conductance = np.polyfit(levels, pair_a.T, 1)[0]
    gm_over_id = (pair_a[:, middle] - stepped[:, middle]) / pair_a[:, middle] / GATE_STEP_V
    source = vss_profile()
    gradient = -gm_over_id * (source - np.average(source, weights=[units for _, units in netlists.CELLS]))

    params = {
        "bench": "cells",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "cells": [name for name, _ in netlists.CELLS],
        "units": [units for _, units in netlists.CELLS],
        "avdd": vdd,
        "r_load": LOAD_OHMS,
        "v_ref": float(levels[middle]),
        "current_a": pair_a[:, middle].tolist(),
        "current_b": pair_b[:, middle].tolist(),
        "conductance": conductance.tolist(),
        "gm_over_id": gm_over_id.tolist(),
        "vss_source_v": source.tolist(),
        "gradient": gradient.tolist(),
        "trim_code": TRIM_CODE,
    }
    (folder / "static.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def figures(params):
    current = np.array(params["current_a"])
    unary = current[:netlists.UNARY]
    return {
        "full_scale_ma": float(current.sum() * 1e3),
        "unit_ua": float(np.mean(current / params["units"]) * 1e6),
        "unary_sigma_pct": float(100 * np.std(unary, ddof=1) / np.mean(unary)),
        "conductance_ns_unit": float(np.mean(np.array(params["conductance"]) / params["units"]) * 1e9),
        "gm_over_id": float(np.mean(params["gm_over_id"])),
        "gradient_max_pct": float(100 * np.max(np.abs(params["gradient"]))),
    }


def main():
    spicerun.command("cells", lambda *arguments: figures(run(*arguments)))


if __name__ == "__main__":
    main()
