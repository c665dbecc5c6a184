#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tables.py  gm/ID and delay tables of the kit devices
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OUT = ROOT / "build" / "tables"

LENGTHS = ["0.13u", "0.5u", "1u", "2.5u"]
UNIT = {"w": 1.2, "l": 2.5, "current": 4e-3 / 1024}
MISMATCH = {"vt_mv_um": 3.9, "beta_pct_um": 0.5, "dw_nm": 4, "dl_nm": 2}

SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck",
                       *(f"osdi {KIT}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))]) + "\n"


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "qsdac.limits.toml").read_text())
    return limits["corner"]


def header(corner):
    return (f".lib {KIT}/models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n.options method=gear\n")


# ---------------------------------------------------------------- decks

def gmid_deck(corner, device):
    sign = 1 if device == "nmos" else -1
    lines = [f"* gm/ID sweep {device} {corner['name']}", header(corner)]
    for index, length in enumerate(LENGTHS):
        if device == "nmos":
            lines += [f"vd{index} d{index} 0 {{vdd/2}}", f"xm{index} d{index} g 0 0 sg13_lv_nmos w=1u l={length}"]
        else:
            lines += [f"vd{index} d{index} 0 {{vdd/2}}", f"xm{index} d{index} g vdd 0 sg13_lv_pmos w=1u l={length}"]
    lines += ["vdd vdd 0 {vdd}", "vg g 0 0"]
    lines += [".control", f"dc vg 0 {corner['vdd']} 0.005"]
    for index in range(len(LENGTHS)):
        gate = "v(g)" if device == "nmos" else f"({corner['vdd']}-v(g))"
        lines += [f"let id{index} = {sign}*(-i(vd{index}))", f"let gm{index} = abs(deriv(id{index}))",
                  f"let vgs{index} = {gate}"]
    columns = " ".join(f"vgs{index} id{index} gm{index}" for index in range(len(LENGTHS)))
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata gmid.dat {columns}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_deck(corner):
    current = UNIT["current"]
    return "\n".join([
        f"* unit source {corner['name']}", header(corner),
        "vd d 0 0.3", "vg g 0 0.45",
        f"xm d g 0 0 sg13_lv_nmos w={UNIT['w']}u l={UNIT['l']}u",
        "vcd cd 0 0.6", "vcs cs 0 0.3", "vcg cg 0 0.6",
        "xc cd cg cs 0 sg13_lv_nmos w=2u l=0.5u",
        ".control",
        "dc vg 0.2 0.9 0.001",
        "let id = -i(vd)",
        "let gmid = deriv(id)/id",
        f"meas dc unit_vgs find v(g) when id={current}",
        f"meas dc unit_gmid find gmid when id={current}",
        "dc vcg 0.3 1.1 0.001",
        "let ic = -i(vcd)",
        "let gmidc = deriv(ic)/ic",
        f"meas dc cascode_vg find v(cg) when ic={current}",
        f"meas dc cascode_gmid find gmidc when ic={current}",
        ".endc", ".end"]) + "\n"


def delay_deck(corner):
    inverter = "xp{o} {o} {i} vdd vdd sg13_lv_pmos w=1.5u l=0.13u\nxn{o} {o} {i} 0 0 sg13_lv_nmos w=0.75u l=0.13u"
    lines = [f"* FO4 delay {corner['name']}", header(corner), "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.2n 30p 30p 2n 4n)"]
    lines += [inverter.format(o="a", i="in"), inverter.format(o="b", i="a")]
    lines += [inverter.format(o=f"b{n}", i="b") for n in range(3)]
    lines += [inverter.format(o="c", i="b"), *(inverter.format(o=f"c{n}", i="c") for n in range(4))]
    half = corner["vdd"] / 2
    lines += [".tran 1p 4.2n", ".control", "run",
              f"meas tran fo4_fall_ps trig v(b) val={half} rise=1 targ v(c) val={half} fall=1",
              f"meas tran fo4_rise_ps trig v(b) val={half} fall=1 targ v(c) val={half} rise=1",
              "let fo4_fall = fo4_fall_ps*1e12", "let fo4_rise = fo4_rise_ps*1e12",
              "print fo4_fall fo4_rise", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs

def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "error" in done.stdout.lower() and "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp")
    return done.stdout


def value(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"no figure {name} in ngspice output")


def gmid_table(corner, device):
    folder = OUT / corner["name"] / device
    run(folder, "gmid", gmid_deck(corner, device))
    rows = (folder / "gmid.dat").read_text().split("\n")
    header_words, table = rows[0].split(), []
    for row in rows[1:]:
        if row.strip():
            table.append([float(word) for word in row.split()])
    lines = ["length_um,vgs_v,id_ua_per_um,gm_id"]
    for index, length in enumerate(LENGTHS):
        columns = [header_words.index(f"{name}{index}") for name in ("vgs", "id", "gm")]
        for numbers in table:
            vgs, current, gm = (numbers[column] for column in columns)
            if current > 1e-12:
                lines.append(f"{length[:-1]},{vgs:.4f},{current * 1e6:.6g},{gm / current:.4f}")
    (OUT / f"gmid_{device}_{corner['name']}.csv").write_text("\n".join(lines) + "\n")


def unit_row(corner):
    text = run(OUT / corner["name"] / "unit", "unit", unit_deck(corner))
    gmid = value(text, "unit_gmid")
    area = UNIT["w"] * UNIT["l"]
    sigma = math.sqrt((gmid * MISMATCH["vt_mv_um"] * 1e-3 / math.sqrt(area)) ** 2
                      + (MISMATCH["beta_pct_um"] / 100 / math.sqrt(area)) ** 2
                      + (MISMATCH["dw_nm"] * 1e-3 / UNIT["w"]) ** 2 + (MISMATCH["dl_nm"] * 1e-3 / UNIT["l"]) ** 2)
    delay = run(OUT / corner["name"] / "delay", "delay", delay_deck(corner))
    return (corner["name"], value(text, "unit_vgs"), gmid, 100 * sigma, value(text, "cascode_vg"),
            value(text, "cascode_gmid"), value(delay, "fo4_fall"), value(delay, "fo4_rise"))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = int(os.environ.get("JOBS", "2"))
    chosen = corners()
    with ThreadPoolExecutor(jobs) as pool:
        sweeps = [pool.submit(gmid_table, corner, device) for corner in chosen for device in ("nmos", "pmos")]
        rows = list(pool.map(unit_row, chosen))
        for sweep in sweeps:
            sweep.result()
    lines = ["corner,unit_vgs_v,unit_gm_id,unit_sigma_pct,cascode_vg_v,cascode_gm_id,fo4_fall_ps,fo4_rise_ps"]
    lines += [f"{name},{vgs:.4f},{gmid:.3f},{sigma:.3f},{cascode:.4f},{cascode_gmid:.3f},{fall:.1f},{rise:.1f}"
              for name, vgs, gmid, sigma, cascode, cascode_gmid, fall, rise in rows]
    (OUT / "units.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
