# ---------------------------------------------------------------------------
# test_step.py  delay and glitch areas of dac_step
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import levels  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

LSB = levels.NOMINAL_LSB_A
DVDD = 1.2
LAG_NS = 0.004
TAU_NS = 0.05
CASES = ROOT / "tests" / "cases" / "step"


# ---------------------------------------------------------------- synthetic records
def grid():
    return np.arange(0.0, stimulus.stop_time(len(stimulus.STEP)), 0.001)


def clock_record(time, rising=False):
    """CLK at the pin: its falling DVDD/2 crossing LAG_NS after each output edge of the source."""
    edge = stimulus.EDGE_NS
    phase = (time - stimulus.FIRST_RISE_NS - LAG_NS) % stimulus.PERIOD_NS
    shape = np.interp(phase, [0, edge, stimulus.PERIOD_NS / 2, stimulus.PERIOD_NS / 2 + edge], [0, 1, 1, 0], right=0)
    return DVDD * (1 - shape if rising else shape)


def output(time, delay_ns, extra=()):
    """Differential current of an ideal DAC whose steps come delay_ns after CLK at the pin, each
    through a pole of TAU_NS; extra adds (time, height in LSB) steps."""
    steps = [(stimulus.output_edge(sample) + LAG_NS + delay_ns, code - previous)
             for sample, (previous, code) in enumerate(zip([512] + stimulus.STEP, stimulus.STEP))]
    signal = np.full(time.shape, 0.5 * LSB)
    for when, height in [*steps, *extra]:
        after = time > when
        signal[after] += height * LSB * (1 - np.exp(-(time[after] - when) / TAU_NS))
    return signal


def pulse(time, start, width, height):
    """A rectangle of height LSB from start for width ns, as two steps."""
    return [(start, height), (start + width, -height)]


def figures(signal, clock=None):
    time = grid()
    return levels.step_figures(time, signal, clock=clock_record(time) if clock is None else clock, dvdd=DVDD)


# ---------------------------------------------------------------- sequence
def test_sequence_places_each_step():
    found = levels.step_samples(stimulus.STEP)
    assert found["carry", "A"] % 2 == 0 and found["carry", "B"] % 2 == 1
    assert found["plain", "A"] % 2 == 0 and found["plain", "B"] % 2 == 1
    assert any(kind == "handoff" for kind, _ in found)


