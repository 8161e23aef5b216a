# ===========================================================================
# figures.py: bench figures from the mixer's waveforms
# ===========================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from reimix import spectrum

# ---------------------------------------------------------------------------
# Measurement windows
# ---------------------------------------------------------------------------
# Every transistor conversion run reads its first window from 12 to 22 ns, one
# whole IF period at 100 MHz and whole periods of every RF and LO tone on the
# 100 MHz grid. The input common-mode loop starts from the LO-off operating
# point, and the quad current still creeps by 15 uA at fast_cold between a
# window at 10 ns and the one 2 ns earlier
# (doc/notes/bench-window-loop-settling.rst).
IF_PERIOD = 10e-9
SETTLED_START = 12e-9
SETTLED_WINDOW = (SETTLED_START, SETTLED_START + IF_PERIOD)

# The drift check compares each window with one 2 ns earlier.
SHIFT = 2e-9
CM_TOLERANCE = 5e-3
ENVELOPE_TOLERANCE_DB = 0.2

# The resistor feeds' current moves about 3.5% for each 10 mV of XP/XN common
# mode (280 ohm across 0.28 V), so 2 mV of drift is 0.7% of the feed current.
# 0.02 mA is 1% of the quad current, a fifth of the 5% that the feeds are
# held to.
X_CM_TOLERANCE = 2e-3
QUAD_TOLERANCE_MA = 0.02

# Stepped benches change their tones at the end of each window and start the
# next window this long after. The window 2 ns earlier must also follow the step.
STEP_SETTLE = 3e-9

# The RF tone must carry this share of the RF pins' AC power in a window, so
# that a window that straddles a step is refused.
RF_SHARE = 0.9

# Isolation is read in whole LO periods once the bias has settled.
LO_PERIOD = 1 / 76.9e9
ISOLATION_START = 5e-9
ISOLATION_PERIODS = 77
ISOLATION_TOLERANCE_DB = 0.2

# Common-mode step into each of XP and XN, as cmstep.sp drives it. Recovery
# is judged on means over 10 LO periods against the final levels, which are
# means over 77.
CMSTEP_TIME = 14e-9
CMSTEP_STOP = 28e-9
CMSTEP_CURRENT = 100e-6
CMSTEP_BLOCK = 10 * LO_PERIOD
CMSTEP_LEVEL = 77 * LO_PERIOD
CMSTEP_CM_BAND = 2e-3
CMSTEP_SINK_BAND = 0.1

# The power-down transient is read over 77 whole LO periods from 1 ns. The
# current into the IREF pin is that of the zero-volt meter in the bench's
# reference source.
PD_START = 1e-9
PD_LO_PERIODS = 77
IREF_PIN = "i(v.xctl.viref)"

# Quad collectors of the mixer decks, under the instance xdut
X_NODES = ("v(xdut.xp)", "v(xdut.xn)")

# Base and collector of each quad device, cells/quad.spice
QUAD_JUNCTIONS = (("xq3", "v(lop)", "v(xdut.xp)"),
                  ("xq4", "v(lon)", "v(xdut.xn)"),
                  ("xq5", "v(lon)", "v(xdut.xp)"),
                  ("xq6", "v(lop)", "v(xdut.xn)"))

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


def drift(time, signal, start, stop):
    """Mean over [start, stop] less the mean over the window SHIFT earlier."""
    return (spectrum.mean(time, signal, start, stop)
            - spectrum.mean(time, signal, start - SHIFT, stop - SHIFT))


def level(name, time, signal, start, stop):
    """Mean over the window, and its change from the window 2 ns earlier."""
    mean = spectrum.mean(time, signal, start, stop)
    emit(name, mean)
    emit(f"{name}_drift", drift(time, signal, start, stop))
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
# Conversion gain of one window
# ---------------------------------------------------------------------------
def stepped_windows(lengths):
    """The first window, then one of each length STEP_SETTLE after the last ends."""
    if STEP_SETTLE < SHIFT:
        raise spectrum.MeasurementError(
            f"a window {STEP_SETTLE:.3g} s after a step would be compared with one "
            f"{SHIFT:.3g} s earlier, across the step")
    windows = [SETTLED_WINDOW]
    for length in lengths:
        start = windows[-1][1] + STEP_SETTLE
        windows.append((start, start + length))
    return windows


