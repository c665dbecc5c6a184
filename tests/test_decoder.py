# ---------------------------------------------------------------------------
# test_decoder.py  decoder bench, planted phase fault and d_cosim smoke
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "decoder.sv"
BENCH = ROOT / "tb" / "decoder_tb.sv"


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)}


def run_bench(source, build):
    image = build / "decoder_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "decoder_tb", "-o", str(image),
                    str(source), str(BENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True,
                            capture_output=True, text=True)
    return figures(result.stdout)


def test_clean_decoder_passes(tmp_path):
    found = run_bench(RTL, tmp_path)
    assert found == {"failures": 0, "reset_unknowns": 0}


def test_stuck_phase_fails(tmp_path):
    text = RTL.read_text()
    toggle = "else        phase <= !phase;"
    assert toggle in text
    patched = tmp_path / "decoder_stuck_phase.sv"
    patched.write_text("// deliberate test bug: the phase never toggles\n"
                       + text.replace(toggle, "else        phase <= phase;"))
    found = run_bench(patched, tmp_path)
    assert found["failures"] > 0


def test_cosim_smoke():
    image = ROOT / "build" / "rtl" / "decoder.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-s", "decoder_cosim", "-o", str(image), str(RTL)],
                   check=True)
    result = subprocess.run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", result.stdout, flags=re.MULTILINE)}
    assert found.get("map_errors") == 0
    assert 0.25e-9 < found["q_rise_delay"] < 0.33e-9
    assert 0.23e-9 < found["q_fall_delay"] < 0.31e-9
    assert abs(found["q_rise_time"] - 103e-12) < 5e-12
    assert abs(found["q_fall_time"] - 79e-12) < 5e-12
