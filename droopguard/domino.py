# ----------------------------------------------------------------------
# domino.py
# Placer of the footed domino slices.
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from droopguard.kit import (ACTIV_SPACE, DBU, GRID, LANDING_AREA, LAYERS, METAL1_AREA, METAL1_SPACE, METAL1_WIDTH,
                            METAL2_WIDTH, METAL_SPACE, POLY_SPACE, VIA, VIA_ENDCAP, VIA_SIDE)
from droopguard.slice import snap

# ----------------------------------------------------------------------
# Clearances (um)
# ----------------------------------------------------------------------

GATE_SPACE   = 0.07                    # Gat.d, poly to unrelated Activ
PSD_TO_TIE   = 0.03                    # pSD.d1, a PMOS's pSD to the ntap ring's Activ
PSD_TO_GATE  = 0.30                    # pSD.j, an NMOS gate to the ptap ring's pSD
HALF_LANDING = VIA / 2 + VIA_ENDCAP    # Via1 landing along its end caps (V1.c1)
HALF_BAR     = VIA / 2 + VIA_SIDE      # Via1 landing across (V1.c)
HALF_WIRE    = METAL2_WIDTH / 2
HALF_CLOCK   = 0.12                    # Metal2 at a clock via, 0.24 um tall
CLOCK_REACH  = LANDING_AREA / (4 * HALF_CLOCK)    # half length that meets Mn.d
AREA_HALF    = math.ceil(METAL1_AREA / (4 * HALF_LANDING) / GRID) * GRID     # a lone landing meets M1.d
PAD_HALF     = math.ceil(METAL1_AREA / (4 * HALF_BAR) / GRID) * GRID         # the same on the pad row
Y_TRACK      = 11                      # Metal2 track joining the keeper gate and Y

# space between shapes of two layers, left to right
SPACES = {
    ("Activ", "Activ"):     ACTIV_SPACE,
    ("Activ", "GatPoly"):   GATE_SPACE,
    ("GatPoly", "Activ"):   GATE_SPACE,
    ("GatPoly", "GatPoly"): POLY_SPACE,
    ("Metal1", "Metal1"):   METAL1_SPACE,
    ("Metal2", "Metal2"):   METAL_SPACE,
}


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


# ----------------------------------------------------------------------
# Pull-down chains
# ----------------------------------------------------------------------

@dataclass
class Chain:
    """Devices of one column of shared diffusion, top to bottom, with the net of each strip."""
    names:    list
    nets:     list
    pads:     str = "left"
    top_gate: float = 0.0
    placed:   list = field(default_factory=list)
    strips:   list = field(default_factory=list)

    @property
    def top(self):
        return self.nets[0]

    def strips_of(self, net):
        found = [strip for strip, name in zip(self.strips, self.nets) if name == net]
        if not found:
            raise KeyError(f"no strip of {net} in the chain {self.names}")
        return found

    def strip_y(self, index, pitch):
        return snap(self.top_gate + pitch / 2 - index * pitch)


def trails(devices, order):
    """Nets of every path through the devices in the given order, top to bottom."""
    found = []
    by_name = {device.name: device for device in devices}

    def extend(nets, rest):
        if not rest:
            found.append(nets)
            return
        device = by_name[rest[0]]
        for upper, lower in ((device.drain, device.source), (device.source, device.drain)):
            if upper == nets[-1]:
                extend(nets + [lower], rest[1:])

    first = by_name[order[0]]
    for upper, lower in ((first.drain, first.source), (first.source, first.drain)):
        extend([upper, lower], order[1:])
    return found


def chain_nets(devices, order):
    """The path through the devices in a fixed order that leaves X the fewest strips."""
    paths = trails(devices, order)
    if not paths:
        raise ValueError(f"devices {order} do not share their diffusion in this order")
    return min(paths, key=lambda nets: (nets.count("x"), nets))


