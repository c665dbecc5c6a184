# ---------------------------------------------------------------------------
# measure.py  measurements for the qsdac bench post scripts
# ---------------------------------------------------------------------------
import math
import os
from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 1 << BITS
UNARY_STEP = 32
BINARY_BITS = 5

# Starting phase (radians) of the 64-sample, 7-cycle sine at which the ideal
# 10-bit sequence gives its best SFDR, 72.76 dBc. The SFDR is flat in phase
# only over intervals about 0.3 mrad wide, and this value is the centre of one.
IDEAL_PHASE = 0.029978


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def _parse_rows(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    header = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith(("*", "#")):
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if header is None and not rows:
                    header = [field.lower() for field in fields]
                    continue
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf in {line.strip()!r}")
            rows.append((number, values))

    if not rows:
        raise MeasureError(f"{path}: no data rows")

    width = len(rows[0][1])
    for number, values in rows:
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns where the first row has "
                               f"{width} (truncated file?)")
    if header is not None and len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} names for {width} columns")

    return header, np.array([values for _, values in rows])


def read_columns(path, names):
    """Read the named quantities from an ngspice wrdata file or a plain table.

    With a first line of names (wrdata after set wr_vecnames, or a table
    header) each name is looked up there, and the first column is returned
    as 'x' unless it is asked for by name. Without one, names lists the
    quantities in the order written and the column count gives the layout:
      2 len(names)   wrdata pairs (x y x y ...)
      1 + len(names) wrdata after set wr_singlescale (x y y ...)
      len(names)     plain whitespace table
    Every x column of a pair layout must match the first. Lines starting
    with '*' or '#' are skipped. Returns a dict of numpy arrays.
    """
    names = list(names)
    if not names:
        raise MeasureError("no column names given")
    header, table = _parse_rows(path)
    count = len(names)
    width = table.shape[1]

    if header is not None:
        scale = [i for i, label in enumerate(header) if label == header[0]]
        columns = {}
        for name in names:
            if name.lower() not in header:
                raise MeasureError(f"{path}: no column {name!r} in the header {header}")
            columns[name] = table[:, header.index(name.lower())]
        if header[0] not in (name.lower() for name in names):
            columns["x"] = table[:, 0]
    elif width == 2 * count:
        scale = list(range(0, width, 2))
        columns = {"x": table[:, 0]}
        columns.update({name: table[:, 2 * i + 1] for i, name in enumerate(names)})
    elif width == count + 1:
        scale = [0]
        columns = {"x": table[:, 0]}
        columns.update({name: table[:, i + 1] for i, name in enumerate(names)})
    elif width == count:
        scale = [0]
        columns = {name: table[:, i] for i, name in enumerate(names)}
    else:
        raise MeasureError(f"{path}: {width} columns do not fit {count} names "
                           f"(expected {count}, {count + 1} or {2 * count})")

    for i in scale[1:]:
        if not np.array_equal(table[:, i], table[:, 0]):
            raise MeasureError(f"{path}: x column {i + 1} differs from column 1")
    return columns


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

@dataclass
class Sfdr:
    dbc: float
    fundamental_bin: int
    spur_bin: int


