# ==============================================================================
# test_merge_fingers.py    Tests of the finger merge of extracted netlists
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from merge_fingers import NetlistError, merge  # noqa: E402

MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def netlist(*devices, tail=".ends pair\n"):
    head = "* pair, extracted by Magic\n.subckt pair D G S B\n"
    return head + "".join(devices) + "C0 D S 1.5e-15\n" + tail


def finger(name, drain, source, ad, as_, pd=2.0, ps=2.0, width=5):
    return "%s %s G %s B %s ad=%g pd=%g as=%g ps=%g w=%g l=0.5\n" % (
        name, drain, source, MODEL, ad, pd, as_, ps, width)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_two_fingers_become_one_device():
    text, before, after = merge(netlist(finger("X0", "D", "S", 1.0, 0.5),
                                        finger("X1", "D", "S", 0.5, 0.5)))
    assert (before, after) == (2, 1)
    (device,) = devices(text)
    assert device[1:6] == ["D", "G", "S", "B", MODEL]
    assert "w=10" in device and "nf=2" in device
    assert "ad=1.5" in device and "as=1" in device


def test_swapped_finger_keeps_its_junctions_on_their_nets():
    # The second finger is drawn source first: its drain area sits on S
    text, _, _ = merge(netlist(finger("X0", "D", "S", 1.0, 0.25, pd=4, ps=1),
                               finger("X1", "S", "D", 0.25, 1.0, pd=1, ps=4)))
    (device,) = devices(text)
    sizes = dict(field.split("=") for field in device[6:])
    nodes = device[1:4]
    drain_area = float(sizes["ad"]) if nodes[0] == "D" else float(sizes["as"])
    assert drain_area == pytest.approx(2.0)
    assert float(sizes["ad"]) + float(sizes["as"]) == pytest.approx(2.5)


def test_different_gates_stay_apart():
    other = "X1 D S G B %s ad=1 pd=2 as=1 ps=2 w=5 l=0.5\n" % MODEL
    _, before, after = merge(netlist(finger("X0", "D", "S", 1, 1), other))
    assert (before, after) == (2, 2)


def test_parasitics_and_other_devices_pass_through():
    resistor = "X5 D S B sky130_fd_pr__res_high_po_0p35 l=10\n"
    text, _, _ = merge(netlist(finger("X0", "D", "S", 1, 1), resistor))
    assert "C0 D S 1.5e-15" in text
    assert resistor.strip() in text
    assert text.index("X0") < text.index(".ends")

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------


def test_missing_ends_fails():
    with pytest.raises(NetlistError):
        merge(netlist(finger("X0", "D", "S", 1, 1), tail=""))


def test_garbled_size_fails():
    with pytest.raises(NetlistError):
        merge(netlist("X0 D G S B %s ad=1 pd=2 as=1 ps=2 w=five l=0.5\n" % MODEL))


def test_transistor_with_three_nodes_fails():
    with pytest.raises(NetlistError):
        merge(netlist("X0 D G S %s ad=1 pd=2 as=1 ps=2 w=5 l=0.5\n" % MODEL))


def test_already_fingered_device_fails():
    with pytest.raises(NetlistError):
        merge(netlist("X0 D G S B %s ad=1 pd=2 as=1 ps=2 w=5 l=0.5 nf=2\n" % MODEL))
