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


def column(data, name):
    if name not in data:
        raise spectrum.MeasurementError(f"no waveform named {name}")
    return data[name]


def common(data, positive, negative):
    return (column(data, positive) + column(data, negative)) / 2


def level(name, time, signal):
    """Mean over the window, and its change from the window 2 ns earlier."""
    mean = spectrum.mean(time, signal, START, STOP)
    emit(name, mean)
    emit(f"{name}_drift", mean - spectrum.mean(time, signal, START - SHIFT, STOP - SHIFT))
    return mean


# ---------------------------------------------------------------------------
# ngspice print-outs
# ---------------------------------------------------------------------------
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


def device_noise(path):
    """Each device's own output noise density (V/rtHz) from a noise summary."""
    values = read_printout(path)
    names = [name for name in values
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {name[len("onoise_"):]: values[name] for name in names
               if not any(name != other and name.startswith(other + "_") for other in names)}
    if not devices:
        raise spectrum.MeasurementError(f"{path}: no device noise")
    total = sum(value ** 2 for value in devices.values())
    if not math.isclose(total, column(values, "onoise_spectrum") ** 2, rel_tol=1e-3):
        raise spectrum.MeasurementError(f"{path}: device noise does not add up to the total")
    return values, devices


def share(devices, names):
    """Summed noise power of the devices whose path holds any of names."""
    picked = [value ** 2 for device, value in devices.items()
              if any(name in device for name in names)]
    if not picked:
        raise spectrum.MeasurementError(f"no device matches {names}")
    return sum(picked)


# ---------------------------------------------------------------------------
# Conversion gain of one run
# ---------------------------------------------------------------------------
def gain(path, f_rf, f_lo):
    """Conversion gain of one run, refused while its IF still drifts."""
    data = spectrum.read_waveforms(path)
    time = data["time"]
    v_if = spectrum.differential(data, "v(ifp)", "v(ifn)")
    v_rf = spectrum.differential(data, "v(rfp)", "v(rfn)")
    f_if = f_rf - f_lo
    spectrum.assert_settled(time, common(data, "v(ifp)", "v(ifn)"), f_if,
                            START, STOP, SHIFT, CM_TOLERANCE, math.inf)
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
    supply_current = spectrum.mean(time, -column(data, "i(vcc)"), START, STOP)
    emit("dc_power_mw", 1e3 * vdd * (supply_current + IREF))

    # bias with the LO running
    level("quad_ma", time, column(data, "quad_ma"))
    level("vbq_v", time, column(data, "v(xdut.vbq)"))
    x_cm = level("x_cm_v", time, common(data, "v(xdut.xp)", "v(xdut.xn)"))
    level("if_cm_v", time, common(data, "v(ifp)", "v(ifn)"))
    emit("feed_vsd_v", vdd - x_cm)

    # trim law, gm current per device at each code
    currents = []
    for code in range(8):
        values = read_printout(folder / f"trim{code}.txt")
        currents.append((column(values, "i(l.xdut.xxfmr.l1b)")
                         - column(values, "i(l.xdut.xxfmr.l1a)")) / 2)
    nominal = currents[4]
    errors = [abs(current / nominal - (6 + code) / 10) / ((6 + code) / 10)
              for code, current in enumerate(currents)]
    emit("igm_ma", 1e3 * nominal)
    emit("igm_code0_ma", 1e3 * currents[0])
    emit("igm_code7_ma", 1e3 * currents[7])
    trim_error = 100 * spectrum.worst(errors, largest=True)[1]
    emit("trim_error_pct", trim_error)

    # supply current with PD asserted, LO running
    data = spectrum.read_waveforms(folder / "powerdown.txt")
    pd_current = 1e6 * spectrum.mean(data["time"], -column(data, "i(vcc)"), 1e-9, 2e-9)
    emit("pd_ua", pd_current)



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
    termination = column(data, "v(rfi)")
    spectrum.assert_settled(time, termination, f_lo, START, STOP, SHIFT,
                            CM_TOLERANCE, 1.0)
    amplitude = abs(spectrum.tone(time, termination, f_lo, START, STOP))
    emit("lo_rf_db", spectrum.isolation_db(LO_DBM, amplitude, SOURCE_OHM))


def noise():
    """SSB noise figure estimate, 2 F_rf + F_if, against a 290 K source."""
    folder = run_folder()
    source_noise = 4 * BOLTZMANN * 290.0 * SOURCE_OHM
    buffer = [".xdut.xtia."]

    # RF path at 77 GHz into the held-on pair's collectors
    rf_values, rf_devices = device_noise(folder / "noise_rf.txt")
    rf_gain = column(rf_values, "onoise_spectrum") / column(rf_values, "inoise_spectrum")
    rf_density = rf_values["onoise_spectrum"] ** 2 - share(rf_devices, buffer)
    factor_rf = 1 + rf_density / rf_gain ** 2 / source_noise

    # IF buffer at 100 MHz
    _, if_devices = device_noise(folder / "noise_if.txt")
    buffer_density = share(if_devices, buffer)
    feeds = share(if_devices, [".xtia.xcore.xmfp.", ".xtia.xcore.xmfn."])
    feedback = share(if_devices, [".xtia.xcore.xrf1.", ".xtia.xcore.xrf2."])

    # referred through the conversion gain from the source's EMF
    data = spectrum.read_waveforms(folder / "noise_conversion.txt")
    time = data["time"]
    v_if = spectrum.differential(data, "v(ifp)", "v(ifn)")
    # the open-circuit EMF of a matched source is twice its delivered amplitude
    emf = 2 * spectrum.dbm_to_peak_volts(-30.0, SOURCE_OHM)
    if_amplitude = abs(spectrum.tone(time, v_if, 100e6, START, STOP))
    factor_if = buffer_density / (if_amplitude / emf) ** 2 / source_noise

    emit("nf_rf_dsb_db", 10 * math.log10(factor_rf))
    emit("if_noise_factor", factor_if)
    emit("feed_share_pct", 100 * feeds / buffer_density)
    emit("feedback_share_pct", 100 * feedback / buffer_density)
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
