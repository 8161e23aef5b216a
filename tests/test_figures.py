# ===========================================================================
# test_figures.py: bench figures from synthetic run folders
# ===========================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from reimix import figures
from reimix.spectrum import MeasurementError, read_waveforms

KT0 = 1.380649e-23 * 290.0
SOURCE_NOISE = 4 * KT0 * 100.0


def write_printout(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def write_waveforms(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def noise_summary(devices, spread=1.0):
    """A print-out whose device totals add up, each with a sub-contribution."""
    values = {"frequency": 77e9}
    for name, density in devices.items():
        values[f"onoise_{name}"] = density
        values[f"onoise_{name}_thermal"] = density
    values["onoise_spectrum"] = math.sqrt(sum(value ** 2 for value in devices.values())) * spread
    return values


# ---------------------------------------------------------------------------
# Print-outs
# ---------------------------------------------------------------------------

def test_printout_reads_names_with_spaces(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_n.x1.nr1_body thermal noise = 2.5e-10\nfrequency = 1e8\n")

    values = figures.read_printout(path)

    assert values["onoise_n.x1.nr1_body thermal noise"] == 2.5e-10
    assert values["frequency"] == 1e8


def test_garbled_printout_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_spectrum = nonsense\n")

    with pytest.raises(MeasurementError):
        figures.read_printout(path)


def test_missing_printout_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures.read_printout(tmp_path / "absent.txt")


def test_device_noise_keeps_totals_only(tmp_path):
    path = tmp_path / "noise.txt"
    write_printout(path, noise_summary({"q.xdut.xcore.xgm.xq1.qnpn13g2": 3e-10,
                                        "n.xdut.xtia.xcore.xrf1.nr1": 4e-10}))

    _, devices = figures.device_noise(path)

    assert devices == {"q.xdut.xcore.xgm.xq1.qnpn13g2": 3e-10,
                       "n.xdut.xtia.xcore.xrf1.nr1": 4e-10}


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    path = tmp_path / "noise.txt"
    write_printout(path, noise_summary({"q.xdut.xq1.qnpn13g2": 3e-10}, spread=2.0))

    with pytest.raises(MeasurementError):
        figures.device_noise(path)


# ---------------------------------------------------------------------------
# Noise figure from its three parts
# ---------------------------------------------------------------------------

def noise_folder(folder, x_drift=0.0, quad_drift=0.0, if_drift=0.0, stop=22e-9):
    """A run folder as bench noise writes it.

    The RF path has a gain of 0.05 into the collectors, and buffer noise that
    must be left out of the RF part. The IF buffer has feeds, feedback
    resistors and a pair, with a quad device that is not part of the buffer.
    The conversion run gives 0.1 V of IF from the -30 dBm source, and its
    XP/XN common mode and quad current fall linearly by x_drift (V) and
    quad_drift (mA) every 2 ns.
    """
    rf_devices = {"q.xdut.xcore.xgm.xq1.qnpn13g2": 1e-10,
                  "n.xdut.xtia.xcore.xrfp.nr1": 3e-10}
    rf = noise_summary(rf_devices)
    rf["inoise_spectrum"] = rf["onoise_spectrum"] / 0.05
    write_printout(folder / "noise_rf.txt", rf)

    if_devices = {"n.xdut.xtia.xcore.xrfp.nr1": 2e-9,
                  "n.xdut.xtia.xcore.xrf1.nr1": 1e-9,
                  "n.xdut.xtia.xcore.xm1.nsg13_lv_nmos": 1e-9,
                  "q.xdut.xcore.xquad.xq3.qnpn13g2": 5e-9}
    write_printout(folder / "noise_if.txt", noise_summary(if_devices))

    time = np.linspace(0, stop, round(stop / 0.5e-12) + 1)
    columns = tones(time, [(0.0, 77e9, 100e6, 0.1, 0.02)], if_drift)
    x_cm = 0.91 - x_drift * time / 2e-9
    columns.update({"v(xdut.xp)": x_cm + 5e-3, "v(xdut.xn)": x_cm - 5e-3,
                    "quad_ma": 1.9 - quad_drift * time / 2e-9})
    write_waveforms(folder / "noise_conversion.txt", columns)


def run_noise(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    figures.noise()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_noise_figure_of_known_parts(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path)

    printed = run_noise(tmp_path, monkeypatch, capsys)

    # EMF 2 sqrt(2 R P) of the -30 dBm source
    emf = 2 * math.sqrt(2 * 100 * 1e-6)
    factor_rf = 1 + (1e-10 / 0.05) ** 2 / SOURCE_NOISE
    buffer = 2e-9 ** 2 + 1e-9 ** 2 + 1e-9 ** 2
    factor_if = buffer / (0.1 / emf) ** 2 / SOURCE_NOISE
    assert printed["nf_ssb_db"] == pytest.approx(
        10 * math.log10(2 * factor_rf + factor_if), abs=1e-3)
    assert printed["feed_share_pct"] == pytest.approx(100 * 4 / 6, rel=1e-4)
    assert printed["feedback_share_pct"] == pytest.approx(100 * 1 / 6, rel=1e-4)


def test_noise_takes_a_loop_just_inside_its_tolerance(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path)
    settled = run_noise(tmp_path, monkeypatch, capsys)
    noise_folder(tmp_path, x_drift=0.95 * figures.X_CM_TOLERANCE,
                 quad_drift=0.95 * figures.QUAD_TOLERANCE_MA)

    printed = run_noise(tmp_path, monkeypatch, capsys)

    assert printed["nf_ssb_db"] == pytest.approx(settled["nf_ssb_db"], abs=1e-6)


@pytest.mark.parametrize("x_drift, quad_drift, moved", [
    (11e-3, 0.0, "XP/XN common mode moves by -11 mV"),
    (1.05 * figures.X_CM_TOLERANCE, 0.0, "XP/XN common mode moves by -2.1 mV"),
    (0.0, 0.07, "quad current moves by -70 uA"),
])
def test_noise_refuses_a_moving_input_loop(tmp_path, monkeypatch, capsys,
                                           x_drift, quad_drift, moved):
    noise_folder(tmp_path, x_drift=x_drift, quad_drift=quad_drift)

    with pytest.raises(MeasurementError, match=f"input loop not settled.*{moved}"):
        run_noise(tmp_path, monkeypatch, capsys)


def test_noise_refuses_a_moving_if_common_mode(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path, if_drift=2.0)

    with pytest.raises(MeasurementError, match="mean drifts"):
        run_noise(tmp_path, monkeypatch, capsys)


def test_noise_reads_the_settled_window_alone(tmp_path, monkeypatch, capsys):
    # 15 ns, the length of the run before the window moved to 12 ns
    noise_folder(tmp_path, stop=15e-9)

    with pytest.raises(MeasurementError, match="truncated"):
        run_noise(tmp_path, monkeypatch, capsys)


def test_noise_deck_writes_the_settled_window():
    text = (Path(__file__).parent.parent / "benches" / "noise.sp").read_text()

    stop = re.search(r"^tran\s+\S+\s+(\S+)n\b", text, re.MULTILINE).group(1)
    written = re.search(r"^wrdata noise_conversion.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert float(stop) * 1e-9 == pytest.approx(figures.SETTLED_WINDOW[1])
    assert {*figures.X_NODES, "quad_ma"} <= set(written)


def test_noise_without_the_loop_waveforms_fails(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path)
    path = tmp_path / "noise_conversion.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")

    with pytest.raises(MeasurementError, match="quad_ma"):
        run_noise(tmp_path, monkeypatch, capsys)


# ---------------------------------------------------------------------------
# Conversion gain of one window
# ---------------------------------------------------------------------------

def tones(time, segments, if_drift=0.0):
    """IF and RF pins of a run whose tones change at each segment's start.

    Each segment is (start, f_rf, f_if, if_amplitude, rf_amplitude), with the
    amplitudes differential and the phase of each tone continuous.
    """
    columns = {name: np.zeros_like(time) for name in ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)")}
    rf_phase = if_phase = 0.0
    bounds = [segment[0] for segment in segments[1:]] + [np.inf]
    for (start, f_rf, f_if, if_amplitude, rf_amplitude), stop in zip(segments, bounds):
        inside = (time >= start) & (time < stop)
        rf = rf_amplitude / 2 * np.cos(rf_phase + 2 * np.pi * f_rf * (time[inside] - start))
        if_ = if_amplitude / 2 * np.cos(if_phase + 2 * np.pi * f_if * (time[inside] - start))
        columns["v(rfp)"][inside] = rf
        columns["v(rfn)"][inside] = -rf
        columns["v(ifp)"][inside] = if_
        columns["v(ifn)"][inside] = -if_
        if math.isfinite(stop):
            rf_phase += 2 * np.pi * f_rf * (stop - start)
            if_phase += 2 * np.pi * f_if * (stop - start)
    common = 0.9 + if_drift * np.exp(-time / 3e-9)
    columns["v(ifp)"] += common
    columns["v(ifn)"] += common
    columns["v(rfp)"] += 0.8
    columns["v(rfn)"] += 0.8
    return {"time": time, **columns}


def conversion_run(path, if_drift):
    time = np.linspace(0, 22e-9, 44001)
    write_waveforms(path, tones(time, [(0.0, 77e9, 100e6, 0.08, 0.01)], if_drift))


def test_settled_run_gives_its_gain(tmp_path):
    conversion_run(tmp_path / "run.txt", if_drift=0.0)
    data = read_waveforms(tmp_path / "run.txt")

    gain = figures.window_gain(data, 77e9, 76.9e9, *figures.SETTLED_WINDOW)

    assert gain == pytest.approx(20 * math.log10(0.08 / 0.01), abs=1e-3)


def test_run_whose_common_mode_still_drifts_fails(tmp_path):
    # 2 V decaying with 3 ns moves the mean by about 10 mV from 10 to 12 ns
    conversion_run(tmp_path / "run.txt", if_drift=2.0)
    data = read_waveforms(tmp_path / "run.txt")

    with pytest.raises(MeasurementError, match="drift|settl"):
        figures.window_gain(data, 77e9, 76.9e9, *figures.SETTLED_WINDOW)


def test_stepped_windows_follow_the_first(monkeypatch):
    monkeypatch.setattr(figures, "STEP_SETTLE", 3e-9)

    windows = figures.stepped_windows([10e-9, 2e-9])

    assert np.ravel(windows) == pytest.approx([12e-9, 22e-9, 25e-9, 35e-9, 38e-9, 40e-9])


def test_step_settle_shorter_than_the_drift_shift_fails(monkeypatch):
    monkeypatch.setattr(figures, "STEP_SETTLE", 1e-9)

    with pytest.raises(MeasurementError, match="across the step"):
        figures.stepped_windows([10e-9])


def test_window_across_a_frequency_step_fails():
    time = np.linspace(0, 32e-9, 256001)
    data = tones(time, [(0.0, 77e9, 100e6, 0.08, 0.01), (20e-9, 79e9, 100e6, 0.08, 0.01)])

    assert figures.window_gain(data, 79e9, 78.9e9, 22e-9, 32e-9) == pytest.approx(18.062, abs=1e-3)
    with pytest.raises(MeasurementError, match="RF tone at 7.9e\\+10 Hz carries"):
        figures.window_gain(data, 79e9, 78.9e9, 15e-9, 25e-9)


# ---------------------------------------------------------------------------
# Stepped benches: band and ifband
# ---------------------------------------------------------------------------

def stepped_run(path, f_rf, f_if, if_amplitudes, quad_drift=0.0):
    """A stepped bench's waveforms, with the quad current falling linearly by
    quad_drift (mA) every 2 ns."""
    windows = figures.stepped_windows([1 / f_if[-1]] * (len(f_rf) - 1))
    starts = [0.0] + [stop for _, stop in windows[:-1]]
    time = np.linspace(0, windows[-1][1], int(windows[-1][1] / 0.5e-12) + 1)
    segments = [(start, rf, if_, amplitude, 0.01)
                for start, rf, if_, amplitude in zip(starts, f_rf, f_if, if_amplitudes)]
    columns = tones(time, segments)
    columns.update({"v(xdut.xp)": np.full_like(time, 0.91), "v(xdut.xn)": np.full_like(time, 0.91),
                    "quad_ma": 2.0 - quad_drift * time / 2e-9})
    write_waveforms(path, columns)


def run_bench(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    bench()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("amplitudes, worst", [
    ((0.08, 0.10, 0.09, 0.07), 20 * math.log10(0.10 / 0.07)),
    ((0.12, 0.10, 0.09, 0.11), 20 * math.log10(0.12 / 0.10)),
])
def test_band_takes_the_largest_change_in_either_direction(
        tmp_path, monkeypatch, capsys, amplitudes, worst):
    f_rf = [76e9, 77e9, 79e9, 81e9]
    stepped_run(tmp_path / "band.txt", f_rf, [100e6] * 4, amplitudes)

    printed = run_bench(figures.band, tmp_path, monkeypatch, capsys)

    assert printed["gain77_db"] == pytest.approx(20 * math.log10(10.0), abs=1e-3)
    assert printed["gain81_db"] == pytest.approx(20 * math.log10(amplitudes[3] / 0.01), abs=1e-3)
    assert printed["flatness_db"] == pytest.approx(worst, abs=1e-3)


def test_band_without_its_waveforms_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="cannot read"):
        run_bench(figures.band, tmp_path, monkeypatch, capsys)


def test_ifband_reads_the_500_mhz_window_after_the_step(tmp_path, monkeypatch, capsys):
    stepped_run(tmp_path / "ifband.txt", [77e9, 77e9], [100e6, 500e6], [0.08, 0.07])

    printed = run_bench(figures.ifband, tmp_path, monkeypatch, capsys)

    assert printed["gain100_db"] == pytest.approx(20 * math.log10(8.0), abs=1e-3)
    assert printed["gain500_db"] == pytest.approx(20 * math.log10(7.0), abs=1e-3)
    assert printed["flatness_db"] == pytest.approx(20 * math.log10(8 / 7), abs=1e-3)


def test_ifband_cut_short_fails(tmp_path, monkeypatch, capsys):
    stepped_run(tmp_path / "ifband.txt", [77e9, 77e9], [100e6, 500e6], [0.08, 0.07])
    lines = (tmp_path / "ifband.txt").read_text().splitlines()
    (tmp_path / "ifband.txt").write_text("\n".join(lines[:-2000]) + "\n")

    with pytest.raises(MeasurementError, match="truncated"):
        run_bench(figures.ifband, tmp_path, monkeypatch, capsys)


# ---------------------------------------------------------------------------
# Isolation
# ---------------------------------------------------------------------------

def isolation_run(path, amplitude, rise=0.0):
    time = np.linspace(0, 6.002e-9, 60021)
    envelope = amplitude * (1 - rise * np.exp(-time / 2e-9))
    write_waveforms(path, {"time": time,
                           "v(rfi)": envelope * np.cos(2 * np.pi * 76.9e9 * time + 0.3)})


def test_isolation_of_a_known_leak(tmp_path, monkeypatch, capsys):
    # 1 mV into 100 ohm is 5 nW, -53 dBm, against -3 dBm available
    isolation_run(tmp_path / "isolation.txt", 1e-3)

    printed = run_bench(figures.isolation, tmp_path, monkeypatch, capsys)

    assert printed["lo_rf_db"] == pytest.approx(-3.0 - 10 * math.log10(5e-6), abs=1e-3)


def test_isolation_before_the_leak_settles_fails(tmp_path, monkeypatch, capsys):
    isolation_run(tmp_path / "isolation.txt", 1e-3, rise=2.0)

    with pytest.raises(MeasurementError, match="amplitude at .* drifts"):
        run_bench(figures.isolation, tmp_path, monkeypatch, capsys)


# ---------------------------------------------------------------------------
# Common-mode step
# ---------------------------------------------------------------------------

def cmstep_run(path, x_tau=1e-9, sink_tau=0.5e-9, sink_share=1.0, settling=0.0, columns=None,
               kick=20e-3):
    """A run whose XP and XN common mode is kicked by 20 mV at the step and
    decays with x_tau to 3 mV above its level before, while the quad takes
    the step beyond its feeds with sink_tau. The feeds lose 50 uA at the step,
    which the quad must follow."""
    time = np.linspace(0, figures.CMSTEP_STOP, 36001)
    after = np.clip(time - figures.CMSTEP_TIME, 0, None)
    stepped = time >= figures.CMSTEP_TIME
    x_cm = (0.91 + kick * stepped * np.exp(-after / x_tau)
            - settling * np.exp(-time / (figures.CMSTEP_TIME / 4))
            + 3e-3 * stepped)
    feed = 1.95 - 0.05 * stepped * (1 - np.exp(-after / x_tau))
    sink = -0.03 + 0.2 * sink_share * stepped * (1 - np.exp(-after / sink_tau))
    waveforms = {"time": time, "v(xdut.xp)": x_cm + 1e-3, "v(xdut.xn)": x_cm - 1e-3,
                 "quad_ma": feed + sink, "feed_ma": feed}
    write_waveforms(path, {name: value for name, value in waveforms.items()
                           if columns is None or name in columns})


def test_cmstep_recovery_of_known_exponentials(tmp_path, monkeypatch, capsys):
    # 20 mV decaying with 1 ns comes within 2 mV of its final level after
    # ln(10) ns, later than the quad's 0.5 ns comes within 10% of its step
    cmstep_run(tmp_path / "cmstep.txt")

    printed = run_bench(figures.cmstep, tmp_path, monkeypatch, capsys)

    assert printed["recovery_ns"] == pytest.approx(math.log(10), abs=0.15)
    assert printed["x_cm_v"] == pytest.approx(0.91, abs=1e-5)
    assert printed["x_cm_peak_mv"] == pytest.approx(23, rel=0.1)
    assert printed["x_cm_error_mv"] == pytest.approx(3, abs=0.01)
    assert printed["quad_step_error_pct"] == pytest.approx(0, abs=0.1)


def test_cmstep_slow_quad_sets_the_recovery(tmp_path, monkeypatch, capsys):
    cmstep_run(tmp_path / "cmstep.txt", sink_tau=1.5e-9)

    printed = run_bench(figures.cmstep, tmp_path, monkeypatch, capsys)

    assert printed["recovery_ns"] == pytest.approx(1.5 * math.log(10), abs=0.15)


def test_cmstep_quad_short_of_the_step_is_its_error(tmp_path, monkeypatch, capsys):
    cmstep_run(tmp_path / "cmstep.txt", sink_share=0.7)

    printed = run_bench(figures.cmstep, tmp_path, monkeypatch, capsys)

    assert printed["quad_step_error_pct"] == pytest.approx(30, abs=0.1)


def test_cmstep_still_moving_at_the_end_fails(tmp_path, monkeypatch, capsys):
    cmstep_run(tmp_path / "cmstep.txt", x_tau=8e-9, kick=100e-3)

    with pytest.raises(MeasurementError, match="not settled by the end"):
        run_bench(figures.cmstep, tmp_path, monkeypatch, capsys)


def test_cmstep_before_the_loop_settles_fails(tmp_path, monkeypatch, capsys):
    # 0.3 V decaying with a quarter of the step time still moves by about
    # 2 mV in the last nanosecond before the step
    cmstep_run(tmp_path / "cmstep.txt", settling=0.3)

    with pytest.raises(MeasurementError, match="not settled before the step"):
        run_bench(figures.cmstep, tmp_path, monkeypatch, capsys)


def test_cmstep_without_the_feed_current_fails(tmp_path, monkeypatch, capsys):
    cmstep_run(tmp_path / "cmstep.txt", columns=["time", "v(xdut.xp)", "v(xdut.xn)", "quad_ma"])

    with pytest.raises(MeasurementError, match="feed_ma"):
        run_bench(figures.cmstep, tmp_path, monkeypatch, capsys)


# ---------------------------------------------------------------------------
# Conversion bench: power-down and trim figures
# ---------------------------------------------------------------------------

def conversion_folder(folder, pd_ua=1.0, iref_ua=0.0, trim_scale=None, x_drift=0.0,
                      quad_drift=0.0, lo_peaks=(0.95, 0.95)):
    """A run folder as bench conversion writes it, 2.5 mA per gm device.

    The XP/XN common mode and the quad current fall linearly by x_drift (V)
    and quad_drift (mA) every 2 ns. The LO swings LOP and LON to lo_peaks
    in antiphase about 0.75 V, XP sits 10 mV above XN.
    """
    time = np.linspace(0, 35e-9, 70001)
    columns = tones(time, [(0.0, 77e9, 100e6, 0.08, 0.01), (22e-9, 77e9, 100e6, 0.0079, 0.001)])
    lo = np.cos(2 * np.pi * 76.9e9 * time)
    x_cm = 0.91 - x_drift * time / 2e-9
    columns.update({"i(vcc)": np.full_like(time, -11e-3),
                    "v(xdut.vbq)": np.full_like(time, 0.71),
                    "v(xdut.xp)": x_cm + 5e-3,
                    "v(xdut.xn)": x_cm - 5e-3,
                    "v(lop)": 0.75 + (lo_peaks[0] - 0.75) * lo,
                    "v(lon)": 0.75 - (lo_peaks[1] - 0.75) * lo,
                    "quad_ma": 1.9 - quad_drift * time / 2e-9,
                    "feed_ma": np.full_like(time, 1.95)})
    write_waveforms(folder / "conversion.txt", columns)
    for code in range(8):
        current = 2.5e-3 * (6 + code) / 10 * (trim_scale or {}).get(code, 1.0)
        write_printout(folder / f"trim{code}.txt",
                       {"i(l.xdut.xxfmr.l1a)": -current, "i(l.xdut.xxfmr.l1b)": current})
    write_printout(folder / "powerdown_op.txt",
                   {"i(vcc)": -pd_ua * 1e-6, "i(v.xctl.viref)": iref_ua * 1e-6})
    time = np.linspace(0, 2.1e-9, 2101)
    write_waveforms(folder / "powerdown.txt",
                    {"time": time, "i(vcc)": -2 * pd_ua * 1e-6 + 0 * time,
                     "i(v.xctl.viref)": 2 * iref_ua * 1e-6 + 0 * time})


def run_conversion(folder, monkeypatch, capsys):
    return run_bench(figures.conversion, folder, monkeypatch, capsys)


def test_conversion_reads_power_and_trim(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path, pd_ua=1.5)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["dc_power_mw"] == pytest.approx(1.2 * (11e-3 + 100e-6) * 1e3, rel=1e-4)
    assert printed["pd_ua"] == pytest.approx(1.5, rel=1e-6)
    assert printed["pd_lo_ua"] == pytest.approx(3.0, rel=1e-6)
    assert printed["igm_ma"] == pytest.approx(2.5, rel=1e-6)
    assert printed["trim_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_conversion_reads_both_levels_and_the_feeds(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["gain_db"] == pytest.approx(18.062, abs=1e-3)
    assert printed["gain40_db"] == pytest.approx(20 * math.log10(7.9), abs=1e-3)
    assert printed["compression_db"] == pytest.approx(20 * math.log10(8 / 7.9), abs=1e-3)
    assert printed["feed_ma"] == pytest.approx(1.95, rel=1e-6)
    assert printed["quad_ma"] == pytest.approx(1.9, rel=1e-6)


def test_conversion_without_the_feed_current_fails(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path)
    path = tmp_path / "conversion.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")

    with pytest.raises(MeasurementError, match="feed_ma"):
        run_conversion(tmp_path, monkeypatch, capsys)


def test_power_down_current_is_printed_as_read(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path, pd_ua=12.0)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["pd_ua"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("scale", [{0: 1.08, 7: 1.02}, {0: 1.02, 7: 1.08}])
def test_trim_law_takes_the_worst_code_in_either_order(tmp_path, monkeypatch, capsys, scale):
    conversion_folder(tmp_path, trim_scale=scale)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["trim_error_pct"] == pytest.approx(8.0, rel=1e-6)


def test_conversion_without_the_powerdown_operating_point_fails(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path)
    (tmp_path / "powerdown_op.txt").unlink()

    with pytest.raises(MeasurementError, match="powerdown_op.txt"):
        run_conversion(tmp_path, monkeypatch, capsys)



def test_power_down_current_counts_the_iref_pin(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path, pd_ua=0.5, iref_ua=100.0)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["pd_ua"] == pytest.approx(100.5, rel=1e-6)
    assert printed["pd_lo_ua"] == pytest.approx(201.0, rel=1e-6)


def test_conversion_without_the_iref_meter_fails(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path)
    write_printout(tmp_path / "powerdown_op.txt", {"i(vcc)": -1e-6})

    with pytest.raises(MeasurementError, match="viref"):
        run_conversion(tmp_path, monkeypatch, capsys)


# ---------------------------------------------------------------------------
# Conversion bench: input loop settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("x_drift, quad_drift, moved", [
    (11e-3, 0.0, "XP/XN common mode moves by -11 mV"),
    (0.0, 0.07, "quad current moves by -70 uA"),
    (11e-3, 0.07, "common mode moves by -11 mV .* quad current moves by -70 uA"),
])
def test_conversion_refuses_a_moving_input_loop(tmp_path, monkeypatch, capsys,
                                                x_drift, quad_drift, moved):
    conversion_folder(tmp_path, x_drift=x_drift, quad_drift=quad_drift)

    with pytest.raises(MeasurementError, match=f"input loop not settled.*{moved}"):
        run_conversion(tmp_path, monkeypatch, capsys)


def test_conversion_takes_a_loop_just_inside_its_tolerance(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path, x_drift=0.95 * figures.X_CM_TOLERANCE,
                      quad_drift=0.95 * figures.QUAD_TOLERANCE_MA)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["x_cm_v_drift"] == pytest.approx(-0.95 * figures.X_CM_TOLERANCE, rel=1e-3)
    assert printed["quad_ma_drift"] == pytest.approx(-0.95 * figures.QUAD_TOLERANCE_MA, rel=1e-3)
    assert printed["gain_db"] == pytest.approx(18.062, abs=1e-3)


@pytest.mark.parametrize("x_drift, quad_drift", [(1.05 * figures.X_CM_TOLERANCE, 0.0),
                                                  (0.0, 1.05 * figures.QUAD_TOLERANCE_MA)])
def test_conversion_refuses_a_loop_just_outside_its_tolerance(tmp_path, monkeypatch, capsys,
                                                              x_drift, quad_drift):
    conversion_folder(tmp_path, x_drift=x_drift, quad_drift=quad_drift)

    with pytest.raises(MeasurementError, match="input loop not settled"):
        run_conversion(tmp_path, monkeypatch, capsys)


def test_band_refuses_a_moving_quad_current(tmp_path, monkeypatch, capsys):
    stepped_run(tmp_path / "band.txt", [76e9, 77e9, 79e9, 81e9], [100e6] * 4,
                (0.08, 0.08, 0.08, 0.08), quad_drift=0.07)

    with pytest.raises(MeasurementError, match="quad current moves by -70 uA"):
        run_bench(figures.band, tmp_path, monkeypatch, capsys)


def test_ifband_refuses_a_moving_quad_current(tmp_path, monkeypatch, capsys):
    stepped_run(tmp_path / "ifband.txt", [77e9, 77e9], [100e6, 500e6], [0.08, 0.07],
                quad_drift=0.03)

    with pytest.raises(MeasurementError, match="quad current moves by -30 uA"):
        run_bench(figures.ifband, tmp_path, monkeypatch, capsys)


def test_settled_gain_without_the_loop_waveforms_fails(tmp_path):
    time = np.linspace(0, 22e-9, 44001)
    data = tones(time, [(0.0, 77e9, 100e6, 0.08, 0.01)])

    with pytest.raises(MeasurementError, match="v\\(xdut.xp\\)"):
        figures.settled_gain(data, 77e9, 76.9e9, 12e-9, 22e-9)


# ---------------------------------------------------------------------------
# Conversion bench: quad base-collector voltage
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lo_peaks", [(0.95, 0.93), (0.93, 0.95)])
def test_quad_vbc_takes_the_worst_device_in_either_order(tmp_path, monkeypatch, capsys, lo_peaks):
    # XP at 0.915 V and XN at 0.905 V, so the higher LO peak over XN is worst
    conversion_folder(tmp_path, lo_peaks=lo_peaks)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["quad_vbc_v"] == pytest.approx(0.95 - 0.905, abs=1e-4)


def test_quad_vbc_reads_the_lo_peak_and_not_its_mean(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path, lo_peaks=(1.35, 1.35))

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert printed["quad_vbc_v"] == pytest.approx(1.35 - 0.905, abs=1e-4)


def test_quad_vbc_without_the_lo_pins_fails(tmp_path):
    time = np.linspace(0, 22e-9, 101)
    data = {"time": time, "v(lop)": time, "v(xdut.xp)": time, "v(xdut.xn)": time}

    with pytest.raises(MeasurementError, match="v\\(lon\\)"):
        figures.quad_vbc(data, 12e-9, 22e-9)
