# ===========================================================================
# model.py: behavioural model of the mixer from bench parameters
# ===========================================================================

import argparse
import json
import math
import numbers
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from reimix import spectrum

THETA_POINTS    = 720
MINIMUM_POINTS  = 5
T_SOURCE        = 290.0
SEARCH_START    = -60.0
SEARCH_STEP     = 0.1
SEARCH_XTOL     = 1e-9

# The largest power is backed off by this much, because its pin amplitude can
# round to just outside the curve.
RANGE_MARGIN_DB = 1e-6


class ModelError(Exception):
    """A parameter file or a figure that the model cannot give."""


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
# Attribute names are the JSON paths with the dots replaced by underscores.

@dataclass(frozen=True)
class Parameters:
    corner:                       str
    temp_c:                       float
    f_rf_hz:                      float
    f_lo_hz:                      float
    f_if_hz:                      float
    source_ohm:                   float
    lo_dbm:                       float
    g_m_s:                        float
    input_ratio:                  float    # 1
    t:                            float    # 1
    eta:                          float    # 1
    z_t_ohm:                      float
    gm_curve_v_diff_v:            tuple
    gm_curve_i_diff_a:            tuple
    tia_curve_i_diff_a:           tuple
    tia_curve_v_out_v:            tuple
    noise_rf_noise_factor:        float    # 1, DSB
    noise_if_output_v2_per_hz:    float
    leakage_feedthrough_v_per_v:  float
    leakage_reverse_v_per_v:      float
    leakage_vbe_sigma_v:          float


# (JSON path, check) of every single value
SCALARS = (
    (("corner",),                          "text"),
    (("temp_c",),                          "finite"),
    (("f_rf_hz",),                         "positive"),
    (("f_lo_hz",),                         "positive"),
    (("f_if_hz",),                         "positive"),
    (("source_ohm",),                      "positive"),
    (("lo_dbm",),                          "finite"),
    (("g_m_s",),                           "positive"),
    (("input_ratio",),                     "positive"),
    (("t",),                               "positive"),
    (("eta",),                             "positive"),
    (("z_t_ohm",),                         "positive"),
    (("noise", "rf_noise_factor"),         "factor"),
    (("noise", "if_output_v2_per_hz"),     "positive"),
    (("leakage", "feedthrough_v_per_v"),   "positive"),
    (("leakage", "reverse_v_per_v"),       "non-negative"),
    (("leakage", "vbe_sigma_v"),           "non-negative"),
)

# (group, x key, y key) of every DC curve
CURVES = (
    ("gm_curve",  "v_diff_v", "i_diff_a"),
    ("tia_curve", "i_diff_a", "v_out_v"),
)


def _attribute(path):
    return "_".join(path)


def _lookup(mapping, path):
    value = mapping
    for depth, key in enumerate(path):
        if not isinstance(value, dict):
            raise ModelError(f"{'.'.join(path[:depth])}: expected a group of fields")
        if key not in value:
            raise ModelError(f"{'.'.join(path)}: missing field")
        value = value[key]
    return value


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name}: not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name}: not finite: {value}")
    return value


def _scalar(value, name, check):
    if check == "text":
        if not isinstance(value, str) or not value.strip():
            raise ModelError(f"{name}: expected a non-empty text, got {value!r}")
        return value

    value = _number(value, name)
    if check == "positive" and not value > 0:
        raise ModelError(f"{name}: must be positive, got {value:.6g}")
    if check == "non-negative" and not value >= 0:
        raise ModelError(f"{name}: must not be negative, got {value:.6g}")
    if check == "factor" and not value >= 1:
        raise ModelError(f"{name}: a noise factor must be at least 1, got {value:.6g}")
    return value


def _curve(x, y, name="curve"):
    """The curve as two arrays, after the checks every curve must pass."""
    columns = []
    for values, label in ((x, "x"), (y, "y")):
        values = np.asarray(values)
        if values.ndim != 1 or values.dtype.kind not in "iuf":
            raise ModelError(f"{name}: {label} is not a list of numbers")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise ModelError(f"{name}: {label}[{bad[0]}] is not finite: {values[bad[0]]}")
        columns.append(values.astype(float))
    x, y = columns

    if x.size != y.size:
        raise ModelError(f"{name}: unequal lengths, {x.size} x values and {y.size} y values")
    if x.size < MINIMUM_POINTS:
        raise ModelError(f"{name}: {x.size} points, fewer than {MINIMUM_POINTS}")
    backwards = np.flatnonzero(np.diff(x) <= 0)
    if backwards.size:
        raise ModelError(f"{name}: x is not increasing at point {backwards[0] + 1}")
    if not x[0] < 0 < x[-1]:
        raise ModelError(f"{name}: x must span 0, covers [{x[0]:.6g}, {x[-1]:.6g}]")
    return x, y


