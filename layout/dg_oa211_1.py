# ----------------------------------------------------------------------
# dg_oa211_1.py
# Layout source of the footed domino OA211 slice.
# ----------------------------------------------------------------------
#
# The network has no single diffusion path, so it is drawn as two
# columns. The first folds the parallel pair B, C: n1, C, n2, B, n1, A
# and X from the bottom, with its pads on the left like the AND3. The
# second holds D and the foot, with its pads on the right, and meets
# the first at n2. D comes in on track 0, under both columns, and rises
# beyond the second column to its pad.

from droopguard import domino
from droopguard.kit import METAL_SPACE, METAL2_WIDTH, POLY_ENDCAP, POLY_SPACE

PLAN = domino.DEFAULT

# The second column's left poly end caps face the first column's right
# ones, so the columns stand two end caps and a poly space apart.
SECOND_LEFT = PLAN.stack_left + 1.00 + 2 * POLY_ENDCAP + POLY_SPACE

# The foot's clock runs on Metal2 below the lowest n1 landing of the
# first column and above D's track.
CLOCK_Y     = 0.885
D_RISER     = 4.52


def build(s):
    spine = domino.frame(s)

    # first column: the folded pair and A
    first = s.column(["MC", "MB", "MA"], PLAN.stack_left, PLAN.gates(3, first=1))
    domino.left_gates(s, first, spine, PLAN)
    domino.label_nodes(s, first)

    # second column: foot and D, pads on the right
    second = s.column(["MFOOT", "MD"], SECOND_LEFT, PLAN.gates(2), pads="right")
    domino.source_to_ring(s, second.strips_of("VSS")[0])
    domino.label_nodes(s, second)

    # n2 across between the columns
    left, right = first.strips_of("n2")[0], second.strips_of("n2")[0]
    s.box("Metal1", left.box.right, left.box.bottom, right.box.left, left.box.top)

    # foot gate to the spine on Metal2
    foot_pad = second.devices[0].pads[0].box
    pad_x = foot_pad.center().x
    s.box("Metal1", pad_x - 0.105, CLOCK_Y - 0.145, pad_x + 0.105, foot_pad.top)
    s.via1(pad_x, CLOCK_Y, lower=None, upper=None)
    s.box("Metal2", spine, CLOCK_Y - 0.12, pad_x + 0.145, CLOCK_Y + 0.12)
    s.via2(spine, CLOCK_Y)

    # D from track 0 up beyond the second column
    d_pad = second.devices[1].pads[0].box
    d_y = d_pad.center().y
    track = s.data_pin("D", D_RISER + METAL2_WIDTH / 2)
    s.box("Metal2", D_RISER - METAL2_WIDTH / 2, track - METAL2_WIDTH / 2, D_RISER + METAL2_WIDTH / 2, d_y + 0.145)
    s.box("Metal1", d_pad.left, d_y - 0.105, D_RISER + 0.145, d_y + 0.105)
    s.via1(D_RISER, d_y, lower=None, upper=None)

    # output stage
    domino.output(s, spine, first.strips_of("x")[0], first.strips_of("n1"), PLAN)
