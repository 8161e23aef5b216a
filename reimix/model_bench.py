# ===========================================================================
# model_bench.py: model parameters and agreement at one corner
# ===========================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

from reimix import figures, model, spectrum

ROOT    = Path(__file__).resolve().parent.parent
DECKS   = ROOT / "benches" / "model"
SOURCES = ROOT / "benches" / "sources.spice"

# ---------------------------------------------------------------------------
# Operating point of the model
# ---------------------------------------------------------------------------
F_RF       = 77e9
F_LO       = 76.9e9
F_IF       = 100e6
SOURCE_OHM = 100.0
LO_DBM     = -3.0
RF_DBM     = -30.0

# ---------------------------------------------------------------------------
# Switching efficiency run
# ---------------------------------------------------------------------------
# The drive is at 77 GHz and the LO at 76 GHz, so a 1 ns window holds whole
# periods of the drive, the LO and the 1 GHz IF. eta is read from 3.5 ns and
# compared with the window 1 ns earlier. Both currents still fall by about
# 0.2 dB a nanosecond there at the slow corners, as the quad's base bias
# settles, while their ratio moves by less than 0.1 dB, so only the ratio is
# checked.
ETA_DRIVE_HZ           = 77e9
ETA_DRIVE_A            = 100e-6     # idrive of eta.sp
ETA_IF_HZ              = 1e9
ETA_START              = 3.5e-9
ETA_STOP               = 4.5e-9
ETA_SHIFT              = 1e-9
ETA_TOLERANCE_DB       = 0.1

# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
GM_SPAN_V  = 0.6
GM_STEP_V  = 5e-3
TIA_SPAN_A = 4e-3

# Every device of the IF buffer sits under the top-level instance xtia.
BUFFER = [".xtia."]

# The conversion deck meters the quad's collectors into XP and XN at its top.
X_NODES = ("v(xp)", "v(xn)")

# npn13G2 mismatch: sg13g2_hbt_mod_mismatch.lib, subckt npn13G2, draws
# qarea = agauss(1, 0.1, 1), a 10% one-sigma area factor whatever its Nx,
# and IS scales with it, so VBE moves by VT times that relative sigma.
AREA_SIGMA = 0.1
BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19

# ---------------------------------------------------------------------------
# Log lines that void a run
# ---------------------------------------------------------------------------
# ngspice -b exits 0 after most errors inside .control, so the log is read.
# Failed gmin and source stepping, with a singular matrix on the way, are
# steps of its operating point search and pass if the search ends well.
FAILURES = re.compile(
    r"^\s*error\b|\berror:|warning from checkvalid|is not available|no such vector"
    r"|timestep too small|simulation\(s\) aborted|doanalyses|transient op failed"
    r"|iteration limit|fatal",
    re.IGNORECASE)


class BenchError(Exception):
    """A simulation that failed or left no usable output."""


# ---------------------------------------------------------------------------
# Run folder and environment
# ---------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number_from_environment(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None


def spiceinit():
    """One ngspice thread and the kit's compiled models."""
    models = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(models.glob("*.osdi"))
    if not libraries:
        raise BenchError(f"no compiled models in {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {library}" for library in libraries]
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.corner = environment("SIGNOFF_CORNER")
        self.temp_c = number_from_environment("SIGNOFF_TEMP")
        for path in (self.header, self.netlist, SOURCES):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.init = spiceinit()
        self.cpu_seconds = {}

    def run(self, block, outputs, parameters=None, name=None):
        """Wrap and run benches/model/BLOCK.sp in its own folder, return the folder.

        parameters replace values on the deck's own .param lines, and name
        gives the run a folder other than the block's.
        """
        deck = DECKS / f"{block}.sp"
        if not deck.is_file():
            raise BenchError(f"{deck}: no such deck")
        text = deck.read_text()
        title = f"reimix model bench, {block} at {self.corner}"
        if parameters:
            text = set_parameters(text, parameters, deck)
            title += ", " + " ".join(f"{key}={value:.12g}" for key, value in parameters.items())

        # A fresh folder, so that no output of an earlier run can stand in.
        name = name or block
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "deck.sp").write_text(
            f"{title}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {SOURCES}\n\n"
            + text)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = (after.ru_utime - before.ru_utime
                                  + after.ru_stime - before.ru_stime)

        if status != 0:
            raise BenchError(f"{name}: ngspice exited with status {status} ({folder / 'run.log'})")
        check_log(folder / "run.log")
        for output in outputs:
            if not (folder / output).is_file():
                raise BenchError(f"{name}: ngspice wrote no {output} ({folder / 'run.log'})")
        return folder


