# ----------------------------------------------------------------------
# dg_and3_1.py
# Layout source of the footed domino AND3 slice.
# ----------------------------------------------------------------------
#
# The series stack lies on its side (gates horizontal, pads to the left),
# so each gate meets its input track directly. X, n1 and Y cross from the
# NMOS area to the PMOS area on Metal2, over the two tap rings.

# ----------------------------------------------------------------------
# Placement (um)
# ----------------------------------------------------------------------

STACK_LEFT        = 1.30    # Activ left edge of the stack
FOOT_GATE         = 1.11    # foot gate centre; the rest follow at the pitch
STACK_PITCH       = 0.51
INPUT_VIA         = 0.85    # Via1 column of the input pads
FOOT_TRACK        = 2       # Metal2 track of the foot's clock via
PAD_LANDING       = (0.65, 1.16)

INVERTER_GATE     = 4.985
INVERTER_N_BOTTOM = 0.755
PMOS_BOTTOM       = 4.85    # Activ bottom of every PMOS
PMOS_PAD          = 4.63    # centre of the PMOS gate pad row
PRECHARGE_N1      = 1.805   # device centres in the PMOS row
PRECHARGE         = 2.83
KEEPER            = 3.91
INVERTER_P        = 5.24

X_UP              = 3.34    # Metal2 columns that cross the rings
N1_UP             = 1.55
X_INVERTER        = 4.73
Y_UP              = 5.24
Y_KEEPER          = 3.91
Y_TOP             = 5.52    # Metal2 track joining keeper gate and Y

M2_WIDTH          = 0.20

# The kit's generator contacts every source and drain, so the series
# devices share a contacted diffusion at STACK_PITCH instead of an
# uncontacted one. The inverter NMOS gate runs vertically and must sit
# 0.30 um clear of the ring's pSD (pSD.j), hence its own bottom edge.


