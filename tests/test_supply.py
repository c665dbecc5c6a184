# ---------------------------------------------------------------------------
# test_supply.py  tests of the supply run's decks and measurements
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402
import supply  # noqa: E402

HEADER = (ROOT / "tests" / "fixtures" / "header_tt.spice").read_text()


# ---------------------------------------------------------------- sample header
def test_sample_header_loads_mismatch_sections_and_the_seed():
    header = spicerun.sample_header(HEADER, 8)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in header
    assert len(re.findall(r"(?m)^\.lib \S+ mos_tt_mismatch$", header)) == 2
    assert "dio_tt\n" in header
    assert re.search(r"(?m)^\.option seed=8 method=gear$", header)
    assert spicerun.sample_header(header, 8) == header


def test_sample_header_refuses_a_header_without_its_sections():
    with pytest.raises(spicerun.BenchError):
        spicerun.sample_header(HEADER.replace("cornerHBT.lib hbt_typ\n", "\n"), supply.SAMPLE)
    with pytest.raises(spicerun.BenchError):
        spicerun.sample_header(HEADER.replace(".option seed=1", ".option"), supply.SAMPLE)


# ---------------------------------------------------------------- network fixture
def test_network_fixture_puts_only_the_macro_behind_the_network():
    text = supply.network_fixture()
    assert re.search(r"(?m)^XDUT AVDD_PIN DVDD_PIN VSS_PIN IREF ", text)
    assert "XDUT AVDD DVDD 0" not in text
    for line in ("VAVDD AVDD 0 {vdd}", "VDVDD DVDD 0 {dvdd}", "VSENSEP AVDD LOADP 0", "CPADP IOUTP 0 1p",
                 "LAVDD AVDD AVDD_L 1n", "RAVDD AVDD_L AVDD_PIN 0.5", "LDVDD DVDD DVDD_L 1n",
                 "RDVDD DVDD_L DVDD_PIN 0.5", "LVSS VSS_PIN VSS_L 1n", "RVSS VSS_L 0 0.5"):
        assert re.search(rf"(?m)^{re.escape(line)}$", text), line


def test_network_fixture_runs_the_deck_control_then_quits():
    block = re.search(r"(?ms)^\.control\n(.*?)^\.endc", supply.network_fixture())[1].splitlines()
    assert block[:len(supply.control_lines())] == supply.control_lines()
    assert block[-3:] == ["wrdata pins.dat v(avdd_pin) v(dvdd_pin) v(vss_pin)", "rusage all", "quit"]


def test_an_earlier_control_block_that_quits_runs_the_analysis_once(tmp_path):
    deck = ["two control blocks", "V1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)", "R1 a b 1k", "C1 b 0 1p", ".save v(a)",
            ".control", "run", "wrdata first.dat v(b)", "quit", ".endc", ".tran 10p 20n", ".save v(b)",
            ".control", "run", "wrdata second.dat v(a)", ".endc", ".end", ""]
    (tmp_path / "blocks.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "blocks.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("Doing analysis") == 1
    assert (tmp_path / "first.dat").is_file() and not (tmp_path / "second.dat").exists()
    assert measure.read_columns(tmp_path / "first.dat", ["v(b)"])["v(b)"].max() > 0.5


# ---------------------------------------------------------------- difference spectrum
def tone(amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * stimulus.SINE_CYCLES * np.arange(stimulus.SINE_SAMPLES) / stimulus.SINE_SAMPLES + 0.3)


def test_difference_reads_a_spur_and_the_image_in_dbc_of_the_tone():
    count, cycles = stimulus.SINE_SAMPLES, stimulus.SINE_CYCLES
    index = np.arange(count)
    ideal = tone(2.0)
    network = ideal + 2.0 * 10 ** (-70 / 20) * np.cos(2 * np.pi * 21 * index / count)
    network += 2.0 * 10 ** (-85 / 20) * np.cos(2 * np.pi * (count // 2 - cycles) * index / count)
    figures = supply.difference_figures(network, ideal)
    assert figures["difference_worst_bin"] == 21
    assert figures["difference_worst_dbc"] == pytest.approx(-70, abs=0.01)
    assert figures["difference_image_dbc"] == pytest.approx(-85, abs=0.01)
    assert figures["bins_above_limit"] == 1


def test_difference_keeps_gain_and_offset_out_of_the_spurs():
    ideal = tone()
    network = 1.001 * ideal + 0.01
    figures = supply.difference_figures(network, ideal)
    assert figures["difference_tone_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures["difference_dc_dbc"] == pytest.approx(20 * np.log10(0.01), abs=0.01)
    assert figures["difference_worst_dbc"] < -250
    assert figures["bins_above_limit"] == 0


def test_difference_refuses_records_of_two_lengths():
    with pytest.raises(measure.MeasureError):
        supply.difference_figures(tone()[:-1], tone())


# ---------------------------------------------------------------- droop
def pins(count, dip_mv, settled_mv):
    """Pin voltages of a segment whose DVDD dips after every output edge and recovers to a rest."""
    time = np.arange(0, stimulus.output_edge(count + 1) + 1, 0.01)
    dvdd = np.full(time.shape, 1.2)
    for sample in range(count + 1):
        after = (time >= stimulus.output_edge(sample)) & (time < stimulus.output_edge(sample + 1))
        since = time[after] - stimulus.output_edge(sample)
        dvdd[after] -= settled_mv * 1e-3 + (dip_mv - settled_mv) * 1e-3 * np.exp(-since / 0.5)
    vss = np.full(time.shape, 0.002)
    return time, {"avdd": np.full(time.shape, 1.202), "dvdd": dvdd + 0.002, "vss": vss}


def test_period_droop_reads_peak_and_settled_values():
    time, columns = pins(10, 25.0, 1.0)
    rows = supply.period_droop(time, columns, 0, 1.2, 1.2)
    assert [row["sample"] for row in rows] == list(range(len(rows)))
    assert len(rows) == 10
    for row in rows:
        assert row["dvdd_peak"] == pytest.approx(-25e-3, abs=2e-4)
        assert row["dvdd_settled"] == pytest.approx(-1e-3, abs=1e-5)
        assert row["avdd_peak"] == pytest.approx(0, abs=1e-9)
        assert row["vss_settled"] == pytest.approx(2e-3)


def test_droop_rows_needs_every_segment(tmp_path):
    (tmp_path / "segment0").mkdir()
    time, columns = pins(10, 25.0, 1.0)
    table = np.column_stack([time * 1e-9, columns["avdd"], time * 1e-9, columns["dvdd"], time * 1e-9, columns["vss"]])
    np.savetxt(tmp_path / "segment0" / "pins.dat", table)
    with pytest.raises(measure.MeasureError):
        supply.droop_rows(tmp_path, 1.2, 1.2)
