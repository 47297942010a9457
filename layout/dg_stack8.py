# ----------------------------------------------------------------------
# dg_stack8.py
# Layout source of the 8-bit stack of three columns.
# ----------------------------------------------------------------------
#
# Each column's Y abuts the next column's A on the shared track, so a
# bit of the stack is three cascaded domino stages on one clock phase.

from droopguard import stack


def build(s):
    stack.array(s, s.cells, s.folder)
