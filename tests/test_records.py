# ===========================================================================
# test_records.py: record files and compression without ngspice
# ===========================================================================

import math

import numpy as np
import pytest

from reimix import figures, records
from reimix.records import RecordError
from reimix.spectrum import MeasurementError

# ---------------------------------------------------------------------------
# Compression from a sweep
# ---------------------------------------------------------------------------

def test_p1db_between_two_points():
    # 1 dB down at -26 dBm on a gain that falls 0.25 dB a dB above -30 dBm
    powers = [-30, -24, -20, -16]
    gains = [10 - 0.25 * (power + 30) for power in powers]

    assert records.p1db_from_points(powers, gains, 10.0) == pytest.approx(-26.0)


def test_p1db_on_a_point():
    assert records.p1db_from_points([-30, -24, -20], [10.0, 9.5, 9.0], 10.0) == -20.0


def test_p1db_beyond_the_sweep_is_none():
    assert records.p1db_from_points([-30, -24, -20, -16], [10.0, 9.9, 9.7, 9.4], 10.0) is None


def test_p1db_is_not_interpolated_across_a_failed_point():
    gains = [10.0, 9.8, math.nan, 8.0]

    assert records.p1db_from_points([-30, -24, -20, -16], gains, 10.0) is None


def test_p1db_of_a_dense_sweep_agrees_with_the_curve():
    # 1 dB steps of G = 10 - 10 log10(1 + P / P0) reach 1 dB at P = P0 (10^0.1 - 1)
    p0_mw = 0.1
    exact = 10 * math.log10(p0_mw * (10 ** 0.1 - 1))
    powers = np.arange(-50, -10)
    gains = 10 - 10 * np.log10(1 + 10 ** (powers / 10) / p0_mw)

    assert records.p1db_from_points(powers, gains, 10.0) == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("powers, gains, match", [
    ([-30], [10.0], "fewer than 2"),
    ([-30, -24], [10.0], "one length"),
    ([-24, -30], [10.0, 9.0], "rising"),
    ([-30, math.nan], [10.0, 9.0], "rising"),
    ([-30, -24], [8.5, 8.0], "already 1 dB down"),
])
def test_garbled_sweep_fails(powers, gains, match):
    with pytest.raises(RecordError, match=match):
        records.p1db_from_points(powers, gains, 10.0)


# ---------------------------------------------------------------------------
# Record files
# ---------------------------------------------------------------------------

def test_record_reads_back(tmp_path):
    path = tmp_path / "lo_power.csv"
    rows = [(-9, None, None, None, "failed: eta not settled, 0.2 dB"),
            (-3, 0.98059, 1.2423, 13.104, "ok")]
    records.write_record(path, "slow_hot", ["lo_dbm", "eta", "t", "gain_db", "status"],
                         rows, ["gain at -30 dBm RF"])

    lines = path.read_text().splitlines()
    assert lines[0] == ("# written by python3 -m reimix.records at slow_hot; "
                        "model unless the column says transistor")

    corner, notes, columns = records.read_record(path)
    assert corner == "slow_hot"
    assert notes == ["gain at -30 dBm RF"]
    assert columns["status"] == ["failed: eta not settled, 0.2 dB", "ok"]
    eta = records.numbers(columns, "eta", path)
    assert math.isnan(eta[0]) and eta[1] == pytest.approx(0.98059)


def test_record_refuses_a_non_finite_value(tmp_path):
    with pytest.raises(RecordError, match="not a finite number"):
        records.write_record(tmp_path / "noise.csv", "tt", ["rf_ghz", "nf_ssb_db"],
                             [(77, math.inf)])


def test_record_refuses_a_short_row(tmp_path):
    with pytest.raises(RecordError, match="a row of 1 values for 2 columns"):
        records.write_record(tmp_path / "noise.csv", "tt", ["rf_ghz", "nf_ssb_db"], [(77,)])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.read_record(tmp_path / "tt_noise.csv")


