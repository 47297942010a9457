# ----------------------------------------------------------------------
# dg_and3_1.py
# Layout source of the footed domino AND3 slice.
# ----------------------------------------------------------------------
#
# The placer draws the slice from the cell record. A, B and C in series under X, each gate on its input's track.

from droopguard import domino


def build(s):
    domino.draw(s)
