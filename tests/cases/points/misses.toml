# ----------------------------------------------------------------------
# misses.toml
# Sizing points allowed to fail DRC or LVS.
# ----------------------------------------------------------------------
#
# One [[miss]] per point, with cell, label and the cause as measured by
# python3 -m droopguard.points, for example:
#
#   [[miss]]
#   cell  = "dg_and3_1"
#   label = "p3"
#   cause = "drc dg_and3_1: ..."
