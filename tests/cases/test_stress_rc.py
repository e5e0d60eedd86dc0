"""The stress bench on a netlist extracted with wire resistance, where terminals sit on pieces of nets."""

from pathlib import Path

import numpy as np
import pytest

from lodegrid_sizer import pieces
from lodegrid_sizer.measure import MeasureError, devices, stress

HERE = Path(__file__).resolve().parent
BENCH = "* stress fragment\nXdut vin vout clk vdd vss track_hold\n.tran 0.1n 1u 0 0.2n\n"
TIME = np.linspace(0, 1e-6, 11)


@pytest.fixture
def text():
    return (HERE / "rc_pieces.spice").read_text()


def test_two_pieces_of_one_net_read_by_hand(text):
    netlist = devices.read(text, BENCH)

    # X0 and X1 are one device on two pieces of g, vin and w; X2 and X3 are two more
    assert netlist.count() == (2, 1)
    assert netlist.instances == 4
    assert netlist.skipped == {"R": 8, "C": 2}
    first, second = netlist.fingers[:2]
    assert first.nets == {"d": "xdut.vin__label2xt0", "g": "xdut.g__label1xt0",
                          "s": "vout", "b": "xdut.w__label3xt0"}
    assert second.nets == {"d": "vout", "g": "xdut.g__label1xt1",
                           "s": "xdut.vin__label2xt1", "b": "xdut.w__label3xt1"}
    assert first.joined == {"d": "vin", "g": "xdut.g", "s": "vout", "b": "xdut.w"}
    assert second.joined == {"d": "vout", "g": "xdut.g", "s": "vin", "b": "xdut.w"}
    assert netlist.fingers[2].joined["b"] == "vss"

    # the probes are every piece and every net of a terminal
    assert {"xdut.g", "xdut.g__label1xt0", "xdut.g__label1xt1", "xdut.w"} <= set(netlist.nets())
    assert "xdut.g__label1xn0" not in netlist.nets()


def test_count_matches_the_schematic_of_the_same_cell(text):
    schematic = """
.subckt track_hold vin vout clk vdd vss
Xmsw vin g vout w sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2.5 nf=2
Xmg g clk vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
Xc vout vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends
"""
    assert devices.read(text, BENCH).count() == devices.read(schematic, BENCH).count()


def test_each_finger_is_judged_on_its_own_pieces(text):
    netlist = devices.read(text, BENCH)
    # the gate piece of X1 rises 50 mV above the piece of X0
    volts = {net: np.zeros_like(TIME) for net in netlist.nets()}
    volts.update({"vss": np.zeros_like(TIME), "vdd": np.full_like(TIME, 3.3)})
    volts["xdut.g__label1xt0"] = np.full_like(TIME, 3.55)
    volts["xdut.g__label1xt1"] = np.full_like(TIME, 3.60)
    worst = stress.worst(TIME, volts, stress.terminal_pairs(netlist.fingers), absolute=True)
    assert worst.value == pytest.approx(3.60)
    assert worst.where.startswith("xdut.x1 ")


def test_well_junctions_on_every_body_piece(text):
    netlist = devices.read(text, BENCH)
    found = list(stress.junctions(netlist.fingers, "vss", "vdd"))
    wells = [j for j in found if j[0] == "isolated p-well"]
    assert [j[2] for j in wells] == ["xdut.w__label3xt0", "xdut.w__label3xt1"]
    # the substrate's piece under X2 is no isolated well
    assert not any("vss" in j[2] for j in wells)

    # one body piece 0.45 V above vout forward-biases that finger alone
    volts = {net: np.zeros_like(TIME) for net in netlist.nets()}
    volts.update({"vss": np.zeros_like(TIME), "vdd": np.full_like(TIME, 3.3)})
    volts["xdut.w__label3xt1"] = np.full_like(TIME, 0.45)
    worst = stress.worst(TIME, volts, iter(found), absolute=False)
    assert worst.value == pytest.approx(0.45)
    assert worst.where.startswith("xdut.x1 ") and "xdut.w__label3xt1" in worst.where


def test_pairs_of_fingers_on_the_same_nets_are_listed_once():
    text = """
.subckt track_hold vin vout clk vdd vss
X0 vin g vout w sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5
X1 vin g vout w sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5
.ends
"""
    netlist = devices.read(text, BENCH)
    assert len(list(stress.terminal_pairs(netlist.fingers))) == len(stress.MOS_PAIRS)


@pytest.mark.parametrize("old, new, message", [
    # a piece whose net has no node of its own
    ("Rw3 vin vin__label2xt0 10.0", "Rw3 vin q__label2xt0 10.0", None),
    ("X2 g clk vss vss__label4xt0", "X2 g clk vss q__label9xt0", "q__label9xt0 belongs to no net"),
    # a piece cut off from its net
    ("Rw1 g__label1xn0 g__label1xt0 120.0", "Rw1 vout g__label1xt0 120.0",
     "g__label1xt0 is not joined by resistors to net g"),
    # a name that is neither a net nor a piece
    ("X2 g clk vss vss__label4xt0", "X2 g clk vss __label4xt0", "neither a net nor a piece"),
])
def test_piece_that_belongs_to_no_net_fails(text, old, new, message):
    assert old in text
    garbled = text.replace(old, new)
    if message is None:
        # vin__label2xt0 is now joined to nothing at all
        message = "vin__label2xt0 is not joined by resistors to net vin"
    with pytest.raises(MeasureError, match=message):
        devices.read(garbled, BENCH)


def test_wiring_by_itself():
    wiring = pieces.Wiring({"a", "a__1", "a__2", "b__1"}, [("a", "a__1"), ("a__1", "a__2")])
    assert wiring.net("a__2") == "a" and wiring.net("a") == "a"
    with pytest.raises(pieces.PieceError, match="belongs to no net"):
        wiring.net("b__1")
    with pytest.raises(pieces.PieceError, match="not in the subcircuit"):
        wiring.net("c__1")
