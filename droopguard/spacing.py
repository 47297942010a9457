# ----------------------------------------------------------------------
# spacing.py
# Spacing between diffusions that can upset a slice.
# ----------------------------------------------------------------------

import argparse
import json
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import numpy as np

from droopguard import table
from droopguard.kit import LAYERS

NODE   = re.compile(r"^(x|Y|n\d+)$")     # nets that hold the gate's state
TEXTS  = {"Metal1.text": "Metal1", "Metal2.text": "Metal2", "Metal3.text": "Metal3"}
CHAIN  = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]

# rail: the diffusions of x compared across it
RAILS = {"VSS": "n+", "VDD": "p+"}


class SpacingError(Exception):
    pass


def state(net, polarity):
    """The state in which charge collected on the diffusion flips its node."""
    if net == "Y":
        return "precharged" if polarity == "p+" else "evaluated"
    return "precharged" if polarity == "n+" else "evaluated"


# ----------------------------------------------------------------------
# Diffusions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Diffusion:
    net:      str
    polarity: str          # n+ or p+
    state:    str          # precharged or evaluated
    boxes:    tuple        # db.DBox, um
    devices:  tuple = ()   # (device cell, origin) of every device whose Activ it lies in
    place:    str = ""     # slice, column and bit inside a stack

    def transformed(self, trans, place):
        return replace(self, boxes=tuple(box.transformed(trans) for box in self.boxes),
                       devices=tuple((name, trans * origin) for name, origin in self.devices), place=place)

    def outline(self):
        """Bounding box of the diffusion, in um."""
        outline = db.DBox()
        for box in self.boxes:
            outline += box
        return f"({outline.left:.3f}, {outline.bottom:.3f}; {outline.right:.3f}, {outline.top:.3f})"

    def brief(self):
        return f"{self.net} {self.polarity} {self.outline()}" + (f" {self.place}" if self.place else "")

    def describe(self):
        text = f"{self.polarity} of {self.net} {self.outline()}"
        if self.devices:
            text += " in " + ", ".join(f"{name} at ({origin.x:.3f}, {origin.y:.3f})" for name, origin in self.devices)
        if self.place:
            text += f", {self.place}"
        return text


def _read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"{path}: unreadable: {error}") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SpacingError(f"{path}: {len(tops)} top cells, not one")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise SpacingError(f"{path}: no cell {name}")
    return layout, cell


def _devices(layout, cell):
    """Device instances with their Activ outline, in cell coordinates."""
    activ = layout.layer(*LAYERS["Activ"])
    found = []
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        outline = child.dbbox(activ)
        if not outline.empty():
            trans = instance.dcplx_trans
            found.append((child.name, outline.transformed(trans), trans.disp.to_p()))
    return found


def _boxes(path, polygon, dbu):
    boxes = []
    for piece in polygon.decompose_trapezoids():
        if not piece.is_box():
            raise SpacingError(f"{path}: diffusion {polygon.to_dtype(dbu)} is not Manhattan")
        boxes.append(piece.bbox().to_dtype(dbu))
    return tuple(boxes)


def _labels(path, layout, cell, l2n, metal):
    """Extracted nets by label name, each with the label's position."""
    names = {}
    nets = {}
    for text_layer, conductor in TEXTS.items():
        for shape in cell.shapes(layout.layer(*LAYERS[text_layer])).each():
            if not shape.is_text():
                continue
            text = shape.text
            where = f"({text.x * layout.dbu:.3f}, {text.y * layout.dbu:.3f})"
            net = l2n.probe_net(metal[conductor], db.Point(text.x, text.y))
            if net is None:
                raise SpacingError(f"{path}: label {text.string} at {where} is on no {conductor}")
            if names.setdefault(net.cluster_id, text.string) != text.string:
                raise SpacingError(f"{path}: labels {names[net.cluster_id]} and {text.string} at {where} name one net")
            nets.setdefault(text.string, {})[net.cluster_id] = (net, where)
    return nets


