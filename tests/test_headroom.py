# ===========================================================================
# test_headroom.py: show print-outs and the mapping to schematic names
# ===========================================================================

from pathlib import Path

import pytest

from reimix import headroom
from reimix.headroom import HeadroomError

CASES = Path(__file__).parent / "cases"

# A small core: one bias cell whose devices the extraction renumbers
CORE_CELL = """\
.subckt core IN OUT VCC VEE
xbias IN OUT VCC VEE bias
.ends core
"""

BIAS_CELL = """\
.subckt bias IN OUT VCC VEE
* master, copy and its cascode
xmn0   gate  gate  VEE   VEE  sg13_lv_nmos w=4u  l=2u    ng=1
xmn1   sink  gate  VEE   VEE  sg13_lv_nmos w=8u  l=2u    ng=2
xmc1   OUT   IN    sink  VEE  sg13_lv_nmos w=8u  l=0.13u ng=2
xmp1   gate  IN    VCC   VCC  sg13_lv_pmos w=8u  l=0.5u  ng=2
+ as=1p ad=1p
xsw    IN    OUT   VCC   VCC  sg13_lv_pmos w=1u  l=0.13u ng=1
xrb    IN    VEE   VEE        rppd         w=0.5u l=2u
.ends bias
"""

# The extraction: drain and source of X3 swapped, X9's sink unlabelled
EXTRACTED = """\
.subckt core IN OUT VCC VEE
X7 xbias_gate xbias_gate VEE VEE sg13_lv_nmos w=4e-06 l=2u ng=1
X3 VEE xbias_gate net_12_3 VEE sg13_lv_nmos w=8e-06 l=2u ng=2
X9 OUT IN net_12_3 VEE sg13_lv_nmos w=8e-06 l=0.13u ng=2
X2 xbias_gate IN VCC VCC sg13_lv_pmos w=8e-06 l=0.5u ng=2
X5 IN OUT VCC VCC sg13_lv_pmos w=1e-06 l=0.13u ng=1
X11 IN VEE VEE rppd l=2u w=0.5u
C1 OUT VEE 1f
.ends
.subckt tia_core IN OUT VCC VEE
xmfp IN bias VCC VCC sg13_lv_pmos w=80u l=0.5u ng=20
xmpi pdb OUT VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
.ends tia_core
"""

DECK = """\
* run at tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.include /kit/models/sg13g2_bondpad.lib
.include cells.spice
.subckt reimix IN OUT VCC VEE
xcore IN OUT VCC VEE core
xtia  IN OUT VCC VEE tia_core
.ends reimix
vcc VCC 0 1.2
xdut in out VCC 0 reimix
.control
tran 1p 10n
.endc
.end
"""

MOS = {
    "bias.xmn0": "n.xdut.xcore.x7.nsg13_lv_nmos",
    "bias.xmn1": "n.xdut.xcore.x3.nsg13_lv_nmos",
    "bias.xmc1": "n.xdut.xcore.x9.nsg13_lv_nmos",
    "bias.xmp1": "n.xdut.xcore.x2.nsg13_lv_pmos",
    "bias.xsw":  "n.xdut.xcore.x5.nsg13_lv_pmos",
    "tia.xmfp":  "n.xdut.xtia.xmfp.nsg13_lv_pmos",
    "tia.xmpi":  "n.xdut.xtia.xmpi.nsg13_lv_pmos",
}


def schematic(folder):
    (folder / "core.spice").write_text(CORE_CELL)
    (folder / "bias.spice").write_text(BIAS_CELL)
    cells = {}
    for name in ("core.spice", "bias.spice"):
        headroom.read_netlist(folder / name, cells)
    return cells


def run_folder(folder, extracted=EXTRACTED, deck=DECK):
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(extracted)
    return headroom.read_netlist(folder / "run.sp")


def namer(tmp_path, extracted=EXTRACTED, deck=DECK):
    cells_folder = tmp_path / "cells"
    run = tmp_path / "run"
    cells_folder.mkdir()
    run.mkdir()
    return headroom.Namer(run_folder(run, extracted, deck), schematic(cells_folder))


def show(time, margins, currents=None, extra=""):
    """An altshow print-out of the devices in MOS, margins in mV by schematic name."""
    lines = [f"instant_s = {time:.12e}",
             "c.xdut.xcore.c1:", "    model              = C",
             "        ids             ?????????", "       vsat             ?????????"]
    for name, simulated in MOS.items():
        margin = margins.get(name, 300.0) * 1e-3
        current = (currents or {}).get(name, 1e-4)
        lines += [f"{simulated}:",
                  f"    model              = {simulated[2:].rsplit('.', 1)[0]}:psp",
                  f"        ids  {current:.6g}",
                  f"        vds  {0.5 + margin:.6g}",
                  f"       vdss  0.5",
                  f"       vsat  {margin:.6g}"]
    return "\n".join(lines) + "\n" + extra


