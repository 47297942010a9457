# ----------------------------------------------------------------------
# dg_end.py
# Layout source of the guard-ring end slice.
# ----------------------------------------------------------------------
#
# The end slice abuts a VSS edge of the column. Its bottom edge carries
# the other half of the VSS rail, and its closed ptap ring and the end of
# the spine close the column.

from droopguard.kit import METAL1_WIDE


def build(s):
    s.spine()
    s.rails(vdd=False)
    inset = s.template["ptap_ring"]["inset"]
    inner = s.ptap_ring(top=s.height - inset)

    # The bits draw VSS straps from their rail to their devices, and the
    # end slice has none, so its half of the end rail would be the weaker
    # one. A strap across the inside of the ring makes it the stronger.
    s.box("Metal1", inner[0], inner[1], inner[2], inner[3] - METAL1_WIDE)
