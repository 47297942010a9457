# ----------------------------------------------------------------------
# dg_oa21_1.py
# Layout source of the footed domino OA21 slice.
# ----------------------------------------------------------------------
#
# The parallel pair A, B is folded about X: one column holds n1, A, X,
# B, n1, C, n2 and the foot, so X is the strip that A and B share and
# both n1 strips meet on the Metal2 column that rises to the n1
# precharge device.

from droopguard import domino

PLAN = domino.DEFAULT


def build(s):
    spine = domino.frame(s)

    # folded column, foot at the bottom
    column = s.column(["MFOOT", "MC", "MB", "MA"], PLAN.stack_left, PLAN.gates(4))
    domino.source_to_ring(s, column.strips_of("VSS")[0])
    domino.left_gates(s, column, spine, PLAN)
    domino.label_nodes(s, column)

    # output stage
    domino.output(s, spine, column.strips_of("x")[0], column.strips_of("n1"), PLAN)
