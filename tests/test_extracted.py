# ----------------------------------------------------------------------
# test_extracted.py
# Values and supply pieces of extracted netlists.
# ----------------------------------------------------------------------

import pytest

from droopguard import extracted

from conftest import CASES

FOLDER = CASES / "extracted"


def rails(order=1):
    """The rails case, with its resistor lines in the given order."""
    text = (FOLDER / "rails.spice").read_text()
    lines = text.splitlines()
    resistors = [line for line in lines if line.startswith("R")]
    others = [line for line in lines if not line.startswith("R")]
    return "\n".join(others[:-1] + resistors[::order] + others[-1:]) + "\n"


@pytest.mark.parametrize("text, number", [
    ("2.5", 2.5), ("1.2k", 1.2e3), ("712.4K", 712.4e3), ("3meg", 3e6), ("1.3978e-16", 1.3978e-16),
    ("4.7f", 4.7e-15), ("30u", 30e-6), ("1m", 1e-3), ("2MEG", 2e6),
])
def test_values_with_their_scale(text, number):
    assert extracted.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["abc", "", "1..2", "k3"])
def test_garbled_value_fails(text):
    with pytest.raises(extracted.NetlistError):
        extracted.value(text)


@pytest.mark.parametrize("order", [1, -1])
def test_rails_joined_by_substrate_are_two_pieces(order):
    pieces = extracted.pieces(rails(order), "VSS")
    assert len(pieces) == 2
    assert "VSS" in pieces[0]
    assert pieces[1] == {"VSS__label0xn7", "VSS__label0xt8", "VSS__label0xt9", "VSS__label0xt10"}
    assert extracted.pieces(rails(order), "VDD") == [{"VDD", "VDD__label1xt0"}]


def test_piece_limit_is_the_wire_limit():
    # 712.4 kohm joins the rails under a limit just above it, and not below
    assert len(extracted.pieces(rails(), "VSS", limit=712.5e3)) == 1
    assert len(extracted.pieces(rails(), "VSS", limit=712.3e3)) == 2
    # the 1.2 kohm wire stays inside the top rail's piece
    assert len(extracted.pieces(rails(), "VSS", limit=1.2e3)) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_tie_node_has_the_most_wires_in_both_orders(order):
    text = rails(order)
    top = extracted.pieces(text, "VSS")[1]
    assert extracted.tie_node(text, top) == "VSS__label0xn7"
    assert extracted.ties(text, "VSS", "xdut", "vss") == ["Rjoin_vss_1 vss xdut.VSS__label0xn7 1"]
    assert extracted.ties(text, "VDD", "xdut", "vdd") == []


def test_net_without_resistors_fails():
    with pytest.raises(extracted.NetlistError, match="GND"):
        extracted.pieces(rails(), "GND")


def test_resistor_without_value_fails():
    with pytest.raises(extracted.NetlistError, match="without a value"):
        extracted.pieces((FOLDER / "no_value.spice").read_text(), "VSS")


def test_ports_in_order():
    text = (FOLDER / "rails.spice").read_text()
    assert extracted.ports(text, "pair") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(extracted.NetlistError, match="no subcircuit dg_none"):
        extracted.ports(text, "dg_none")