def plan(cell, template, pitch):
    """Chains of the pull-down network and foot; the first lies under the input tracks."""
    pulldown = [device for device in cell.devices if device.role == "pulldown"]
    foot = cell.device("MFOOT")

    # first chain: inputs on the highest tracks, each gate within reach of
    # its track at the column's pitch
    ranked = sorted(pulldown, key=lambda device: -template.pin_y(device.gate))
    top_y = template.pin_y(ranked[0].gate)
    first = []
    for level, device in enumerate(ranked):
        if abs(top_y - level * pitch - template.pin_y(device.gate)) > pitch / 2 - HALF_BAR:
            break
        first.append(device)
    order = [device.name for device in first]
    nets = chain_nets(first, order)
    chains = [Chain(order, nets, top_gate=top_y)]

    # the foot shares the first chain's diffusion where the widths agree
    pending = [device for device in pulldown if device not in first] + [foot]
    if pending == [foot] and foot.drain == nets[-1] and foot.w == first[-1].w:
        chains[0] = Chain(order + [foot.name], nets + ["VSS"], top_gate=top_y)
        pending = []

    # later chains hang from a net already on a strip, one width each
    while pending:
        known = {net for chain in chains for net in chain.nets}
        joining = [device for device in pending if {device.drain, device.source} & known]
        if not joining:
            raise ValueError(f"{cell.name}: devices {[d.name for d in pending]} join no placed strip")
        start = next((device for device in joining if device is not foot), joining[0])
        top = start.drain if start.drain in known else start.source
        names, nets = [start.name], [top, start.source if top == start.drain else start.drain]
        pending.remove(start)
        while True:
            following = [device for device in pending if nets[-1] in (device.drain, device.source)
                         and device.w == start.w]
            if not following:
                break
            device = following[0]
            nets.append(device.source if device.drain == nets[-1] else device.drain)
            names.append(device.name)
            pending.remove(device)

        # hung from the strip of its top net
        partner = next(chain for chain in chains if top in chain.nets)
        strip = partner.strip_y(partner.nets.index(top), pitch)
        chains.append(Chain(names, nets, pads="right", top_gate=snap(strip - pitch / 2)))
    return order_later(chains)


def order_later(chains):
    """Clock columns left of input columns, so that no input riser crosses the clock wire."""
    first, later = chains[0], chains[1:]
    later.sort(key=lambda chain: 0 if "MFOOT" in chain.names else 1)
    ordered = [first] + later
    for index, chain in enumerate(ordered[1:], start=1):
        partners = [other for other in ordered if other is not chain
                    and (set(other.nets) & set(chain.nets)) - {"VSS"}]
        right = [other for other in partners if ordered.index(other) > index]
        chain.pads = "left" if partners and len(right) == len(partners) else "right"
    return ordered


# ----------------------------------------------------------------------
# Drawn extents
# ----------------------------------------------------------------------

def extent(s, layer, low, high):
    """Right edge of the drawn shapes of a layer between two heights, or None."""
    index = s.layout.layer(*LAYERS[layer])
    window = db.Region(db.DBox(-1.0, low, 1000.0, high).to_itype(DBU))
    shapes = db.Region(s.top.begin_shapes_rec(index)) & window
    return None if shapes.is_empty() else shapes.bbox().right * DBU


def clear_left(s, shapes):
    """Least shift of shapes (layer, box) that keeps each clear of what is drawn beside it."""
    least = -1000.0
    for layer, box in shapes:
        for (drawn, own), space in SPACES.items():
            if own != layer:
                continue
            right = extent(s, drawn, box.bottom - space + 0.001, box.top + space - 0.001)
            if right is not None:
                least = max(least, right + space - box.left)
    return least


def device_shapes(placed, dy=0.0):
    """Activ, poly and Metal1 boxes of a probed device, moved up by dy."""
    shapes = [("Activ", placed.activ), ("GatPoly", placed.poly)]
    shapes += [("Metal1", terminal.box) for terminal in placed.strips + placed.pads]
    return [(layer, box.moved(0, dy)) for layer, box in shapes if box is not None]


# ----------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------

