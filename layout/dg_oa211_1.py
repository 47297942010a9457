# ----------------------------------------------------------------------
# dg_oa211_1.py
# Layout source of the footed domino OA211 slice.
# ----------------------------------------------------------------------
#
# The placer draws the slice from the cell record. D and the foot stand in a second column beside the folded pair B, C
# and A, and D rises from track 0 to its gate.

from droopguard import domino


def build(s):
    domino.draw(s)
