# ===========================================================================
# test_model.py: behavioural mixer model against closed forms
# ===========================================================================

import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from reimix import model, spectrum
from reimix.model import ModelError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

BOLTZMANN = 1.380649e-23
VT = 0.02585

G_M = 0.05
T = 1.2
ETA = 0.8
Z_T = 150.0
RATIO = 0.9
R_SOURCE = 100.0


def linear(low, high, slope, points=13):
    x = np.linspace(low, high, points)
    return x.tolist(), (slope * x).tolist()


def mapping(**changes):
    """A parameter mapping with linear curves, then the given top-level changes."""
    v, i_gm = linear(-0.6, 0.6, G_M)
    i_tia, v_out = linear(-3e-3, 3e-3, Z_T)
    values = {
        "corner": "tt", "temp_c": 27.0,
        "f_rf_hz": 77e9, "f_lo_hz": 76.9e9, "f_if_hz": 100e6,
        "source_ohm": R_SOURCE, "lo_dbm": -3.0,
        "g_m_s": G_M, "input_ratio": RATIO, "t": T, "eta": ETA, "z_t_ohm": Z_T,
        "gm_curve": {"v_diff_v": v, "i_diff_a": i_gm},
        "tia_curve": {"i_diff_a": i_tia, "v_out_v": v_out},
        "noise": {"rf_noise_factor": 2.0, "if_output_v2_per_hz": 1e-16},
        "leakage": {"feedthrough_v_per_v": 3e-3, "reverse_v_per_v": 0.0, "vbe_sigma_v": 1e-3},
    }
    values.update(changes)
    return values


def first_harmonic(function, amplitude, points=4096):
    """Sine amplitude of function(amplitude sin th) by a plain FFT."""
    theta = 2 * np.pi * np.arange(points) / points
    spectrum_ = np.fft.rfft(function(amplitude * np.sin(theta)))
    return -2 * spectrum_[1].imag / points


def limiter_factor(ratio):
    """c(a) of y = clip(x, -L, L) at a > L, with ratio = L / a."""
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))


# ---------------------------------------------------------------------------
# Source amplitude and known answer
# ---------------------------------------------------------------------------

def test_emf_is_twice_the_matched_amplitude():
    # 1e-12 relative: both are closed forms
    assert model.emf_amplitude(-30.0, 100.0) == pytest.approx(math.sqrt(8 * 100 * 1e-6), rel=1e-12)
    assert model.emf_amplitude(-3.0, 100.0) == pytest.approx(
        2 * spectrum.dbm_to_peak_volts(-3.0, 100.0), rel=1e-12)


def test_ideal_quad_with_linear_curves():
    p = model.from_dict(mapping(eta=1.0, t=1.0))
    expected = 20 * math.log10(2 / math.pi * G_M * Z_T)

    # 1e-6 dB: linear curves leave only rounding, and a lost factor of 2 is 6 dB
    assert model.conversion_gain_db(p, -30.0) == pytest.approx(expected, abs=1e-6)
    assert model.small_signal_gain_db(p) == pytest.approx(expected, abs=1e-6)


def test_small_signal_gain_carries_eta_and_t():
    p = model.from_dict(mapping())
    expected = 20 * math.log10(2 / math.pi * ETA * T * G_M * Z_T)
    assert model.small_signal_gain_db(p) == pytest.approx(expected, abs=1e-9)
    assert model.conversion_gain_db(p, -30.0) == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------------------
# Describing factor
# ---------------------------------------------------------------------------

def tanh_curve(step=5e-3, current=1e-3):
    x = np.arange(-0.6, 0.6 + step / 2, step)
    return x, current * np.tanh(x / (2 * VT))


@pytest.mark.parametrize("amplitude", [0.02, 0.1, 0.3, 0.55])
def test_tanh_factor_against_fft(amplitude):
    x, y = tanh_curve()
    slope = 1e-3 / (2 * VT)
    expected = first_harmonic(lambda v: 1e-3 * np.tanh(v / (2 * VT)), amplitude) / (slope * amplitude)

    # 1e-4 absolute on c, the accuracy asked of the integration on smooth curves
    assert model.describing_factor(x, y, amplitude) == pytest.approx(expected, abs=1e-4)


def test_tanh_factor_falls_with_amplitude():
    x, y = tanh_curve()
    factors = [model.describing_factor(x, y, a) for a in (0.01, 0.05, 0.2, 0.5)]
    assert np.all(np.diff(factors) < 0)
    assert factors[-1] < 0.3


