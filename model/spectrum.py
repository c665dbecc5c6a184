# ---------------------------------------------------------------------------
# spectrum.py  coherent tone records and their spurs
# ---------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from params import ModelError  # noqa: E402

# ---------------------------------------------------------------- records
# 819 and 4001 cycles in 8,192 samples are 9.998 MHz and 48.840 MHz at 100 MS/s. The phase is
# arbitrary but fixed, because the quantisation spurs of the record move with it.
RECORD = 8192
PHASE = 0.5
TONES = {
    "fs10": 819,
    "nyq":  4001,
}


def tone_codes(cycles, samples=RECORD):
    """Codes round(511.5 + 511.5 sin) of a 0 dBFS coherent tone."""
    if samples % 2 or math.gcd(cycles, samples) != 1 or not 0 < cycles < samples // 2:
        raise ModelError(f"{cycles} cycles in {samples} samples: need an even record and "
                         f"cycles coprime with it, below Nyquist")
    return measure.ideal_codes(samples, cycles, phase=PHASE)


# ---------------------------------------------------------------- spectrum
def amplitudes(held, edge):
    """Single-sided amplitudes of the output charge in each bin.

    The held charge passes the zero-order hold, sinc(f/fs) delayed by half a period. The edge
    charges are pulses far shorter than a period at its start, so their spectrum is flat and
    they are not weighted.
    """
    held = np.asarray(held, dtype=float)
    edge = np.asarray(edge, dtype=float)
    size = held.size
    frequency = np.arange(size // 2 + 1) / size
    hold = np.sinc(frequency) * np.exp(-1j * np.pi * frequency)
    amplitude = np.abs(np.fft.rfft(held) * hold + np.fft.rfft(edge)) / size
    amplitude[1:(size + 1) // 2] *= 2
    return amplitude


@dataclass
class Tone:
    sfdr_dbc: float
    spur_bin: int
    image_dbc: float
    error_spur_dbc: float
    error_spur_bin: int
    error_image_dbc: float


def _dbc(level, carrier):
    return 20 * math.log10(level / carrier) if level > 0 else -math.inf


def _largest_other(amplitude, tone_bin):
    others = amplitude.copy()
    others[0] = others[tone_bin] = 0.0
    spur = int(np.argmax(others))
    return others[spur], spur


def tone(amplitude, tone_bin, error):
    """SFDR and image of a record, and the largest spur and image of its error, in dBc.

    The SFDR is the tone over the largest other bin up to Nyquist, DC excluded. The error is the
    record less the ideal record of the same codes, so its spurs are free of quantisation.
    """
    if not np.all(np.isfinite(amplitude)) or not np.all(np.isfinite(error)):
        raise ModelError("spectrum holds nan or inf")
    carrier = amplitude[tone_bin]
    if carrier == 0:
        raise ModelError(f"no tone in bin {tone_bin}")
    image = amplitude.size - 1 - tone_bin
    spur_level, spur = _largest_other(amplitude, tone_bin)
    error_level, error_spur = _largest_other(error, tone_bin)
    return Tone(-_dbc(spur_level, carrier), spur, _dbc(amplitude[image], carrier),
                _dbc(error_level, carrier), error_spur, _dbc(error[image], carrier))