def sfdr_dbc(samples):
    """SFDR of a coherent record without a window.

    The fundamental is the largest bin above DC and the spur the largest
    other bin up to Nyquist, both as single-sided amplitudes.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise MeasureError("sfdr needs a one-dimensional record of at least 8 samples")
    if not np.all(np.isfinite(record)):
        raise MeasureError("sfdr record holds nan or inf")

    amplitude, fundamental = carrier_spectrum(record, "sfdr record")
    others = amplitude.copy()
    others[fundamental] = 0.0
    spur = int(np.argmax(others))
    if others[spur] == 0.0:
        return Sfdr(math.inf, fundamental, spur)

    return Sfdr(20 * math.log10(amplitude[fundamental] / others[spur]), fundamental, spur)


@dataclass
class ErrorSpurs:
    spur_dbc: float
    spur_bin: int
    image_dbc: float
    image_bin: int


def amplitudes(record):
    # Single-sided, so that a spur in the Nyquist bin of an even-length record is not read 6 dB high
    amplitude = np.abs(np.fft.rfft(record)) / record.size
    amplitude[1:(record.size + 1) // 2] *= 2
    return amplitude


def carrier_spectrum(record, what):
    """Amplitudes of a record with DC set to zero, and the bin of its fundamental, the largest."""
    amplitude = amplitudes(record)
    amplitude[0] = 0.0
    fundamental = int(np.argmax(amplitude))
    if amplitude[fundamental] == 0.0:
        raise MeasureError(f"{what} has no signal above DC")
    return amplitude, fundamental


def _dbc(amplitude, carrier):
    return 20 * math.log10(amplitude / carrier) if amplitude > 0 else -math.inf


def error_spurs(samples, codes):
    """Spurs of the circuit's own error in dBc of the tone: the record less the gain and offset line
    through the ideal codes that fits it best.

    A record near its quantisation floor hides the circuit behind the codes' own spurs, which this
    removes. The image bin lies at fs/2 - fin, where an error that alternates between pair A and
    pair B lands.
    """
    record = np.asarray(samples, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.shape != codes.shape or record.size < 8:
        raise MeasureError("error_spurs needs a record and its codes of one equal length, at least 8")
    if not np.all(np.isfinite(record)):
        raise MeasureError("error record holds nan or inf")
    line = np.vstack([np.ones(codes.size), codes]).T
    coefficients, *_ = np.linalg.lstsq(line, record, rcond=None)
    error = record - line @ coefficients

    carrier, fundamental = carrier_spectrum(record, "error_spurs record")
    spectrum = amplitudes(error)
    spectrum[0] = spectrum[fundamental] = 0.0
    spur = int(np.argmax(spectrum))
    image = record.size // 2 - fundamental
    return ErrorSpurs(_dbc(spectrum[spur], carrier[fundamental]), spur,
                      _dbc(spectrum[image], carrier[fundamental]), image)


def error_spectrum(error, tone):
    """Amplitude of an error record in every bin from DC to Nyquist, in dBc of the tone's
    fundamental, and the bin of that fundamental."""
    error = np.asarray(error, dtype=float)
    tone = np.asarray(tone, dtype=float)
    if error.ndim != 1 or error.shape != tone.shape or error.size < 8:
        raise MeasureError("an error spectrum needs an error and a tone record of one equal length, at least 8")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(tone))):
        raise MeasureError("an error spectrum record holds nan or inf")
    carrier, fundamental = carrier_spectrum(tone, "the tone record of an error spectrum")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitudes(error) / carrier[fundamental]), fundamental


def ideal_codes(n=64, cycles=7, bits=BITS, phase=IDEAL_PHASE):
    """Ideal codes of a 0 dBFS coherent sine, rounded half up, mid-scale (2^bits - 1) / 2."""
    if n < 2 or cycles < 1 or bits < 1:
        raise MeasureError("ideal_codes needs n >= 2, cycles >= 1 and bits >= 1")
    half = ((1 << bits) - 1) / 2
    angle = 2 * np.pi * cycles * np.arange(n) / n + phase
    return np.floor(half + half * np.sin(angle) + 0.5).astype(int)


# ---------------------------------------------------------------------------
# Windows, crossings and step areas
# ---------------------------------------------------------------------------

def record(time, signal, what):
    """time and signal as float arrays of one length, at least 2, finite, time in order."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError(f"{what} needs time and signal of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError(f"{what} input holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what} time is not in order")
    return time, signal


def window(time, signal, start, end):
    time, signal = record(time, signal, "a window")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the record "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]])
    return points, values


def crossing(time, signal, level, start, end, rising=True):
    """First time in [start, end] at which the signal crosses level in the given direction."""
    points, values = window(time, signal, start, end)
    before, after = values[:-1], values[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} from {start:.4g} s to {end:.4g} s")
    i = found[0]
    return float(points[i] + (level - before[i]) / (after[i] - before[i]) * (points[i + 1] - points[i]))


def span(time, signal, start, end, integral=None):
    """Area of the signal over [start, end] and its values at both ends.

    The area is the trapezoid sum over the samples, or the rise of integral, a record of the
    signal's running integral, where one is given.
    """
    points, values = window(time, signal, start, end)
    if integral is None:
        area = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))
    else:
        _, ends = window(time, integral, start, end)
        area = float(ends[-1] - ends[0])
    return area, values[0], values[-1]


def beyond_step(area, first, last, start, end, step):
    """Area beyond an ideal step at time step, from first at start to last at end."""
    if not start <= step <= end:
        raise MeasureError(f"step at {step:.4g} s lies outside its window ({start:.4g} s to {end:.4g} s)")
    return area - (first * (step - start) + last * (end - step))


def step_time(area, first, last, start, end):
    """Time of the ideal step from first at start to last at end that has the given area."""
    if first == last:
        raise MeasureError(f"no step from {start:.4g} s to {end:.4g} s")
    return (area - last * end + first * start) / (first - last)


