# ----------------------------------------------------------------------
# stack.py
# Array mode of the placer.
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from droopguard.kit import DBU, LAYERS, METAL_SPACE, METAL_WIDE, VIA, VIA_ENDCAP, VIA_SPACE
from droopguard.slice import width_of

PIN_REACH = 0.20    # label inset from a slice edge, inside the 0.40 um pin box
LANDING   = 0.24    # Metal2 height of a rail landing, 0.168 um2 at 0.70 um (Mn.d)


def _read_slices(s, names, folder):
    """Slice GDS read into the stack's layout; shared device cells are read once."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    for name in names:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found; build the slice first")
        s.layout.read(str(path), options)
        if s.layout.cell(name) is None:
            raise ValueError(f"{path} has no cell {name}")


def _insert(s, name, x, y, mirror):
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, x, y)
    s.top.insert(db.DCellInstArray(s.layout.cell(name).cell_index(), trans))


def _pin_y(template, pin, bottom, mirrored):
    """Track centre of a pin in a bit whose lower edge is at bottom."""
    offset = template.pin_y(pin)
    return bottom + (template.height - offset if mirrored else offset)


def array(s, cells, folder):
    """Columns of bits with end slices, labelled with the stack's nets."""
    stack = s.cell.stack
    template = s.template
    pitch = template.height
    end = template.end_height
    _read_slices(s, stack.columns + [stack.end], folder)

    widths = [width_of(Path(folder) / f"{column}.gds", column) for column in stack.columns]
    s.close(sum(widths))
    left = 0.0
    for index, column in enumerate(stack.columns):
        width = widths[index]

        # end slices face a VSS edge at both ends of the column
        _insert(s, stack.end, left, end, mirror=True)
        _insert(s, stack.end, left, end + stack.bits * pitch, mirror=False)

        # bits, every odd one mirrored
        for bit in range(stack.bits):
            bottom = end + bit * pitch
            mirrored = bit % 2 == 1
            _insert(s, column, left, bottom + (pitch if mirrored else 0.0), mirror=mirrored)

            # data nets, on the input and output pins of this slice
            for pin in cells[column].inputs:
                net = stack.net(index, pin, bit)
                s.text("Metal2", net, left + PIN_REACH, _pin_y(template, pin, bottom, mirrored))
            net = stack.net(index, "Y", bit)
            s.text("Metal2", net, left + width - PIN_REACH, _pin_y(template, "Y", bottom, mirrored))

        # clock spine and power straps of the column
        s.text("Metal3", f"CLK{index}", left + template["spine"]["x"], s.height / 2)
        for net in ("VDD", "VSS"):
            strap(s, left, width, net)
        left += width

    clear_of_slices(s)


# ----------------------------------------------------------------------
# Power straps
# ----------------------------------------------------------------------

def rail_edges(s, net):
    """Heights of the bit edges that carry a net's rail; VSS is at both ends."""
    stack = s.cell.stack
    first = 0 if net == "VSS" else 1
    return [s.template.end_height + edge * s.template.height for edge in range(first, stack.bits + 1, 2)]


def _cut_pair(s, layer, x, y):
    """Two cuts side by side across the strap, centred on (x, y)."""
    offset = (VIA + VIA_SPACE) / 2
    half = VIA / 2
    for cx in (x - offset, x + offset):
        s.box(layer, cx - half, y - half, cx + half, y + half)


def strap(s, left, width, net):
    """Metal3 and Metal4 strap of one net down a column, joined to every rail of the net."""
    spec = s.template["straps"]
    if spec["metal3_width"] < 2 * VIA + VIA_SPACE + 2 * VIA_ENDCAP - 1e-6:
        raise ValueError(f"{s.template.path}: straps.metal3_width {spec['metal3_width']} um cannot hold "
                         f"two cuts with their end caps (Vn.b, Vn.c1)")
    x = left + (spec["vdd_x"] if net == "VDD" else width - spec["vss_from_right"])
    metal3 = spec["metal3_width"] / 2
    metal4 = spec["metal4_width"] / 2
    s.box("Metal3", x - metal3, 0, x + metal3, s.height)
    s.box("Metal4", x - metal4, 0, x + metal4, s.height)
    s.pin("Metal4", net, x - metal4, 0, x + metal4, s.height)

    # Via1 and Via2 on every rail of the net
    for y in rail_edges(s, net):
        _cut_pair(s, "Via1", x, y)
        _cut_pair(s, "Via2", x, y)
        s.box("Metal2", x - metal3, y - LANDING / 2, x + metal3, y + LANDING / 2)

    # Via3 at every bit edge and halfway between, Metal3 and Metal4 in parallel
    step = s.template.height / 2
    for index in range(2 * s.cell.stack.bits + 1):
        _cut_pair(s, "Via3", x, s.template.end_height + index * step)


def clear_of_slices(s):
    """The straps keep their spacing from every slice's metal, and each Via1 lands on a rail."""
    def slices(layer):
        index = s.layout.layer(*LAYERS[layer])
        found = db.Region()
        for instance in s.top.each_inst():
            found += db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans)
        return found.merged()

    cuts = db.Region(s.top.shapes(s.layout.layer(*LAYERS["Via1"])))
    bare = cuts.sized(round(VIA_ENDCAP / DBU)) - slices("Metal1")
    if not bare.is_empty():
        raise ValueError(f"{s.cell.name}: a strap's Via1 near {bare.bbox().to_dtype(DBU)} has no rail "
                         f"under it with 0.05 um to spare (V1.c1)")

    for layer, space in (("Metal2", METAL_SPACE), ("Metal3", METAL_WIDE)):
        own = db.Region(s.top.shapes(s.layout.layer(*LAYERS[layer]))).merged()
        close = own.sized(round(space / DBU) - 1) & slices(layer)
        if not close.is_empty():
            box = close.bbox().to_dtype(DBU)
            raise ValueError(f"{s.cell.name}: a {layer} strap or rail landing comes within {space} um "
                             f"of a slice's {layer} near {box}; move the strap in the template")