def from_dict(mapping):
    """Parameters from the parsed parameter file."""
    if not isinstance(mapping, dict):
        raise ModelError("expected a JSON object at the top level")

    values = {}
    for path, check in SCALARS:
        values[_attribute(path)] = _scalar(_lookup(mapping, path), ".".join(path), check)

    for group, x_key, y_key in CURVES:
        x, y = _curve(_lookup(mapping, (group, x_key)), _lookup(mapping, (group, y_key)), group)
        if _slope_at_zero(CubicSpline(x, y)) == 0:
            raise ModelError(f"{group}: slope at 0 is zero")
        values[_attribute((group, x_key))] = tuple(x.tolist())
        values[_attribute((group, y_key))] = tuple(y.tolist())
    return Parameters(**values)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read parameters ({error})") from error
    try:
        mapping = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    try:
        return from_dict(mapping)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def to_dict(parameters):
    mapping = {}
    for path, _ in SCALARS:
        group = mapping
        for key in path[:-1]:
            group = group.setdefault(key, {})
        group[path[-1]] = getattr(parameters, _attribute(path))
    for group, x_key, y_key in CURVES:
        mapping[group] = {key: list(getattr(parameters, _attribute((group, key))))
                          for key in (x_key, y_key)}
    return mapping


def save(parameters, path):
    Path(path).write_text(json.dumps(to_dict(parameters), indent=2) + "\n")


# ---------------------------------------------------------------------------
# Describing function
# ---------------------------------------------------------------------------
# The curves are interpolated by a cubic spline. With a DC sweep in 10 mV steps
# it holds c(a) of a bare differential pair to about 1e-4, where straight lines
# between the points are off by about 1%. A hard corner rings in the spline, so
# a synthetic limiter must be sampled finely.

def _slope_at_zero(spline):
    return float(spline(0.0, 1))


# The power searches ask for the same two curves many hundred times.
@lru_cache(maxsize=16)
def _spline(x, y):
    return CubicSpline(x, y)


def emf_amplitude(dbm, ohm):
    """Open-circuit peak amplitude A = sqrt(8 R P) of a source of available power dbm."""
    dbm = _number(dbm, "power")
    ohm = _number(ohm, "resistance")
    if not ohm > 0:
        raise ModelError(f"resistance must be positive, got {ohm:.6g}")
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (dbm / 10))


def _reach(x):
    """Largest amplitude that a sine about 0 can have inside the curve."""
    return min(-x[0], x[-1])


def describing_factor(x, y, amplitude, name="curve"):
    """c(a) = Y1(a) / (s0 a), the first harmonic of y(a sin th) against the slope at 0."""
    x, y = _curve(x, y, name)
    a = _number(amplitude, f"{name}: amplitude")
    if not 0 < a <= _reach(x):
        raise ModelError(
            f"{name}: amplitude {a:.6g} is outside the curve, which covers "
            f"[{x[0]:.6g}, {x[-1]:.6g}]")

    spline = _spline(tuple(x.tolist()), tuple(y.tolist()))
    s0 = _slope_at_zero(spline)
    if s0 == 0:
        raise ModelError(f"{name}: slope at 0 is zero")

    # midpoint rule over one period
    theta = 2 * math.pi * (np.arange(THETA_POINTS) + 0.5) / THETA_POINTS
    y_1 = 2 / THETA_POINTS * np.sum(spline(a * np.sin(theta)) * np.sin(theta))
    return float(y_1 / (s0 * a))


def c_gm(p, v_in):
    return describing_factor(p.gm_curve_v_diff_v, p.gm_curve_i_diff_a, v_in, "gm_curve")


def c_tia(p, i_if):
    return describing_factor(p.tia_curve_i_diff_a, p.tia_curve_v_out_v, i_if, "tia_curve")


# ---------------------------------------------------------------------------
# Conversion gain and compression
# ---------------------------------------------------------------------------

def v_in(p, rf_dbm):
    """Differential RF pin amplitude."""
    return p.input_ratio * emf_amplitude(rf_dbm, p.source_ohm)


def i_if(p, rf_dbm):
    """Per-side IF current out of the quad."""
    v = v_in(p, rf_dbm)
    i_s = p.t * p.g_m_s * c_gm(p, v) * v
    return 2 / math.pi * p.eta * i_s