def draw(s):
    """Pull-down network, output stage, frame and pins of a domino slice."""
    template = s.template
    cell = s.cell
    spine = s.spine()
    ptap = template["ptap_ring"]
    nmos_floor = ptap["inset"] + ptap["width"]
    nmos_top = template["nwell"]["edge"]
    input_via = snap(nmos_floor + METAL1_SPACE + HALF_LANDING)

    # column pitch from the placed pull-down device
    pulldown = next(device for device in cell.devices if device.role == "pulldown")
    probe = s.probe(pulldown.name, rotation=90)
    pitch = round(probe.strips[1].y - probe.strips[0].y, 3)
    chains = plan(cell, template, pitch)

    # PMOS row from the left, the n1 precharge drain over the n1 riser
    row = pmos_row(s)
    n1_up = input_via + HALF_LANDING + METAL_SPACE + HALF_WIRE
    if "MPRE_N1" in row.probes:
        device = row.probes["MPRE_N1"]
        n1_up = max(n1_up, row.left + device.strips[-1].x - device.activ.left)
    n1_up = snap_up(n1_up)

    # first chain, its strips under the n1 riser and its pads far enough
    # right that each input's landing meets the least Metal1 area
    first = chains[0]
    bar = min(input_via, spine) - HALF_LANDING + 2 * PAD_HALF
    left = max(n1_up - HALF_LANDING - (probe.strips[0].box.left - probe.activ.left),
               bar - (probe.pads[0].box.right - probe.activ.left))
    left = snap_up(left)
    n1_up = snap_up(max(n1_up, left + probe.strips[0].box.left - probe.activ.left + HALF_LANDING))
    place_chain(s, first, left, pitch)
    left_gates(s, first, spine, input_via)

    # later chains, each clear of what stands left of it
    clock_y = clock_height(s, nmos_floor)
    for chain in chains[1:]:
        rotation = 90 if chain.pads == "left" else 270
        shapes = []
        for level, name in enumerate(chain.names):
            trial = s.probe(name, rotation=rotation)
            dy = chain.top_gate - level * pitch - trial.activ.center().y
            shapes += [(layer, box.moved(-trial.activ.left, 0)) for layer, box in device_shapes(trial, dy)]
        place_chain(s, chain, snap_up(clear_left(s, shapes)), pitch)
        later_gates(s, chain, spine, clock_y)

    # strips joined across chains, nodes labelled, sources to the ring
    join(s, chains)
    for chain in chains:
        label_nodes(s, chain)
        if "VSS" in chain.nets:
            source_to_ring(s, chain.strips_of("VSS")[0], nmos_floor)

    output(s, spine, chains, row, n1_up, nmos_floor, nmos_top)
    close(s, nmos_top)


# ----------------------------------------------------------------------
# Pull-down network
# ----------------------------------------------------------------------

def place_chain(s, chain, left, pitch):
    """Devices of a chain on their side, gates horizontal, top first."""
    rotation = 90 if chain.pads == "left" else 270
    chain.placed = [s.place(name, left, snap(chain.top_gate - level * pitch), rotation=rotation,
                            anchor=("left", "middle"))
                    for level, name in enumerate(chain.names)]
    strips = []
    for placed in chain.placed:
        for strip in sorted(placed.strips, key=lambda strip: -strip.y):
            if not strips or abs(strip.y - strips[-1].y) > 0.01:
                strips.append(strip)
    if len(strips) != len(chain.names) + 1:
        raise ValueError(f"{s.cell.name}: chain {chain.names} does not share its diffusion")
    chain.strips = strips


def left_gates(s, chain, spine, input_via):
    """Gate pads on the left of the first chain to their input pins, and the foot to the spine."""
    for placed in chain.placed:
        gate = placed.device.gate
        pad = placed.pads[0]
        track = pad.y if gate == "CLK" else s.template.pin_y(gate)

        # The landing joins whatever pad lies on the track, so a pad off
        # its own track would leave the gate open or take another input.
        if not pad.box.bottom < track < pad.box.top:
            raise ValueError(f"{s.cell.name}: gate pad of {placed.device.name} at y {pad.y} is off the {gate} track")
        start = min(input_via, spine) - HALF_LANDING
        s.box("Metal1", start, track - HALF_BAR, max(start + 2 * PAD_HALF, pad.box.right), track + HALF_BAR)
        if gate == "CLK":
            clock_via(s, spine, track)
        else:
            s.via1(input_via, track, upper=None)
            s.data_pin(gate, input_via + HALF_LANDING)