def assert_if_settled(data, f_rf, f_lo, start, stop):
    """Refuse [start, stop] while the IF drifts or another tone shares the RF pins."""
    time = column(data, "time")
    v_if = spectrum.differential(data, "v(ifp)", "v(ifn)")
    v_rf = spectrum.differential(data, "v(rfp)", "v(rfn)")
    f_if = f_rf - f_lo
    spectrum.assert_settled(time, common(data, "v(ifp)", "v(ifn)"), f_if,
                            start, stop, SHIFT, CM_TOLERANCE, math.inf)
    spectrum.assert_settled(time, v_if, f_if, start, stop, SHIFT,
                            math.inf, ENVELOPE_TOLERANCE_DB)

    rf_share = spectrum.tone_share(time, v_rf, f_rf, start, stop)
    if rf_share < RF_SHARE:
        raise spectrum.MeasurementError(
            f"the RF tone at {f_rf:.9g} Hz carries {100 * rf_share:.3g}% of the RF "
            f"power in [{start:.6g}, {stop:.6g}] s, below {100 * RF_SHARE:.3g}%")


def window_gain(data, f_rf, f_lo, start, stop):
    """Conversion gain over [start, stop], refused while the IF still drifts."""
    assert_if_settled(data, f_rf, f_lo, start, stop)
    return spectrum.conversion_gain_db(column(data, "time"),
                                       spectrum.differential(data, "v(ifp)", "v(ifn)"),
                                       spectrum.differential(data, "v(rfp)", "v(rfn)"),
                                       f_rf, f_lo, start, stop)


def assert_loops_settled(data, start, stop, x_nodes=X_NODES):
    """Refuse [start, stop] while the XP/XN common mode or the quad current drifts."""
    time = column(data, "time")
    checks = [("XP/XN common mode", common(data, *x_nodes), X_CM_TOLERANCE, 1e3, "mV"),
              ("quad current", column(data, "quad_ma"), QUAD_TOLERANCE_MA, 1e3, "uA")]
    drifts = []
    for name, signal, tolerance, scale, unit in checks:
        moved = drift(time, signal, start, stop)
        if not abs(moved) <= tolerance:
            drifts.append(f"{name} moves by {scale * moved:.3g} {unit} "
                          f"(tolerance {scale * tolerance:.3g} {unit})")
    if drifts:
        raise spectrum.MeasurementError(
            f"input loop not settled between [{start - SHIFT:.6g}, {stop - SHIFT:.6g}] s "
            f"and [{start:.6g}, {stop:.6g}] s: " + ", and ".join(drifts))


def assert_window_settled(data, f_rf, f_lo, start, stop, x_nodes=X_NODES):
    """Refuse [start, stop] while the input loop or the IF drifts."""
    assert_loops_settled(data, start, stop, x_nodes)
    assert_if_settled(data, f_rf, f_lo, start, stop)


def settled_gain(data, f_rf, f_lo, start, stop, x_nodes=X_NODES):
    """Conversion gain over [start, stop], refused while the input loop or the IF drifts."""
    assert_loops_settled(data, start, stop, x_nodes)
    return window_gain(data, f_rf, f_lo, start, stop)


def quad_vbc(data, start, stop):
    """Largest base-to-collector voltage of any quad device over [start, stop]."""
    time = column(data, "time")
    return max(spectrum.peak(time, column(data, base) - column(data, collector), start, stop)
               for _, base, collector in QUAD_JUNCTIONS)


