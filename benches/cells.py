#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cells.py  cell currents of the array with bias and cells
# ---------------------------------------------------------------------------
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
# Points of the one .dc continuation: (pair, output P level below AVDD, step of the unit gates).
# Every point starts from the solution of the one before, and pair B comes last, since its
# switches turn over at once.
POINTS = [("A", SWING_V / 2, 0.0), ("A", SWING_V, 0.0), ("A", 0.0, 0.0), ("A", SWING_V / 2, -GATE_STEP_V),
          ("B", SWING_V / 2, 0.0)]
LEVEL_COLUMNS = ["v(outp)", "v(gap)", "v(gbp)", "v(vbn)", "v(vbn_bias)"]


def point_levels(vdd, dvdd):
    """Output P level, gate levels of AP and BP and unit gate step at each index of the sweep."""
    return [(vdd - drop, dvdd * (pair == "A"), dvdd * (pair == "B"), step) for pair, drop, step in POINTS]


def deck(header, netlist, vdd, dvdd, iref):
    names = [name for name, _ in netlists.CELLS]
    trim = [vdd * (TRIM_CODE >> bit & 1) for bit in range(5)]
    levels = list(zip(*point_levels(vdd, dvdd)))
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
        ".nodeset v(vbn_bias)=0.45 v(vbn)=0.45 v(itrim)=0.45 v(vcas)=0.67 v(iref)=0.69 v(pref)=0.69",
        "",
        "* ---------------------------------------------------------------- sweep index",
        "VINDEX INDEX 0 0",
        *spicerun.index_table("OUTP", levels[0]),
        *spicerun.index_table("GAP", levels[1]),
        *spicerun.index_table("GBP", levels[2]),
        "BGATE VBN VBN_BIAS V = pwl(v(INDEX), "
        + ", ".join(f"{index}, {step:g}" for index, step in enumerate(levels[3])) + ")",
        "",
        "* ---------------------------------------------------------------- cells, gates held",
        "VGAN GAN 0 0",
        "VGBN GBN 0 0",
    ]
    for name, units in netlists.CELLS:
        lines += [f"XCELL_{name} {name} VCAS GAP GAN GBP GBN P_{name} N_{name} 0 dac_cell units={units}",
                  f"VSP_{name} OUTP P_{name} 0",
                  f"VSN_{name} OUTN N_{name} 0"]
    currents = " ".join(f"i(vsp_{name})" for name in names)
    lines += [
        f"VOUTN OUTN 0 {vdd}",
        "",
        f".options reltol={spicerun.RELTOL * spicerun.reltol_scale():.0e} klu gmin=1e-15 rshunt=1e14",
        ".control",
        "set wr_singlescale",
        f"dc VINDEX 0 {len(POINTS) - 1} 1",
        f"wrdata cells.dat {' '.join(LEVEL_COLUMNS)} {currents}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- run
def read_points(path, vdd, dvdd):
    """Cell currents [point, cell] of the sweep, once every row holds its index and levels."""
    names = [name for name, _ in netlists.CELLS]
    table = measure.read_columns(path, LEVEL_COLUMNS + names)
    if not np.array_equal(table["x"], np.arange(len(POINTS))):
        raise BenchError(f"{path.name}: indices {table['x'].tolist()}, expected 0 to {len(POINTS) - 1}")
    for index, (outp, gap, gbp, step) in enumerate(point_levels(vdd, dvdd)):
        found = (table["v(outp)"][index], table["v(gap)"][index], table["v(gbp)"][index],
                 table["v(vbn)"][index] - table["v(vbn_bias)"][index])
        if max(abs(value - wanted) for value, wanted in zip(found, (outp, gap, gbp, step))) > 1e-6:
            raise BenchError(f"{path.name}: point {index} ran OUTP, GAP, GBP and gate step "
                             f"{' '.join(f'{value:.6g}' for value in found)}, "
                             f"expected {outp:.6g} {gap:g} {gbp:g} {step:g}")
    return np.array([table[name] for name in names]).T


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
    currents = read_points(folder / "cells.dat", vdd, dvdd)
    if not np.all(currents > 0):
        raise BenchError("a cell carries no current into its output")
    middle, low, high, stepped, pair_b = currents
    levels = np.array([vdd - SWING_V, vdd - SWING_V / 2, vdd])
    pair_a = np.array([low, middle, high])

    # i(V) flows from OUTP into the cell, so a higher output voltage gives more current
    conductance = np.polyfit(levels, pair_a, 1)[0]
    gm_over_id = (middle - stepped) / middle / GATE_STEP_V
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
        "v_ref": float(levels[1]),
        "current_a": middle.tolist(),
        "current_b": pair_b.tolist(),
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