def clock_height(s, nmos_floor):
    """Metal2 clock wire to a later chain's foot, above the low input tracks and the ring."""
    lowest = nmos_floor + METAL1_SPACE + HALF_LANDING
    tracks = [s.template.pin_y(pin) for pin in s.cell.inputs]
    below = [y for y in tracks if y < lowest + HALF_CLOCK + METAL_SPACE + HALF_WIRE]
    if below:
        lowest = max(lowest, max(below) + HALF_WIRE + METAL_SPACE + HALF_CLOCK)
    return snap_up(lowest)


def later_gates(s, chain, spine, clock_y):
    """Gates of a later chain: the foot to the spine under the chains, inputs up from their tracks."""
    side = 1 if chain.pads == "right" else -1
    for placed in chain.placed:
        pad = placed.pads[0]
        gate = placed.device.gate
        if gate == "CLK":
            x = pad.x
            s.box("Metal1", x - HALF_BAR, clock_y - HALF_LANDING, x + HALF_BAR, pad.box.top)
            s.via1(x, clock_y, lower=None, upper=None)
            s.box("Metal2", spine, clock_y - HALF_CLOCK, x + HALF_LANDING, clock_y + HALF_CLOCK)
            s.via2(spine, clock_y)
            continue
        if side < 0:
            raise ValueError(f"{s.cell.name}: input {gate} on a chain with its pads on the left")

        # input riser beside the pads, clear of a clock landing on the same column
        riser = snap(pad.x + HALF_LANDING + METAL_SPACE + HALF_WIRE)
        track = s.template.pin_y(gate)
        s.box("Metal1", pad.box.left, pad.y - HALF_BAR, riser + HALF_LANDING, pad.y + HALF_BAR)
        s.via1(riser, pad.y, lower=None, upper=None)
        s.box("Metal2", riser - HALF_WIRE, track - HALF_WIRE, riser + HALF_WIRE, pad.y + HALF_LANDING)
        s.data_pin(gate, riser + HALF_WIRE)


def join(s, chains):
    """Metal1 between the strips of one net in neighbouring chains."""
    for index, chain in enumerate(chains[1:], start=1):
        ours = chain.strips_of(chain.top)[0]
        partner = next(other for other in chains[:index] + chains[index + 1:]
                       if other.strips and chain.top in other.nets and other is not chain
                       and abs(other.strips_of(chain.top)[0].y - ours.y) < 0.01)
        theirs = partner.strips_of(chain.top)[0]
        left, right = (theirs, ours) if theirs.box.left < ours.box.left else (ours, theirs)
        s.box("Metal1", left.box.right - 0.01, ours.box.bottom, right.box.left + 0.01, ours.box.top)


def clock_via(s, spine, y, along="x"):
    """Via1 and Via2 stacked on the spine, over Metal1 already drawn."""
    s.via1(spine, y, upper=None)
    if along == "x":
        s.box("Metal2", spine - CLOCK_REACH, y - HALF_CLOCK, spine + CLOCK_REACH, y + HALF_CLOCK)
    else:
        s.box("Metal2", spine - HALF_CLOCK, y - CLOCK_REACH, spine + HALF_CLOCK, y + CLOCK_REACH)
    s.via2(spine, y, lower=None)


def source_to_ring(s, strip, floor):
    s.box("Metal1", strip.box.left, floor - HALF_BAR, strip.box.right, strip.box.top)


def label_nodes(s, chain):
    """Inner nets of a chain labelled on their first strip."""
    done = set()
    for strip, net in zip(chain.strips, chain.nets):
        if net.islower() and net not in done and net not in s.labelled:
            s.label(net, strip)
            done.add(net)
            s.labelled.add(net)


# ----------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------

@dataclass
class Row:
    names:  list
    probes: dict
    bottom: float      # common Activ bottom
    left:   float      # least Activ left of the first device
    pad_y:  float