def set_parameters(text, parameters, deck="deck"):
    """The deck with the given values on its .param lines, each name exactly once."""
    lines = text.splitlines(keepends=True)
    for key, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{deck}: parameter {key} is not a finite number: {value!r}")
        pattern = re.compile(rf"(?<![\w{{]){re.escape(key)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)",
                             re.IGNORECASE)
        found = 0
        for index, line in enumerate(lines):
            if not line.lstrip().lower().startswith(".param"):
                continue
            line, count = pattern.subn(f"{key}={value:.12g}", line)
            lines[index] = line
            found += count
        if found != 1:
            raise BenchError(f"{deck}: {found} .param values named {key}, expected one")
    return "".join(lines)


def check_log(path):
    """Refuse a log with an ngspice error in it."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read the log ({error})") from error
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILURES.search(line):
            raise BenchError(f"{path}: line {number}: {line.strip()}")


# ---------------------------------------------------------------------------
# ngspice outputs
# ---------------------------------------------------------------------------
def scalars(path, names):
    """Named positive finite values of a print-out."""
    values = figures.read_printout(path)
    picked = {}
    for name in names:
        if name not in values:
            raise spectrum.MeasurementError(f"{path}: no value named {name}")
        value = values[name]
        if not (math.isfinite(value) and value > 0):
            raise spectrum.MeasurementError(f"{path}: {name} = {value} is not a positive number")
        picked[name] = value
    return picked


def read_sweep(path, names):
    """Columns of a DC sweep written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise spectrum.MeasurementError(f"{path}: cannot read the sweep ({error})") from error
    if len(lines) < 3:
        raise spectrum.MeasurementError(f"{path}: fewer than two data rows")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise spectrum.MeasurementError(
            f"{path}: no column named {', '.join(missing)} (have {', '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise spectrum.MeasurementError(
                f"{path}: line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise spectrum.MeasurementError(f"{path}: line {number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise spectrum.MeasurementError(f"{path}: line {number}: non-finite value")
        rows.append(row)
    values = np.array(rows)
    return {name: values[:, header.index(name)] for name in names}


def joined_sweep(falling_path, rising_path, scale, name):
    """One curve from two sweeps that run from zero down and from zero up."""
    falling = read_sweep(falling_path, [scale, name])
    rising = read_sweep(rising_path, [scale, name])
    for path, sweep in ((falling_path, falling), (rising_path, rising)):
        if sweep[scale][0] != 0:
            raise spectrum.MeasurementError(
                f"{path}: the sweep starts at {sweep[scale][0]:.6g}, not at zero")
    x = np.concatenate((falling[scale][:0:-1], rising[scale]))
    y = np.concatenate((falling[name][:0:-1], rising[name]))
    return x, y


def curve(x, y, span, step, what):
    """A sweep as lists, refused unless it rises steadily over -span to span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    steps = np.diff(x)
    if not np.all(steps > 0):
        raise spectrum.MeasurementError(f"{what}: the sweep does not rise steadily")
    if x[0] > -span or x[-1] < span:
        raise spectrum.MeasurementError(
            f"{what}: the sweep covers [{x[0]:.4g}, {x[-1]:.4g}], short of +-{span:.4g}")
    if step is not None and steps.max() > step * (1 + 1e-6):
        raise spectrum.MeasurementError(
            f"{what}: a step of {steps.max():.4g} is above {step:.4g}")
    return x.tolist(), y.tolist()


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def switching_efficiency(time, if_side, secondary_side):
    """eta, IF and secondary amplitudes from one window, refused while eta drifts."""
    def measure(start, stop):
        if_amplitude = abs(spectrum.tone(time, if_side, ETA_IF_HZ, start, stop))
        secondary = abs(spectrum.tone(time, secondary_side, ETA_DRIVE_HZ, start, stop))
        if not (if_amplitude > 0 and secondary > 0):
            raise spectrum.MeasurementError(
                f"no IF or secondary current in [{start:.6g}, {stop:.6g}] s")
        return if_amplitude / (2 / math.pi * secondary), if_amplitude, secondary

    late = measure(ETA_START, ETA_STOP)
    early = measure(ETA_START - ETA_SHIFT, ETA_STOP - ETA_SHIFT)
    drift_db = 20 * math.log10(late[0] / early[0])
    if abs(drift_db) > ETA_TOLERANCE_DB:
        raise spectrum.MeasurementError(
            f"eta not settled: it moves by {drift_db:.3g} dB from "
            f"[{ETA_START - ETA_SHIFT:.6g}, {ETA_STOP - ETA_SHIFT:.6g}] s to "
            f"[{ETA_START:.6g}, {ETA_STOP:.6g}] s (tolerance {ETA_TOLERANCE_DB:.3g} dB)")
    return late


def noise_parameters(rf_path, if_path):
    """DSB noise factor of the RF path and the buffer's own IF output density."""
    source_noise = 4 * BOLTZMANN * 290.0 * SOURCE_OHM

    # RF path at f_rf into the held-on pair's collectors
    rf_values, rf_devices = figures.device_noise(rf_path)
    rf_gain = (figures.column(rf_values, "onoise_spectrum")
               / figures.column(rf_values, "inoise_spectrum"))
    rf_density = rf_values["onoise_spectrum"] ** 2 - figures.share(rf_devices, BUFFER)
    factor_rf = 1 + rf_density / rf_gain ** 2 / source_noise

    # IF buffer at f_if
    _, if_devices = figures.device_noise(if_path)
    return factor_rf, figures.share(if_devices, BUFFER)


def switching(runner, parameters=None, name=None):
    """eta and T from one run of the eta deck."""
    folder = runner.run("eta", ["eta.txt"], parameters, name)
    data = spectrum.read_waveforms(folder / "eta.txt")
    eta, _, secondary = switching_efficiency(figures.column(data, "time"),
                                             figures.column(data, "if_side_a"),
                                             figures.column(data, "secondary_side_a"))
    return eta, secondary / ETA_DRIVE_A


def vbe_sigma(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE * AREA_SIGMA


def extract(runner):
    """Run the block decks and gather the model's parameter file."""
    parameters = {
        "corner": runner.corner,
        "temp_c": runner.temp_c,
        "f_rf_hz": F_RF,
        "f_lo_hz": F_LO,
        "f_if_hz": F_IF,
        "source_ohm": SOURCE_OHM,
        "lo_dbm": LO_DBM,
    }

    # gm stage
    folder = runner.run("gm", ["gm_ac.txt", "gm_curve.txt"])
    values = scalars(folder / "gm_ac.txt", ["g_m_s", "input_ratio"])
    parameters.update(values)
    sweep = read_sweep(folder / "gm_curve.txt", ["v_diff_v", "i_diff_a"])
    v_diff, i_diff = curve(sweep["v_diff_v"], sweep["i_diff_a"], GM_SPAN_V, GM_STEP_V, "gm_curve")
    parameters["gm_curve"] = {"v_diff_v": v_diff, "i_diff_a": i_diff}

    # transformer with a pair held on, for comparison only
    folder = runner.run("xfmr", ["xfmr_ac.txt"])
    parameters["t_held"] = scalars(folder / "xfmr_ac.txt", ["t"])["t"]

    # Quad and transformer with the LO running. T is taken here, because the
    # switching quad is a lighter load than a pair held on, and the held T
    # read 0.2 to 0.4 dB high against the conversion run at tt, slow_hot and
    # slow_cold.
    parameters["eta"], parameters["t"] = switching(runner)

    # IF buffer
    folder = runner.run("tia", ["tia_ac.txt", "tia_rising.txt", "tia_falling.txt"])
    parameters["z_t_ohm"] = scalars(folder / "tia_ac.txt", ["z_t_ohm"])["z_t_ohm"]
    i_diff, v_out = joined_sweep(folder / "tia_falling.txt", folder / "tia_rising.txt",
                                 "i-sweep", "v_out_v")
    i_diff, v_out = curve(i_diff, v_out, TIA_SPAN_A, None, "tia_curve")
    parameters["tia_curve"] = {"i_diff_a": i_diff, "v_out_v": v_out}

    # noise
    folder = runner.run("noise", ["noise_rf.txt", "noise_if.txt"])
    factor_rf, if_density = noise_parameters(folder / "noise_rf.txt", folder / "noise_if.txt")
    parameters["noise"] = {"rf_noise_factor": factor_rf, "if_output_v2_per_hz": if_density}

    # LO leakage
    folder = runner.run("leak", ["leak_feedthrough.txt", "leak_reverse.txt"])
    parameters["leakage"] = {
        "feedthrough_v_per_v": scalars(folder / "leak_feedthrough.txt",
                                       ["feedthrough_v_per_v"])["feedthrough_v_per_v"],
        "reverse_v_per_v": scalars(folder / "leak_reverse.txt",
                                   ["reverse_v_per_v"])["reverse_v_per_v"],
        "vbe_sigma_v": vbe_sigma(runner.temp_c),
    }
    return parameters


# ---------------------------------------------------------------------------
# Transistor conversion gain
# ---------------------------------------------------------------------------
def emf(dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def transistor_gain(runner, parameters=None, name=None):
    """Gain in the mixer's conversion window, refused while the input loop or the IF drifts."""
    folder = runner.run("conversion", ["conversion.txt"], parameters, name)
    data = spectrum.read_waveforms(folder / "conversion.txt")
    gain = figures.settled_gain(data, F_RF, F_LO, *figures.SETTLED_WINDOW, x_nodes=X_NODES)
    return gain, data


def diagnosis(data, parameters, path):
    """The model's stages against the same quantities in the conversion run."""
    time = figures.column(data, "time")
    start, stop = figures.SETTLED_WINDOW

    def amplitude(signal, frequency):
        return abs(spectrum.tone(time, signal, frequency, start, stop))

    v_in = amplitude(spectrum.differential(data, "v(rfp)", "v(rfn)"), F_RF)
    secondary = amplitude(figures.column(data, "secondary_side_a"), F_RF)
    if_current = amplitude(figures.column(data, "if_side_a"), F_IF)
    v_if = amplitude(spectrum.differential(data, "v(ifp)", "v(ifn)"), F_IF)

    stages = [
        ("input_ratio", parameters["input_ratio"], v_in / emf(RF_DBM)),
        ("t_g_m_s", parameters["t"] * parameters["g_m_s"], secondary / v_in),
        ("eta", parameters["eta"], if_current / (2 / math.pi * secondary)),
        ("z_t_ohm", parameters["z_t_ohm"], v_if / if_current),
    ]
    lines = ["# circuit: the conversion run",
             f"{'stage':<12} {'model':>12} {'circuit':>12} {'error_db':>9}"]
    for name, block, circuit in stages:
        lines.append(f"{name:<12} {block:12.5g} {circuit:12.5g} "
                     f"{20 * math.log10(block / circuit):9.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def bench():
    runner = Runner()
    output = runner.folder / "model_parameters.json"
    output.unlink(missing_ok=True)

    try:
        values = extract(runner)
        output.write_text(json.dumps(values, indent=1) + "\n")
        parameters = model.load(output)

        measured, data = transistor_gain(runner)
        diagnosis(data, values, runner.folder / "diagnosis.txt")
    finally:
        (runner.folder / "cpu_time.txt").write_text(
            "".join(f"{block:<12} {seconds:8.1f} s\n"
                    for block, seconds in runner.cpu_seconds.items()))

    predicted = model.conversion_gain_db(parameters, RF_DBM)
    results = [
        ("gain_error_db", abs(predicted - measured)),
        ("p1db_dbm", model.p1db_dbm(parameters)),
        ("model_gain_db", predicted),
        ("transistor_gain_db", measured),
        ("small_signal_gain_db", model.small_signal_gain_db(parameters)),
        ("g_m_ms", 1e3 * values["g_m_s"]),
        ("t", values["t"]),
        ("t_held", values["t_held"]),
        ("eta", values["eta"]),
        ("z_t_ohm", values["z_t_ohm"]),
        ("input_ratio", values["input_ratio"]),
        ("nf_ssb_db", model.noise_figure_db(parameters)),
        ("lo_rf_db", model.lo_rf_isolation_db(parameters)),
    ]
    for name, value in results:
        if not math.isfinite(value):
            raise spectrum.MeasurementError(f"{name} is not finite")
    for name, value in results:
        print(f"{name} = {value:.6g}")


def run_command(bench, *errors):
    """Runs a bench command and gives its exit status: a known error prints
    one line, any other its traceback, and either gives 1."""
    try:
        return bench() or 0
    except (BenchError, spectrum.MeasurementError, model.ModelError) + errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


def main():
    return run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