def instants(margins_at, currents=None):
    period = 1 / 76.9e9
    return [headroom.parse_show(show(10e-9 + index * period / 8, margins, currents))
            for index, margins in enumerate(margins_at)]


# ---------------------------------------------------------------------------
# Print-outs
# ---------------------------------------------------------------------------

def test_show_reads_the_kit_mos_and_skips_other_devices():
    time, devices = headroom.parse_show((CASES / "headroom_show.txt").read_text())

    assert time == pytest.approx(10e-9)
    assert set(devices) == {"n.xdut.xtia.xcore.xmfp.nsg13_lv_pmos",
                            "n.xdut.xcore.x66.nsg13_lv_pmos"}
    assert devices["n.xdut.xcore.x66.nsg13_lv_pmos"] == {
        "ids": 9.94885e-05, "vds": 0.281083, "vdss": 0.347903, "vsat": -0.0668197}


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("-0.0668197", "?????????"), "not a number"),
    (lambda text: text.replace("       vsat            -0.0668197\n", ""), "has no vsat"),
    (lambda text: text.replace("        vds              0.281083\n", "vds 0.28 extra\n"),
     "unreadable line"),
    (lambda text: text.replace("instant_s = 1.000000000000e-08\n", ""), "no instant_s"),
    (lambda text: text + text.split("\n", 1)[1], "listed twice"),
    (lambda text: "instant_s = 1e-08\n", "no MOS"),
])
def test_garbled_show_fails(garble, message):
    text = garble((CASES / "headroom_show.txt").read_text())

    with pytest.raises(HeadroomError, match=message):
        headroom.parse_show(text)


# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

def test_extracted_devices_map_to_their_schematic_names(tmp_path):
    names = namer(tmp_path)

    for expected, simulated in MOS.items():
        assert ".".join(names.name(simulated)) == expected


def test_schematic_nets_follow_the_core(tmp_path):
    devices = {device.name: device for device in headroom.core_devices(schematic(tmp_path))}

    assert (devices["xmc1"].drain, devices["xmc1"].gate, devices["xmc1"].source) == \
        ("out", "in", "xbias_sink")
    assert devices["xmp1"].kind == "pmos"
    assert devices["xmp1"].width == pytest.approx(8e-6)
    assert "xrb" not in devices


def test_device_missing_from_the_schematic_fails(tmp_path):
    extracted = EXTRACTED.replace("X9 OUT IN net_12_3", "X9 OUT VCC net_12_3")

    with pytest.raises(HeadroomError, match="x9 .* matches 0 schematic devices"):
        namer(tmp_path, extracted).name("n.xdut.xcore.x9.nsg13_lv_nmos")


def test_two_devices_on_one_schematic_device_fail(tmp_path):
    extracted = EXTRACTED.replace(".ends\n", "X8 xbias_gate xbias_gate VEE VEE sg13_lv_nmos "
                                             "w=4e-06 l=2u ng=1\n.ends\n", 1)
    names = namer(tmp_path, extracted)
    names.name("n.xdut.xcore.x7.nsg13_lv_nmos")

    with pytest.raises(HeadroomError, match="both map to bias.xmn0"):
        names.name("n.xdut.xcore.x8.nsg13_lv_nmos")


def test_device_outside_the_netlist_fails(tmp_path):
    with pytest.raises(HeadroomError, match="no instance x99"):
        namer(tmp_path).name("n.xdut.xcore.x99.nsg13_lv_nmos")


def test_device_of_an_unknown_block_fails(tmp_path):
    names = namer(tmp_path, EXTRACTED.replace("tia_core", "buffer"),
                  DECK.replace("tia_core", "buffer"))

    with pytest.raises(HeadroomError, match="no block for subcircuit buffer"):
        names.name("n.xdut.xtia.xmfp.nsg13_lv_pmos")


CONTROLS = """\
.subckt controls IREF
xmro IREF gate rail rail sg13_lv_pmos w=400u l=4u ng=40
.ends controls
.subckt source IREF
xmro IREF gate rail rail sg13_lv_pmos w=400u l=4u ng=40
.ends source
"""


