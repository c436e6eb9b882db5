# ==============================================================================
# measure.py   waveform and spectrum measurements for the benches
# ==============================================================================

import math
import os

import numpy as np


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def record_path(argv, name):
    """The record named on the command line, else name in $SIGNOFF_DIR."""
    if len(argv) > 2:
        raise ValueError(f"one record at most, {len(argv) - 1} given")
    if len(argv) == 2:
        return argv[1]

    # An empty folder would join to a bare name in the working folder.
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set and no file was given")
    return os.path.join(folder, name)


def read_wrdata(path):
    """Read an ngspice wrdata file with one header line of vector names.

    Returns (names, array) with one column per name.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    names = lines[0].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: first line is not a header of names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN")
        rows.append(values)
    return names, np.array(rows)


def traces(path):
    """Read a wrdata record and return a lookup of its columns by lower-case name.

    The lookup raises ValueError for a column the record does not hold.
    """
    names, data = read_wrdata(path)
    column = {name.lower(): k for k, name in enumerate(names)}

    def trace(name):
        if name not in column:
            raise ValueError(f"{path}: column {name} missing")
        return data[:, column[name]]

    return trace


def environment(name):
    """A number that sign-off passes in the environment, such as SIGNOFF_VDD."""
    if name not in os.environ:
        raise ValueError(f"{name} is not set")
    return float(os.environ[name])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _record(x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 4:
        raise ValueError("record must be one-dimensional with at least 4 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds NaN or infinity")
    return x


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def _amplitudes(x):
    """One-sided amplitude per bin of a coherent record."""
    n = x.size
    amplitude = np.abs(np.fft.rfft(x)) * 2.0 / n
    amplitude[0] /= 2.0
    if n % 2 == 0:
        amplitude[-1] /= 2.0
    return amplitude


def _fold(k, n):
    k %= n
    return n - k if k > n // 2 else k


def sndr_db(x, signal_bin):
    """SNDR of a coherent record in dB, every bin but DC counting as noise."""
    x = _record(x)
    amplitude = _amplitudes(x)
    if not 0 < signal_bin < amplitude.size:
        raise ValueError(f"signal bin {signal_bin} outside 1..{amplitude.size - 1}")

    # Nyquist bin holds a real cosine of full amplitude, not half of a pair
    power = amplitude ** 2 / 2.0
    if x.size % 2 == 0:
        power[-1] = amplitude[-1] ** 2
    signal = power[signal_bin]
    noise = power[1:].sum() - signal
    if signal <= 0.0:
        raise ValueError("no signal in the signal bin")
    if noise <= 0.0:
        return math.inf
    return 10.0 * math.log10(signal / noise)


def harmonic_dbc(x, signal_bin, order):
    """Harmonic of the given order relative to the fundamental in dBc, aliased."""
    x = _record(x)
    amplitude = _amplitudes(x)
    if not 0 < signal_bin < amplitude.size:
        raise ValueError(f"signal bin {signal_bin} outside 1..{amplitude.size - 1}")
    if order < 2:
        raise ValueError("harmonic order must be 2 or more")
    harmonic = amplitude[_fold(order * signal_bin, x.size)]
    if amplitude[signal_bin] <= 0.0:
        raise ValueError("no signal in the signal bin")
    if harmonic <= 0.0:
        return -math.inf
    return 20.0 * math.log10(harmonic / amplitude[signal_bin])


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def poly_fit(x, y, order=3):
    """Least-squares polynomial coefficients a0..a_order."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("x and y must be one-dimensional and of equal length")
    if x.size <= order:
        raise ValueError(f"{x.size} points cannot fit order {order}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinity in the fit data")
    return np.polynomial.polynomial.polyfit(x, y, order)


def hd3_dbc(a1, a3, amplitude):
    """HD3 of a cubic nonlinearity in dBc at the given input amplitude."""
    if a1 == 0.0 or not all(map(math.isfinite, (a1, a3, amplitude))):
        raise ValueError("a1 must be finite and nonzero")
    if a3 == 0.0 or amplitude == 0.0:
        return -math.inf
    return 20.0 * math.log10(abs(a3) * amplitude ** 2 / (4.0 * abs(a1)))


# A converter that is dead, inverted or at half gain still lies close to its
# own best line, so the fitted gain is held to this range before the
# residual means anything.
GAIN_RANGE = (0.9, 1.1)     # code per LSB


def transfer_error_lsb(x, codes, lsb=1.0):
    """Largest distance of the codes from their best straight line, in LSB.

    x is scaled by lsb before the fit. Offset and gain are removed, so the
    result is the residual in code steps. A fitted gain outside GAIN_RANGE
    raises ValueError.
    """
    try:
        x = np.asarray(x, dtype=float) / lsb
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("transfer data are not numbers") from None
    if x.shape != codes.shape or x.ndim != 1 or x.size < 3:
        raise ValueError("x and codes must be one-dimensional, equal and at least 3 long")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(codes))):
        raise ValueError("NaN or infinity in the transfer data")
    if np.ptp(x) == 0.0:
        raise ValueError("the input does not move")

    offset, gain = np.polynomial.polynomial.polyfit(x, codes, 1)
    low, high = GAIN_RANGE
    if not low <= gain <= high:
        raise ValueError(f"fitted gain of {gain:.4f} code per LSB lies outside {low} to {high}")
    return float(np.max(np.abs(codes - (offset + gain * x))))


