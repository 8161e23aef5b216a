# ===========================================================================
# test_model_bench.py: model bench extraction without ngspice
# ===========================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from reimix import figures, model_bench
from reimix.model_bench import BenchError
from reimix.spectrum import MeasurementError

CASES = Path(__file__).parent / "cases"

STEP = 0.35e-12
STOP = 4.5e-9


def eta_waveforms(if_amplitude, secondary_amplitude, if_drift=0.0, secondary_drift=0.0):
    """Per-side IF and secondary currents as the eta deck writes them.

    Each carries the other's tone and an LO leak, as the quad's currents do.
    A drift is the relative growth of a current over the run.
    """
    time = np.linspace(0, STOP, round(STOP / STEP) + 1)
    lo = 76e9
    if_side = (1 + if_drift * time / STOP) * (if_amplitude * np.sin(2 * math.pi * 1e9 * time + 0.3)
                          + 0.2 * if_amplitude * np.cos(2 * math.pi * 77e9 * time)
                          + 0.1 * if_amplitude * np.sin(2 * math.pi * lo * time))
    secondary = (1 + secondary_drift * time / STOP) * (secondary_amplitude * np.cos(2 * math.pi * 77e9 * time - 1.1)
                            + 0.05 * secondary_amplitude * np.sin(2 * math.pi * 1e9 * time)
                            + 0.1 * secondary_amplitude * np.cos(2 * math.pi * 2 * lo * time))
    return time, if_side, secondary