def test_the_settling_sequence_is_the_start_of_the_record():
    assert stimulus.SETTLE == stimulus.STEP[:len(stimulus.SETTLE)]
    settle, record = levels.step_samples(stimulus.SETTLE), levels.step_samples(stimulus.STEP)
    assert settle["carry", "A"] == record["carry", "A"] and settle["carry", "B"] == record["carry", "B"]
    assert ("plain", "B") not in settle


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("delay_ns", [0.2, 0.5])
def test_an_ideal_step_gives_its_delay_and_no_excess(delay_ns):
    result = figures(output(grid(), delay_ns))
    for pair in "ab":
        # a single pole moves the centroid of a step by its time constant
        assert result[f"delay_{pair}_ps"] == pytest.approx((delay_ns + TAU_NS) * 1e3, abs=0.2)
        assert result[f"excess_{pair}_lsb_ns"] == pytest.approx(0.0, abs=2e-4)
    assert result["handoff_lsb_ns"] == pytest.approx(0.0, abs=2e-4)
    assert result["glitch_pvs"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("skew_ns", [0.005, -0.008])
@pytest.mark.parametrize("pair", ["A", "B"])
def test_a_carry_doublet_gives_its_excess(pair, skew_ns):
    """The carry as 32 LSB up skew_ns after 31 LSB down: its excess is -32 skew_ns."""
    sample = levels.step_samples(stimulus.STEP)["carry", pair]
    when = stimulus.output_edge(sample) + LAG_NS + 0.3
    time = grid()
    result = figures(output(time, 0.3, [(when, -32), (when + skew_ns, 32), (when, 31), (when, -31)]))
    other = "b" if pair == "A" else "a"
    assert result[f"excess_{pair.lower()}_lsb_ns"] == pytest.approx(-32 * skew_ns, rel=0.01)
    assert result[f"excess_{other}_lsb_ns"] == pytest.approx(0.0, abs=2e-4)
    assert result[f"delay_{pair.lower()}_ps"] == pytest.approx(350, abs=0.2)
    impulse = -32 * skew_ns * 1e-9 * LSB * levels.LOAD_OHM * 1e12
    assert result["glitch_pvs"] == pytest.approx(impulse, rel=0.01)


@pytest.mark.parametrize("height", [3.0, -2.0])
def test_a_handoff_pulse_gives_its_area(height):
    sample = max(levels.step_samples(stimulus.STEP).values())
    start = stimulus.output_edge(sample) + 0.4
    time = grid()
    result = figures(output(time, 0.3, pulse(time, start, 0.05, height)))
    assert result["handoff_lsb_ns"] == pytest.approx(0.05 * height, rel=0.01)
    assert result["excess_a_lsb_ns"] == pytest.approx(0.0, abs=2e-4)


def test_a_late_plain_step_moves_the_delay_not_the_excess():
    """Both carries late by 20 ps and the plain steps by 40 ps: the delay is the plain step's, and
    the excess is the carry's lead over it."""
    time = grid()
    found = levels.step_samples(stimulus.STEP)
    extra = []
    for (kind, pair), sample in found.items():
        if kind in ("carry", "plain"):
            when = stimulus.output_edge(sample) + LAG_NS + 0.3
            late = 0.02 if kind == "carry" else 0.04
            extra += [(when, -1), (when + late, 1)]
    result = figures(output(time, 0.3, extra))
    for pair in "ab":
        assert result[f"delay_{pair}_ps"] == pytest.approx(390, abs=0.2)
        assert result[f"excess_{pair}_lsb_ns"] == pytest.approx(0.02, rel=0.01)


def test_final_value_is_read_before_the_next_edge():
    """A fast next step that starts 0.1 ns after the next output edge changes nothing."""
    time = grid()
    slow = figures(output(time, 0.3))
    next_edge = stimulus.output_edge(levels.step_samples(stimulus.STEP)["carry", "B"] + 1)
    fast = figures(output(time, 0.3, pulse(time, next_edge + 0.1, 0.4, 5)))
    for name in ("settle_b_ns", "delay_b_ps", "excess_b_lsb_ns"):
        assert fast[name] == pytest.approx(slow[name], abs=1e-6)


# ---------------------------------------------------------------- faults
def test_a_rising_clock_edge_is_refused():
    time = grid()
    with pytest.raises(measure.MeasureError, match="falling crossing"):
        figures(output(time, 0.3), clock=clock_record(time, rising=True))


def test_swapped_outputs_are_refused():
    with pytest.raises(measure.MeasureError, match="not a 1-LSB rising step"):
        figures(-output(grid(), 0.3))


def test_a_sequence_without_a_plain_step_is_refused():
    time = grid()
    codes = [511, 512, 512, 511, 512, 512, 512]
    with pytest.raises(measure.MeasureError, match="plain"):
        levels.step_figures(time, output(time, 0.3), codes, clock_record(time), DVDD)


def test_the_settle_figures_need_no_clock():
    result = levels.step_figures(grid(), output(grid(), 0.3))
    assert set(result) == {"settle_ns", "settle_a_ns", "settle_b_ns"}


# ---------------------------------------------------------------- files
def write_record(path, time, signal, clock):
    rows = [f"{t * 1e-9:.12e} {s / 2:.12e} {t * 1e-9:.12e} {-s / 2:.12e} {t * 1e-9:.12e} {c:.6e}"
            for t, s, c in zip(time, signal, clock)]
    path.write_text("\n".join(rows) + "\n")


def test_a_written_record_gives_the_same_figures(tmp_path):
    time = grid()[::4]
    signal, clock = output(time, 0.3), clock_record(time)
    write_record(tmp_path / "levels.dat", time, signal, clock)
    read = levels.step_file(tmp_path / "levels.dat", DVDD)
    assert read["delay_a_ps"] == pytest.approx(350, abs=0.5)
    assert read == pytest.approx(levels.step_figures(time, signal, clock=clock, dvdd=DVDD))


def test_the_settling_record_gives_the_settling_figures(tmp_path):
    time = grid()[::4]
    signal, clock = output(time, 0.3), clock_record(time)
    write_record(tmp_path / "levels.dat", time, signal, clock)
    settle = levels.settle_file(tmp_path / "levels.dat")
    full = levels.step_figures(time, signal, clock=clock, dvdd=DVDD)
    assert set(settle) == {"settle_ns", "settle_a_ns", "settle_b_ns"}
    assert settle == pytest.approx({name: full[name] for name in settle})


def test_the_settling_sequence_has_no_areas(tmp_path):
    time = grid()[::4]
    write_record(tmp_path / "levels.dat", time, output(time, 0.3), clock_record(time))
    with pytest.raises(measure.MeasureError, match="plain"):
        levels.step_file(tmp_path / "levels.dat", DVDD, stimulus.SETTLE)


def test_a_missing_record_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        levels.step_file(tmp_path / "levels.dat", DVDD)


@pytest.mark.parametrize("case", ["garbled.dat", "no_clock.dat", "truncated.dat"])
def test_a_garbled_record_is_refused(case):
    with pytest.raises(measure.MeasureError):
        levels.step_file(CASES / case, DVDD)


def test_the_command_fails_on_a_record_without_the_clock(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    with pytest.raises(SystemExit, match="error: step"):
        levels.main(["step", str(CASES / "no_clock.dat")])
