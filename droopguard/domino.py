# ----------------------------------------------------------------------
# domino.py
# Placer vocabulary shared by the footed domino slices.
# ----------------------------------------------------------------------

from dataclasses import dataclass

from droopguard.kit import METAL2_WIDTH

# ----------------------------------------------------------------------
# Positions (um)
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Positions:
    stack_left:        float = 1.30    # Activ left edge of the first column
    foot_gate:         float = 1.11    # lowest gate centre; the rest follow at the pitch
    stack_pitch:       float = 0.51    # shared contacted diffusion at W = 1 um
    input_via:         float = 0.85    # Via1 column of the left gate pads
    pad_landing:       tuple = (0.65, 1.16)
    foot_track:        int   = 2       # Metal2 track of the foot's clock via

    inverter_gate:     float = 4.985
    inverter_n_bottom: float = 0.755
    pmos_bottom:       float = 4.85    # Activ bottom of every PMOS
    pmos_pad:          float = 4.63    # centre of the PMOS gate pad row
    precharge_n1:      float = 1.805   # device centres in the PMOS row
    precharge:         float = 2.83
    keeper:            float = 3.91
    inverter_p:        float = 5.24

    x_up:              float = 3.34    # Metal2 columns that cross the rings
    n1_up:             float = 1.55
    x_inverter:        float = 4.73
    y_up:              float = 5.24
    y_keeper:          float = 3.91
    y_top:             float = 5.52    # Metal2 track joining keeper gate and Y

    def gates(self, count, first=0):
        return [round(self.foot_gate + (first + level) * self.stack_pitch, 3) for level in range(count)]


DEFAULT = Positions()


def frame(s):
    """Spine, rails and both tap rings; returns the spine's x."""
    spine = s.spine()
    s.rails()
    s.ptap_ring()
    s.ntap_ring()
    return spine


def ring_top(s):
    """Top edge of the ptap ring's Metal1, where NMOS sources land."""
    spec = s.template["ptap_ring"]
    return spec["inset"] + spec["width"]


# ----------------------------------------------------------------------
# Pull-down network
# ----------------------------------------------------------------------

def left_gates(s, column, spine, plan=DEFAULT):
    """Gate pads on the left of a column to their input pins, and the foot to the spine."""
    for placed in column.devices:
        gate = placed.device.gate
        pad = placed.pads[0]
        if gate == "CLK":
            track = (plan.foot_track + 0.5) * s.template.track
        else:
            track = s.template.pin_y(gate)

        # The landing joins whatever pad lies on the track, so a pad off
        # its own track would leave the gate open or take another input.
        if not pad.box.bottom < track < pad.box.top:
            raise ValueError(f"{s.cell.name}: gate pad of {placed.device.name} at y {pad.y} is off the {gate} track")
        s.box("Metal1", plan.pad_landing[0], track - 0.105, max(plan.pad_landing[1], pad.box.right), track + 0.105)
        if gate == "CLK":
            clock_via(s, spine, track)
        else:
            s.via1(plan.input_via, track, upper=None)
            s.data_pin(gate, plan.input_via + 0.145)


def clock_via(s, spine, y):
    """Via1 and Via2 stacked on the spine, over Metal1 already drawn."""
    s.via1(spine, y, upper=None)
    s.box("Metal2", spine - 0.30, y - 0.12, spine + 0.30, y + 0.12)
    s.via2(spine, y, lower=None)


def source_to_ring(s, strip):
    s.box("Metal1", strip.box.left, ring_top(s) - 0.105, strip.box.right, strip.box.top)


def label_nodes(s, column):
    """Inner nets of a column labelled on their first strip."""
    done = set()
    for strip, net in zip(column.strips, column.nets):
        if net.islower() and net not in done:
            s.label(net, strip)
            done.add(net)


# ----------------------------------------------------------------------
# Output inverter, precharge and keeper
# ----------------------------------------------------------------------

