# ---------------------------------------------------------------------------
# test_model_benches.py  tests of the cell, pair and agreement benches
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import agreement  # noqa: E402
import cells  # noqa: E402
import measure  # noqa: E402
import oplevels  # noqa: E402
import spicerun  # noqa: E402
from test_benches import run_small_deck  # noqa: E402


# ---------------------------------------------------------------- agreement codes
def test_agreement_codes_are_fixed_and_unused():
    codes = agreement.unused_codes()
    assert codes == agreement.unused_codes()
    assert len(codes) == len(set(codes)) == 64
    assert not set(codes) & (set(measure.required_codes()) | set(oplevels.HELD_OUT))
    assert all(0 < code < 1023 for code in codes)


def test_endpoint_inl_of_a_known_bow():
    levels = {code: 2.0 * code + 0.5 * np.sin(np.pi * code / 1023) for code in range(1024)}
    inl, lsb = agreement.endpoint_inl(levels, [0, 511, 1023])
    assert lsb == pytest.approx(2.0)
    assert inl == pytest.approx([0.0, 0.25 * np.sin(np.pi * 511 / 1023), 0.0])


# ---------------------------------------------------------------- pair B drive
@pytest.mark.parametrize("pair", ["A", "B"])
def test_q_levels_put_the_code_on_one_pair(pair):
    q = np.array(spicerun.q_levels(0b10001, 1.0, pair)).reshape(36, 4)
    active, idle = (q[:, :2], q[:, 2:]) if pair == "A" else (q[:, 2:], q[:, :2])
    assert not idle.any()
    assert active[31].tolist() == [1.0, 0.0] and active[32].tolist() == [0.0, 1.0]
    assert active[0].tolist() == [0.0, 1.0]


def test_static_drive_puts_every_code_on_pair_b(tmp_path):
    columns = [f"v(qs{index})" for index in range(144)]
    lines = ["VDVDD DVDD 0 1", f'.include "{ROOT}/benches/static_drive_b.inc"', "VCODE CODE 0 0"]
    table = run_small_deck(tmp_path, lines, "dc VCODE 0 1023 31", columns)
    for row, code in enumerate(range(0, 1024, 31)):
        assert [table[column][row] for column in columns] == spicerun.q_levels(code, 1.0, "B"), code


def test_pair_b_ties_each_b_latch_to_its_own_sources():
    lines = spicerun.force_resistors("B").splitlines()
    assert "RF_xdrvb_L0_mp xdut.xdrvb_L0.mp QS126 1k" in lines
    assert "RF_xdrva_L0_mpb xdut.xdrva_L0.mpb DVDD 1k" in lines


def test_pair_b_is_refused_in_a_sweep():
    with pytest.raises(spicerun.BenchError):
        spicerun.op_deck("", "x", [0, 1], 16, "100u", "", pair="B")


# ---------------------------------------------------------------- cell bench files
def test_vss_profile_missing_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "VSS_PROFILE", tmp_path / "missing.json")
    with pytest.raises(cells.BenchError):
        cells.vss_profile()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"cells": {"U1": "low"}}))
    monkeypatch.setattr(cells, "VSS_PROFILE", garbled)
    with pytest.raises(cells.BenchError):
        cells.vss_profile()


def test_cell_sweep_of_wrong_length_fails(tmp_path):
    names = [name for name, _ in cells.netlists.CELLS]
    (tmp_path / "short.dat").write_text("\n".join(" ".join(["1.1"] + ["1e-4"] * len(names)) for _ in range(2)))
    with pytest.raises(cells.BenchError):
        cells.read_sweep(tmp_path / "short.dat")
