# ===========================================================================
# test_reduce.py: parallel-device reduction of the extracted core
# ===========================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce)

NETLIST = """* core, extracted by Magic
.subckt core A B G VCC
+ VEE
X0 A G B VCC sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=2u
X1 B G A VCC sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=10u l=2u
X2 A G B VCC sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u
X3 A B VEE npn13G2
X4 A B VEE npn13G2
X5 VEE VEE VEE npn13G2
Cw0 A VEE 1e-15
.ends core
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def test_parallel_fingers_become_one_device():
    merged = devices(reduce.reduce_netlist(NETLIST))

    values = parameters(merged["X0"])
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    # X1 is drawn with drain and source swapped, so its as and ad swap too
    assert float(values["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(values["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(values["pd"]) == pytest.approx(2e-6 + 8e-6)
    assert "X1" not in merged


def test_other_length_stays_apart():
    merged = devices(reduce.reduce_netlist(NETLIST))

    assert parameters(merged["X2"])["ng"] == "1"


def test_npn_kept_one_by_one_and_shorted_dropped():
    text = reduce.reduce_netlist(NETLIST)
    merged = devices(text)

    assert "X3" in merged and "X4" in merged
    assert "X5" not in merged
    assert "Cw0 A VEE 1e-15" in text
    assert ".subckt core A B G VCC VEE" in text


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_subckt_fails():
    with pytest.raises(reduce.ReduceError, match="no .subckt"):
        reduce.reduce_netlist("X0 A G B VCC sg13_lv_pmos w=10u l=2u\n")


def test_garbled_width_fails():
    with pytest.raises(reduce.ReduceError, match="unreadable value"):
        reduce.reduce_netlist(NETLIST.replace("w=10u l=2u\nX1", "w=10q l=2u\nX1"))


def test_command_line_fails_on_missing_file(tmp_path):
    assert reduce.main(["reduce.py", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
