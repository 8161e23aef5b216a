# ===========================================================================
# wakeup.py: wake-up time from power-down with the LO running
# ===========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from reimix import spectrum

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
F_LO          = 76.9e9
RELEASE       = 1e-9
STRETCH       = 77 / F_LO
GRID          = 10e-12

VOLTAGE_BAND  = 5e-3
CURRENT_BAND  = 0.02
VOLTAGE_DRIFT = 1e-3
CURRENT_DRIFT = 0.005

QUAD_TARGET_MA = 2.0
QUAD_TOLERANCE = 0.05

# Both TIA loops hold their common mode at VCM. A loop that settles on the
# wrong level, railed or latched, is further off than the loops' own offsets
# (46 mV at most, bench tia_loop).
VCM_WINDOW = 0.06
VCM_FOLLOWERS = ("if_cm", "x_cm")

# (figure name, kind, positive column, negative column or None); a pair of
# columns is read as its common mode
SIGNALS = (
    ("vbg",     "voltage", "v(xdut.xcore.vbg)", None),
    ("vbp",     "voltage", "v(xdut.vbp)",       None),
    ("vbn",     "voltage", "v(xdut.vbn)",       None),
    ("vcm",     "voltage", "v(xdut.vcm)",       None),
    ("vbq",     "voltage", "v(xdut.vbq)",       None),
    ("if_cm",   "voltage", "v(ifp)",            "v(ifn)"),
    ("x_cm",    "voltage", "v(xdut.xp)",        "v(xdut.xn)"),
    ("quad_ma", "current", "quad_ma",           None),
)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def period_average(time, signal, period, grid):
    """Mean over the preceding period, on a grid from time[0] + period to the end.

    A box of one LO period removes the LO and its harmonics, so the result
    follows the bias and not the ripple.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise spectrum.MeasurementError("waveform is not a pair of equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise spectrum.MeasurementError("waveform has non-finite samples")
    if np.any(np.diff(time) < 0):
        raise spectrum.MeasurementError("waveform time runs backwards")
    if time[-1] - time[0] < 2 * period:
        raise spectrum.MeasurementError(
            f"waveform covers {time[-1] - time[0]:.3g} s, less than two periods of {period:.3g} s")

    steps = np.diff(time)
    integral = np.concatenate(([0.0], np.cumsum(steps * (signal[1:] + signal[:-1]) / 2)))
    points = np.arange(time[0] + period, time[-1] + grid / 2, grid)
    points = points[points <= time[-1]]
    averages = (np.interp(points, time, integral)
                - np.interp(points - period, time, integral)) / period
    return points, averages


def settle_time(time, signal, band, start, relative=False, period=1 / F_LO, grid=GRID):
    """Time after start at which the period average last enters final +- band.

    The final value is the mean over the last stretch of whole LO periods,
    and a relative band is a fraction of it. Returns (seconds after start,
    final value).
    """
    final = spectrum.mean(time, signal, time[-1] - STRETCH, time[-1])
    band = spectrum._positive(band * abs(final) if relative else band, "band")
    points, averages = period_average(time, signal, period, grid)
    if points[0] > start:
        raise spectrum.MeasurementError(
            f"waveform starts at {time[0]:.3g} s, too late to see the release at {start:.3g} s")

    outside = np.flatnonzero(np.abs(averages - final) > band)
    if outside.size and outside[-1] == points.size - 1:
        raise spectrum.MeasurementError(
            f"never settled: the last average is {averages[-1] - final:.3g} from the final value")
    entered = points[outside[-1] + 1] if outside.size else points[0]
    return max(entered - start, 0.0), final


def drift(time, signal):
    """Mean over the last stretch less the mean over the stretch before it."""
    end = time[-1]
    late = spectrum.mean(time, signal, end - STRETCH, end)
    early = spectrum.mean(time, signal, end - 2 * STRETCH, end - STRETCH)
    return late - early


def analyse(data, start=RELEASE):
    """Settling time and final value of every signal, and the wake-up time.

    Raises MeasurementError on a missing column, an unsettled end, a signal
    that never enters its band, a quad current off its target or a loop's
    common mode off VCM.
    """
    if "time" not in data:
        raise spectrum.MeasurementError("no time column")
    time = np.asarray(data["time"], dtype=float)

    results = {}
    for name, kind, positive, negative in SIGNALS:
        columns = [positive] if negative is None else [positive, negative]
        missing = [column for column in columns if column not in data]
        if missing:
            raise spectrum.MeasurementError(f"no waveform named {', '.join(missing)}")
        signal = sum(np.asarray(data[column], dtype=float) for column in columns) / len(columns)

        current = kind == "current"
        seconds, final = settle_time(time, signal, CURRENT_BAND if current else VOLTAGE_BAND,
                                     start, relative=current)
        tolerance = CURRENT_DRIFT * abs(final) if current else VOLTAGE_DRIFT
        change = drift(time, signal)
        if abs(change) > tolerance:
            raise spectrum.MeasurementError(
                f"{name} still drifts by {change:.3g} over the last {STRETCH * 1e9:.3g} ns "
                f"(tolerance {tolerance:.3g})")
        results[name] = (seconds, final)

    quad = results["quad_ma"][1]
    if abs(quad / QUAD_TARGET_MA - 1) > QUAD_TOLERANCE:
        raise spectrum.MeasurementError(
            f"quad current ends at {quad:.4g} mA, more than {100 * QUAD_TOLERANCE:g}% "
            f"from {QUAD_TARGET_MA:g} mA")
    vcm_offsets(results)

    slowest = max(results, key=lambda name: results[name][0])
    return results, slowest


def vcm_offsets(results):
    """Final IF and XP/XN common modes less the final VCM, and the larger.

    Returns ({name: offset in volts}, name of the larger magnitude). Raises
    MeasurementError if either lies outside VCM_WINDOW.
    """
    for name in ("vcm",) + VCM_FOLLOWERS:
        if name not in results:
            raise spectrum.MeasurementError(f"no final value for {name}")
    vcm = results["vcm"][1]
    offsets = {name: results[name][1] - vcm for name in VCM_FOLLOWERS}
    worst = max(offsets, key=lambda name: abs(offsets[name]))
    for name, offset in offsets.items():
        if not np.isfinite(offset) or abs(offset) > VCM_WINDOW:
            raise spectrum.MeasurementError(
                f"{name} ends {1e3 * offset:.3g} mV from VCM, outside "
                f"+-{1e3 * VCM_WINDOW:g} mV")
    return offsets, worst


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise spectrum.MeasurementError("SIGNOFF_DIR is not set")
        data = spectrum.read_waveforms(Path(folder) / "wakeup.txt")
        results, slowest = analyse(data)
    except spectrum.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, (seconds, final) in results.items():
        print(f"settle_{name}_ns = {seconds * 1e9:.4g}")
        print(f"final_{name} = {final:.6g}")
    offsets, worst = vcm_offsets(results)
    for name, offset in offsets.items():
        print(f"{name}_from_vcm_mv = {offset * 1e3:.4g}")
    print(f"cm_from_vcm_mv = {offsets[worst] * 1e3:.4g}")
    print(f"slowest signal: {slowest}")
    print(f"time_ns = {results[slowest][0] * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