def test_bench_reference_mirror_is_left_out(tmp_path):
    deck = DECK.replace("xdut in out", "xctl in controls\nxdut in out")
    names = namer(tmp_path, EXTRACTED + CONTROLS, deck)

    assert names.name("n.xctl.xmro.nsg13_lv_pmos") is None
    assert names.name("n.xdut.xcore.x7.nsg13_lv_nmos") == ("bias", "xmn0")


def test_mos_of_another_bench_subcircuit_fails(tmp_path):
    deck = DECK.replace("xdut in out", "xsrc in source\nxdut in out")
    names = namer(tmp_path, EXTRACTED + CONTROLS, deck)

    with pytest.raises(HeadroomError, match="no block for subcircuit source"):
        names.name("n.xsrc.xmro.nsg13_lv_pmos")


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(-40.0, 20.0), (20.0, -40.0)])
def test_margin_is_the_worst_device_at_its_worst_instant(tmp_path, first, second):
    margins_at = [{"bias.xmn1": 80.0, "tia.xmfp": 90.0}] * 8
    margins_at[2] = {"bias.xmn1": first, "tia.xmfp": 90.0}
    margins_at[5] = {"bias.xmn1": 80.0, "tia.xmfp": second}

    counted = headroom.margins(instants(margins_at), namer(tmp_path))

    worst = counted[0]
    assert worst.margin == pytest.approx(-40e-3)
    assert f"{worst.block}.{worst.name}" == ("bias.xmn1" if first < second else "tia.xmfp")
    assert worst.instant == pytest.approx(10e-9 + (2 if first < second else 5) / 8 / 76.9e9)
    assert counted[1].margin == pytest.approx(20e-3)


def test_switches_and_idle_devices_do_not_count(tmp_path):
    margins_at = [{"bias.xsw": -500.0, "tia.xmpi": -500.0, "bias.xmn0": -300.0,
                   "tia.xmfp": 100.0 + index} for index in range(8)]
    currents = {"bias.xmn0": 0.5e-6}

    counted = headroom.margins(instants(margins_at, currents), namer(tmp_path))

    assert {f"{item.block}.{item.name}" for item in counted} == \
        {"bias.xmn1", "bias.xmc1", "bias.xmp1", "tia.xmfp"}


def test_identical_instants_fail(tmp_path):
    same = instants([{}] * 8)
    period = 1 / 76.9e9
    repeated = [(10e-9 + index * period / 8, same[0][1]) for index in range(8)]

    with pytest.raises(HeadroomError, match="same values"):
        headroom.margins(repeated, namer(tmp_path))


@pytest.mark.parametrize("late_first, passes", [(0.9e-12, True), (2.5e-12, False)])
def test_instants_may_land_one_step_past_their_times(tmp_path, late_first, passes):
    """Each stop lands within the deck's 1 ps step past its instant."""
    timed = instants([{"bias.xmn1": 80.0 + index} for index in range(8)])
    timed[0] = (timed[0][0] + late_first, timed[0][1])
    if passes:
        assert headroom.margins(timed, namer(tmp_path))
    else:
        with pytest.raises(HeadroomError, match="less than one LO period"):
            headroom.margins(timed, namer(tmp_path))


def test_too_few_instants_fail(tmp_path):
    with pytest.raises(HeadroomError, match="at least four"):
        headroom.margins(instants([{}, {"bias.xmn1": 10.0}, {}]), namer(tmp_path))


def test_bench_prints_the_worst_and_each_block(tmp_path, monkeypatch, capsys):
    cells_folder = tmp_path / "cells"
    cells_folder.mkdir()
    schematic(cells_folder)
    monkeypatch.setattr(headroom, "CORE_CELLS",
                        (str(cells_folder / "core.spice"), str(cells_folder / "bias.spice")))
    run = tmp_path / "run"
    run.mkdir()
    run_folder(run)
    for index, (time, _) in enumerate(instants([{}] * 8)):
        margins = {"bias.xmp1": -60.0 - index, "tia.xmfp": 75.0}
        (run / f"headroom{index}.txt").write_text(show(time, margins))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))

    headroom.bench()

    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["margin_mv"]) == pytest.approx(-67.0)
    assert float(printed["margin_bias_mv"]) == pytest.approx(-67.0)
    assert float(printed["margin_tia_mv"]) == pytest.approx(75.0)
    assert any(line.startswith("worst device: bias.xmp1,") for line in lines)
    assert (run / "headroom_devices.txt").is_file()


def test_bench_without_an_instant_fails(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    run_folder(run)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))

    with pytest.raises(HeadroomError, match="headroom0.txt"):
        headroom.bench()
