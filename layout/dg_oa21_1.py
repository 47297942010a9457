# ----------------------------------------------------------------------
# dg_oa21_1.py
# Layout source of the footed domino OA21 slice.
# ----------------------------------------------------------------------
#
# The placer draws the slice from the cell record. The parallel pair A, B shares X between them, above C and the foot.

from droopguard import domino


def build(s):
    domino.draw(s)
