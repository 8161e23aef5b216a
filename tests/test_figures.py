# ===========================================================================
# test_figures.py: bench figures from synthetic run folders
# ===========================================================================

import math

import numpy as np
import pytest

from reimix import figures
from reimix.spectrum import MeasurementError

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

def test_noise_figure_of_known_parts(tmp_path, monkeypatch, capsys):
    # RF path: a gain of 0.05 into the collectors, and buffer noise that
    # must be left out of the RF part
    rf_gain = 0.05
    rf_core = 1e-10
    rf_devices = {"q.xdut.xcore.xgm.xq1.qnpn13g2": rf_core,
                  "n.xdut.xtia.xcore.xmfp.nsg13_lv_pmos": 3e-10}
    rf = noise_summary(rf_devices)
    rf["inoise_spectrum"] = rf["onoise_spectrum"] / rf_gain
    write_printout(tmp_path / "noise_rf.txt", rf)

    # IF buffer: feeds, feedback resistors and the pair, with a quad device
    # that is not part of the buffer
    if_devices = {"n.xdut.xtia.xcore.xmfp.nsg13_lv_pmos": 2e-9,
                  "n.xdut.xtia.xcore.xrf1.nr1": 1e-9,
                  "n.xdut.xtia.xcore.xm1.nsg13_lv_nmos": 1e-9,
                  "q.xdut.xcore.xquad.xq3.qnpn13g2": 5e-9}
    write_printout(tmp_path / "noise_if.txt", noise_summary(if_devices))

    # conversion: 0.1 V of IF from the -30 dBm source, EMF 2 sqrt(2 R P)
    time = np.linspace(0, 15e-9, 15001)
    write_waveforms(tmp_path / "noise_conversion.txt", {
        "time": time,
        "v(ifp)": 0.9 + 0.05 * np.cos(2 * np.pi * 100e6 * time),
        "v(ifn)": 0.9 - 0.05 * np.cos(2 * np.pi * 100e6 * time),
        "v(rfp)": 0.8 + 0.01 * np.cos(2 * np.pi * 77e9 * time),
        "v(rfn)": 0.8 - 0.01 * np.cos(2 * np.pi * 77e9 * time),
    })
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    figures.noise()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    emf = 2 * math.sqrt(2 * 100 * 1e-6)
    factor_rf = 1 + (rf_core / rf_gain) ** 2 / SOURCE_NOISE
    buffer = 2e-9 ** 2 + 1e-9 ** 2 + 1e-9 ** 2
    factor_if = buffer / (0.1 / emf) ** 2 / SOURCE_NOISE
    assert float(printed["nf_ssb_db"]) == pytest.approx(
        10 * math.log10(2 * factor_rf + factor_if), abs=1e-3)
    assert float(printed["feed_share_pct"]) == pytest.approx(100 * 4 / 6, rel=1e-4)
    assert float(printed["feedback_share_pct"]) == pytest.approx(100 * 1 / 6, rel=1e-4)


# ---------------------------------------------------------------------------
# Conversion gain of one run
# ---------------------------------------------------------------------------

def conversion_run(path, if_drift):
    time = np.linspace(0, 15e-9, 30001)
    common = 0.9 + if_drift * np.exp(-time / 3e-9)
    write_waveforms(path, {
        "time": time,
        "v(ifp)": common + 0.04 * np.cos(2 * np.pi * 100e6 * time),
        "v(ifn)": common - 0.04 * np.cos(2 * np.pi * 100e6 * time),
        "v(rfp)": 0.8 + 0.005 * np.cos(2 * np.pi * 77e9 * time),
        "v(rfn)": 0.8 - 0.005 * np.cos(2 * np.pi * 77e9 * time),
    })


def test_settled_run_gives_its_gain(tmp_path):
    conversion_run(tmp_path / "run.txt", if_drift=0.0)

    gain = figures.gain(tmp_path / "run.txt", 77e9, 76.9e9)

    assert gain == pytest.approx(20 * math.log10(0.08 / 0.01), abs=1e-3)


def test_run_whose_common_mode_still_drifts_fails(tmp_path):
    conversion_run(tmp_path / "run.txt", if_drift=0.2)

    with pytest.raises(MeasurementError, match="drift|settl"):
        figures.gain(tmp_path / "run.txt", 77e9, 76.9e9)


# ---------------------------------------------------------------------------
# Conversion bench: power-down and trim figures
# ---------------------------------------------------------------------------

def conversion_folder(folder, pd_ua=1.0, trim_scale=None):
    """A run folder as bench conversion writes it, 2.5 mA per gm device."""
    for level in (30, 40):
        conversion_run(folder / f"conversion{level}.txt", if_drift=0.0)
        if level == 30:
            path = folder / "conversion30.txt"
            lines = path.read_text().splitlines()
            lines[0] += " i(vcc) v(xdut.vbq) v(xdut.xp) v(xdut.xn) quad_ma"
            lines[1:] = [line + " -1.1e-02 7.1e-01 9.1e-01 9.1e-01 1.9e+00" for line in lines[1:]]
            path.write_text("\n".join(lines) + "\n")
    for code in range(8):
        current = 2.5e-3 * (6 + code) / 10 * (trim_scale or {}).get(code, 1.0)
        write_printout(folder / f"trim{code}.txt",
                       {"i(l.xdut.xxfmr.l1a)": -current, "i(l.xdut.xxfmr.l1b)": current})
    time = np.linspace(0, 2e-9, 2001)
    write_waveforms(folder / "powerdown.txt", {"time": time, "i(vcc)": -pd_ua * 1e-6 + 0 * time})


def run_conversion(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures.conversion()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_conversion_reads_power_and_trim(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path, pd_ua=1.5)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert float(printed["dc_power_mw"]) == pytest.approx(1.2 * (11e-3 + 100e-6) * 1e3, rel=1e-4)
    assert float(printed["pd_ua"]) == pytest.approx(1.5, rel=1e-6)
    assert float(printed["igm_ma"]) == pytest.approx(2.5, rel=1e-6)
    assert float(printed["trim_error_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_power_down_current_is_printed_as_read(tmp_path, monkeypatch, capsys):
    conversion_folder(tmp_path, pd_ua=12.0)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert float(printed["pd_ua"]) == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("scale", [{0: 1.08, 7: 1.02}, {0: 1.02, 7: 1.08}])
def test_trim_law_takes_the_worst_code_in_either_order(tmp_path, monkeypatch, capsys, scale):
    conversion_folder(tmp_path, trim_scale=scale)

    printed = run_conversion(tmp_path, monkeypatch, capsys)

    assert float(printed["trim_error_pct"]) == pytest.approx(8.0, rel=1e-6)
