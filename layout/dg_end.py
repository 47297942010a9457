# ----------------------------------------------------------------------
# dg_end.py
# Layout source of the guard-ring end slice.
# ----------------------------------------------------------------------
#
# The end slice abuts a VSS edge of the column. Its bottom edge carries
# the other half of the VSS rail, and its closed ptap ring and the end of
# the spine close the column.


def build(s):
    s.spine()
    s.rails(vdd=False)
    inset = s.template["ptap_ring"]["inset"]
    s.ptap_ring(top=s.height - inset)
