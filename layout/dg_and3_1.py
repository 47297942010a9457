# ----------------------------------------------------------------------
# dg_and3_1.py
# Layout source of the footed domino AND3 slice.
# ----------------------------------------------------------------------
#
# One column of series NMOS on its side (gates horizontal, pads to the
# left), so each gate meets its input track directly. X, n1 and Y cross
# from the NMOS area to the PMOS area on Metal2, over the two tap rings.

from droopguard import domino

PLAN = domino.DEFAULT


def build(s):
    spine = domino.frame(s)

    # series column, foot at the bottom
    names = ["MFOOT"] + [device.name for device in reversed(s.cell.devices) if device.role == "pulldown"]
    column = s.column(names, PLAN.stack_left, PLAN.gates(len(names)))
    domino.source_to_ring(s, column.strips_of("VSS")[0])
    domino.left_gates(s, column, spine, PLAN)
    domino.label_nodes(s, column)

    # output stage
    n1 = column.strips_of("n1") if "n1" in column.nets else []
    domino.output(s, spine, column.strips_of("x")[0], n1, PLAN)
