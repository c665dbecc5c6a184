# ---------------------------------------------------------------------------
# stimulus.py  code sequences and sample timing of the transient benches
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402

PERIOD_NS = 10.0
FIRST_RISE_NS = 2.0
EDGE_NS = 0.1

# ---------------------------------------------------------------- sequences
# Codes 0 and 1023 twice each put every cell on both sides of both pairs. Codes 25, 10 and 20 then
# turn on each binary cell in a pattern of its own (L0 in 25, L1 in 10, L2 in 20, L3 in 25 and 10,
# L4 in 25 and 20), so a binary cell that is missing, off by half an LSB or wired in another's place
# moves a settled level, which the end codes cannot show. The unary cells weigh the same, so only
# the count of cells on can be seen: 32 turns on the first alone out of the binary carry and 512
# half of them. The decoder's own testbench checks every code's thermometer in logic.
FUNCTION = [0, 0, 1023, 1023, 25, 10, 20, 32, 512]

# 511, 512, 513 played twice puts a carry and a plain 1-LSB step on each pair, since the two
# 512s lie three samples apart. The last 513 adds a same-code handoff. The first carry comes on
# the second edge after the reset handoff, where the old ten-code records had a same-code handoff
# whose area matched the one five samples later within 0.0002 LSB ns at tt, ss_cold and ff_cold.
# The model's step comparison reads this record (make step-record).
STEP = [511, 512, 513, 511, 512, 513, 513]

# The settling row needs only the carry on each pair, so CI plays the record's first five codes.
SETTLE = STEP[:5]

SINE_SAMPLES = 64
SINE_CYCLES = 7


# The tone and each of its segments are led in by the sample before them, so that the first
# period of a record is entered from the code that precedes it in steady state.
TONE_LEAD = 1


def sine(cycles=SINE_CYCLES):
    return [int(code) for code in measure.ideal_codes(SINE_SAMPLES, cycles)]


def sine_sequence():
    codes = sine()
    return codes[-TONE_LEAD:] + codes


# dac_sine plays the tone in segments side by side. A segment starts at an even sample, so that
# its first tone sample lands on pair B as in the whole record, and is led in by the sample before it.
# Each segment adds about 2.7 periods of start, so four segments are used. A segment of 16 samples
# still ends before the other benches of CI on eight cores, and fewer would outlast them.
SINE_SEGMENTS = [(0, 16), (16, 16), (32, 16), (48, 16)]


def segment_sequence(first, count, codes=None):
    codes = sine() if codes is None else list(codes)
    if first % 2 or count < 1 or not 0 <= first < first + count <= len(codes):
        raise ValueError(f"segment ({first}, {count}) must start at an even sample inside the tone")
    return [codes[(first - lead) % len(codes)] for lead in range(TONE_LEAD, 0, -1)] + codes[first:first + count]


def check_segments(segments, count=SINE_SAMPLES):
    """The segments must cover the tone once, in order."""
    covered = [sample for first, length in segments for sample in range(first, first + length)]
    if covered != list(range(count)):
        raise ValueError(f"segments {segments} do not cover samples 0 to {count - 1} once in order")


SEQUENCES = {"function": FUNCTION, "step": SETTLE, "sine": sine_sequence()}


# ---------------------------------------------------------------- timing
def falling_edge(index):
    """Time of the 50 % point of falling CLK edge F_index (ns)."""
    return FIRST_RISE_NS + EDGE_NS / 2 + PERIOD_NS / 2 + index * PERIOD_NS


def input_edge(sample):
    """Time at which sample n is put on D (ns).

    Sample 0 is on D from the start, while reset holds the decoder, and reset is released half
    way to the first rising edge R_0. Sample n is set at F_(n-1), taken by the input register at
    R_n, by the output register at R_(n+1), and the drivers pass it at F_(n+1).
    """
    return 0.0 if sample == 0 else falling_edge(sample - 1)


def output_edge(sample):
    """Falling edge at which sample n reaches the output."""
    return falling_edge(sample + 1)


def read_time(sample, before_ns=0.5):
    """Time just before the next change of the output, where sample n is read (ns)."""
    return output_edge(sample + 1) - before_ns


def pair(sample):
    """Pair that carries sample n: A for even n."""
    return "A" if sample % 2 == 0 else "B"


def tone_pair(sample):
    """Pair that carries sample n of the tone, which its lead-in sample puts on pair B for even n."""
    return pair(sample + TONE_LEAD)


def stop_time(count):
    return output_edge(count) + 0.5


# ---------------------------------------------------------------- PWL include
def pwl(points):
    text = " ".join(f"{time:.4f}n {level}" for time, level in points)
    return f"pwl({text})"


def include(name, codes):
    for code in codes:
        if not isinstance(code, int) or not 0 <= code <= 1023:
            raise ValueError(f"code {code!r} outside 0..1023")
    lines = [
        "* " + "-" * 75,
        f"* stimulus_{name}.inc  clock, reset and codes of dac_{name}",
        "* " + "-" * 75,
        "* Generated by tools/netlists.py from benches/stimulus.py (make netlists).",
        "*",
        f"* Codes: {' '.join(map(str, codes))}",
        "",
    ]
    high = PERIOD_NS / 2 - EDGE_NS
    lines.append(f"VCLK CLKS 0 pulse(0 {{dvdd}} {FIRST_RISE_NS:g}n {EDGE_NS * 1e3:g}p {EDGE_NS * 1e3:g}p {high:g}n {PERIOD_NS:g}n)")
    release = FIRST_RISE_NS / 2
    reset = [(0.0, "0"), (release - EDGE_NS / 2, "0"), (release + EDGE_NS / 2, "{dvdd}")]
    lines.append(f"VRSTN RSTNS 0 {pwl(reset)}")
    for bit in range(10):
        level = (codes[0] >> bit) & 1 if codes else 0
        points = [(0.0, "{dvdd}" if level else "0")]
        for sample, code in enumerate(codes[1:], start=1):
            value = (code >> bit) & 1
            if value != level:
                edge = input_edge(sample)
                points += [(edge - EDGE_NS / 2, "{dvdd}" if level else "0"), (edge + EDGE_NS / 2, "{dvdd}" if value else "0")]
                level = value
        lines.append(f"VD{bit} DS{bit} 0 {pwl(points)}")
    lines.append(f".param stop_ns={stop_time(len(codes)):.3f}")
    return "\n".join(lines) + "\n"