def diffusions(path, name=None):
    """Tagged transistor diffusions of x, Y and the internal nodes of a slice."""
    layout, cell = _read(path, name)
    devices = _devices(layout, cell)
    cell.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {key: l2n.make_layer(layout.layer(*LAYERS[key]), key)
             for key in ["Activ", "GatPoly", "pSD", "NWell"] + CHAIN}

    # source and drain by implant and well
    sd = drawn["Activ"] - drawn["GatPoly"]
    plus = sd & drawn["pSD"]
    minus = sd - drawn["pSD"]
    kinds = {"n+": minus - drawn["NWell"], "p+": plus & drawn["NWell"],
             "ptap": plus - drawn["NWell"], "ntap": minus & drawn["NWell"]}

    # connectivity
    for key, region in kinds.items():
        l2n.register(region, key)
        l2n.connect(region)
        l2n.connect(region, drawn["Cont"])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(drawn[lower])
        l2n.connect(drawn[upper])
        l2n.connect(drawn[lower], drawn[upper])
    l2n.extract_netlist()

    nets = _labels(path, layout, cell, l2n, drawn)
    for required in ("x", "Y"):
        if required not in nets:
            raise SpacingError(f"{path}: no label {required!r}")

    # Taps on a node are body ties, so only n+ outside and p+ inside
    # NWell are taken.
    found = []
    for net_name in sorted(name for name in nets if NODE.match(name)):
        for net, where in nets[net_name].values():
            count = len(found)
            for polarity in ("n+", "p+"):
                for polygon in l2n.shapes_of_net(net, kinds[polarity], True).merged().each():
                    outline = polygon.bbox().to_dtype(layout.dbu)
                    inside = tuple((device, origin) for device, activ, origin in devices if activ.overlaps(outline))
                    found.append(Diffusion(net_name, polarity, state(net_name, polarity),
                                           _boxes(path, polygon, layout.dbu), inside))
            if len(found) == count:
                raise SpacingError(f"{path}: net {net_name} labelled at {where} reaches no transistor diffusion")
    return found


def select(found, net, polarity, source):
    chosen = [diffusion for diffusion in found if diffusion.net == net and diffusion.polarity == polarity]
    if not chosen:
        raise SpacingError(f"{source}: no {polarity} diffusion of {net}")
    return chosen


# ----------------------------------------------------------------------
# Least spacing
# ----------------------------------------------------------------------

@dataclass
class Spacing:
    distance: float        # um, edge to edge
    first:    Diffusion
    second:   Diffusion

    @property
    def pair(self):
        return f"{self.first.describe()} to {self.second.describe()}"

    @property
    def brief(self):
        return f"{self.first.brief()} to {self.second.brief()}"


def least(first, second):
    """Least Euclidean edge-to-edge distance between two groups of Manhattan diffusions."""
    if not first or not second:
        raise SpacingError("no diffusions to measure between")
    owners, arrays = [], []
    for group in (first, second):
        owner, rows = [], []
        for index, diffusion in enumerate(group):
            for box in diffusion.boxes:
                owner.append(index)
                rows.append((box.left, box.bottom, box.right, box.top))
        owners.append(owner)
        arrays.append(np.array(rows, dtype=float))

    a, b = arrays[0][:, None, :], arrays[1][None, :, :]
    dx = np.maximum(0.0, np.maximum(b[..., 0] - a[..., 2], a[..., 0] - b[..., 2]))
    dy = np.maximum(0.0, np.maximum(b[..., 1] - a[..., 3], a[..., 1] - b[..., 3]))
    distance = np.hypot(dx, dy)
    row, column = np.unravel_index(np.argmin(distance), distance.shape)
    return Spacing(round(float(distance[row, column]), 3), first[owners[0][row]], second[owners[1][column]])


def slice_spacing(path, name=None):
    """X N+ to Y P+, the pair that together defeats the keeper with X high."""
    found = diffusions(path, name)
    return least(select(found, "x", "n+", path), select(found, "Y", "p+", path))


