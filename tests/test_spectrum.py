# ===========================================================================
# test_spectrum.py: spectrum measurement against known answers
# ===========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from reimix.spectrum import (
    MeasurementError,
    assert_settled,
    conversion_gain_db,
    dbm_to_peak_volts,
    differential,
    flatness_db,
    isolation_db,
    read_waveforms,
    tone,
    tone_share,
    worst,
)

CASES = Path(__file__).parent / "cases"

F_RF = 77.0e9
F_LO = 76.9e9
F_IF = 100e6


def jittered_time(stop, step, seed):
    """Steps of 0.5 to 1.5 times step from 0 to stop, with one repeated time."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / (0.5 * step)) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    middle = time.size // 2
    return np.insert(time, middle, time[middle])


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# ---------------------------------------------------------------------------
# Tone amplitude and phase
# ---------------------------------------------------------------------------

def test_tone_amplitude_and_phase_on_jittered_steps():
    time = jittered_time(0.5e-9, 1 / (40 * F_RF), seed=1)
    signal = 0.3 + cosine(time, 0.0125, F_RF, 0.7) + cosine(time, 0.004, 2 * F_RF)
    start = 0.1e-9

    amplitude = tone(time, signal, F_RF, start, start + 20 / F_RF)

    assert abs(amplitude) == pytest.approx(0.0125, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)


def test_incoherent_window_fails():
    time = jittered_time(0.5e-9, 1 / (40 * F_RF), seed=1)
    signal = cosine(time, 0.0125, F_RF)

    with pytest.raises(MeasurementError, match="not coherent"):
        tone(time, signal, F_RF, 0.1e-9, 0.1e-9 + 20.5 / F_RF)


# ---------------------------------------------------------------------------
# RF and LO tones, conversion gain
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def two_tones():
    time = jittered_time(12e-9, 0.25e-12, seed=2)
    v_rf = cosine(time, 0.010, F_RF, 0.4) + cosine(time, 0.020, F_LO, -1.1)
    v_if = cosine(time, 0.0315, F_IF, 0.2)
    return time, v_rf, v_if


def test_each_tone_at_its_own_frequency(two_tones):
    time, v_rf, _ = two_tones

    assert abs(tone(time, v_rf, F_RF, 1e-9, 11e-9)) == pytest.approx(0.010, rel=1e-3)
    assert abs(tone(time, v_rf, F_LO, 1e-9, 11e-9)) == pytest.approx(0.020, rel=1e-3)


def test_conversion_gain_of_known_tones(two_tones):
    time, v_rf, v_if = two_tones

    gain_db = conversion_gain_db(time, v_if, v_rf, F_RF, F_LO, 1e-9, 11e-9)

    assert gain_db == pytest.approx(20 * math.log10(0.0315 / 0.010), abs=0.01)


def test_swapped_rf_and_lo_fail(two_tones):
    time, v_rf, v_if = two_tones

    with pytest.raises(MeasurementError, match="above f_lo"):
        conversion_gain_db(time, v_if, v_rf, F_LO, F_RF, 1e-9, 11e-9)


def test_missing_if_tone_fails(two_tones):
    time, v_rf, _ = two_tones

    with pytest.raises(MeasurementError, match="no IF tone"):
        conversion_gain_db(time, np.zeros_like(time), v_rf, F_RF, F_LO, 1e-9, 11e-9)


def test_missing_rf_tone_fails(two_tones):
    time, _, v_if = two_tones

    with pytest.raises(MeasurementError, match="no RF tone"):
        conversion_gain_db(time, v_if, np.full_like(time, 0.85), F_RF, F_LO, 1e-9, 11e-9)


def test_truncated_waveform_fails(two_tones):
    time, v_rf, v_if = two_tones
    early = time < 8e-9

    with pytest.raises(MeasurementError, match="truncated"):
        conversion_gain_db(time[early], v_if[early], v_rf[early], F_RF, F_LO, 1e-9, 11e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        tone(time[~early], v_rf[~early], F_RF, 1e-9, 11e-9)


def test_tone_share_of_two_tones(two_tones):
    time, v_rf, _ = two_tones

    # 10 mV at f_rf beside 20 mV at f_lo
    assert tone_share(time, 0.8 + v_rf, F_RF, 1e-9, 11e-9) == pytest.approx(0.2, rel=1e-3)
    assert tone_share(time, 0.8 + v_rf, F_LO, 1e-9, 11e-9) == pytest.approx(0.8, rel=1e-3)


def test_tone_share_of_a_constant_fails(two_tones):
    time, _, _ = two_tones

    with pytest.raises(MeasurementError, match="no AC power"):
        tone_share(time, np.full_like(time, 0.8), F_RF, 1e-9, 11e-9)


# ---------------------------------------------------------------------------
# Flatness, worst case, isolation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reference, values", [(10.0, [10.4]), (10.4, [10.0])])
def test_flatness_of_two_values_in_both_orders(reference, values):
    assert flatness_db(reference, values) == pytest.approx(0.4)


@pytest.mark.parametrize("changes", [[0.2, -0.7, 0.5], [0.5, -0.7, 0.2]])
def test_flatness_takes_largest_change(changes):
    assert flatness_db(10.0, [10.0 + change for change in changes]) == pytest.approx(0.7)


@pytest.mark.parametrize("values", [[], [10.0, math.nan]])
def test_flatness_of_bad_values_fails(values):
    with pytest.raises(MeasurementError):
        flatness_db(10.0, values)


@pytest.mark.parametrize("values, smallest, largest", [
    ([41.0, 47.5, 43.2], (0, 41.0), (1, 47.5)),
    ([43.2, 47.5, 41.0], (2, 41.0), (1, 47.5)),
    ([47.5, 41.0, 43.2], (1, 41.0), (0, 47.5)),
])
def test_worst_in_both_orders(values, smallest, largest):
    assert worst(values) == smallest
    assert worst(values, largest=True) == largest


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst([])


def test_isolation_of_known_tone():
    delivered_mw = 1e-3 ** 2 / (2 * 100.0) * 1e3

    assert isolation_db(-3.0, 1e-3, 100.0) == pytest.approx(-3.0 - 10 * math.log10(delivered_mw))
    assert dbm_to_peak_volts(-3.0, 100.0) == pytest.approx(
        math.sqrt(2 * 100.0 * 10 ** (-3.0 / 10) * 1e-3))


@pytest.mark.parametrize("amplitude, resistance", [(0.0, 100.0), (1e-3, -100.0)])
def test_isolation_of_bad_tone_fails(amplitude, resistance):
    with pytest.raises(MeasurementError):
        isolation_db(-3.0, amplitude, resistance)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

SETTLING_FREQUENCY = 1e9


@pytest.fixture(scope="module")
def settling_time():
    return jittered_time(30e-9, 20e-12, seed=3)


def settled_or_error(time, signal):
    assert_settled(time, signal, SETTLING_FREQUENCY, 20e-9, 30e-9, 10e-9,
                   mean_tolerance=1e-3, amplitude_tolerance_db=0.1)


def test_settled_waveform_passes(settling_time):
    signal = 0.6 + cosine(settling_time, 0.01, SETTLING_FREQUENCY, 0.3)

    settled_or_error(settling_time, signal)


def test_settling_mean_fails(settling_time):
    signal = 0.6 + 0.1 * np.exp(-settling_time / 5e-9) + cosine(settling_time, 0.01, SETTLING_FREQUENCY)

    with pytest.raises(MeasurementError, match="mean drifts"):
        settled_or_error(settling_time, signal)


def test_settling_amplitude_fails(settling_time):
    envelope = 0.01 * (1 - 0.5 * np.exp(-settling_time / 5e-9))
    signal = 0.6 + envelope * np.cos(2 * np.pi * SETTLING_FREQUENCY * settling_time)

    with pytest.raises(MeasurementError, match="amplitude at .* drifts"):
        settled_or_error(settling_time, signal)


def test_settling_before_the_data_fails(settling_time):
    signal = 0.6 + cosine(settling_time, 0.01, SETTLING_FREQUENCY)

    with pytest.raises(MeasurementError, match="truncated"):
        assert_settled(settling_time, signal, SETTLING_FREQUENCY, 5e-9, 15e-9, 10e-9, 1e-3, 0.1)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def test_read_wrdata_file():
    data = read_waveforms(CASES / "wrdata_three_vectors.txt")

    assert list(data) == ["time", "v(a)", "v(b)", "i(vs)"]
    assert data["time"][1] == 1e-13
    assert data["v(a)"][1] == 6.2831848938e-04
    assert data["i(vs)"][-1] == -1.2566357385e-06
    assert differential(data, "v(a)", "v(b)") == pytest.approx(data["v(b)"])


def test_differential_of_missing_name_fails():
    data = read_waveforms(CASES / "wrdata_three_vectors.txt")

    with pytest.raises(MeasurementError, match="v\\(c\\)"):
        differential(data, "v(a)", "v(c)")


def garble(text, kind):
    lines = text.splitlines()
    if kind == "text in a number":
        lines[3] = lines[3].replace("6.2831836535e-04", "6.28318x6535e-04")
    elif kind == "short row":
        lines[3] = lines[3].rsplit(maxsplit=1)[0]
    elif kind == "missing header":
        lines = lines[1:]
    elif kind == "non-finite value":
        lines[3] = lines[3].replace("6.2831836535e-04", "nan")
    elif kind == "time backwards":
        lines[2], lines[5] = lines[5], lines[2]
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind, message", [
    ("text in a number", "line 4: could not convert"),
    ("short row", "line 4: 3 fields"),
    ("missing header", "no 'time' column"),
    ("non-finite value", "line 4: non-finite"),
    ("time backwards", "line 4: time runs backwards"),
    ("header only", "no data rows"),
    ("empty", "empty file"),
])
def test_garbled_file_fails(tmp_path, kind, message):
    path = tmp_path / "garbled.txt"
    path.write_text(garble((CASES / "wrdata_three_vectors.txt").read_text(), kind))

    with pytest.raises(MeasurementError, match=message):
        read_waveforms(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_waveforms(tmp_path / "absent.txt")
