# ===========================================================================
# records.py: long sweeps of the model and the transistors
# ===========================================================================

import csv
import json
import math
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from reimix import figures, model, model_bench, spectrum
from reimix.model_bench import BenchError

GENERATOR = "python3 -m reimix.records"

# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------
MODEL_START_DBM  = -50
TRANSISTOR_DBM   = (-30, -24, -20, -16)
LO_DBM           = (-9, -6, -3, 0, 3)
RF_GHZ           = tuple(range(70, 91))
IF_START_HZ      = 10e6
IF_STOP_HZ       = 1e9
IF_PER_DECADE    = 10

# The decks get their frequencies through $&, which ngspice expands to six
# significant digits, so every sweep is read back and checked against its grid.
GRID_TOLERANCE = 1e-6

RECORDS = ("rf_power", "lo_power", "rf_frequency", "if_frequency", "noise")


class RecordError(Exception):
    """A record file or a sweep that cannot be read."""


# ---------------------------------------------------------------------------
# Record files
# ---------------------------------------------------------------------------
def first_line(corner):
    return (f"# written by {GENERATOR} at {corner}; "
            f"model unless the column says transistor")


def field(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise RecordError(f"{value} is not a finite number")
    return f"{value:.6g}"


def write_record(path, corner, columns, rows, notes=()):
    """A CSV with the generator on its first line, then notes, then the table."""
    lines = [first_line(corner)] + [f"# {note}" for note in notes]
    for row in rows:
        if len(row) != len(columns):
            raise RecordError(f"{path}: a row of {len(row)} values for {len(columns)} columns")
    with open(path, "w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([field(value) for value in row])


def read_record(path):
    """Corner, notes and columns (as text) of a record file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the record ({error})") from error
    if not lines or not lines[0].startswith(f"# written by {GENERATOR} at "):
        raise RecordError(f"{path}: line 1 does not name {GENERATOR}")
    corner = lines[0][len(f"# written by {GENERATOR} at "):].split(";")[0].strip()
    if not corner:
        raise RecordError(f"{path}: line 1 names no corner")

    notes = []
    number = 1
    while number < len(lines) and lines[number].startswith("#"):
        notes.append(lines[number][1:].strip())
        number += 1
    table = list(csv.reader(lines[number:]))
    if len(table) < 2:
        raise RecordError(f"{path}: no table")

    header = table[0]
    if len(set(header)) != len(header) or not all(header):
        raise RecordError(f"{path}: line {number + 1}: empty or repeated column name")
    columns = {name: [] for name in header}
    for offset, row in enumerate(table[1:], start=number + 2):
        if len(row) != len(header):
            raise RecordError(f"{path}: line {offset}: {len(row)} fields, expected {len(header)}")
        for name, text in zip(header, row):
            columns[name].append(text)
    return corner, notes, columns


def numbers(columns, name, path="record"):
    """A column as floats, with nan where the field is empty."""
    if name not in columns:
        raise RecordError(f"{path}: no column named {name}")
    values = []
    for index, text in enumerate(columns[name]):
        if not text.strip():
            values.append(math.nan)
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: {name}[{index}] is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name}[{index}] is not finite: {text!r}")
        values.append(value)
    return np.array(values)


# ---------------------------------------------------------------------------
# Compression from a sweep
# ---------------------------------------------------------------------------
def p1db_from_points(powers, gains, reference_db):
    """RF power where the gain first falls 1 dB below reference_db, or None.

    Gains of failed points are nan. The crossing is interpolated linearly
    between two neighbouring points, and never across a failed one.
    """
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape:
        raise RecordError("powers and gains must be two lists of one length")
    if powers.size < 2:
        raise RecordError(f"{powers.size} points, fewer than 2")
    if not np.all(np.isfinite(powers)) or np.any(np.diff(powers) <= 0):
        raise RecordError("powers must be finite and rising")
    if not math.isfinite(reference_db):
        raise RecordError(f"reference gain is not finite: {reference_db}")

    target = reference_db - 1
    if not gains[0] > target:
        raise RecordError(f"the first point at {powers[0]:g} dBm is already 1 dB down")
    for index in range(1, powers.size):
        if math.isnan(gains[index]):
            return None
        if gains[index] <= target:
            low, high = gains[index - 1], gains[index]
            share = (low - target) / (low - high)
            return float(powers[index - 1] + share * (powers[index] - powers[index - 1]))
    return None


# ---------------------------------------------------------------------------
# Sweeps read back
# ---------------------------------------------------------------------------
def frequency_grid(path, names, expected):
    """Columns of an AC sweep, refused unless its frequencies are the expected ones."""
    sweep = model_bench.read_sweep(path, ["frequency"] + list(names))
    frequency = sweep["frequency"]
    expected = np.asarray(expected, dtype=float)
    if frequency.size != expected.size or not np.allclose(frequency, expected,
                                                          rtol=GRID_TOLERANCE, atol=0):
        raise spectrum.MeasurementError(
            f"{path}: {frequency.size} frequencies from {frequency[0]:.6g} to "
            f"{frequency[-1]:.6g} Hz, expected {expected.size} from {expected[0]:.6g} "
            f"to {expected[-1]:.6g} Hz")
    for name in names:
        if not np.all(sweep[name] > 0):
            raise spectrum.MeasurementError(f"{path}: {name} is not positive everywhere")
    return sweep


def if_grid():
    decades = math.log10(IF_STOP_HZ / IF_START_HZ)
    count = round(decades * IF_PER_DECADE) + 1
    return IF_START_HZ * 10 ** (np.arange(count) / IF_PER_DECADE)


def reason(error):
    return " ".join(str(error).split())


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
class Records:
    def __init__(self, runner):
        self.runner = runner
        self.folder = runner.folder
        self.corner = runner.corner
        self.figures = []
        self.failed_runs = []
        self.refused = []

        self.values = model_bench.extract(runner)
        path = self.folder / "model_parameters.json"
        path.write_text(json.dumps(self.values, indent=1) + "\n")
        self.base = model.load(path)
        self.band = None

    def figure(self, name, value):
        if not math.isfinite(value):
            raise spectrum.MeasurementError(f"{name} is not finite")
        self.figures.append((name, value))

    def write(self, name, columns, rows, notes=()):
        write_record(self.folder / f"{name}.csv", self.corner, columns, rows, notes)

    def attempt(self, what, run):
        """A sweep point's value, or None and the reason it failed."""
        try:
            return run(), None
        except BenchError as error:
            self.failed_runs.append(f"{what}: {reason(error)}")
            return None, f"failed: {reason(error)}"
        except spectrum.MeasurementError as error:
            self.refused.append(f"{what}: {reason(error)}")
            return None, f"failed: {reason(error)}"

    # -----------------------------------------------------------------------
    # RF power
    # -----------------------------------------------------------------------
    def transistor_gain(self, dbm):
        gain, _ = model_bench.transistor_gain(self.runner, {"prf": dbm},
                                              f"conversion_{dbm:+g}dbm")
        return gain

    def rf_power(self):
        p = self.base
        small_signal = model.small_signal_gain_db(p)
        top = model.top_dbm(p)
        notes = [f"model small-signal gain {small_signal:.4f} dB"]
        try:
            p1db = model.p1db_dbm(p)
            stop = min(p1db + 3, top)
            notes.append(f"model P1dB {p1db:.4f} dBm, 1 dB below the small-signal gain")
        except model.ModelError as error:
            p1db = None
            stop = top
            notes.append(f"model P1dB failed: {reason(error)}")

        powers = list(range(MODEL_START_DBM, math.floor(stop) + 1))
        if stop < top:
            notes.append("the sweep stops 3 dB above the model P1dB")
        else:
            notes.append(f"the sweep stops at {top:.4f} dBm, the top the DC curves cover")

        transistor = {}
        for dbm in TRANSISTOR_DBM:
            transistor[dbm] = self.attempt(f"transistors at {dbm:g} dBm",
                                           lambda: self.transistor_gain(dbm))

        rows = []
        points = sorted(set(powers) | set(TRANSISTOR_DBM) | ({p1db} if p1db is not None else set()))
        for dbm in points:
            gain = model.conversion_gain_db(p, dbm) if dbm <= top else None
            kind = "p1db" if dbm == p1db else "sweep"
            measured, status = transistor.get(dbm, (None, None))
            if dbm in transistor and status is None:
                status = "ok"
            rows.append((dbm, gain, kind, measured, status))
        self.write("rf_power", ["rf_dbm", "gain_db", "point", "transistor_gain_db",
                                "transistor_status"], rows, notes)

        self.figure("small_signal_gain_db", small_signal)
        self.figure("model_gain_db", model.conversion_gain_db(p, model_bench.RF_DBM))
        if p1db is not None:
            self.figure("p1db_dbm", p1db)
        for dbm in TRANSISTOR_DBM:
            measured, _ = transistor[dbm]
            if measured is not None:
                suffix = "" if dbm == model_bench.RF_DBM else f"{-dbm:g}"
                self.figure(f"transistor_gain{suffix}_db", measured)

        reference, _ = transistor[model_bench.RF_DBM]
        if reference is not None:
            gains = [math.nan if transistor[dbm][0] is None else transistor[dbm][0]
                     for dbm in TRANSISTOR_DBM]
            crossing = p1db_from_points(TRANSISTOR_DBM, gains, reference)
            if crossing is not None:
                self.figure("transistor_p1db_dbm", crossing)

    # -----------------------------------------------------------------------
    # LO power
    # -----------------------------------------------------------------------
    def switching(self, dbm):
        # the base run's eta deck is the -3 dBm point
        if dbm == model_bench.LO_DBM:
            return self.values["eta"], self.values["t"]
        return model_bench.switching(self.runner, {"plo": dbm}, f"eta_{dbm:+g}dbm")

    def lo_power(self):
        rows = []
        for dbm in LO_DBM:
            result, status = self.attempt(f"eta at {dbm:g} dBm LO", lambda: self.switching(dbm))
            if result is None:
                rows.append((dbm, None, None, None, status))
                continue
            eta, t = result
            p = replace(self.base, lo_dbm=float(dbm), eta=eta, t=t)
            rows.append((dbm, eta, t, model.conversion_gain_db(p, model_bench.RF_DBM), "ok"))
        notes = [f"eta and T from the eta deck (77 GHz drive, 76 GHz LO, 1 GHz IF); "
                 f"gain at {model_bench.RF_DBM:g} dBm RF"]
        self.write("lo_power", ["lo_dbm", "eta", "t", "gain_db", "status"], rows, notes)

    # -----------------------------------------------------------------------
    # RF frequency
    # -----------------------------------------------------------------------
    def rf_band(self):
        """G_m, input ratio and T over the RF grid, T scaled to the switching quad."""
        grid = np.array(RF_GHZ) * 1e9
        sweep = {"rf_start": grid[0], "rf_stop": grid[-1], "rf_points": grid.size}

        folder = self.runner.run("gm", ["gm_sweep.txt"], sweep, "gm_band")
        gm = frequency_grid(folder / "gm_sweep.txt", ["g_m_s", "input_ratio"], grid)
        folder = self.runner.run("xfmr", ["xfmr_sweep.txt"], sweep, "xfmr_band")
        held = frequency_grid(folder / "xfmr_sweep.txt", ["t"], grid)["t"]

        centre = RF_GHZ.index(round(model_bench.F_RF / 1e9))
        scale = self.values["t"] / held[centre]
        self.band = [replace(self.base, f_rf_hz=float(f), f_lo_hz=float(f - model_bench.F_IF),
                             g_m_s=float(g_m), input_ratio=float(ratio), t=float(t * scale))
                     for f, g_m, ratio, t in zip(grid, gm["g_m_s"], gm["input_ratio"], held)]
        return held, scale

    def rf_frequency(self):
        held, scale = self.rf_band()
        rows = [(ghz, p.f_lo_hz / 1e9, 1e3 * p.g_m_s, p.input_ratio, t_held, p.t, p.eta,
                 model.conversion_gain_db(p, model_bench.RF_DBM))
                for ghz, p, t_held in zip(RF_GHZ, self.band, held)]
        notes = [f"T is the held-pair T(f) of the xfmr deck times {scale:.5f}, the switching T "
                 f"over the held-pair T at 77 GHz",
                 f"eta held at its 77 GHz value; gain at {model_bench.RF_DBM:g} dBm RF, "
                 f"100 MHz IF"]
        self.write("rf_frequency", ["rf_ghz", "lo_ghz", "g_m_ms", "input_ratio", "t_held",
                                    "t", "eta", "gain_db"], rows, notes)

    # -----------------------------------------------------------------------
    # IF frequency
    # -----------------------------------------------------------------------
    def if_frequency(self):
        grid = if_grid()
        folder = self.runner.run("tia", ["tia_sweep.txt"],
                                 {"if_start": IF_START_HZ, "if_stop": IF_STOP_HZ,
                                  "if_per_decade": IF_PER_DECADE}, "tia_band")
        sweep = frequency_grid(folder / "tia_sweep.txt", ["z_t_ohm"], grid)
        rows = []
        for f, z_t in zip(grid, sweep["z_t_ohm"]):
            p = replace(self.base, f_if_hz=float(f), f_lo_hz=float(model_bench.F_RF - f),
                        z_t_ohm=float(z_t))
            rows.append((f / 1e6, z_t, model.conversion_gain_db(p, model_bench.RF_DBM)))
        notes = [f"eta, T and G_m at 77 GHz; gain at {model_bench.RF_DBM:g} dBm RF"]
        self.write("if_frequency", ["if_mhz", "z_t_ohm", "gain_db"], rows, notes)

    # -----------------------------------------------------------------------
    # Noise
    # -----------------------------------------------------------------------
    def rf_noise_factor(self, ghz):
        folder = self.runner.run("noise", ["noise_rf.txt", "noise_if.txt"],
                                 {"f_noise": ghz * 1e9}, f"noise_{ghz}ghz")
        frequency = figures.column(figures.read_printout(folder / "noise_rf.txt"), "frequency")
        if not math.isclose(frequency, ghz * 1e9, rel_tol=GRID_TOLERANCE):
            raise spectrum.MeasurementError(
                f"{folder / 'noise_rf.txt'}: the noise point is at {frequency:.9g} Hz, "
                f"not at {ghz * 1e9:.9g} Hz")
        factor, _ = model_bench.noise_parameters(folder / "noise_rf.txt",
                                                 folder / "noise_if.txt")
        return factor

    def noise(self):
        if self.band is None:
            self.rf_band()
        rows = []
        for ghz, p in zip(RF_GHZ, self.band):
            factor, status = self.attempt(f"noise at {ghz} GHz", lambda: self.rf_noise_factor(ghz))
            if factor is None:
                rows.append((ghz, None, None, None, status))
                continue
            p = replace(p, noise_rf_noise_factor=factor)
            rows.append((ghz, 10 * math.log10(factor), model.noise_figure_db(p),
                         model.small_signal_gain_db(p), "ok"))
        notes = ["nf_rf_dsb_db from one .noise point of the noise deck at each RF frequency",
                 "nf_ssb_db from the model with the gain at that frequency and the IF buffer's "
                 "noise at 100 MHz"]
        self.write("noise", ["rf_ghz", "nf_rf_dsb_db", "nf_ssb_db", "small_signal_gain_db",
                             "status"], rows, notes)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def bench():
    runner = model_bench.Runner()
    for name in RECORDS:
        (runner.folder / f"{name}.csv").unlink(missing_ok=True)

    failures = []
    try:
        records = Records(runner)
        for name in RECORDS:
            try:
                getattr(records, name)()
            except (BenchError, spectrum.MeasurementError, model.ModelError,
                    RecordError) as error:
                failures.append(f"{name}: {reason(error)}")
    finally:
        own = resource.getrusage(resource.RUSAGE_SELF)
        seconds = dict(runner.cpu_seconds, python=own.ru_utime + own.ru_stime)
        seconds["total"] = sum(seconds.values())
        (runner.folder / "cpu_time.txt").write_text(
            "".join(f"{run:<20} {value:8.1f} s\n" for run, value in seconds.items()))

    for name, value in records.figures:
        print(f"{name} = {value:.6g}")
    for line in records.refused:
        print(f"refused: {line}", file=sys.stderr)
    for line in records.failed_runs + failures:
        print(f"error: {line}", file=sys.stderr)
    return 1 if records.failed_runs or failures else 0


def main():
    return model_bench.run_command(bench, RecordError)


if __name__ == "__main__":
    sys.exit(main())