def stack_spacing(path, columns, bits):
    """X to X of neighbouring bits across each shared rail, VSS and VDD apart."""
    layout, top = _read(path)
    slices = {name: diffusions(path, name) for name in dict.fromkeys(columns)}
    boundary = layout.layer(*LAYERS["prBoundary"])

    # slice instances by column
    placed = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name in slices:
            trans = instance.dcplx_trans
            outline = layout.cell(instance.cell_index).dbbox(boundary)
            if outline.empty():
                raise SpacingError(f"{path}: {name} has no prBoundary")
            placed.setdefault(round(trans.disp.x, 3), []).append((name, trans, outline))
    if len(placed) != len(columns):
        raise SpacingError(f"{path}: {len(placed)} columns of slices, not {len(columns)}")

    # VSS on the bottom edge and VDD on the top edge of a slice
    best = {}
    for index, x in enumerate(sorted(placed)):
        column = sorted(placed[x], key=lambda item: item[2].transformed(item[1]).bottom)
        if len(column) != bits or any(name != columns[index] for name, _, _ in column):
            raise SpacingError(f"{path}: column {index} is not {bits} bits of {columns[index]}")
        rails = [{"VSS": trans * db.DPoint(0, outline.bottom), "VDD": trans * db.DPoint(0, outline.top)}
                 for _, trans, outline in column]
        for bit in range(bits - 1):
            shared = [rail for rail in RAILS
                      if abs(rails[bit][rail].y - rails[bit + 1][rail].y) < 1e-4]
            if not shared:
                raise SpacingError(f"{path}: bits {bit} and {bit + 1} of column {index} share no rail")
            rail = shared[0]
            groups = []
            for offset in (0, 1):
                name, trans, _ = column[bit + offset]
                place = f"{name} column {index} bit {bit + offset}"
                groups.append([diffusion.transformed(trans, place)
                               for diffusion in select(slices[name], "x", RAILS[rail], path)])
            found = least(*groups)
            if rail not in best or found.distance < best[rail].distance:
                best[rail] = found

    for rail in RAILS:
        if rail not in best:
            raise SpacingError(f"{path}: no two bits share a {rail} rail")
    return best


# ----------------------------------------------------------------------
# Study of the cell table
# ----------------------------------------------------------------------

def study(cells, folder="build/gds"):
    results = {}
    for cell in cells.values():
        path = Path(folder) / f"{cell.name}.gds"
        if cell.kind == "domino":
            found = slice_spacing(path, cell.name)
            results[cell.name] = {"x_n_to_y_p_um": found.distance, "pair": found.pair, "brief": found.brief}
        elif cell.kind == "stack":
            found = stack_spacing(path, cell.stack.columns, cell.stack.bits)
            results[cell.name] = {"vss_edge_x_n_to_x_n_um": found["VSS"].distance, "vss_pair": found["VSS"].pair,
                                  "vss_brief": found["VSS"].brief,
                                  "vdd_edge_x_p_to_x_p_um": found["VDD"].distance, "vdd_pair": found["VDD"].pair,
                                  "vdd_brief": found["VDD"].brief}
    return results


MEASURES = [
    # value key                 measure                pair key
    ("x_n_to_y_p_um",           "x n+ to Y p+",        "pair"),
    ("vss_edge_x_n_to_x_n_um",  "x n+ to x n+ at VSS", "vss_pair"),
    ("vdd_edge_x_p_to_x_p_um",  "x p+ to x p+ at VDD", "vdd_pair"),
]


def report(results):
    lines = [f"{'cell':12s} {'measure':20s} {'um':>7s}  pair"]
    for name, result in results.items():
        for key, measure, pair in MEASURES:
            if key in result:
                lines.append(f"{name:12s} {measure:20s} {result[key]:7.3f}  {result[pair]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m droopguard.spacing",
                                     description="Spacing between diffusions that can upset a slice.")
    parser.add_argument("--out", default="build/spacing/spacing.json")
    parser.add_argument("--gds", default="build/gds", help="folder of the slice and stack GDS")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        _, cells = table.load()
        results = study(cells, options.gds)
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(results, indent=1) + "\n")
    except (SpacingError, table.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