def conversion_gain_db(p, rf_dbm):
    """G_c = 20 log10(V_IF / v_in) at RF power rf_dbm."""
    current = i_if(p, rf_dbm)
    v_if = p.z_t_ohm * c_tia(p, current) * current
    if not v_if > 0:
        raise ModelError(f"IF amplitude at {rf_dbm:.6g} dBm is {v_if:.6g} V")
    return 20 * math.log10(v_if / v_in(p, rf_dbm))


def _small_signal_gain(p):
    return 2 / math.pi * p.eta * p.t * p.g_m_s * p.z_t_ohm


def small_signal_gain_db(p):
    """G_c0 = 20 log10((2/pi) eta T G_m Z_T)."""
    return 20 * math.log10(_small_signal_gain(p))


def _dbm_at_pin(p, amplitude):
    emf = amplitude / p.input_ratio
    return 10 * math.log10(emf ** 2 / (8 * p.source_ohm) / 1e-3)


def _first_crossing(function, low, high):
    """Lowest x in [low, high] where function(x) reaches 0, or None."""
    if function(low) >= 0:
        return low
    points = np.append(np.arange(low + SEARCH_STEP, high, SEARCH_STEP), high)
    previous = low
    for point in points:
        if function(point) >= 0:
            return brentq(function, previous, point, xtol=SEARCH_XTOL)
        previous = point
    return None


def top_dbm(p):
    """Largest RF power whose pin amplitude and IF current both lie inside their curves."""
    top = _dbm_at_pin(p, _reach(p.gm_curve_v_diff_v)) - RANGE_MARGIN_DB
    if top <= SEARCH_START:
        raise ModelError(f"gm_curve ends below the pin amplitude at {SEARCH_START:g} dBm")

    tia_reach = _reach(p.tia_curve_i_diff_a)
    beyond = _first_crossing(lambda dbm: i_if(p, dbm) - tia_reach, SEARCH_START, top)
    if beyond is None:
        return top
    if beyond == SEARCH_START:
        raise ModelError(f"tia_curve ends below the IF current at {SEARCH_START:g} dBm")
    return beyond - RANGE_MARGIN_DB


def p1db_dbm(p):
    """Lowest RF power at which G_c has fallen 1 dB below G_c0."""
    top = top_dbm(p)
    target = small_signal_gain_db(p) - 1
    compressed = _first_crossing(lambda dbm: target - conversion_gain_db(p, dbm), SEARCH_START, top)
    if compressed is None:
        raise ModelError(
            f"gain does not compress by 1 dB up to {top:.4g} dBm, "
            f"the largest RF power the curves cover")
    if compressed == SEARCH_START:
        raise ModelError(f"gain is already 1 dB down at {SEARCH_START:g} dBm")
    return compressed


# ---------------------------------------------------------------------------
# Noise and LO leakage
# ---------------------------------------------------------------------------

def noise_figure_db(p):
    """SSB noise figure estimate, 10 log10(2 F_rf + F_if), against a 290 K source."""
    source_density = 4 * BOLTZMANN * T_SOURCE * p.source_ohm
    emf_gain = _small_signal_gain(p) * p.input_ratio
    f_if = p.noise_if_output_v2_per_hz / (emf_gain ** 2 * source_density)
    return 10 * math.log10(2 * p.noise_rf_noise_factor + f_if)


def lo_rf_isolation_db(p, sigmas=3):
    """LO-to-RF isolation with the feedthrough and a sigmas-wide VBE offset added in phase."""
    sigmas = _number(sigmas, "sigmas")
    if sigmas < 0:
        raise ModelError(f"sigmas must not be negative, got {sigmas:.6g}")

    a_lo = emf_amplitude(p.lo_dbm, p.source_ohm)
    offset = 2 * sigmas * p.leakage_vbe_sigma_v
    v_leak = (p.leakage_feedthrough_v_per_v * a_lo
              + p.leakage_reverse_v_per_v * 2 / math.pi * offset)
    try:
        return spectrum.isolation_db(p.lo_dbm, v_leak, p.source_ohm)
    except spectrum.MeasurementError as error:
        raise ModelError(f"LO leakage: {error}") from error


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m reimix.model",
                                     description="Mixer figures from a parameter file.")
    parser.add_argument("parameters", help="model_parameters.json")
    parser.add_argument("--rf-dbm", type=float, default=-30.0, help="RF power for gain_db")
    arguments = parser.parse_args(argv[1:])

    try:
        p = load(arguments.parameters)
        results = (
            ("gain_db",              conversion_gain_db(p, arguments.rf_dbm)),
            ("small_signal_gain_db", small_signal_gain_db(p)),
            ("p1db_dbm",             p1db_dbm(p)),
            ("nf_ssb_db",            noise_figure_db(p)),
            ("lo_rf_db",             lo_rf_isolation_db(p)),
        )
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
