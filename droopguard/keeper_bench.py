# ----------------------------------------------------------------------
# keeper_bench.py
# Keeper against the weakest pull-down path of a slice.
# ----------------------------------------------------------------------

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from droopguard import cycle_bench, extracted, patterns, spice, table
from droopguard.patterns import BenchError

HELD     = 0.2         # share of VDD at which X is held, section 5.4 of the droopguard architecture
STUDY    = "keeper_study.json"
SETTINGS = cycle_bench.SETTINGS

# Contention is worst with a fast PMOS and a slow NMOS, so the skewed
# corners run beside the library's own at every sign-off corner.
SKEWED = [
    # name        process  temp  vdd
    ("sf_125C",   "sf",    125,  1.08),
    ("sf_m40C",   "sf",    -40,  1.08),
    ("fs_125C",   "fs",    125,  1.08),
    ("fs_m40C",   "fs",    -40,  1.08),
]


# ----------------------------------------------------------------------
# Devices by their connections
# ----------------------------------------------------------------------

@dataclass
class Contention:
    keeper:   extracted.Device
    pulldown: list     # devices with one end on X and an input on the gate


def keepers(found):
    """PMOS devices from VDD to X with their gate on Y."""
    return [device for device in found
            if device.model.endswith("pmos") and device.gate == "Y" and {device.drain, device.source} == {"x", "VDD"}]


def contention(cell, text):
    """The keeper and the pull-down devices at X."""
    found = extracted.devices(text, cell.name)
    keepers_found = keepers(found)
    if len(keepers_found) != 1:
        raise BenchError(f"{cell.name}: {len(keepers_found)} keepers in the extracted netlist, not one")
    pulldown = [device for device in found
                if device.model.endswith("nmos") and device.gate in cell.inputs
                and "x" in (device.drain, device.source)]
    if not pulldown:
        raise BenchError(f"{cell.name}: no pull-down device at x in the extracted netlist")
    return Contention(keepers_found[0], pulldown)


# ----------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------

@dataclass
class Point:
    condition: str
    row:       str
    keep:      float       # A through the keeper with X held
    pull:      float       # A through the pull-down devices at X
    source:    float       # A that the source holding X sinks
    settle:    float       # V of X let free
    vdd:       float

    @property
    def ratio(self):
        """R_keep / R_pdn with R_keep = 0.8 VDD / I_keep and R_pdn = 0.2 VDD / I_pdn."""
        if self.keep <= 0 or self.pull <= 0:
            raise BenchError(f"{self.condition} {self.row}: no current through the keeper or the pull-down")
        return ((1 - HELD) * self.vdd / self.keep) / (HELD * self.vdd / self.pull)


def point(session, cell, parts, models, netlist, row, vdd, condition):
    """Currents with X held at 0.2 VDD, and where X settles when free."""
    values = {"keep": f"{parts.keeper.path('xdut')}[ids]", "source": "i(vforce_x)"}
    for index, device in enumerate(parts.pulldown):
        values[f"pull{index}"] = f"{device.path('xdut')}[ids]"
    name = f"{condition}_{row.tag}"
    session.load(f"{name}_held", cycle_bench.evaluate_point(cell, models, netlist, row, {"x": HELD * vdd}))
    held = session.operating_point({}, values, name)
    session.load(f"{name}_free", cycle_bench.evaluate_point(cell, models, netlist, row, {}))
    free = session.operating_point({}, {"settle": "v(xdut.x)"}, name)
    pull = sum(abs(held[f"pull{index}"]) for index in range(len(parts.pulldown)))
    return Point(condition, row.tag, abs(held["keep"]), pull, held["source"], free["settle"], vdd)


def conditions(corner, vdd, signoff_header):
    """The sign-off corner and the skewed ones, each with its model lines and supply."""
    found = [(corner, [f".include {signoff_header}"], vdd)]
    for name, process, temp, supply in SKEWED:
        found.append((name, spice.header(process, temp, supply), supply))
    return found


def run(cell, text, netlist, found, folder):
    """Every weakest row at every condition."""
    parts = contention(cell, text)
    rows = patterns.weakest(cell)
    if not rows:
        raise BenchError(f"{cell.name} has no conducting row")
    points = []
    with spice.Session(Path(folder) / "keeper", "keeper.log") as session:
        for condition, models, vdd in found:
            for row in rows:
                points.append(point(session, cell, parts, models, netlist, row, vdd, condition))
    return parts, points


def report(parts, points):
    """Bench output: every point as a comment, then the least ratio and the highest settled X."""
    lines = [f"* keeper {parts.keeper.name}, pull-down at X {' '.join(device.name for device in parts.pulldown)}",
             "* condition row: I_keep (uA), I_pdn (uA), R_keep/R_pdn, X free (share of VDD)"]
    for item in points:
        lines.append(f"* {item.condition} {item.row}: {item.keep * 1e6:.3f} {item.pull * 1e6:.3f} "
                     f"{item.ratio:.3f} {item.settle / item.vdd:.4f}")
    ratio = cycle_bench.least([(item.ratio, f"{item.condition} {item.row}") for item in points])
    settle = cycle_bench.greatest([(item.settle / item.vdd, f"{item.condition} {item.row}") for item in points])
    lines += [f"* least ratio: {ratio.text()}", f"* highest X: {settle.text()}",
              f"ratio = {ratio.value:.6g}", f"x_settle_vdd = {settle.value:.6g}"]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m droopguard.keeper_bench CELL", file=sys.stderr)
        return 2
    try:
        settings = spice.signoff_settings(SETTINGS)
        _, cells = table.load()
        cell = table.find(cells, argv[0])
        netlist = Path(settings["SIGNOFF_NETLIST"])
        if not netlist.is_file():
            raise BenchError(f"{netlist} is missing")
        found = conditions(settings["SIGNOFF_CORNER"], settings["SIGNOFF_VDD"], settings["SIGNOFF_HEADER"])
        parts, points = run(cell, netlist.read_text(), netlist, found, settings["SIGNOFF_DIR"])
    except (BenchError, extracted.NetlistError, spice.SimulationError, table.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(parts, points)
    study = {"cell": cell.name, "corner": settings["SIGNOFF_CORNER"], "keeper": parts.keeper.name,
             "points": [{"condition": item.condition, "row": item.row, "keep_a": item.keep, "pull_a": item.pull,
                         "ratio": item.ratio, "settle_vdd": item.settle / item.vdd} for item in points]}
    (Path(settings["SIGNOFF_DIR"]) / STUDY).write_text(json.dumps(study, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