def output(s, spine, x_strip, n1_strips, plan=DEFAULT):
    """Inverter, PMOS row and the X, n1 and Y wiring above a pull-down network."""
    cell = s.cell

    # inverter NMOS, source to the ring and drain up to Y
    inverter_n = s.place("MINVN", plan.inverter_gate, plan.inverter_n_bottom, anchor=("centre", "bottom"))
    source, drain = inverter_n.strips
    source_to_ring(s, source)
    s.box("Metal1", drain.box.left - 0.015, drain.box.bottom - 0.075, drain.box.right + 0.015, drain.box.top)
    s.via1(plan.y_up, drain.y, lower=None, upper=None)

    # X across to the inverter gate
    pad = inverter_n.pads[0]
    s.box("Metal1", x_strip.box.left, x_strip.box.bottom, pad.box.right, x_strip.box.top)
    s.box("Metal1", pad.box.left, pad.box.bottom, pad.box.right, x_strip.box.top)

    # PMOS row
    anchor = ("centre", "bottom")
    inverter_p = s.place("MINVP", plan.inverter_p, plan.pmos_bottom, anchor=anchor)
    precharge = s.place("MPRE", plan.precharge, plan.pmos_bottom, anchor=anchor)
    keeper = s.place("MKEEP", plan.keeper, plan.pmos_bottom, anchor=anchor) if cell.keeper else None
    precharge_n1 = None
    if "n1" in cell.precharged:
        precharge_n1 = s.place("MPRE_N1", plan.precharge_n1, plan.pmos_bottom, anchor=anchor)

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
    s.box("Metal1", spine - 0.145, plan.pmos_pad - 0.105, right, plan.pmos_pad + 0.105)
    clock_via(s, spine, plan.pmos_pad)

    # X: precharge and keeper drains, and the inverter gates
    x_drain = precharge.strips[1]
    if keeper:
        keeper_drain = keeper.strips[0]
        s.box("Metal1", x_drain.box.left, keeper_drain.box.bottom, keeper_drain.box.right, keeper_drain.box.top)
        x_bar_y = keeper_drain.y
    else:
        s.box("Metal1", x_drain.box.left, x_drain.box.bottom, plan.x_up + 0.145, x_drain.box.bottom + 0.16)
        x_bar_y = x_drain.box.bottom + 0.08
    s.box("Metal1", plan.x_up - 0.145, x_bar_y - 0.105, plan.x_up + 0.145, x_bar_y + 0.105)
    s.jumper(plan.x_up, x_strip.y, x_bar_y)

    gate_pads = inverter_p.pads
    s.box("Metal1", plan.x_inverter - 0.145, plan.pmos_pad - 0.105, gate_pads[-1].box.right, plan.pmos_pad + 0.105)
    s.jumper(plan.x_inverter, x_strip.y, plan.pmos_pad)

    # n1 up to its precharge device, through every strip of n1 on the way
    if precharge_n1:
        n1_drain = precharge_n1.strips[0]
        landing_bottom = n1_drain.box.bottom
        lowest = min(n1_strips, key=lambda strip: strip.y)
        s.box("Metal1", plan.n1_up - 0.145, landing_bottom, plan.n1_up + 0.145, landing_bottom + 0.33)
        s.jumper(plan.n1_up, lowest.y, landing_bottom + 0.105)
        for strip in n1_strips:
            if strip is not lowest:
                s.via1(plan.n1_up, strip.y, lower=None, upper=None)

    # n1 strips joined on the same track where n1 has no precharge
    elif len(n1_strips) > 1:
        ordered = sorted(n1_strips, key=lambda strip: strip.y)
        s.jumper(plan.n1_up, ordered[0].y, ordered[-1].y)
        for strip in ordered[1:-1]:
            s.via1(plan.n1_up, strip.y, lower=None, upper=None)

    # Y: inverter drains, keeper gate and the output pin
    y_drain = inverter_p.strips[1]
    s.via1(plan.y_up, y_drain.y, lower=None, upper=None)
    s.box("Metal2", plan.y_up - METAL2_WIDTH / 2, drain.y - 0.145, plan.y_up + METAL2_WIDTH / 2, plan.y_top + 0.10)
    s.data_pin("Y", plan.y_up - METAL2_WIDTH / 2, side="right")
    if keeper:
        s.box("Metal1", plan.y_keeper - 0.25, plan.pmos_pad - 0.105, plan.y_keeper + 0.25, plan.pmos_pad + 0.105)
        s.via1(plan.y_keeper, plan.pmos_pad, lower=None, upper=None)
        s.wire("Metal2", [(plan.y_keeper, plan.pmos_pad - 0.045), (plan.y_keeper, plan.y_top),
                          (plan.y_up, plan.y_top)], METAL2_WIDTH)