# ---------------------------------------------------------------------------
# Recovery from a step
# ---------------------------------------------------------------------------
def block_means(time, signal, start, stop, block):
    """Start times and means of the whole blocks from start to stop."""
    count = int(round((stop - start) / block, 6))
    if count < 2:
        raise spectrum.MeasurementError(
            f"[{start:.6g}, {stop:.6g}] s holds fewer than two blocks of {block:.3g} s")
    starts = start + block * np.arange(count)
    means = np.array([spectrum.mean(time, signal, first, first + block) for first in starts])
    return starts, means


def recovery_time(starts, means, block, target, band):
    """Time from the first block until every later block mean is within band of target."""
    outside = np.flatnonzero(np.abs(means - target) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == means.size - 1:
        raise spectrum.MeasurementError(
            f"not recovered: the last block is {means[-1] - target:.3g} from "
            f"{target:.6g}, outside the band of {band:.3g}")
    return starts[outside[-1]] + block - starts[0]


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def conversion():
    folder = run_folder()
    vdd = supply()

    # -30 dBm, then -40 dBm after the RF source steps down
    data = spectrum.read_waveforms(folder / "conversion.txt")
    rated, low = stepped_windows([IF_PERIOD])
    gain30 = settled_gain(data, 77e9, 76.9e9, *rated)
    gain40 = settled_gain(data, 77e9, 76.9e9, *low)
    emit("gain_db", gain30)
    emit("gain40_db", gain40)
    emit("compression_db", abs(gain30 - gain40))

    time = data["time"]
    supply_current = spectrum.mean(time, -column(data, "i(vcc)"), *rated)
    emit("dc_power_mw", 1e3 * vdd * (supply_current + IREF))

    # bias with the LO running
    level("quad_ma", time, column(data, "quad_ma"), *rated)
    level("feed_ma", time, column(data, "feed_ma"), *rated)
    level("vbq_v", time, column(data, "v(xdut.vbq)"), *rated)
    x_cm = level("x_cm_v", time, common(data, "v(xdut.xp)", "v(xdut.xn)"), *rated)
    level("if_cm_v", time, common(data, "v(ifp)", "v(ifn)"), *rated)
    emit("feed_vsd_v", vdd - x_cm)
    emit("quad_vbc_v", quad_vbc(data, *rated))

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

    # current of VCC and into the IREF pin with PD asserted, operating point
    # and LO running
    values = read_printout(folder / "powerdown_op.txt")
    emit("pd_ua", 1e6 * (column(values, IREF_PIN) - column(values, "i(vcc)")))
    data = spectrum.read_waveforms(folder / "powerdown.txt")
    stop = PD_START + PD_LO_PERIODS * LO_PERIOD
    drawn = column(data, IREF_PIN) - column(data, "i(vcc)")
    emit("pd_lo_ua", 1e6 * spectrum.mean(column(data, "time"), drawn, PD_START, stop))


BAND_GHZ = (76, 77, 79, 81)


def band():
    data = spectrum.read_waveforms(run_folder() / "band.txt")
    windows = stepped_windows([IF_PERIOD] * (len(BAND_GHZ) - 1))
    gains = {}
    for rf_ghz, (start, stop) in zip(BAND_GHZ, windows):
        f_rf = rf_ghz * 1e9
        gains[rf_ghz] = settled_gain(data, f_rf, f_rf - 100e6, start, stop)
        emit(f"gain{rf_ghz}_db", gains[rf_ghz])
    emit("flatness_db", spectrum.flatness_db(gains[77], [gains[76], gains[79], gains[81]]))


def ifband():
    data = spectrum.read_waveforms(run_folder() / "ifband.txt")

    # one 500 MHz period after the LO step
    windows = stepped_windows([1 / 500e6])
    gains = {}
    for if_mhz, (start, stop) in zip((100, 500), windows):
        gains[if_mhz] = settled_gain(data, 77e9, 77e9 - if_mhz * 1e6, start, stop)
        emit(f"gain{if_mhz}_db", gains[if_mhz])
    emit("flatness_db", spectrum.flatness_db(gains[100], [gains[500]]))


def isolation():
    data = spectrum.read_waveforms(run_folder() / "isolation.txt")
    time = column(data, "time")
    termination = column(data, "v(rfi)")
    f_lo = 1 / LO_PERIOD
    window = ISOLATION_PERIODS * LO_PERIOD
    start, stop = ISOLATION_START, ISOLATION_START + window
    spectrum.assert_settled(time, termination, f_lo, start, stop, window,
                            CM_TOLERANCE, ISOLATION_TOLERANCE_DB)
    amplitude = abs(spectrum.tone(time, termination, f_lo, start, stop))
    emit("lo_rf_db", spectrum.isolation_db(LO_DBM, amplitude, SOURCE_OHM))


def cmstep():
    data = spectrum.read_waveforms(run_folder() / "cmstep.txt")
    time = column(data, "time")
    x_cm = common(data, "v(xdut.xp)", "v(xdut.xn)")

    # current that the quad sinks beyond the feeds, which should grow by the step
    sink = 1e-3 * (column(data, "quad_ma") - column(data, "feed_ma"))
    step = 2 * CMSTEP_CURRENT

    def settled_level(end, when):
        x_level = spectrum.mean(time, x_cm, end - CMSTEP_LEVEL, end)
        drift = x_level - spectrum.mean(time, x_cm, end - 2 * CMSTEP_LEVEL, end - CMSTEP_LEVEL)
        if abs(drift) > CMSTEP_CM_BAND / 4:
            raise spectrum.MeasurementError(
                f"XP and XN common mode not settled {when}: it moves by "
                f"{1e3 * drift:.3g} mV in {1e9 * CMSTEP_LEVEL:.3g} ns")
        return x_level, spectrum.mean(time, sink, end - CMSTEP_LEVEL, end)

    x_before, sink_before = settled_level(CMSTEP_TIME, "before the step")
    x_after, sink_after = settled_level(CMSTEP_STOP, "by the end of the run")

    # time to settle within the bands of the final levels
    starts, x_means = block_means(time, x_cm, CMSTEP_TIME, CMSTEP_STOP, CMSTEP_BLOCK)
    _, sink_means = block_means(time, sink, CMSTEP_TIME, CMSTEP_STOP, CMSTEP_BLOCK)
    x_recovery = recovery_time(starts, x_means, CMSTEP_BLOCK, x_after, CMSTEP_CM_BAND)
    sink_recovery = recovery_time(starts, sink_means, CMSTEP_BLOCK, sink_after,
                                  CMSTEP_SINK_BAND * step)

    emit("x_cm_v", x_before)
    emit("x_cm_peak_mv", 1e3 * np.max(np.abs(x_means - x_before)))
    emit("x_cm_error_mv", 1e3 * abs(x_after - x_before))
    emit("quad_step_error_pct", 100 * abs(sink_after - sink_before - step) / step)
    emit("recovery_ns", 1e9 * max(x_recovery, sink_recovery))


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
    feeds = share(if_devices, [".xtia.xcore.xrfp.", ".xtia.xcore.xrfn."])
    feedback = share(if_devices, [".xtia.xcore.xrf1.", ".xtia.xcore.xrf2."])

    # referred through the conversion gain from the source's EMF, in the
    # conversion bench's window
    data = spectrum.read_waveforms(folder / "noise_conversion.txt")
    assert_window_settled(data, 77e9, 76.9e9, *SETTLED_WINDOW)
    v_if = spectrum.differential(data, "v(ifp)", "v(ifn)")
    # the open-circuit EMF of a matched source is twice its delivered amplitude
    emf = 2 * spectrum.dbm_to_peak_volts(-30.0, SOURCE_OHM)
    if_amplitude = abs(spectrum.tone(data["time"], v_if, 100e6, *SETTLED_WINDOW))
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
    "cmstep": cmstep,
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
