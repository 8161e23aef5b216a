# ===========================================================================
# test_wakeup.py: wake-up time measurement
# ===========================================================================

import math

import numpy as np
import pytest

from reimix import spectrum, wakeup

STEP = 1e-12
STOP = 40e-9


def exponential(final, initial, tau, release=wakeup.RELEASE, ripple=0.0):
    """final + (initial - final) exp(-(t - release)/tau) after release, plus LO ripple."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    after = np.clip(time - release, 0.0, None)
    signal = final + (initial - final) * np.exp(-after / tau)
    signal = signal + ripple * np.sin(2 * math.pi * wakeup.F_LO * time)
    return time, signal


def bench_data(slow_tau=4e-9, fast_tau=1e-9, order=("vbg", "vbp"), if_cm=0.9, x_cm=0.92):
    """Every column the bench writes, settled early but for vbg and vbp; VCM at 0.9 V."""
    time, _ = exponential(0.0, 0.0, 1e-9)
    data = {"time": time}
    levels = {"v(xdut.xcore.vbg)": 1.0, "v(xdut.vbp)": 0.4, "v(xdut.vbn)": 0.55,
              "v(xdut.vcm)": 0.9, "v(xdut.vbq)": 0.85, "v(ifp)": if_cm, "v(ifn)": if_cm,
              "v(xdut.xp)": x_cm, "v(xdut.xn)": x_cm, "quad_ma": 2.0}
    taus = {"v(xdut.xcore.vbg)": fast_tau, "v(xdut.vbp)": fast_tau}
    taus[{"vbg": "v(xdut.xcore.vbg)", "vbp": "v(xdut.vbp)"}[order[0]]] = slow_tau
    for name, level in levels.items():
        data[name] = exponential(level, 0.0, taus.get(name, 0.5e-9), ripple=0.02 * level)[1]
    return data


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------
def test_exponential_settles_at_known_time():
    # 0.3 V settling with tau = 2 ns enters 5 mV after tau ln(60) = 8.19 ns
    time, signal = exponential(0.9, 0.6, 2e-9)
    seconds, final = wakeup.settle_time(time, signal, 5e-3, wakeup.RELEASE)
    assert final == pytest.approx(0.9, abs=1e-6)
    assert seconds == pytest.approx(2e-9 * math.log(60), rel=0.03)


def test_ripple_at_the_lo_is_not_read_as_settling():
    time, signal = exponential(0.9, 0.6, 2e-9, ripple=0.05)
    seconds, _ = wakeup.settle_time(time, signal, 5e-3, wakeup.RELEASE)
    assert seconds == pytest.approx(2e-9 * math.log(60), rel=0.03)


def test_relative_band_for_the_quad_current():
    # 2 mA from zero, 2% band: tau ln(50)
    time, signal = exponential(2.0, 0.0, 3e-9)
    seconds, final = wakeup.settle_time(time, signal, 0.02, wakeup.RELEASE, relative=True)
    assert final == pytest.approx(2.0, rel=1e-4)
    assert seconds == pytest.approx(3e-9 * math.log(50), rel=0.03)


# ---------------------------------------------------------------------------
# Slowest signal, in both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("vbg", "vbp"), ("vbp", "vbg")])
def test_latest_signal_is_picked(order):
    # from zero to 1.0 V (vbg) or 0.4 V (vbp) with tau = 4 ns, 5 mV band
    results, slowest = wakeup.analyse(bench_data(order=order))
    level = {"vbg": 1.0, "vbp": 0.4}[order[0]]
    assert slowest == order[0]
    assert results[slowest][0] == pytest.approx(4e-9 * math.log(level / 5e-3), rel=0.03)
    assert results[order[1]][0] < results[slowest][0] / 2


# ---------------------------------------------------------------------------
# Loop common modes against VCM
# ---------------------------------------------------------------------------
def test_common_mode_offsets_from_vcm():
    # IF common mode 10 mV below VCM, XP/XN 35 mV above
    results, _ = wakeup.analyse(bench_data(if_cm=0.89, x_cm=0.935))
    offsets, worst = wakeup.vcm_offsets(results)
    assert offsets["if_cm"] == pytest.approx(-0.010, abs=2e-4)
    assert offsets["x_cm"] == pytest.approx(0.035, abs=2e-4)
    assert worst == "x_cm"


@pytest.mark.parametrize("if_cm, x_cm, worst", [(0.86, 0.91, "if_cm"), (0.91, 0.86, "x_cm")])
def test_larger_offset_is_picked(if_cm, x_cm, worst):
    results, _ = wakeup.analyse(bench_data(if_cm=if_cm, x_cm=x_cm))
    offsets, picked = wakeup.vcm_offsets(results)
    assert picked == worst
    assert abs(offsets[picked]) == pytest.approx(0.04, abs=2e-4)


@pytest.mark.parametrize("if_cm, x_cm", [(0.98, 0.92), (0.9, 0.82)])
def test_common_mode_off_vcm_fails(if_cm, x_cm):
    # settled and steady, but 80 mV from VCM
    with pytest.raises(spectrum.MeasurementError, match="from VCM"):
        wakeup.analyse(bench_data(if_cm=if_cm, x_cm=x_cm))


def test_missing_vcm_fails():
    data = bench_data()
    del data["v(xdut.vcm)"]
    with pytest.raises(spectrum.MeasurementError, match="vcm"):
        wakeup.analyse(data)


def test_vcm_offsets_need_every_final_value():
    results, _ = wakeup.analyse(bench_data())
    del results["x_cm"]
    with pytest.raises(spectrum.MeasurementError, match="x_cm"):
        wakeup.vcm_offsets(results)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------
def test_missing_column_fails():
    data = bench_data()
    del data["quad_ma"]
    with pytest.raises(spectrum.MeasurementError, match="quad_ma"):
        wakeup.analyse(data)


def test_unsettled_end_fails():
    data = bench_data(slow_tau=30e-9)
    with pytest.raises(spectrum.MeasurementError):
        wakeup.analyse(data)


def test_quad_current_off_target_fails():
    data = bench_data()
    data["quad_ma"] = data["quad_ma"] * 0.9
    with pytest.raises(spectrum.MeasurementError, match="quad current"):
        wakeup.analyse(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("time v(xdut.vbp)\n0 0.4\n1e-12 nan-ish\n")
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_waveforms(path)


def test_missing_file_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main(["wakeup"]) == 1


def test_truncated_record_fails():
    time, signal = exponential(0.9, 0.6, 2e-9)
    keep = time < 1.5 / wakeup.F_LO
    with pytest.raises(spectrum.MeasurementError):
        wakeup.settle_time(time[keep], signal[keep], 5e-3, wakeup.RELEASE)