def build(s):
    cell = s.cell
    spine = s.spine()
    s.rails()
    s.ptap_ring()
    s.ntap_ring()

    # ------------------------------------------------------------------
    # NMOS stack, foot at the bottom
    # ------------------------------------------------------------------

    chain = [device.name for device in cell.devices if device.role == "pulldown"] + ["MFOOT"]
    stack = {}
    for level, name in enumerate(reversed(chain)):
        gate = FOOT_GATE + level * STACK_PITCH
        stack[name] = s.place(name, STACK_LEFT, gate - 0.405, rotation=90)

    # foot source to the VSS ring
    foot = stack["MFOOT"]
    bottom = foot.strips[0].box
    s.box("Metal1", bottom.left, 0.30, bottom.right, bottom.top)

    # input gates to their pins, the foot gate to the spine
    for name in chain:
        gate = cell.device(name).gate
        track = s.template.pin_y(gate) if gate != "CLK" else (FOOT_TRACK + 0.5) * s.template.track
        s.box("Metal1", PAD_LANDING[0], track - 0.105, PAD_LANDING[1], track + 0.105)
        if gate == "CLK":
            s.via1(spine, track, upper=None)
            s.box("Metal2", spine - 0.30, track - 0.12, spine + 0.30, track + 0.12)
            s.via2(spine, track, lower=None)
        else:
            s.via1(INPUT_VIA, track, upper=None)
            s.data_pin(gate, INPUT_VIA + 0.145)

    # internal nodes named for the benches
    top_device = stack[chain[0]]
    x_strip = top_device.strips[-1]
    s.label("x", x_strip)
    nodes = {}
    for lower in chain[1:]:
        strip = stack[lower].strips[-1]
        node = cell.device(lower).drain
        nodes[node] = strip
        s.label(node, strip)

    # ------------------------------------------------------------------
    # Output inverter, NMOS half
    # ------------------------------------------------------------------

    inverter_n = s.place("MINVN", INVERTER_GATE - 0.405, INVERTER_N_BOTTOM)
    source, drain = inverter_n.strips
    s.box("Metal1", source.box.left, 0.30, source.box.right, source.box.top)
    s.box("Metal1", drain.box.left - 0.015, drain.box.bottom - 0.075, drain.box.right + 0.015, drain.box.top)
    s.via1(Y_UP, drain.y, lower=None, upper=None)

    # X from the stack top across to the inverter gate
    pad = inverter_n.pads[0]
    s.box("Metal1", x_strip.box.left, x_strip.box.bottom, pad.box.right, x_strip.box.top)
    s.box("Metal1", pad.box.left, pad.box.bottom, pad.box.right, x_strip.box.top)

    # ------------------------------------------------------------------
    # PMOS row
    # ------------------------------------------------------------------

    inverter_p = s.place("MINVP", INVERTER_P - 0.66, PMOS_BOTTOM)
    precharge = s.place("MPRE", PRECHARGE - 0.405, PMOS_BOTTOM)
    keeper = s.place("MKEEP", KEEPER - 0.46, PMOS_BOTTOM) if cell.keeper else None
    precharge_n1 = s.place("MPRE_N1", PRECHARGE_N1 - 0.405, PMOS_BOTTOM) if "n1" in cell.precharged else None

    # sources up to the VDD ring
    ring_bottom = s.height - s.template["ntap_ring"]["inset"] - s.template["ntap_ring"]["width"]
    sources = [precharge.strips[0], inverter_p.strips[0], inverter_p.strips[2]]
    if keeper:
        sources.append(keeper.strips[1])
    if precharge_n1:
        sources.append(precharge_n1.strips[1])
    for strip in sources:
        s.box("Metal1", strip.box.left, strip.box.bottom, strip.box.right, ring_bottom + 0.05)

    # clock pads to the spine
    clock_pads = [precharge.pads[0]] + ([precharge_n1.pads[0]] if precharge_n1 else [])
    right = max(pad.box.right for pad in clock_pads)
    s.box("Metal1", spine - 0.145, PMOS_PAD - 0.105, right, PMOS_PAD + 0.105)
    s.via1(spine, PMOS_PAD, upper=None)
    s.box("Metal2", spine - 0.30, PMOS_PAD - 0.12, spine + 0.30, PMOS_PAD + 0.12)
    s.via2(spine, PMOS_PAD, lower=None)

    # X: precharge and keeper drains, and the inverter gates
    x_drain = precharge.strips[1]
    if keeper:
        keeper_drain = keeper.strips[0]
        s.box("Metal1", x_drain.box.left, keeper_drain.box.bottom, keeper_drain.box.right, keeper_drain.box.top)
        x_bar_y = keeper_drain.y
    else:
        s.box("Metal1", x_drain.box.left, x_drain.box.bottom, X_UP + 0.145, x_drain.box.bottom + 0.16)
        x_bar_y = x_drain.box.bottom + 0.08
    s.box("Metal1", X_UP - 0.145, x_bar_y - 0.105, X_UP + 0.145, x_bar_y + 0.105)
    s.jumper(X_UP, x_strip.y, x_bar_y)

    gate_pads = inverter_p.pads
    s.box("Metal1", X_INVERTER - 0.145, PMOS_PAD - 0.105, gate_pads[-1].box.right, PMOS_PAD + 0.105)
    s.jumper(X_INVERTER, x_strip.y, PMOS_PAD)

    # n1 to its precharge device
    if precharge_n1:
        n1_strip = nodes["n1"]
        n1_drain = precharge_n1.strips[0]
        landing_bottom = n1_drain.box.bottom
        s.box("Metal1", N1_UP - 0.145, landing_bottom, N1_UP + 0.145, landing_bottom + 0.33)
        s.jumper(N1_UP, n1_strip.y, landing_bottom + 0.105)

    # Y: inverter drains, keeper gate and the output pin
    y_drain = inverter_p.strips[1]
    s.via1(Y_UP, y_drain.y, lower=None, upper=None)
    s.box("Metal2", Y_UP - 0.10, drain.y - 0.145, Y_UP + 0.10, Y_TOP + 0.10)
    s.data_pin("Y", Y_UP - 0.10, side="right")
    if keeper:
        s.box("Metal1", Y_KEEPER - 0.25, PMOS_PAD - 0.105, Y_KEEPER + 0.25, PMOS_PAD + 0.105)
        s.via1(Y_KEEPER, PMOS_PAD, lower=None, upper=None)
        s.wire("Metal2", [(Y_KEEPER, PMOS_PAD - 0.045), (Y_KEEPER, Y_TOP), (Y_UP, Y_TOP)], M2_WIDTH)
