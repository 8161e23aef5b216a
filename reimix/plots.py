# ===========================================================================
# plots.py: datasheet plots from doc/records
# ===========================================================================

import sys
from pathlib import Path

from matplotlib.figure import Figure

from reimix import records
from reimix.records import RecordError

ROOT    = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
PLOTS   = ROOT / "doc" / "plots"

CORNERS   = ("tt", "slow_hot")
COLOURS   = {"tt": "tab:blue", "slow_hot": "tab:red"}
SIZE_INCH = (6.4, 4.2)
DPI       = 100
MAX_BYTES = 60_000
FOOTNOTE  = "Drawn from make records (doc/records). Model unless marked transistor."


# ---------------------------------------------------------------------------
# Records and figures
# ---------------------------------------------------------------------------
def load(corner, name):
    path = RECORDS / f"{corner}_{name}.csv"
    written_at, _, columns = records.read_record(path)
    if written_at != corner:
        raise RecordError(f"{path}: written at {written_at}, not at {corner}")
    return path, columns


def column(corner, name, *keys):
    path, columns = load(corner, name)
    return [records.numbers(columns, key, path) for key in keys]


def ok_rows(values, columns, status):
    keep = [text == "ok" for text in columns[status]]
    return [value[keep] for value in values]


def start(title, x_label, y_label):
    figure = Figure(figsize=SIZE_INCH, dpi=DPI)
    axes = figure.subplots()
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.grid(True, color="0.85", linewidth=0.6)
    figure.text(0.01, 0.01, FOOTNOTE, fontsize=7, color="0.35")
    return figure, axes


def finish(figure, axes, name):
    axes.legend(fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = PLOTS / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise RecordError(f"{path}: {size} bytes, above {MAX_BYTES}")
    return path


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def gain_against_rf():
    figure, axes = start("Conversion gain against RF frequency, -30 dBm RF, 100 MHz IF",
                         "RF frequency (GHz)", "Conversion gain (dB)")
    for corner in CORNERS:
        rf_ghz, gain = column(corner, "rf_frequency", "rf_ghz", "gain_db")
        axes.plot(rf_ghz, gain, color=COLOURS[corner], marker=".", label=corner)
    return finish(figure, axes, "gain_rf_frequency")


def gain_against_if():
    figure, axes = start("Conversion gain against IF, -30 dBm RF, RF blocks at 77 GHz",
                         "IF (MHz)", "Conversion gain (dB)")
    for corner in CORNERS:
        if_mhz, gain = column(corner, "if_frequency", "if_mhz", "gain_db")
        axes.semilogx(if_mhz, gain, color=COLOURS[corner], marker=".", label=corner)
    return finish(figure, axes, "gain_if")


def gain_against_power():
    figure, axes = start("Conversion gain against RF power, 77 GHz RF, 100 MHz IF",
                         "RF power (dBm)", "Conversion gain (dB)")
    for corner in CORNERS:
        path, columns = load(corner, "rf_power")
        colour = COLOURS[corner]
        power = records.numbers(columns, "rf_dbm", path)
        gain = records.numbers(columns, "gain_db", path)
        sweep = [point == "sweep" for point in columns["point"]]
        axes.plot(power[sweep], gain[sweep], color=colour, label=corner)

        p1db = [point == "p1db" for point in columns["point"]]
        if any(p1db):
            axes.plot(power[p1db], gain[p1db], color=colour, marker="D", linestyle="none",
                      label=f"{corner} P1dB {power[p1db][0]:.1f} dBm")

        measured = records.numbers(columns, "transistor_gain_db", path)
        measured_power, measured = ok_rows([power, measured], columns, "transistor_status")
        axes.plot(measured_power, measured, color=colour, marker="o", markerfacecolor="none",
                  linestyle="none", label=f"{corner} transistor")
        failed = [status.startswith("failed") for status in columns["transistor_status"]]
        for index, dbm in enumerate(power[failed]):
            axes.axvline(dbm, color=colour, linestyle=":", linewidth=0.8,
                         label=f"{corner} transistor run failed" if index == 0 else None)
    return finish(figure, axes, "gain_rf_power")


def noise_against_rf():
    figure, axes = start("SSB noise figure against RF frequency, 100 MHz IF",
                         "RF frequency (GHz)", "SSB noise figure (dB)")
    for corner in CORNERS:
        path, columns = load(corner, "noise")
        values = [records.numbers(columns, key, path) for key in ("rf_ghz", "nf_ssb_db")]
        rf_ghz, figure_db = ok_rows(values, columns, "status")
        axes.plot(rf_ghz, figure_db, color=COLOURS[corner], marker=".", label=corner)
    return finish(figure, axes, "noise_figure")


PLOTTERS = (gain_against_rf, gain_against_if, gain_against_power, noise_against_rf)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    status = 0
    for plotter in PLOTTERS:
        try:
            path = plotter()
            print(f"{path.relative_to(ROOT)}: {path.stat().st_size} bytes")
        except RecordError as error:
            print(f"error: {plotter.__name__}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
