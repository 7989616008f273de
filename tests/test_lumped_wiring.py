# ==============================================================================
# test_lumped_wiring.py    Tests of the computed wiring added to extractions
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from lumped_wiring import WiringError, apply  # noqa: E402

PAIR   = "sky130_fd_pr__nfet_01v8_lvt"
FOOTER = "sky130_fd_pr__nfet_01v8"

NETLIST = """* core, extracted by Magic
.subckt core TANKP TANKN ON VSS
X0 SRC TANKN TANKP BODY %s ad=12 pd=90 as=12 ps=90 w=80 l=0.5 nf=16
X2 SRC TANKP TANKN BODY %s ad=12 pd=90 as=12 ps=90 w=80 l=0.5 nf=16
X5 SRC ON VSS VSS %s ad=1 pd=8 as=1 ps=8 w=7 l=0.15 nf=2
C0 SRC VSS 8e-15
.ends core
""" % (PAIR, PAIR, FOOTER)

SPLIT = {"name": "src_path", "net": "SRC", "node": "SRCPAIR", "model": PAIR, "ohms": 4.1}
ISLAND = {"name": "island", "nets": ["BODY", "VSS"], "farads": 138e-15}


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_split_moves_only_the_named_model():
    text = apply(NETLIST, {"split": [SPLIT]})
    assert instance(text, "X0")[1] == "SRCPAIR"
    assert instance(text, "X2")[1] == "SRCPAIR"
    assert instance(text, "X5")[1] == "SRC"
    assert instance(text, "Rsrc_path")[1:] == ["SRCPAIR", "SRC", "4.1"]
    assert instance(text, "C0")[1] == "SRC"


def test_capacitor_is_added_inside_the_subcircuit():
    text = apply(NETLIST, {"capacitor": [ISLAND]})
    assert instance(text, "Cisland")[1:] == ["BODY", "VSS", "1.38e-13"]
    assert text.index("Cisland") < text.index(".ends")


def test_entry_without_a_name_fails():
    with pytest.raises(WiringError, match="name"):
        apply(NETLIST, {"capacitor": [{"nets": ["BODY", "VSS"], "farads": 1e-15}]})


def test_unknown_net_fails():
    with pytest.raises(WiringError, match="not in the netlist"):
        apply(NETLIST, {"split": [dict(SPLIT, net="SRCX")]})


def test_split_that_moves_nothing_fails():
    with pytest.raises(WiringError, match="no "):
        apply(NETLIST, {"split": [dict(SPLIT, model="sky130_fd_pr__pfet_01v8")]})


def test_negative_or_missing_value_fails():
    with pytest.raises(WiringError):
        apply(NETLIST, {"split": [dict(SPLIT, ohms=-4.1)]})
    with pytest.raises(WiringError):
        apply(NETLIST, {"capacitor": [{"name": "island", "nets": ["BODY", "VSS"]}]})


def test_empty_wiring_fails():
    with pytest.raises(WiringError):
        apply(NETLIST, {})


def test_unknown_kind_fails():
    with pytest.raises(WiringError, match="unknown"):
        apply(NETLIST, {"resistor": [{"name": "x", "nets": ["TANKP", "TANKN"], "ohms": 1}]})
