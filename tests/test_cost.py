# ---------------------------------------------------------------------------
# test_cost.py  tests of the rusage table of a signoff run
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cost"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import cost  # noqa: E402
import spicerun  # noqa: E402


# ---------------------------------------------------------------- logs
def test_log_cost_reads_the_rusage_block():
    result = cost.log_cost(CASES / "run/spec/handoff/tt/run.log")
    assert (result.runs, result.iterations, result.points, result.rejected) == (1, 10474, 4630, 41)
    assert result.analysis_s == pytest.approx(16.6647)
    assert result.cpu_s is None


def test_log_cost_reads_the_process_cpu_and_ignores_the_batch_summary():
    result = cost.log_cost(CASES / "run/spec/dac_sine/tt/segment0/dac_sine.log")
    assert (result.analysis_s, result.cpu_s) == (pytest.approx(600.5), pytest.approx(598.4))


def test_log_cost_takes_the_last_block():
    result = cost.log_cost(CASES / "run/spec/dac_static/tt/static.log")
    assert (result.iterations, result.analysis_s) == (900, pytest.approx(40.0))


def test_a_log_without_rusage_is_an_error():
    with pytest.raises(cost.CostError, match="no rusage"):
        cost.log_cost(CASES / "cut/spec/dac_step/tt/dac_step.log")


def test_a_rusage_block_without_one_of_its_lines_is_an_error():
    with pytest.raises(cost.CostError, match="Rejected timepoints"):
        cost.log_cost(CASES / "partial/spec/trim/tt/corner.log")


# ---------------------------------------------------------------- run folders
def test_segments_and_seed_add_up_under_their_corner():
    costs, silent = cost.folder_costs(CASES / "run")
    sine = costs[("dac_sine", "tt")]
    assert (sine.runs, sine.iterations, sine.points, sine.rejected) == (3, 61120, 22200, 4100)
    assert sine.analysis_s == pytest.approx(600.5 + 610.25 + 6.5)
    assert sine.cpu_s == pytest.approx(598.4 + 607.9 + 6.4)
    assert costs[("dac_static", "tt")].iterations == 110 + 900
    assert silent == [("decoder", "tt")]


def test_command_logs_are_not_ngspice_logs():
    costs, _ = cost.folder_costs(CASES / "run")
    assert costs[("dac_static", "tt")].runs == 2


def test_a_cut_log_fails_the_whole_folder():
    with pytest.raises(cost.CostError, match="dac_step.log"):
        cost.folder_costs(CASES / "cut")


def test_a_folder_without_a_spec_folder_is_an_error(tmp_path):
    with pytest.raises(cost.CostError):
        cost.folder_costs(tmp_path)


def test_a_folder_without_ngspice_logs_is_an_error(tmp_path):
    shutil.copytree(CASES / "run/spec/decoder", tmp_path / "spec/decoder")
    with pytest.raises(cost.CostError, match="no ngspice log"):
        cost.folder_costs(tmp_path)


def test_table_lists_each_bench_and_the_total():
    text = cost.table(*cost.folder_costs(CASES / "run"))
    lines = text.splitlines()
    assert lines[0].split() == ["bench", "corner", "runs", "iterations", "time", "points", "rejected", "analysis", "s",
                                "CPU", "s"]
    assert any(line.split() == ["dac_sine", "tt", "3", "61,120", "22,200", "4,100", "1217.2", "1212.7"] for line in lines)
    assert any(line.split() == ["handoff", "tt", "1", "10,474", "4,630", "41", "16.7", "-"] for line in lines)
    assert lines[-3].split() == ["total", "6", "72,604", "26,830", "4,141", "1279.9", "1258.1+"]
    assert lines[-2:] == ["no CPU line: handoff tt", "no ngspice run: decoder tt"]


@pytest.mark.parametrize("case, code", [("run", 0), ("cut", 1), ("partial", 1)])
def test_command_exit(case, code):
    done = subprocess.run([sys.executable, str(ROOT / "tools/cost.py"), str(CASES / case)], capture_output=True, text=True)
    assert done.returncode == code, done.stderr


# ---------------------------------------------------------------- decks
def test_every_simulated_deck_ends_its_control_with_rusage():
    deck = spicerun.with_rusage("title\n.control\nrun\nwrdata x.dat v(a)\n.endc\n.end\n")
    assert deck.splitlines()[-3:] == ["rusage all", ".endc", ".end"]
    assert spicerun.with_rusage(deck) == deck


def test_simulate_leaves_rusage_and_cpu_in_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = "rc\n.temp 27\nV1 in 0 pulse(0 1 1n 1n 1n 5n 10n)\nR1 in out 1k\nC1 out 0 1p\n.tran 10p 200n\n" \
           ".control\nrun\n.endc\n.end\n"
    spicerun.simulate(tmp_path, "rc", deck, 1)
    result = cost.log_cost(tmp_path / "rc.log")
    assert result.points > 100 and result.iterations >= result.points
    assert result.cpu_s is not None and result.cpu_s >= 0


def test_a_deck_without_control_is_refused():
    with pytest.raises(spicerun.BenchError):
        spicerun.with_rusage("title\n.tran 1n 10n\n.end\n")


@pytest.mark.parametrize("deck", ["handoff.sp", "bias.sp"])
def test_signoff_decks_print_rusage(deck):
    lines = [line.strip() for line in (ROOT / "benches" / deck).read_text().splitlines()]
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert "rusage all" in control
