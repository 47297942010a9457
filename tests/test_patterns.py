# ----------------------------------------------------------------------
# test_patterns.py
# Input patterns taken from the pull-down networks.
# ----------------------------------------------------------------------

import pytest

from droopguard import patterns, table

from conftest import CASES


def domino(name, inputs, network):
    tree = table.parse_network(network) if isinstance(network, str) else network
    return table.Cell(name, "domino", "layout", 1.0, 1.0, inputs=list(inputs), network=tree)


def tags(rows):
    return [row.tag for row in rows]


# ----------------------------------------------------------------------
# Ground-isolating rows
# ----------------------------------------------------------------------

# A*(B+C)*D from X down: A joins X to n1, B or C joins n1 to n2, D joins n2
# to n3 above the foot. A row cuts X from ground and joins it to an
# internal node when A is high and the network is false: B = C = 0 keeps
# n2 away, and D = 0 keeps n3 away. Rows are in A B C D order.
OA211_ISOLATING = [
    ("1000", ["n1"]),
    ("1001", ["n1"]),
    ("1010", ["n1", "n2"]),
    ("1100", ["n1", "n2"]),
    ("1110", ["n1", "n2"]),
]


def test_oa211_ground_isolating_rows(cells):
    found = [(row.tag, nodes) for row, nodes in patterns.ground_isolating(cells["dg_oa211_1"])]
    assert found == OA211_ISOLATING


def test_and3_and_oa21_ground_isolating_rows(cells):
    and3 = [(row.tag, nodes) for row, nodes in patterns.ground_isolating(cells["dg_and3_1"])]
    assert and3 == [("100", ["n1"]), ("101", ["n1"]), ("110", ["n1", "n2"])]
    oa21 = [(row.tag, nodes) for row, nodes in patterns.ground_isolating(cells["dg_oa21_1"])]
    assert oa21 == [("010", ["n1"]), ("100", ["n1"]), ("110", ["n1"])]


def test_every_false_row_stays_low(cells):
    assert len(patterns.staying_low(cells["dg_and3_1"])) == 7
    assert tags(patterns.staying_low(cells["dg_oa21_1"])) == ["000", "001", "010", "100", "110"]
    assert len(patterns.staying_low(cells["dg_oa211_1"])) == 13


def test_leakiest_rows(cells):
    assert tags(patterns.leakiest(cells["dg_and3_1"])) == ["011", "101", "110"]
    assert tags(patterns.leakiest(cells["dg_oa21_1"])) == ["001", "110"]
    assert tags(patterns.leakiest(cells["dg_oa211_1"])) == ["0111", "1001", "1110"]


def test_deciding_states_of_a_parallel_group(cells):
    oa21 = cells["dg_oa21_1"]
    assert patterns.deciding(oa21, "A") == [{"B": 0, "C": 1}]
    assert patterns.deciding(oa21, "C") == [{"A": 1, "B": 1}]
    assert patterns.deciding(cells["dg_oa211_1"], "B") == [{"A": 1, "C": 0, "D": 1}]


def test_two_deciding_states_are_kept():
    # A*B + C*D: with A deciding, B must be high and C*D false, which
    # leaves C = 1, D = 0 and C = 0, D = 1 as the highest states.
    cell = domino("dg_ao22_1", "ABCD", "A*B+C*D")
    assert patterns.deciding(cell, "A") == [{"B": 1, "C": 0, "D": 1}, {"B": 1, "C": 1, "D": 0}]


def test_joined_nodes_of_a_true_row_reach_the_foot(cells):
    nodes, grounded = patterns.joined(cells["dg_and3_1"], patterns.all_high(cells["dg_and3_1"]))
    assert nodes == ["n1", "n2", "n3"] and grounded


# ----------------------------------------------------------------------
# Records that cannot be read
# ----------------------------------------------------------------------

@pytest.mark.parametrize("network, text", [
    (("xor", [("input", "A"), ("input", "B")]), "garbled network"),
    (("series", [("input", "A")]),              "garbled network"),
    ("A*B*E",                                   "names 'E', which is not an input"),
    ("A*B",                                     "input C must appear exactly once"),
])
def test_garbled_network_fails(network, text):
    cell = domino("dg_odd_1", "ABC", network)
    for function in (patterns.ground_isolating, patterns.leakiest, patterns.staying_low):
        with pytest.raises(patterns.BenchError, match=text):
            function(cell)


def test_record_without_devices_fails():
    with pytest.raises(patterns.BenchError, match="no pull-down devices and foot"):
        patterns.ground_isolating(domino("dg_and3_1", "ABC", "A*B*C"))


def test_cell_that_is_no_slice(cells):
    with pytest.raises(patterns.BenchError, match="a end cell has no truth table"):
        patterns.ground_isolating(cells["dg_end"])


def test_missing_record_fails(template):
    loaded = {cell.name: cell for cell in table.load_cells(CASES / "benches" / "no_stack.toml", template)}
    with pytest.raises(table.TableError, match="dg_oa211_1: name: no such cell"):
        table.find(loaded, "dg_oa211_1")