def step_charge(time, signal, start, end, step):
    """Area of the signal over [start, end] beyond an ideal step at time step.

    The step runs from the signal's value at start to its value at end.
    """
    return beyond_step(*span(time, signal, start, end), start, end, step)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle_ns(time, signal, edge_time, final, band, end_time=None):
    """Time in ns from edge_time until the signal last leaves final +/- band.

    time is in seconds and may be irregular. Only samples from edge_time to
    end_time (the end of the record by default) count, so a later edge can be
    cut off. The re-entry into the band is interpolated linearly between the
    samples on either side of it. A signal that never leaves the band gives 0,
    and one that is still outside at end_time fails.
    """
    time, signal = record(time, signal, "settle")
    if not band > 0:
        raise MeasureError("settle band must be positive")
    if end_time is None:
        end_time = time[-1]
    if not time[0] <= edge_time < end_time <= time[-1]:
        raise MeasureError(f"window {edge_time:g} s to {end_time:g} s lies outside the record")

    after = np.nonzero((time >= edge_time) & (time <= end_time))[0]
    error = signal[after] - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last == after.size - 1:
        raise MeasureError(f"signal still outside the band at the end of the window, "
                           f"{error[last]:+.4g} from final")

    i = after[last]
    boundary = final + math.copysign(band, error[last])
    step = signal[i + 1] - signal[i]
    fraction = (boundary - signal[i]) / step if step != 0 else 0.0
    crossing = time[i] + fraction * (time[i + 1] - time[i])
    return max(crossing - edge_time, 0.0) * 1e9


def worst_settle(results):
    """The (direction, settle time) pair with the longest settle time."""
    results = list(results)
    if not results:
        raise MeasureError("no settle results")
    for direction, value in results:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"settle result of {direction!r} is not a number")
    return max(results, key=lambda result: result[1])


# ---------------------------------------------------------------------------
# Static linearity
# ---------------------------------------------------------------------------

@dataclass
class Linearity:
    levels: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    dnl_max: float
    inl_max: float
    lsb: float


def required_codes():
    binary = [1 << j for j in range(BINARY_BITS)]
    return sorted(set([0] + binary + list(range(0, CODES, UNARY_STEP)) + [CODES - 1]))


def _check_codes(table, what):
    checked = {}
    for code, value in table.items():
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"{what}: code {code!r} is not an integer")
        if not 0 <= code < CODES:
            raise MeasureError(f"{what}: code {code} lies outside 0..{CODES - 1}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{what}: level of code {code} is {value!r}")
        if not math.isfinite(value):
            raise MeasureError(f"{what}: level of code {code} is {value}")
        checked[int(code)] = value
    return checked


def static_linearity(levels):
    """All 1,024 levels by superposition, and DNL and INL against the endpoint line.

    levels maps code to differential output current and must hold codes 0,
    1, 2, 4, 8, 16, every multiple of 32 and 1023; other codes are ignored.
    Code c is built as out(32 (c >> 5)) plus the binary weights
    out(2^j) - out(0) of its set low bits, so each unary cell is weighed at
    its own operating level. The endpoint line runs through the measured
    levels of codes 0 and 1023, so the built level of 1023 carries the
    superposition error there. dnl[c] is the step into code c (dnl[0] = 0).
    """
    measured = _check_codes(levels, "static linearity")
    missing = [code for code in required_codes() if code not in measured]
    if missing:
        raise MeasureError(f"static linearity: codes missing: {missing}")

    zero = measured[0]
    weights = np.array([measured[1 << j] - zero for j in range(BINARY_BITS)])
    codes = np.arange(CODES)
    low_bits = (codes[:, None] >> np.arange(BINARY_BITS)) & 1
    built = np.array([measured[UNARY_STEP * (code // UNARY_STEP)] for code in codes])
    built = built + low_bits @ weights

    lsb = (measured[CODES - 1] - zero) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("static linearity: codes 0 and 1023 give the same level")

    inl = (built - (zero + codes * lsb)) / lsb
    dnl = np.zeros(CODES)
    dnl[1:] = np.diff(built) / lsb - 1
    return Linearity(built, dnl, inl, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), lsb)


def superposition_error(levels, direct):
    """Largest |built - measured| in LSB over held-out codes measured directly.

    levels is a Linearity, whose LSB is used, or an array of the 1,024 built
    levels, whose endpoints give the LSB; direct maps code to measured level.
    """
    if isinstance(levels, Linearity):
        lsb = levels.lsb
        levels = levels.levels
    else:
        levels = np.asarray(levels, dtype=float)
        lsb = (levels[-1] - levels[0]) / (CODES - 1) if levels.shape == (CODES,) else 0.0
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"superposition: levels must be {CODES} finite values")
    if lsb == 0:
        raise MeasureError("superposition: the endpoints give a zero LSB")
    measured = _check_codes(direct, "superposition")
    if not measured:
        raise MeasureError("superposition: no held-out codes")
    return max(abs(levels[code] - value) / abs(lsb) for code, value in measured.items())