def pmos_row(s):
    """Order, probes and the common Activ bottom of the PMOS row."""
    cell = s.cell
    ntap = s.template["ntap_ring"]
    floor = ntap["bottom"] + ntap["width"]
    ceiling = s.height - ntap["inset"] - ntap["width"]
    names = (["MPRE_N1"] if "n1" in cell.precharged else []) + ["MPRE", "MINVP"]
    names += ["MKEEP"] if cell.keeper else []
    probes = {name: s.probe(name) for name in names}

    # pads clear of the ring's Metal1, device pSD clear of its Activ
    bottom = max(max(floor + METAL1_SPACE + probe.activ.bottom - min(pad.box.bottom for pad in probe.pads),
                     floor + METAL1_SPACE + HALF_BAR + probe.activ.bottom - probe.pads[0].y,
                     floor + PSD_TO_TIE + probe.activ.bottom - probe.psd.bottom)
                 for probe in probes.values())
    bottom = snap_up(bottom)
    for name, probe in probes.items():
        psd_top = bottom + probe.psd.top - probe.activ.bottom
        metal_top = bottom + max(strip.box.top for strip in probe.strips) - probe.activ.bottom
        if psd_top > ceiling - PSD_TO_TIE + 1e-9 or metal_top > ceiling - METAL1_SPACE + 1e-9:
            raise ValueError(f"{cell.name}: {name} is too wide for the PMOS row; fold it into more fingers")

    first = probes[names[0]]
    inset = ntap["inset"] + ntap["width"]
    left = inset + max(PSD_TO_TIE + first.activ.left - first.psd.left, ACTIV_SPACE,
                       METAL1_SPACE + first.activ.left - first.metal.left)
    pad = probes["MPRE"].pads[0]
    pad_y = snap(bottom + pad.y - probes["MPRE"].activ.bottom)
    return Row(names, probes, bottom, snap_up(left), pad_y)


# ----------------------------------------------------------------------
# Output inverter, precharge and keeper
# ----------------------------------------------------------------------