def test_factor_tends_to_one():
    x, y = tanh_curve()
    # at 10 uV the cubic term of tanh is 1e-8 of the fundamental
    assert model.describing_factor(x, y, 1e-5) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("ratio", [1 / 1.2, 0.5, 1 / 2.9])
def test_limiter_factor_closed_form(ratio):
    limit = 1e-3
    x = np.linspace(-3e-3, 3e-3, 601)
    y = np.clip(x, -limit, limit)

    # 1e-4 absolute on c: the spline rings a little at the corners
    assert model.describing_factor(x, y, limit / ratio) == pytest.approx(
        limiter_factor(ratio), abs=1e-4)


def test_limiter_below_its_corner_is_linear():
    x = np.linspace(-3e-3, 3e-3, 601)
    y = np.clip(x, -1e-3, 1e-3)
    assert model.describing_factor(x, y, 0.5e-3) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("amplitude", [0.61, 0.0, -0.1])
def test_amplitude_outside_the_curve_fails(amplitude):
    x, y = tanh_curve()
    with pytest.raises(ModelError, match="outside the curve"):
        model.describing_factor(x, y, amplitude)


def test_gain_follows_gm_compression_at_the_pin():
    x, y = tanh_curve(step=5e-3, current=G_M * 2 * VT)
    values = mapping()
    values["gm_curve"] = {"v_diff_v": x.tolist(), "i_diff_a": y.tolist()}
    p = model.from_dict(values)

    rf_dbm = -25.0
    v_in = RATIO * math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (rf_dbm / 10))
    c_gm = first_harmonic(lambda v: np.tanh(v / (2 * VT)), v_in) / (v_in / (2 * VT))
    expected = 20 * math.log10(2 / math.pi * ETA * T * G_M * Z_T * c_gm)

    # 1e-3 dB is about 1e-4 on c
    assert c_gm < 0.9
    assert model.conversion_gain_db(p, rf_dbm) == pytest.approx(expected, abs=1e-3)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def test_p1db_of_hard_limited_tia():
    limit = 1e-3
    i_tia = np.linspace(-3e-3, 3e-3, 601)
    values = mapping()
    values["tia_curve"] = {"i_diff_a": i_tia.tolist(),
                           "v_out_v": (Z_T * np.clip(i_tia, -limit, limit)).tolist()}
    p = model.from_dict(values)

    # c_tia = 10^(-1/20) by the closed form, then back to the source
    ratio = brentq(lambda r: limiter_factor(r) - 10 ** (-1 / 20), 1e-6, 1.0)
    i_if = limit / ratio
    v_in = i_if / (2 / math.pi * ETA * T * G_M)
    emf = v_in / RATIO
    expected = 10 * math.log10(emf ** 2 / (8 * R_SOURCE) / 1e-3)

    # 0.05 dB
    assert model.p1db_dbm(p) == pytest.approx(expected, abs=0.05)


def test_linear_chain_has_no_p1db():
    p = model.from_dict(mapping())
    with pytest.raises(ModelError, match="does not compress by 1 dB"):
        model.p1db_dbm(p)


def test_power_beyond_the_curves_fails():
    p = model.from_dict(mapping())
    with pytest.raises(ModelError, match="outside the curve"):
        model.conversion_gain_db(p, 20.0)


# ---------------------------------------------------------------------------
# Noise and isolation
# ---------------------------------------------------------------------------

def test_noise_figure_by_hand():
    p = model.from_dict(mapping())

    gain = 2 / math.pi * ETA * T * G_M * Z_T
    source = 4 * BOLTZMANN * 290.0 * R_SOURCE
    f_if = 1e-16 / ((gain * RATIO) ** 2 * source)

    # the hand figures to 4 digits, the model to 1e-9 dB
    assert gain == pytest.approx(4.5837, rel=1e-4)
    assert f_if == pytest.approx(3.6692, rel=1e-4)
    assert model.noise_figure_db(p) == pytest.approx(10 * math.log10(2 * 2.0 + f_if), abs=1e-9)


@pytest.mark.parametrize("lo_dbm", [-3.0, 2.0])
def test_isolation_of_feedthrough_alone(lo_dbm):
    p = model.from_dict(mapping(lo_dbm=lo_dbm))

    # A_LO^2 / (2 R) is four times the available power, so 6.02 dB is taken off
    # and the LO power itself cancels
    assert model.lo_rf_isolation_db(p) == pytest.approx(-20 * math.log10(2 * 3e-3), abs=1e-9)


