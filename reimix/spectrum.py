# ===========================================================================
# spectrum.py: tones, gain and isolation from ngspice waveforms
# ===========================================================================

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

COHERENCE_TOLERANCE = 1e-6
POINTS_PER_PERIOD   = 10
SERIES_TERMS        = 16
RF_PRESENCE         = 1e-3
IF_PRESENCE         = 1e-9

# A waveform may end this fraction of the window short of it, so that a window
# computed as start plus length still fits a record that ends at tstop.
COVERAGE_SLACK = 1e-9

# Steps shorter than this fraction of the window are breakpoint repeats.
REPEAT_FRACTION = 1e-9


class MeasurementError(Exception):
    """A waveform, window or figure that cannot be measured."""


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each header name, as written (e.g. 'time', 'v(IFP)'),
    to its column.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read waveforms ({error})") from error

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header_number, names = lines[0]
    if "time" not in names:
        raise MeasurementError(
            f"{path}: line {header_number}: header has no 'time' column")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: line {header_number}: repeated column name")
    if len(lines) == 1:
        raise MeasurementError(f"{path}: no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}: line {number}: non-finite value")
        rows.append(row)

    values = np.array(rows)
    data = {name: values[:, column] for column, name in enumerate(names)}

    backwards = np.flatnonzero(np.diff(data["time"]) < 0)
    if backwards.size:
        number = lines[backwards[0] + 2][0]
        raise MeasurementError(f"{path}: line {number}: time runs backwards")
    return data


def differential(data, positive, negative):
    """data[positive] - data[negative]."""
    missing = [name for name in (positive, negative) if name not in data]
    if missing:
        raise MeasurementError(
            f"no waveform named {', '.join(missing)} (have {', '.join(data)})")
    return np.asarray(data[positive], dtype=float) - np.asarray(data[negative], dtype=float)


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite: {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, got {value:.6g}")
    return value


def _tolerance(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not value >= 0:
        raise MeasurementError(f"{name} must be non-negative, got {value}")
    return value


def _numbers(values, name):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a list of numbers ({error})") from error
    if not values:
        raise MeasurementError(f"{name}: empty list")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: value {index} is not finite: {value}")
    return values


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(
            f"time and signal must be one-dimensional and of one length, "
            f"got shapes {time.shape} and {signal.shape}")
    if time.size < 2:
        raise MeasurementError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform has non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("waveform time runs backwards")
    return time, signal


def _covered(time, start, stop):
    if not stop > start:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] s is empty")
    slack = COVERAGE_SLACK * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"waveform is truncated: data cover [{time[0]:.6g}, {time[-1]:.6g}] s, "
            f"window is [{start:.6g}, {stop:.6g}] s")


def _coherent(frequency, start, stop):
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > COHERENCE_TOLERANCE * periods:
        raise MeasurementError(
            f"window is not coherent: [{start:.6g}, {stop:.6g}] s holds "
            f"{periods:.9g} periods of {frequency:.9g} Hz")


# ---------------------------------------------------------------------------
# Fourier integral of the cubic spline
# ---------------------------------------------------------------------------

def _phi(order, z):
    """phi_order(z), the sum over m of z**m / (m + order)!, by Horner."""
    result = np.full_like(z, 1 / math.factorial(SERIES_TERMS + order))
    for m in range(SERIES_TERMS - 1, -1, -1):
        result = result * z + 1 / math.factorial(m + order)
    return result


def _fourier_integral(time, signal, frequency, start, stop):
    """Integral of s(t) exp(-j w t) over [start, stop], s the cubic spline of the samples.

    On the step [t_k, t_k + h] the spline is s(t_k + u) = sum of s^(n)(t_k) u**n / n!
    for n up to 3, and
        integral of (u**n / n!) exp(-j w (t_k + u)) du over [0, h]
            = exp(-j w (t_k + h)) h**(n+1) phi_{n+1}(j w h).
    """
    first = max(np.searchsorted(time, start, side="right") - 3, 0)
    last = min(np.searchsorted(time, stop, side="left") + 3, time.size)
    time, signal = time[first:last], signal[first:last]

    # Keep the last sample of a repeated time, because a cubic through a
    # near-zero step rings.
    keep = np.append(np.diff(time) > REPEAT_FRACTION * (stop - start), True)
    time, signal = time[keep], signal[keep]

    knots = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    steps = np.diff(knots)

    # The step limit also keeps |w h| below 2 pi / 10, where the series of
    # _phi is exact to rounding.
    if frequency > 0 and steps.max() * frequency > 1 / POINTS_PER_PERIOD:
        raise MeasurementError(
            f"waveform is undersampled: a step of {steps.max():.3g} s is above "
            f"1/{POINTS_PER_PERIOD} of the period at {frequency:.9g} Hz")

    spline = CubicSpline(time, signal)
    omega = 2 * math.pi * frequency
    z = 1j * omega * steps
    segments = sum(spline(knots[:-1], n) * steps ** (n + 1) * _phi(n + 1, z)
                   for n in range(4))
    return np.sum(np.exp(-1j * omega * knots[1:]) * segments)


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def tone(time, signal, frequency, start, stop):
    """Complex peak amplitude A of Re(A exp(j 2 pi f t)) in the signal over [start, stop]."""
    time, signal = _waveform(time, signal)
    frequency = _positive(frequency, "frequency")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    _covered(time, start, stop)
    _coherent(frequency, start, stop)
    return complex(2 / (stop - start) * _fourier_integral(time, signal, frequency, start, stop))