def write_sweep(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Switching efficiency
# ---------------------------------------------------------------------------

def test_eta_from_known_tones():
    secondary = 130e-6
    eta = 0.8
    if_amplitude = eta * 2 / math.pi * secondary
    time, if_side, secondary_side = eta_waveforms(if_amplitude, secondary)

    measured, if_measured, secondary_measured = model_bench.switching_efficiency(
        time, if_side, secondary_side)

    assert measured == pytest.approx(eta, rel=1e-3)
    assert if_measured == pytest.approx(if_amplitude, rel=1e-3)
    assert secondary_measured == pytest.approx(secondary, rel=1e-3)


def test_eta_is_not_the_bare_current_ratio():
    time, if_side, secondary_side = eta_waveforms(50e-6, 100e-6)

    eta, _, _ = model_bench.switching_efficiency(time, if_side, secondary_side)

    assert eta == pytest.approx(math.pi / 4, rel=1e-3)


def test_drifting_eta_fails():
    # 10% over 4.5 ns moves eta by about 0.19 dB between the two 1 ns windows
    time, if_side, secondary_side = eta_waveforms(80e-6, 130e-6, if_drift=0.1)

    with pytest.raises(MeasurementError, match="eta not settled"):
        model_bench.switching_efficiency(time, if_side, secondary_side)


def test_settling_currents_keep_a_steady_eta():
    # The quad's bias moves both currents alike at the slow corners, about
    # 0.2 dB a nanosecond.
    time, if_side, secondary_side = eta_waveforms(80e-6, 130e-6, if_drift=-0.1,
                                                  secondary_drift=-0.1)

    eta, _, _ = model_bench.switching_efficiency(time, if_side, secondary_side)

    assert eta == pytest.approx(80 / (2 / math.pi * 130), rel=2e-3)


def test_short_eta_run_fails():
    time, if_side, secondary_side = eta_waveforms(80e-6, 130e-6)
    keep = time < 4.0e-9

    with pytest.raises(MeasurementError, match="truncated"):
        model_bench.switching_efficiency(time[keep], if_side[keep], secondary_side[keep])


# ---------------------------------------------------------------------------
# Sweeps and print-outs
# ---------------------------------------------------------------------------

def test_gm_sweep_reads_back(tmp_path):
    path = tmp_path / "gm_curve.txt"
    v = np.linspace(-0.7, 0.7, 281)
    write_sweep(path, ["v-sweep", "v_diff_v", "i_diff_a"], [v, v, 0.02 * np.tanh(v)])

    sweep = model_bench.read_sweep(path, ["v_diff_v", "i_diff_a"])
    x, y = model_bench.curve(sweep["v_diff_v"], sweep["i_diff_a"], 0.6, 5e-3, "gm_curve")

    assert len(x) == 281
    assert y[-1] == pytest.approx(0.02 * math.tanh(0.7))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model_bench.read_sweep(tmp_path / "tia_curve.txt", ["i-sweep", "v_out_v"])


def test_sweep_without_its_column_fails(tmp_path):
    path = tmp_path / "tia_curve.txt"
    i = np.linspace(-6e-3, 6e-3, 11)
    write_sweep(path, ["i-sweep", "v(ifp)"], [i, -300 * i])

    with pytest.raises(MeasurementError, match="no column named v_out_v"):
        model_bench.read_sweep(path, ["i-sweep", "v_out_v"])


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "tia_curve.txt"
    path.write_text(" i-sweep v_out_v\n-1e-3 3e-1\n0 nan\n1e-3 -3e-1\n")

    with pytest.raises(MeasurementError, match="line 3: non-finite"):
        model_bench.read_sweep(path, ["i-sweep", "v_out_v"])


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "tia_curve.txt"
    path.write_text(" i-sweep v_out_v\n-1e-3 3e-1\n0 0\n1e-3\n")

    with pytest.raises(MeasurementError, match="line 4: 1 fields, expected 2"):
        model_bench.read_sweep(path, ["i-sweep", "v_out_v"])


def test_tia_halves_join_into_one_rising_curve(tmp_path):
    rising = np.linspace(0, 6e-3, 301)
    falling = -rising
    write_sweep(tmp_path / "tia_rising.txt", ["i-sweep", "v_out_v"], [rising, -300 * rising])
    write_sweep(tmp_path / "tia_falling.txt", ["i-sweep", "v_out_v"], [falling, -300 * falling])

    i, v = model_bench.joined_sweep(tmp_path / "tia_falling.txt", tmp_path / "tia_rising.txt",
                                    "i-sweep", "v_out_v")
    x, y = model_bench.curve(i, v, 4e-3, None, "tia_curve")

    assert len(x) == 601
    assert x[0] == pytest.approx(-6e-3) and x[300] == 0 and x[-1] == pytest.approx(6e-3)
    assert y[0] == pytest.approx(1.8)


def test_tia_half_that_misses_zero_fails(tmp_path):
    rising = np.linspace(0, 6e-3, 301)
    falling = np.linspace(-6e-3, 0, 301)
    write_sweep(tmp_path / "tia_rising.txt", ["i-sweep", "v_out_v"], [rising, -300 * rising])
    write_sweep(tmp_path / "tia_falling.txt", ["i-sweep", "v_out_v"], [falling, -300 * falling])

    with pytest.raises(MeasurementError, match="starts at -0.006, not at zero"):
        model_bench.joined_sweep(tmp_path / "tia_falling.txt", tmp_path / "tia_rising.txt",
                                 "i-sweep", "v_out_v")


def test_sweep_short_of_its_span_fails():
    i = np.linspace(-3e-3, 3e-3, 301)

    with pytest.raises(MeasurementError, match="short of"):
        model_bench.curve(i, -300 * i, 4e-3, None, "tia_curve")


def test_coarse_gm_sweep_fails():
    v = np.linspace(-0.6, 0.6, 61)

    with pytest.raises(MeasurementError, match="a step of 0.02"):
        model_bench.curve(v, 0.02 * v, 0.6, 5e-3, "gm_curve")


def test_empty_printout_fails(tmp_path):
    # ngspice leaves the file empty when the vector of a print is missing
    path = tmp_path / "leak_reverse.txt"
    path.write_text("")

    with pytest.raises(MeasurementError, match="no values"):
        model_bench.scalars(path, ["reverse_v_per_v"])


def test_printout_without_its_value_fails(tmp_path):
    path = tmp_path / "gm_ac.txt"
    path.write_text("g_m_s = 1.9e-02\n")

    with pytest.raises(MeasurementError, match="no value named input_ratio"):
        model_bench.scalars(path, ["g_m_s", "input_ratio"])


# ---------------------------------------------------------------------------
# ngspice logs
# ---------------------------------------------------------------------------

def test_clean_log_passes():
    model_bench.check_log(CASES / "ngspice_clean.log")


def test_log_with_missing_vector_fails():
    with pytest.raises(BenchError, match="vector rfx is not available"):
        model_bench.check_log(CASES / "ngspice_missing_vector.log")


def test_log_with_timestep_failure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Initial Transient Solution\n"
                    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22\n"
                    "tran simulation(s) aborted\n")

    with pytest.raises(BenchError, match="line 2"):
        model_bench.check_log(path)


def test_osdi_range_warning_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("OSDI(debug) n.xtia.xcore.xrf1.nr1: WARNING: V(i1,c) voltage is "
                    "greater than specified by vmax\n")

    model_bench.check_log(path)