def output(s, spine, chains, row, n1_up, nmos_floor, nmos_top):
    """Inverter, PMOS row and the X, n1 and Y wiring above the pull-down network."""
    first = chains[0]
    x_strip = first.strips_of("x")[0]
    n1_strips = [strip for chain in chains if "n1" in chain.nets for strip in chain.strips_of("n1")]
    anchor = ("left", "bottom")
    probes = row.probes

    # precharge devices from the left, the n1 drain over the n1 riser
    placed = {}
    cursor = row.left
    for name in ("MPRE_N1", "MPRE"):
        if name not in probes:
            continue
        probe = probes[name]
        if name == "MPRE_N1":
            cursor = n1_up - (probe.strips[-1].x - probe.activ.left)

        # X's riser, right of the precharge pad, stays clear of the n1 riser
        if name == "MPRE" and len(n1_strips) > 1:
            riser = n1_up + METAL2_WIDTH + METAL_SPACE
            cursor = max(cursor, riser - HALF_LANDING - METAL1_SPACE - (probe.pads[0].box.right - probe.activ.left))
        placed[name] = s.place(name, snap_up(cursor), row.bottom, anchor=anchor)
        cursor = placed[name].activ.right + ACTIV_SPACE
    precharge = placed["MPRE"]
    precharge_n1 = placed.get("MPRE_N1")

    # X drops from the precharge drain to the gate-pad row, right of its clock pad
    drop = snap_up(precharge.pads[0].box.right + METAL1_SPACE)
    inverter_p = probes["MINVP"]
    p_left = max(cursor, drop + METAL1_WIDTH + METAL1_SPACE - (inverter_p.strips[0].box.left - inverter_p.activ.left))
    y_offset = inverter_p.strips[1].x - inverter_p.activ.left
    y_up = snap_up(p_left + y_offset)

    # inverter NMOS under the Y riser, or right of it where the network reaches further
    inverter_n = s.probe("MINVN")
    n_bottom = snap_up(nmos_floor + PSD_TO_TIE + PSD_TO_GATE)
    n_drain = inverter_n.strips[-1].x - inverter_n.activ.left
    dy = n_bottom - inverter_n.activ.bottom
    gate = inverter_n.pads[0].box.moved(0, dy)
    column = db.DBox(gate.left, gate.bottom, gate.right, x_strip.box.top)
    shapes = device_shapes(inverter_n, dy) + [("Metal1", column)]
    n_least = clear_left(s, [(layer, box.moved(-inverter_n.activ.left, 0)) for layer, box in shapes]) + n_drain
    risers = extent(s, "Metal2", 0.0, nmos_top)
    if risers is not None:
        n_least = max(n_least, risers + METAL_SPACE + HALF_WIRE)
    n_x = snap_up(max(n_least, y_up))
    minvp = s.place("MINVP", y_up - y_offset, row.bottom, anchor=anchor)
    minvn = s.place("MINVN", n_x - n_drain, n_bottom, anchor=anchor)

    # keeper last, its X drain dropping to the pad row left of its own pad
    keeper = None
    x_end = minvp.pads[-1].box.right
    if "MKEEP" in probes:
        probe = probes["MKEEP"]
        pad_x = probe.pads[0].x - probe.activ.left
        keeper_drop = pad_x - PAD_HALF - METAL1_SPACE - METAL1_WIDTH
        k_left = max(minvp.activ.right + ACTIV_SPACE, minvp.strips[-1].box.right + METAL1_SPACE - keeper_drop)
        keeper = s.place("MKEEP", snap_up(k_left), row.bottom, anchor=anchor)
        keeper_x = keeper.pads[0].x
        right = snap(keeper_x - PAD_HALF - METAL1_SPACE)
        keeper_drain = keeper.strips[0]
        s.box("Metal1", right - METAL1_WIDTH, row.pad_y - HALF_BAR, right, keeper_drain.box.top)

        # A short keeper's drain lies right of the drop, joined above the pad row.
        s.box("Metal1", right - METAL1_WIDTH, keeper_drain.box.bottom, keeper_drain.box.right, keeper_drain.box.top)
        x_end = right

    # inverter NMOS: source to the ring, drain up to Y, gate to X
    source, drain = minvn.strips
    source_to_ring(s, source, nmos_floor)
    # The landing grows down, away from the gate pad above a short drain.
    s.box("Metal1", n_x - HALF_LANDING, drain.y + HALF_BAR - 2 * AREA_HALF, n_x + HALF_LANDING, drain.y + HALF_BAR)
    s.via1(n_x, drain.y, lower=None, upper=None)
    pad = minvn.pads[0]
    s.box("Metal1", x_strip.box.left, x_strip.box.bottom, pad.box.right, x_strip.box.top)
    s.box("Metal1", pad.box.left, pad.box.bottom, pad.box.right, x_strip.box.top)

    # PMOS sources up to the VDD ring
    ntap = s.template["ntap_ring"]
    ring_bottom = s.height - ntap["inset"] - ntap["width"]
    sources = [precharge.strips[0]] + minvp.strips[0::2]
    if keeper:
        sources.append(keeper.strips[-1])
    if precharge_n1:
        sources.append(precharge_n1.strips[0])
    for strip in sources:
        s.box("Metal1", strip.box.left, strip.box.bottom, strip.box.right, ring_bottom + 0.05)

    # clock pads to the spine
    clock_pads = [precharge.pads[0]] + ([precharge_n1.pads[0]] if precharge_n1 else [])
    right = max(pad.box.right for pad in clock_pads)
    s.box("Metal1", spine - HALF_LANDING, row.pad_y - HALF_BAR, right, row.pad_y + HALF_BAR)
    clock_via(s, spine, row.pad_y, along="y")

    # X in the PMOS row: precharge drain, inverter gates and keeper drain on
    # the pad row, and one riser from the network
    x_drain = precharge.strips[-1]
    s.box("Metal1", drop, row.pad_y - HALF_BAR, drop + METAL1_WIDTH, x_drain.box.top)
    s.box("Metal1", drop, row.pad_y - HALF_BAR, max(x_end, drop + 2 * HALF_LANDING), row.pad_y + HALF_BAR)
    x_up = snap(drop + HALF_LANDING)
    s.jumper(x_up, x_strip.y, row.pad_y)

    # n1 up to its precharge device, through every strip of n1 on the way
    if precharge_n1:
        n1_drain = precharge_n1.strips[-1]
        landing = n1_drain.box.bottom
        lowest = min(n1_strips, key=lambda strip: strip.y)
        s.box("Metal1", n1_up - HALF_LANDING, landing, n1_up + HALF_LANDING, landing + 2 * AREA_HALF)
        s.jumper(n1_up, lowest.y, landing + HALF_BAR)
        for strip in n1_strips:
            if strip is not lowest:
                s.via1(n1_up, strip.y, lower=None, upper=None)

    # n1 strips joined on the same track where n1 has no precharge
    elif len(n1_strips) > 1:
        ordered = sorted(n1_strips, key=lambda strip: strip.y)
        s.jumper(n1_up, ordered[0].y, ordered[-1].y)
        for strip in ordered[1:-1]:
            s.via1(n1_up, strip.y, lower=None, upper=None)

    # Y: inverter drains, keeper gate and the output pin
    y_top = (Y_TRACK + 0.5) * s.template.track
    y_strips = minvp.strips[1::2]
    for strip in y_strips:
        s.via1(strip.x, strip.y, lower=None, upper=None)
        if strip is not y_strips[0]:
            s.box("Metal2", strip.x - HALF_WIRE, strip.y - HALF_LANDING, strip.x + HALF_WIRE, y_top + HALF_WIRE)

    # Where the network pushes the inverter NMOS right of the Y riser, its
    # drain reaches Y on the output track.
    pin_y = s.template.pin_y("Y")
    if n_x > y_up:
        s.box("Metal2", n_x - HALF_WIRE, drain.y - HALF_LANDING, n_x + HALF_WIRE, pin_y + HALF_WIRE)
        s.box("Metal2", y_up - HALF_WIRE, pin_y - HALF_WIRE, y_up + HALF_WIRE, y_top + HALF_WIRE)
    else:
        s.box("Metal2", y_up - HALF_WIRE, drain.y - HALF_LANDING, y_up + HALF_WIRE, y_top + HALF_WIRE)
    wire_right = y_strips[-1].x
    if keeper:
        s.box("Metal1", keeper_x - PAD_HALF, row.pad_y - HALF_BAR, keeper_x + PAD_HALF, row.pad_y + HALF_BAR)
        s.via1(keeper_x, row.pad_y, lower=None, upper=None)
        s.box("Metal2", keeper_x - HALF_WIRE, row.pad_y - HALF_LANDING, keeper_x + HALF_WIRE, y_top + HALF_WIRE)
        wire_right = max(wire_right, keeper_x)
    if wire_right > y_up:
        s.box("Metal2", y_up - HALF_WIRE, y_top - HALF_WIRE, wire_right + HALF_WIRE, y_top + HALF_WIRE)
    s.y_riser = y_up