# ------------------------------------------------------------------------------
# Digital outputs
# ------------------------------------------------------------------------------

def bus_codes(times, bits, sample_times, threshold):
    """Codes of a bus (bits MSB first) sampled by linear interpolation."""
    times = np.asarray(times, dtype=float)
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) < 0.0):
        raise ValueError("times must be one-dimensional and non-decreasing")
    if len(bits) == 0:
        raise ValueError("no bits")
    if sample_times.min() < times[0] or sample_times.max() > times[-1]:
        raise ValueError("sample time outside the waveform")

    codes = np.zeros(sample_times.size, dtype=np.int64)
    for bit in bits:
        bit = np.asarray(bit, dtype=float)
        if bit.shape != times.shape or not np.all(np.isfinite(bit)):
            raise ValueError("bit waveform does not match times or holds NaN")
        level = np.interp(sample_times, times, bit) > threshold
        codes = (codes << 1) | level.astype(np.int64)
    return codes


def edges(times, signal, level):
    """Rising and falling crossings of level, interpolated between points."""
    times = np.asarray(times, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if times.ndim != 1 or times.shape != signal.shape or times.size < 2:
        raise ValueError("times and signal must be one-dimensional and equal in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(signal))):
        raise ValueError("NaN or infinity in the waveform")
    if np.any(np.diff(times) < 0.0):
        raise ValueError("times must be non-decreasing")

    def cross(index):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        return times[index] + fraction * (times[index + 1] - times[index])

    high = signal > level
    rises = cross(np.nonzero(~high[:-1] & high[1:])[0])
    falls = cross(np.nonzero(high[:-1] & ~high[1:])[0])
    return rises, falls


def wake_ns(times, codes, dv, release_time, settled_code, tolerance=1):
    """Wake-up time in ns from the release to DV high and codes settled.

    The later of the first DV and the last code more than tolerance from
    settled_code counts. A DV glitch before the wake shortens this figure,
    so the wake bench reads release_wake_ns instead.
    """
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes)
    dv = np.asarray(dv, dtype=bool)
    if not (times.shape == codes.shape == dv.shape) or times.ndim != 1:
        raise ValueError("times, codes and dv must be equal in length")
    if not np.all(np.isfinite(times)):
        raise ValueError("NaN in times")
    if not dv.any():
        raise ValueError("DV never rises")

    ready = times[np.argmax(dv)]
    wrong = np.abs(codes.astype(np.int64) - settled_code) > tolerance
    if wrong.any():
        ready = max(ready, times[wrong].max())
    return (ready - release_time) * 1e9


def ideal_code(vin, vref):
    """Code that a differential input calls for, 128 + floor(vin / LSB).

    1 LSB is 2 vref / 256. The coarse level cancels from 16 C + F as long
    as the fine count stays within 0 to 31.
    """
    if not (math.isfinite(vin) and math.isfinite(vref)) or vref <= 0.0:
        raise ValueError("input and reference must be finite, the reference positive")
    code = 128 + math.floor(vin * 128.0 / vref)
    if not 0 <= code <= 255:
        raise ValueError(f"input of {vin:.4f} V lies outside the full scale of +/-{vref:.4f} V")
    return code


def release_wake_ns(times, codes, release, expected, dv_rise, tolerance=1):
    """Wake-up time in ns of one release, from the codes read after it.

    The later of the first read after the last DV rise and the read that
    follows the last code more than tolerance from the expected code counts.
    expected is one code, or one code for each read.
    """
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes)
    if times.ndim != 1 or times.shape != codes.shape or times.size == 0:
        raise ValueError("times and codes must be one-dimensional, equal and not empty")
    if not (np.all(np.isfinite(times)) and math.isfinite(dv_rise)):
        raise ValueError("NaN or infinity in the read times")
    if np.any(np.diff(times) <= 0.0):
        raise ValueError("read times must increase")
    if dv_rise < release:
        raise ValueError("DV rise lies before the release")

    after = np.nonzero(times >= dv_rise)[0]
    if after.size == 0:
        raise ValueError("no code is read after the last DV rise")
    ready = times[after[0]]

    expected = np.broadcast_to(np.asarray(expected, dtype=np.int64), codes.shape)
    wrong = np.nonzero(np.abs(codes.astype(np.int64) - expected) > tolerance)[0]
    if wrong.size:
        if wrong[-1] == codes.size - 1:
            raise ValueError(f"last code {codes[-1]} lies more than {tolerance} LSB "
                             f"from {expected[-1]}")
        ready = max(ready, times[wrong[-1] + 1])
    return (ready - release) * 1e9


def flagged_bad(codes, dv, expected, tolerance=1):
    """Number of codes marked valid that lie more than tolerance from expected,
    one code or one code for each read."""
    codes = np.asarray(codes)
    dv = np.asarray(dv, dtype=bool)
    if codes.shape != dv.shape:
        raise ValueError("codes and dv must be equal in length")
    wrong = np.abs(codes.astype(np.int64) - expected) > tolerance
    return int(np.count_nonzero(wrong & dv))


def worst(values, key="max"):
    """Worst of a list of values: the largest (max), the smallest (min), or
    the one of largest magnitude with its sign (abs)."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if any(math.isnan(value) for value in values):
        raise ValueError("NaN among the values")
    if key == "max":
        return max(values)
    if key == "min":
        return min(values)
    if key == "abs":
        return max(values, key=abs)
    raise ValueError(f"key must be max, min or abs, not {key!r}")
