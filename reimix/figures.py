# ===========================================================================
# figures.py: bench figures from the mixer's waveforms
# ===========================================================================

import math
import os
import sys
from pathlib import Path

from reimix import spectrum

# ---------------------------------------------------------------------------
# Measurement window
# ---------------------------------------------------------------------------
# Every transient runs 15 ns. The last 10 ns hold one whole IF period at
# 100 MHz and whole periods of every RF and LO tone on the 100 MHz grid.
START = 5e-9
STOP = 15e-9

# The drift check compares the window with one 2 ns earlier.
SHIFT = 2e-9
CM_TOLERANCE = 5e-3
ENVELOPE_TOLERANCE_DB = 0.2

LO_DBM = -3.0
SOURCE_OHM = 100.0
IREF = 100e-6
BOLTZMANN = 1.380649e-23


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spectrum.MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise spectrum.MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def emit(name, value):
    if not math.isfinite(value):
        raise spectrum.MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def window_mean(time, signal):
    inside = (time >= START) & (time <= STOP)
    return float(signal[inside].mean()), float(signal[inside].min()), float(signal[inside].max())


# ---------------------------------------------------------------------------
# Conversion gain of one run
# ---------------------------------------------------------------------------
def gain(path, f_rf, f_lo, settled=True):
    data = spectrum.read_waveforms(path)
    time = data["time"]
    v_if = spectrum.differential(data, "v(ifp)", "v(ifn)")
    v_rf = spectrum.differential(data, "v(rfp)", "v(rfn)")
    if settled:
        f_if = f_rf - f_lo
        if_cm = (data["v(ifp)"] + data["v(ifn)"]) / 2
        spectrum.assert_settled(time, if_cm, f_if, START, STOP, SHIFT,
                                CM_TOLERANCE, math.inf)
        spectrum.assert_settled(time, v_if, f_if, START, STOP, SHIFT,
                                math.inf, ENVELOPE_TOLERANCE_DB)
    return spectrum.conversion_gain_db(time, v_if, v_rf, f_rf, f_lo, START, STOP)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def conversion():
    folder = run_folder()
    vdd = supply()
    gain30 = gain(folder / "conversion30.txt", 77e9, 76.9e9)
    gain40 = gain(folder / "conversion40.txt", 77e9, 76.9e9)
    emit("gain_db", gain30)
    emit("gain40_db", gain40)
    emit("compression_db", abs(gain30 - gain40))

    data = spectrum.read_waveforms(folder / "conversion30.txt")
    time = data["time"]
    supply_current, _, _ = window_mean(time, -data["i(vcc)"])
    emit("dc_power_mw", 1e3 * vdd * (supply_current + IREF))

    # bias with the LO running
    quad = window_mean(time, data["quad_ma"])
    vbq = window_mean(time, data["v(xdut.vbq)"])
    x_cm = window_mean(time, (data["v(xdut.xp)"] + data["v(xdut.xn)"]) / 2)
    if_cm = window_mean(time, (data["v(ifp)"] + data["v(ifn)"]) / 2)
    emit("quad_ma", quad[0])
    emit("quad_min_ma", quad[1])
    emit("quad_max_ma", quad[2])
    emit("vbq_v", vbq[0])
    emit("x_cm_v", x_cm[0])
    emit("if_cm_v", if_cm[0])
    emit("feed_vsd_v", vdd - x_cm[0])


def band():
    folder = run_folder()
    gains = {}
    for rf_ghz in (76, 77, 79, 81):
        f_rf = rf_ghz * 1e9
        gains[rf_ghz] = gain(folder / f"band{rf_ghz}.txt", f_rf, f_rf - 100e6)
        emit(f"gain{rf_ghz}_db", gains[rf_ghz])
    emit("flatness_db", spectrum.flatness_db(gains[77], [gains[76], gains[79], gains[81]]))


def ifband():
    folder = run_folder()
    gains = {}
    for if_mhz in (100, 500):
        gains[if_mhz] = gain(folder / f"ifband{if_mhz}.txt", 77e9, 77e9 - if_mhz * 1e6)
        emit(f"gain{if_mhz}_db", gains[if_mhz])
    emit("flatness_db", spectrum.flatness_db(gains[100], [gains[500]]))


def isolation():
    data = spectrum.read_waveforms(run_folder() / "isolation.txt")
    f_lo = 76.9e9
    time = data["time"]
    spectrum.assert_settled(time, data["v(rfi)"], f_lo, START, STOP, SHIFT,
                            CM_TOLERANCE, 1.0)
    amplitude = abs(spectrum.tone(time, data["v(rfi)"], f_lo, START, STOP))
    emit("lo_rf_db", spectrum.isolation_db(LO_DBM, amplitude, SOURCE_OHM))


def read_printout(path):
    """Values of an ngspice 'print' redirected to a file, by name."""
    path = Path(path)
    if not path.is_file():
        raise spectrum.MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, _, text = line.partition(" = ")
        try:
            values[name.strip()] = float(text.split()[0])
        except (ValueError, IndexError):
            raise spectrum.MeasurementError(f"{path}: unreadable line '{line}'")
    if not values:
        raise spectrum.MeasurementError(f"{path}: no values")
    return values


def noise():
    """SSB noise figure estimate: 2 F_rf + F_if, both against 290 K."""
    folder = run_folder()
    kt0 = BOLTZMANN * 290.0
    source_noise = 4 * kt0 * SOURCE_OHM

    # RF path, pair held on, the source resistor noiseless
    rf = read_printout(folder / "noise_rf.txt")
    factor_rf = 1 + rf["inoise_spectrum"] ** 2 / source_noise

    # IF buffer's share of the output noise at 100 MHz
    contributions = read_printout(folder / "noise_if.txt")
    tia = {name: value for name, value in contributions.items()
           if name.startswith("onoise_") and ".xdut.xtia." in name
           and name.count("_") == name.split(".")[0].count("_") + 0}
    if not tia:
        raise spectrum.MeasurementError("no IF buffer device in the noise contributions")
    tia_density = sum(value ** 2 for value in tia.values())

    # refer through the conversion gain from the source's EMF
    data = spectrum.read_waveforms(folder / "noise_conversion.txt")
    time = data["time"]
    v_if = spectrum.differential(data, "v(ifp)", "v(ifn)")
    # open-circuit EMF of a matched source is twice its delivered amplitude
    emf = 2 * spectrum.dbm_to_peak_volts(-30.0, SOURCE_OHM)
    if_amplitude = abs(spectrum.tone(time, v_if, 100e6, START, STOP))
    gain_from_emf = if_amplitude / emf
    factor_if = tia_density / gain_from_emf ** 2 / source_noise

    emit("nf_rf_dsb_db", 10 * math.log10(factor_rf))
    emit("nf_if_db", 10 * math.log10(1 + factor_if))
    emit("nf_ssb_db", 10 * math.log10(2 * factor_rf + factor_if))


BENCHES = {
    "conversion": conversion,
    "band": band,
    "ifband": ifband,
    "isolation": isolation,
    "noise": noise,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m reimix.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except spectrum.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