def test_offset_term_lowers_isolation():
    values = mapping()
    values["leakage"] = {"feedthrough_v_per_v": 3e-3, "reverse_v_per_v": 0.02, "vbe_sigma_v": 1e-3}
    p = model.from_dict(values)

    a_lo = math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (-3 / 10))
    v_leak = 3e-3 * a_lo + 0.02 * 2 / math.pi * 2 * 3 * 1e-3
    expected = -3.0 - 10 * math.log10(v_leak ** 2 / (2 * R_SOURCE) / 1e-3)

    assert model.lo_rf_isolation_db(p) == pytest.approx(expected, abs=1e-9)
    assert model.lo_rf_isolation_db(p) < -20 * math.log10(2 * 3e-3) - 0.1
    assert model.lo_rf_isolation_db(p, sigmas=0) == pytest.approx(
        -20 * math.log10(2 * 3e-3), abs=1e-9)


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def test_typical_file_gives_finite_figures():
    p = model.load(CASES / "model_parameters_tt.json")
    assert p.corner == "tt"

    gain = model.conversion_gain_db(p, -30.0)
    assert math.isfinite(gain)
    assert gain < model.small_signal_gain_db(p)
    for value in (model.p1db_dbm(p), model.noise_figure_db(p), model.lo_rf_isolation_db(p)):
        assert math.isfinite(value)


def test_save_and_load_round_trip(tmp_path):
    p = model.load(CASES / "model_parameters_tt.json")
    model.save(p, tmp_path / "copy.json")
    assert model.load(tmp_path / "copy.json") == p


def test_missing_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    with pytest.raises(ModelError, match="model_parameters.json: cannot read"):
        model.load(path)


def test_garbled_file_fails():
    with pytest.raises(ModelError, match="model_parameters_garbled.json: not JSON"):
        model.load(CASES / "model_parameters_garbled.json")


def without_vbe_sigma(values):
    del values["leakage"]["vbe_sigma_v"]


def unequal_tia(values):
    values["tia_curve"]["v_out_v"].pop()


def backwards_gm(values):
    x = values["gm_curve"]["v_diff_v"]
    x[3], x[4] = x[4], x[3]


def short_gm(values):
    values["gm_curve"] = {"v_diff_v": [-0.2, -0.1, 0.1, 0.2], "i_diff_a": [-0.01, -0.005, 0.005, 0.01]}


def one_sided_tia(values):
    values["tia_curve"]["i_diff_a"] = [0.1e-3 * (n + 1) for n in range(13)]


def flat_tia(values):
    values["tia_curve"]["v_out_v"] = [0.0] * 13


def set_field(name, value):
    def change(values):
        values[name] = value
    return change


@pytest.mark.parametrize("change, field", [
    (without_vbe_sigma,                     "leakage.vbe_sigma_v: missing field"),
    (unequal_tia,                           "tia_curve: unequal lengths"),
    (backwards_gm,                          "gm_curve: x is not increasing"),
    (short_gm,                              "gm_curve: 4 points"),
    (one_sided_tia,                         "tia_curve: x must span 0"),
    (flat_tia,                              "tia_curve: slope at 0 is zero"),
    (set_field("g_m_s", float("nan")),      "g_m_s: not finite"),
    (set_field("z_t_ohm", -150.0),          "z_t_ohm: must be positive"),
    (set_field("eta", 0.0),                 "eta: must be positive"),
    (set_field("t", "1.2"),                 "t: not a number"),
    (set_field("corner", ""),               "corner: expected a non-empty text"),
    (set_field("noise", {"rf_noise_factor": 0.5, "if_output_v2_per_hz": 1e-16}),
                                            "noise.rf_noise_factor: a noise factor must be at least 1"),
])
def test_bad_file_fails(tmp_path, change, field):
    values = copy.deepcopy(mapping())
    change(values)
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))

    with pytest.raises(ModelError) as error:
        model.load(path)
    assert str(error.value).startswith(f"{path}: {field}")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "reimix.model", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_prints_every_figure():
    result = run_cli(CASES / "model_parameters_tt.json", "--rf-dbm", "-35")
    assert result.returncode == 0, result.stderr

    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == [
        "gain_db", "small_signal_gain_db", "p1db_dbm", "nf_ssb_db", "lo_rf_db"]
    figures = {name: float(value) for name, value in lines}
    p = model.load(CASES / "model_parameters_tt.json")
    assert figures["gain_db"] == pytest.approx(model.conversion_gain_db(p, -35.0), abs=1e-4)


def test_cli_garbled_file_fails():
    result = run_cli(CASES / "model_parameters_garbled.json")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and "not JSON" in result.stderr


def test_cli_linear_chain_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(mapping()))
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "does not compress by 1 dB" in result.stderr