def test_operating_point_fallback_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Warning: Dynamic gmin stepping failed\n"
                    "Note: Starting true gmin stepping\n"
                    "Warning: singular matrix:  check node xcore.net_64_18_69_6\n"
                    "Warning: True gmin stepping failed\n"
                    "Warning: source stepping failed\n"
                    "Note: Transient op started\n"
                    "Note: Transient op finished successfully\n"
                    "No. of Data Rows : 301\n")

    model_bench.check_log(path)


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

@pytest.fixture
def runner(tmp_path, monkeypatch):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_text("")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return model_bench.Runner()


def fake_ngspice(status, outputs):
    """A stand-in for subprocess.run that writes outputs into the run folder."""
    def run(command, cwd, stdout, stderr):
        stdout.write("Note: Simulation executed from .control section\n")
        for name in outputs:
            (Path(cwd) / name).write_text("t = 1.28\n")
        return subprocess.CompletedProcess(command, status)
    return run


def test_runner_wraps_the_block_deck(runner, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice(0, ["xfmr_ac.txt"]))

    folder = runner.run("xfmr", ["xfmr_ac.txt"])

    deck = (folder / "deck.sp").read_text().splitlines()
    assert deck[0] == "reimix model bench, xfmr at tt"
    assert deck[1] == f".include {runner.header}"
    assert deck[3] == f".include {model_bench.SOURCES}"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_runner_refuses_a_missing_output(runner, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice(0, []))

    with pytest.raises(BenchError, match="ngspice wrote no xfmr_ac.txt"):
        runner.run("xfmr", ["xfmr_ac.txt"])


def test_runner_refuses_a_failed_ngspice(runner, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice(1, ["xfmr_ac.txt"]))

    with pytest.raises(BenchError, match="exited with status 1"):
        runner.run("xfmr", ["xfmr_ac.txt"])


def test_runner_clears_an_earlier_output(runner, monkeypatch):
    stale = runner.folder / "xfmr" / "xfmr_ac.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("t = 9\n")
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice(0, []))

    with pytest.raises(BenchError, match="ngspice wrote no"):
        runner.run("xfmr", ["xfmr_ac.txt"])