# ----------------------------------------------------------------------
# Width and frame
# ----------------------------------------------------------------------

def least_width(s, nmos_top):
    """Least slice width that keeps every drawn shape clear of the rings and the edge."""
    ptap, ntap = s.template["ptap_ring"], s.template["ntap_ring"]
    bands = ((0.0, nmos_top, ptap["inset"] + ptap["width"]),
             (nmos_top, s.height, ntap["inset"] + ntap["width"]))
    need = 0.0
    for low, high, ring in bands:
        activ = max(ACTIV_SPACE, PSD_TO_TIE + PSD_TO_GATE) if low == 0.0 else ACTIV_SPACE
        clearances = {"Activ": activ, "GatPoly": GATE_SPACE, "Metal1": METAL1_SPACE, "pSD": PSD_TO_TIE}
        for layer, space in clearances.items():
            right = extent(s, layer, low, high)
            if right is not None:
                need = max(need, right + space + ring)

    # Metal2 stays clear of the next column's input pins
    right = extent(s, "Metal2", 0.0, s.height)
    if right is not None:
        need = max(need, right + METAL_SPACE)
    return need


def close(s, nmos_top):
    """Width in whole Metal2 tracks, then rails, rings and the output pin."""
    track = s.template.track
    tracks = math.ceil(round(least_width(s, nmos_top) / track, 6))
    s.close(tracks * track)
    s.rails()
    s.ptap_ring()
    s.ntap_ring()
    s.data_pin("Y", s.y_riser - HALF_WIRE, side="right")
