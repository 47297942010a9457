# ----------------------------------------------------------------------
# slice.py
# Places devices and draws rings, rails, spine and wiring.
# ----------------------------------------------------------------------

import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from droopguard import magic, table
from droopguard.kit import (CONTACT, DBU, GRID, LANDING_AREA, LAYERS, METAL2_WIDTH, VIA,
                            VIA_ENDCAP, VIA_SIDE)

ANCHORS = {"left": 0.0, "centre": 0.5, "right": 1.0, "bottom": 0.0, "middle": 0.5, "top": 1.0}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Terminal:
    """Metal1 of a device terminal, in slice coordinates."""
    box: db.DBox

    @property
    def x(self):
        return snap(self.box.center().x)

    @property
    def y(self):
        return snap(self.box.center().y)


class Placed:
    """A device instance with its Activ, poly and pSD boxes and Metal1 terminals."""

    def __init__(self, device, instance, layout):
        self.device = device
        self.instance = instance
        cell = layout.cell(instance.cell_index)
        trans = instance.dcplx_trans

        def bounds(layer):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
            return None if region.is_empty() else region.bbox().to_dtype(DBU).transformed(trans)

        activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
        self.activ = bounds("Activ")
        self.poly = bounds("GatPoly")
        self.psd = bounds("pSD")
        self.metal = bounds("Metal1")

        strips, pads = [], []
        for polygon in metal.each():
            box = polygon.bbox().to_dtype(DBU).transformed(trans)
            (strips if not activ.interacting(db.Region(polygon)).is_empty() else pads).append(box)
        self.rotated = instance.trans.rot in (1, 3)
        axis = (lambda box: box.center().y) if self.rotated else (lambda box: box.center().x)
        self.strips = [Terminal(box) for box in sorted(strips, key=axis)]
        self.pads = [Terminal(box) for box in sorted(pads, key=axis)]


# ----------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------