def test_runner_sets_parameters_in_a_folder_of_its_own(runner, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run", fake_ngspice(0, ["conversion.txt"]))

    folder = runner.run("conversion", ["conversion.txt"], {"prf": -16}, "conversion_-16dbm")

    deck = (folder / "deck.sp").read_text()
    assert folder.name == "conversion_-16dbm"
    assert deck.splitlines()[0] == "reimix model bench, conversion at tt, prf=-16"
    assert ".param frf=77e9  flo=76.9e9  prf=-16  plo=-3\n" in deck
    assert runner.cpu_seconds.keys() == {"conversion_-16dbm"}


# ---------------------------------------------------------------------------
# Transistor conversion gain
# ---------------------------------------------------------------------------

def model_conversion(x_drift=0.0, quad_drift=0.0, stop=22e-9):
    """conversion.txt as the model's conversion deck writes it, 8 V/V from the
    RF pins to the IF. XP and XN fall together by x_drift (V) and the quad
    current by quad_drift (mA) every 2 ns."""
    time = np.linspace(0, stop, round(stop / STEP) + 1)
    rf = 0.01 * np.cos(2 * math.pi * 77e9 * time)
    if_ = 0.08 * np.cos(2 * math.pi * 100e6 * time)
    x_cm = 0.91 - x_drift * time / 2e-9
    columns = {"time": time,
               "v(ifp)": 0.9 + if_ / 2, "v(ifn)": 0.9 - if_ / 2,
               "v(rfp)": 0.8 + rf / 2, "v(rfn)": 0.8 - rf / 2,
               "v(xp)": x_cm + 5e-3, "v(xn)": x_cm - 5e-3,
               "if_side_a": 0.25e-3 * np.cos(2 * math.pi * 100e6 * time),
               "secondary_side_a": 0.4e-3 * np.cos(2 * math.pi * 77e9 * time),
               "quad_ma": 1.9 - quad_drift * time / 2e-9}
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def fake_conversion(text):
    """A stand-in for subprocess.run that writes the conversion run's waveforms."""
    def run(command, cwd, stdout, stderr):
        (Path(cwd) / "conversion.txt").write_text(text)
        return subprocess.CompletedProcess(command, 0)
    return run


def test_transistor_gain_of_a_settled_run(runner, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run", fake_conversion(model_conversion()))

    gain, _ = model_bench.transistor_gain(runner)

    assert gain == pytest.approx(20 * math.log10(8), abs=1e-3)


def test_transistor_gain_takes_a_loop_just_inside_its_tolerance(runner, monkeypatch):
    text = model_conversion(x_drift=0.95 * figures.X_CM_TOLERANCE,
                            quad_drift=0.95 * figures.QUAD_TOLERANCE_MA)
    monkeypatch.setattr(model_bench.subprocess, "run", fake_conversion(text))

    gain, _ = model_bench.transistor_gain(runner)

    assert gain == pytest.approx(20 * math.log10(8), abs=1e-3)


@pytest.mark.parametrize("x_drift, quad_drift, moved", [
    (11e-3, 0.0, "XP/XN common mode moves by -11 mV"),
    (1.05 * figures.X_CM_TOLERANCE, 0.0, "XP/XN common mode moves by -2.1 mV"),
    (0.0, 0.07, "quad current moves by -70 uA"),
])
def test_transistor_gain_refuses_a_moving_input_loop(runner, monkeypatch,
                                                     x_drift, quad_drift, moved):
    text = model_conversion(x_drift=x_drift, quad_drift=quad_drift)
    monkeypatch.setattr(model_bench.subprocess, "run", fake_conversion(text))

    with pytest.raises(MeasurementError, match=f"input loop not settled.*{moved}"):
        model_bench.transistor_gain(runner)


def test_transistor_gain_of_a_run_short_of_the_window_fails(runner, monkeypatch):
    monkeypatch.setattr(model_bench.subprocess, "run",
                        fake_conversion(model_conversion(stop=15e-9)))

    with pytest.raises(MeasurementError, match="truncated"):
        model_bench.transistor_gain(runner)


def test_conversion_deck_writes_the_settled_window():
    text = (model_bench.DECKS / "conversion.sp").read_text()

    stop = re.search(r"^tran\s+\S+\s+(\S+)n\b", text, re.MULTILINE).group(1)
    written = re.search(r"^wrdata conversion.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert float(stop) * 1e-9 == pytest.approx(figures.SETTLED_WINDOW[1])
    assert {*model_bench.X_NODES, "quad_ma"} <= set(written)


# ---------------------------------------------------------------------------
# Deck parameters
# ---------------------------------------------------------------------------

DECK = """* conversion
.param frf=77e9  flo=76.9e9  prf=-30  plo=-3
.param arf={sqrt(0.8*10**(prf/10))}
.csparam prf={prf}
vrf rfs 0 dc 0 sin(0 {arf} {frf})
"""


def test_parameters_replace_their_values_alone():
    text = model_bench.set_parameters(DECK, {"prf": -24, "flo": 76e9})

    lines = text.splitlines()
    assert lines[1] == ".param frf=77e9  flo=76000000000  prf=-24  plo=-3"
    assert lines[2:] == DECK.splitlines()[2:]


def test_braced_parameter_is_replaced_whole():
    text = model_bench.set_parameters(DECK, {"arf": 0.1})

    assert text.splitlines()[2] == ".param arf=0.1"


def test_unknown_parameter_fails():
    with pytest.raises(BenchError, match="0 .param values named f_noise"):
        model_bench.set_parameters(DECK, {"f_noise": 70e9})


def test_parameter_that_is_not_a_number_fails():
    with pytest.raises(BenchError, match="prf is not a finite number"):
        model_bench.set_parameters(DECK, {"prf": math.nan})


def test_decks_hold_the_parameters_of_the_records():
    for block, names in (("conversion", ["prf"]), ("eta", ["plo"]),
                         ("gm", ["rf_start", "rf_stop", "rf_points"]),
                         ("xfmr", ["rf_start", "rf_stop", "rf_points"]),
                         ("tia", ["if_start", "if_stop", "if_per_decade"]),
                         ("noise", ["f_noise"])):
        text = (model_bench.DECKS / f"{block}.sp").read_text()
        model_bench.set_parameters(text, {name: 1 for name in names}, block)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        model_bench.Runner()


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def test_vbe_sigma_is_a_tenth_of_vt():
    assert model_bench.vbe_sigma(27.0) == pytest.approx(2.5865e-3, rel=1e-4)
    assert model_bench.vbe_sigma(125.0) / model_bench.vbe_sigma(-40.0) == pytest.approx(
        398.15 / 233.15)