def _mean(time, signal, start, stop):
    return (_fourier_integral(time, signal, 0.0, start, stop) / (stop - start)).real


def mean(time, signal, start, stop):
    """Time average of the signal over [start, stop]."""
    time, signal = _waveform(time, signal)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    _covered(time, start, stop)
    return float(_mean(time, signal, start, stop))


def peak(time, signal, start, stop):
    """Largest sample of the signal in [start, stop]."""
    time, signal = _waveform(time, signal)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    _covered(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no sample in [{start:.6g}, {stop:.6g}] s")
    return float(np.max(signal[inside]))


def tone_share(time, signal, frequency, start, stop):
    """Power of the tone at frequency over the signal's AC power in [start, stop]."""
    amplitude = abs(tone(time, signal, frequency, start, stop))
    time, signal = _waveform(time, signal)
    average = _mean(time, signal, start, stop)
    power = _mean(time, (signal - average) ** 2, start, stop)
    if not power > 0:
        raise MeasurementError(f"no AC power in [{start:.6g}, {stop:.6g}] s")
    return amplitude ** 2 / 2 / power


def conversion_gain_db(time, v_if, v_rf, f_rf, f_lo, start, stop):
    """20 log10(|IF tone at f_rf - f_lo| / |RF tone at f_rf|) of a downconverter."""
    f_rf = _positive(f_rf, "f_rf")
    f_lo = _positive(f_lo, "f_lo")
    if f_rf <= f_lo:
        raise MeasurementError(
            f"f_rf {f_rf:.9g} Hz must be above f_lo {f_lo:.9g} Hz for a downconverter")

    rf_amplitude = abs(tone(time, v_rf, f_rf, start, stop))
    time, v_rf = _waveform(time, v_rf)
    excursion = np.ptp(v_rf[(time >= start) & (time <= stop)]) / 2
    if excursion == 0 or rf_amplitude < RF_PRESENCE * excursion:
        raise MeasurementError(
            f"no RF tone at {f_rf:.9g} Hz: {rf_amplitude:.3g} V against an "
            f"excursion of {excursion:.3g} V")

    if_amplitude = abs(tone(time, v_if, f_rf - f_lo, start, stop))
    if if_amplitude < IF_PRESENCE * rf_amplitude:
        raise MeasurementError(
            f"no IF tone at {f_rf - f_lo:.9g} Hz: {if_amplitude:.3g} V against "
            f"{rf_amplitude:.3g} V of RF")
    return 20 * math.log10(if_amplitude / rf_amplitude)


def assert_settled(time, signal, frequency, start, stop, shift,
                   mean_tolerance, amplitude_tolerance_db):
    """Refuse [start, stop] if its mean or tone differs from [start - shift, stop - shift].

    An infinite tolerance leaves that quantity unchecked (e.g. the tone of a
    common-mode signal).
    """
    shift = _positive(shift, "shift")
    mean_tolerance = _tolerance(mean_tolerance, "mean tolerance")
    amplitude_tolerance_db = _tolerance(amplitude_tolerance_db, "amplitude tolerance")

    late = tone(time, signal, frequency, start, stop)
    early = tone(time, signal, frequency, start - shift, stop - shift)
    time, signal = _waveform(time, signal)

    drifts = []
    mean_drift = _mean(time, signal, start, stop) - _mean(time, signal, start - shift, stop - shift)
    if abs(mean_drift) > mean_tolerance:
        drifts.append(f"mean drifts by {mean_drift:.3g} V (tolerance {mean_tolerance:.3g} V)")

    if math.isfinite(amplitude_tolerance_db):
        if abs(early) == 0 or abs(late) == 0:
            raise MeasurementError(f"no tone at {frequency:.9g} Hz to compare for settling")
        amplitude_drift_db = 20 * math.log10(abs(late) / abs(early))
        if abs(amplitude_drift_db) > amplitude_tolerance_db:
            drifts.append(
                f"amplitude at {frequency:.9g} Hz drifts by {amplitude_drift_db:.3g} dB "
                f"(tolerance {amplitude_tolerance_db:.3g} dB)")

    if drifts:
        raise MeasurementError(
            f"not settled between [{start - shift:.6g}, {stop - shift:.6g}] s and "
            f"[{start:.6g}, {stop:.6g}] s: " + ", and ".join(drifts))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def flatness_db(reference_db, values_db):
    """Largest absolute difference in dB between any value and the reference."""
    reference = _number(reference_db, "reference")
    values = _numbers(values_db, "flatness values")
    return max(abs(value - reference) for value in values)


def worst(values, largest=False):
    """(index, value) of the smallest value, or of the largest with largest=True."""
    values = _numbers(values, "values")
    pick = max if largest else min
    index = pick(range(len(values)), key=values.__getitem__)
    return index, values[index]


def dbm_to_peak_volts(dbm, resistance_ohm):
    """Peak amplitude of a tone that delivers dbm into resistance_ohm."""
    dbm = _number(dbm, "power")
    resistance = _positive(resistance_ohm, "resistance")
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


def isolation_db(available_dbm, amplitude_v, resistance_ohm):
    """Available power less the power of a tone of peak amplitude_v into resistance_ohm."""
    available = _number(available_dbm, "available power")
    amplitude = _positive(amplitude_v, "amplitude")
    resistance = _positive(resistance_ohm, "resistance")
    delivered_dbm = 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)
    return available - delivered_dbm