class Slice:
    def __init__(self, cell, template, devices="build/devices", cells=None, folder="build/gds"):
        self.cell = cell
        self.cells = cells or {cell.name: cell}
        self.folder = Path(folder)
        self.template = template
        self.width = None
        self.height = cell.height
        self.devices = Path(devices)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell.name)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.placed = {}
        self.labelled = set()
        self.y_riser = None

    def close(self, width):
        """Fixes the slice's width and draws its boundary."""
        if self.width is not None:
            raise ValueError(f"{self.cell.name}: width already set")
        self.width = snap(width)
        self.box("prBoundary", 0, 0, self.width, self.height)

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{self.cell.name}: empty {layer} box {box}")
        self.top.shapes(self.layer[layer]).insert(box)
        return box

    def ring(self, layer, outer, inner):
        region = db.Region(db.DBox(*outer).to_itype(DBU)) - db.Region(db.DBox(*inner).to_itype(DBU))
        self.top.shapes(self.layer[layer]).insert(region)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layer[f"{layer}.text"]).insert(db.DText(name, snap(x), snap(y)))

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.text(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)

    def wire(self, layer, points, width):
        """Manhattan path of rectangles, square-ended by half the width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.cell.name}: {layer} wire is not Manhattan at {(x1, y1)}")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via1(self, x, y, lower="x", upper="x"):
        """Via1 with Metal1 and Metal2 landings; the endcap runs along the named axis."""
        self._cut("Via1", x, y)
        self._landing("Metal1", x, y, lower)
        self._landing("Metal2", x, y, upper)

    def jumper(self, x, y1, y2):
        """Vertical Metal2 between Via1s at (x, y1) and (x, y2) on existing Metal1."""
        self.via1(x, y1, lower=None, upper=None)
        self.via1(x, y2, lower=None, upper=None)
        reach = VIA / 2 + VIA_ENDCAP
        self.box("Metal2", x - METAL2_WIDTH / 2, min(y1, y2) - reach, x + METAL2_WIDTH / 2, max(y1, y2) + reach)

    def via2(self, x, y, lower="x", upper="y"):
        self._cut("Via2", x, y)
        self._landing("Metal2", x, y, lower)
        self._landing("Metal3", x, y, upper)

    def _cut(self, layer, x, y):
        half = VIA / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def _landing(self, layer, x, y, axis):
        if axis is None:
            return
        long = VIA / 2 + VIA_ENDCAP
        short = VIA / 2 + VIA_SIDE
        if layer != "Metal1":
            # a lone Metal2 or Metal3 landing must still meet the least area
            short = max(short, 0.12)
            long = max(long, LANDING_AREA / (4 * short) + 0.005)
        if axis == "x":
            self.box(layer, x - long, y - short, x + long, y + short)
        else:
            self.box(layer, x - short, y - long, x + short, y + long)

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def probe(self, name, rotation=0):
        """Boxes of a device as it would be placed at the origin, without placing it."""
        placed = self.place(name, 0, 0, rotation=rotation)
        placed.instance.delete()
        del self.placed[name]
        return placed

    def place(self, name, x, y, rotation=0, mirror=False, anchor=("left", "bottom")):
        """Place a device of the cell record with the anchor of its Activ box at (x, y)."""
        device = self.cell.device(name)
        key = magic.device_key(device)
        child = self._device_cell(key)
        trans = db.DCplxTrans(1, rotation, mirror, 0, 0)
        activ = db.Region(child.begin_shapes_rec(self.layer["Activ"])).bbox().to_dtype(DBU)
        moved = activ.transformed(trans)
        across, up = ANCHORS[anchor[0]], ANCHORS[anchor[1]]
        x0 = moved.left + across * moved.width()
        y0 = moved.bottom + up * moved.height()
        trans = db.DCplxTrans(1, rotation, mirror, snap(x - x0), snap(y - y0))
        instance = self.top.insert(db.DCellInstArray(child.cell_index(), trans))
        self.placed[name] = Placed(device, instance, self.layout)
        return self.placed[name]

    def _device_cell(self, key):
        existing = self.layout.cell(key)
        if existing is not None:
            return existing
        path = self.devices / f"{key}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found; run droopguard.magic first")
        source = db.Layout()
        source.read(str(path))
        if source.cell(key) is None:
            raise ValueError(f"{path} has no cell {key}")
        target = self.layout.create_cell(key)
        target.copy_tree(source.cell(key))
        return target

    # ------------------------------------------------------------------
    # Template geometry
    # ------------------------------------------------------------------

    def _contacts_along(self, x1, y1, x2, y2, pitch):
        """Contacts centred on a ring side from (x1, y1) to (x2, y2)."""
        length = max(x2 - x1, y2 - y1)
        count = int((length - CONTACT) / pitch) + 1
        start = (length - (count - 1) * pitch) / 2
        half = CONTACT / 2
        for index in range(count):
            offset = start + index * pitch
            cx, cy = (x1 + offset, y1) if x2 - x1 >= y2 - y1 else (x1, y1 + offset)
            self.box("Cont", cx - half, cy - half, cx + half, cy + half)

    def tap_ring(self, outer, width, pitch):
        """Closed tap ring of Activ, Cont and Metal1."""
        x1, y1, x2, y2 = outer
        inner = (x1 + width, y1 + width, x2 - width, y2 - width)
        self.ring("Activ", outer, inner)
        self.ring("Metal1", outer, inner)
        middle = width / 2
        corner = width + CONTACT / 2 + 0.18
        self._contacts_along(x1 + middle, y1 + middle, x2 - middle, y1 + middle, pitch)
        self._contacts_along(x1 + middle, y2 - middle, x2 - middle, y2 - middle, pitch)
        self._contacts_along(x1 + middle, y1 + corner, x1 + middle, y2 - corner, pitch)
        self._contacts_along(x2 - middle, y1 + corner, x2 - middle, y2 - corner, pitch)
        return inner

    def ptap_ring(self, top=None):
        """Substrate ring around the NMOS area, under pSD that reaches the slice edges."""
        spec = self.template["ptap_ring"]
        overhang = self.template["psd"]["tap_overhang"]
        width, inset = spec["width"], spec["inset"]
        upper = spec["top"] + width if top is None else top
        outer = (inset, inset, self.width - inset, upper)
        inner = self.tap_ring(outer, width, spec["pitch"])
        self.ring("pSD", (0, 0, self.width, upper + overhang),
                  tuple(value + sign * overhang for value, sign in zip(inner, (1, 1, -1, -1))))
        return inner

    def ntap_ring(self):
        """Well-tie ring around the PMOS area, with the PMOS pSD inside it."""
        spec = self.template["ntap_ring"]
        clearance = self.template["psd"]["pmos_clearance"]
        width, inset = spec["width"], spec["inset"]
        outer = (inset, spec["bottom"], self.width - inset, self.height - inset)
        inner = self.tap_ring(outer, width, spec["pitch"])
        self.box("Metal1", inset, outer[3] - width, self.width - inset, self.height)
        self.box("pSD", inner[0] + clearance, inner[1] + clearance, inner[2] - clearance, inner[3] - clearance)
        self.box("NWell", 0, self.template["nwell"]["edge"], self.width, self.height)
        return inner

    def rails(self, vdd=True):
        half = self.template["rail"]["width"] / 2
        self.box("Metal1", 0, 0, self.width, half)
        self.pin("Metal1", "VSS", 0, 0, self.width, half)
        if vdd:
            self.box("Metal1", 0, self.height - half, self.width, self.height)
            self.pin("Metal1", "VDD", 0, self.height - half, self.width, self.height)

    def spine(self):
        spec = self.template["spine"]
        half = spec["width"] / 2
        self.box("Metal3", spec["x"] - half, 0, spec["x"] + half, self.height)
        self.pin("Metal3", "CLK", spec["x"] - half, 0, spec["x"] + half, self.height)
        return spec["x"]

    def data_pin(self, name, x_end, side="left"):
        """Metal2 pin on its track, from the slice edge to x_end."""
        y = self.template.pin_y(name)
        half = METAL2_WIDTH / 2
        if side == "left":
            self.box("Metal2", 0, y - half, x_end, y + half)
            self.pin("Metal2", name, 0, y - half, min(x_end, 0.40), y + half)
        else:
            self.box("Metal2", x_end, y - half, self.width, y + half)
            self.pin("Metal2", name, max(x_end, self.width - 0.40), y - half, self.width, y + half)
        return y

    def label(self, name, terminal):
        self.text("Metal1", name, terminal.x, terminal.y)

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path


# ----------------------------------------------------------------------
# Build a slice from its layout source
# ----------------------------------------------------------------------

def load_source(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    if spec is None:
        raise FileNotFoundError(f"{path} not found")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise AttributeError(f"{path} has no build(slice)")
    return module


def width_of(path, name):
    """Width of a built slice, from its prBoundary."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} has no cell {name}")
    boundary = db.Region(cell.shapes(layout.layer(*LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise ValueError(f"{path}: {name} has no prBoundary")
    return round(boundary.bbox().width() * layout.dbu, 3)


def closed_width(cell, folder):
    """An end slice is as wide as every column it closes."""
    if not cell.closes:
        raise ValueError(f"{cell.name}: no stack names this end slice, so its width is unknown")
    widths = {}
    for column in cell.closes:
        path = Path(folder) / f"{column}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found; build the column before its end slice")
        widths[column] = width_of(path, column)
    if len(set(widths.values())) != 1:
        sizes = ", ".join(f"{name} {width:g} um" for name, width in widths.items())
        raise ValueError(f"{cell.name}: the columns it closes differ in width ({sizes}); "
                         f"one end slice cannot close them all")
    return next(iter(widths.values()))


def build(cell, template, devices="build/devices", folder="build/gds", cells=None):
    source = load_source(cell.layout)
    drawn = Slice(cell, template, devices, cells, folder)
    if cell.kind == "end":
        drawn.close(closed_width(cell, folder))
    source.build(drawn)
    if drawn.width is None:
        raise ValueError(f"{cell.layout} left the width of {cell.name} unset")
    return drawn.write(Path(folder) / f"{cell.name}.gds")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m droopguard.slice CELL", file=sys.stderr)
        return 2
    try:
        template, cells = table.load()
        path = build(table.find(cells, argv[0]), template, cells=cells)
        width = width_of(path, argv[0])
        print(f"{path}  {width / template.track:g} tracks ({width:.2f} um)")
    except (table.TableError, OSError, ValueError, AttributeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