def test_record_without_its_generator_fails(tmp_path):
    path = tmp_path / "tt_noise.csv"
    path.write_text("rf_ghz,nf_ssb_db\n77,8.9\n")

    with pytest.raises(RecordError, match="line 1 does not name"):
        records.read_record(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "tt_noise.csv"
    path.write_text(records.first_line("tt") + "\nrf_ghz,nf_ssb_db\n76,8.9\n77\n")

    with pytest.raises(RecordError, match="line 4: 1 fields, expected 2"):
        records.read_record(path)


def test_record_with_text_in_a_number_fails(tmp_path):
    path = tmp_path / "tt_noise.csv"
    path.write_text(records.first_line("tt") + "\nrf_ghz,nf_ssb_db\n77,eight\n")
    _, _, columns = records.read_record(path)

    with pytest.raises(RecordError, match=r"nf_ssb_db\[0\] is not a number"):
        records.numbers(columns, "nf_ssb_db", path)


def test_record_without_its_column_fails(tmp_path):
    path = tmp_path / "tt_noise.csv"
    path.write_text(records.first_line("tt") + "\nrf_ghz,nf_ssb_db\n77,8.9\n")
    _, _, columns = records.read_record(path)

    with pytest.raises(RecordError, match="no column named gain_db"):
        records.numbers(columns, "gain_db", path)


# ---------------------------------------------------------------------------
# Sweeps read back
# ---------------------------------------------------------------------------

def write_sweep(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_if_grid_has_ten_points_a_decade():
    grid = records.if_grid()

    assert grid.size == 21
    assert grid[0] == pytest.approx(10e6) and grid[10] == pytest.approx(100e6)
    assert grid[-1] == pytest.approx(1e9)


def test_band_sweep_reads_back(tmp_path):
    path = tmp_path / "xfmr_sweep.txt"
    grid = np.arange(70, 91) * 1e9
    write_sweep(path, ["frequency", "t"], [grid, 1.3 - 0.01 * (grid / 1e9 - 77)])

    sweep = records.frequency_grid(path, ["t"], grid)

    assert sweep["t"][7] == pytest.approx(1.3)


def test_band_sweep_on_the_wrong_grid_fails(tmp_path):
    path = tmp_path / "xfmr_sweep.txt"
    grid = np.arange(70, 91) * 1e9
    write_sweep(path, ["frequency", "t"], [grid[:-1], np.ones(20)])

    with pytest.raises(MeasurementError, match="20 frequencies"):
        records.frequency_grid(path, ["t"], grid)


def test_band_sweep_with_a_zero_fails(tmp_path):
    path = tmp_path / "tia_sweep.txt"
    grid = records.if_grid()
    z_t = np.full(grid.size, 300.0)
    z_t[3] = 0
    write_sweep(path, ["frequency", "z_t_ohm"], [grid, z_t])

    with pytest.raises(MeasurementError, match="z_t_ohm is not positive"):
        records.frequency_grid(path, ["z_t_ohm"], grid)


# ---------------------------------------------------------------------------
# Transistor points
# ---------------------------------------------------------------------------

class StoredRunner:
    """Hands back a conversion run whose XP/XN common mode falls by x_drift
    (V) every 2 ns, 8 V/V from the RF pins to the IF."""

    def __init__(self, folder, x_drift):
        self.folder = folder
        self.x_drift = x_drift

    def run(self, block, outputs, parameters=None, name=None):
        time = np.linspace(0, 22e-9, 62858)
        rf = 0.01 * np.cos(2 * math.pi * 77e9 * time)
        if_ = 0.08 * np.cos(2 * math.pi * 100e6 * time)
        x_cm = 0.91 - self.x_drift * time / 2e-9
        columns = {"time": time, "v(ifp)": 0.9 + if_ / 2, "v(ifn)": 0.9 - if_ / 2,
                   "v(rfp)": 0.8 + rf / 2, "v(rfn)": 0.8 - rf / 2,
                   "v(xp)": x_cm, "v(xn)": x_cm, "quad_ma": np.full_like(time, 1.9)}
        folder = self.folder / name
        folder.mkdir()
        write_sweep(folder / "conversion.txt", list(columns), list(columns.values()))
        return folder


def transistor_point(folder, x_drift):
    point = records.Records.__new__(records.Records)
    point.runner = StoredRunner(folder, x_drift)
    point.failed_runs = []
    point.refused = []
    return point, point.attempt("transistors at -16 dBm", lambda: point.transistor_gain(-16))


def test_transistor_point_in_the_settled_window(tmp_path):
    point, (gain, status) = transistor_point(tmp_path, 0.0)

    assert gain == pytest.approx(20 * math.log10(8), abs=1e-3)
    assert status is None and point.refused == []


def test_transistor_point_with_a_moving_input_loop_is_refused(tmp_path):
    point, (gain, status) = transistor_point(tmp_path, 1.05 * figures.X_CM_TOLERANCE)

    assert gain is None
    assert "input loop not settled" in status
    assert point.refused[0].startswith("transistors at -16 dBm: input loop not settled")
