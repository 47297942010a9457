# ----------------------------------------------------------------------
# points.py
# Sizing points drawn and judged by DRC and LVS.
# ----------------------------------------------------------------------

import argparse
import copy
import json
import math
import shutil
import subprocess
import sys
import tomllib
import zlib
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from droopguard import lef, magic, netlist, slice, table
from droopguard.droop_report import simple_table

ROOT     = Path(__file__).resolve().parents[1]
CELLS    = ROOT / "cells" / "cells.toml"
TEMPLATE = ROOT / "cells" / "template.toml"
BUILD    = ROOT / "build" / "points"
MISSES   = ROOT / "tests" / "cases" / "points" / "misses.toml"
REPORT   = "reports/points.rst"

CENTRAL  = ("dg_and3_1", "dg_oa21_1", "dg_oa211_1")
SEED     = 2718
COUNT    = 8
CORNERS  = {"least": 0.0, "greatest": 1.0}
JOBS     = 4
CHECKS   = ("drc", "lvs")

# Sizes are snapped to 0.01 um, so that half a device, as when it is
# centred on a column, is still on the 5 nm grid.
STEP     = 0.01     # um

# Guard only; one sign-off run of DRC and LVS takes tens of seconds.
SIGNOFF_TIMEOUT = 900    # s

# (role, key) of every size the hypercube walks
SIZES = (
    ("pulldown",   "w"),
    ("foot",       "w"),
    ("precharge",  "w"),
    ("keeper",     "w"),
    ("keeper",     "l"),
    ("inverter_p", "w"),
    ("inverter_n", "w"),
)
DROP = ("precharge_n", "present")


class PointsError(Exception):
    pass


@dataclass
class Point:
    cell:       str
    label:      str
    sizes:      dict    # role: (w, l, nf)
    precharged: list    # internal nodes with a precharge device
    dropped:    list    # internal nodes whose precharge is left out

    @property
    def name(self):
        return f"{self.cell}_{self.label}"


@dataclass
class Verdict:
    checks:  dict       # check: pass, fail, or none where it gave no verdict
    cause:   str = ""
    version: str = ""

    @property
    def passed(self):
        return all(self.checks.get(check) == "pass" for check in CHECKS)


@dataclass
class Result:
    point:   Point
    tracks:  object     # slice width in Metal2 tracks; None where no GDS was built
    verdict: Verdict = field(default_factory=lambda: Verdict({check: "none" for check in CHECKS}))

    @property
    def passed(self):
        return self.verdict.passed


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

def droppable(cell):
    return [node for node in cell.precharged if node not in cell.kept]


def dimensions(cell):
    found = [(role, key) for role, key in SIZES if role != "keeper" or cell.keeper]
    if droppable(cell):
        found.append(DROP)
    return found


def draw(name, axes, count=COUNT, seed=SEED):
    """Latin hypercube in the unit cube, one row a point."""
    # Each cell draws its own stream, so that a run of some cells gives
    # the same points as a run of all.
    rng = np.random.default_rng([seed, zlib.crc32(name.encode())])
    return qmc.LatinHypercube(d=axes, rng=rng).random(count)


def snap(value, low, high):
    return round(min(max(round(value / STEP) * STEP, low), high), 2)


def fold(template, model, w, low, high):
    """Width and least finger count, with every finger on the 0.01 um grid."""
    for _ in range(8):
        nf = template.fingers(model, w)
        units = w / (nf * STEP)
        if abs(units - round(units)) < 1e-6:
            return round(w, 2), nf
        down = math.floor(units) * nf * STEP
        w = round(down if down >= low - 1e-9 else math.ceil(units) * nf * STEP, 2)
        if not low - 1e-9 <= w <= high + 1e-9:
            break
    raise PointsError(f"no {model} width near {w} um inside {low} to {high} um folds onto the grid")


def sizing(cell, template, label, values):
    """The point of one value in [0, 1] per dimension of the cell."""
    chosen = dict(zip(dimensions(cell), values))
    models = {device.role: device.model for device in cell.devices}
    sizes = {}
    for role, model in models.items():
        if role.startswith("precharge_"):
            continue
        size = {}
        for key in ("w", "l"):
            low, high = table.RANGES[role][key]
            size[key] = snap(low + chosen.get((role, key), 0.0) * (high - low), low, high)
        w, nf = fold(template, model, size["w"], *table.RANGES[role]["w"])
        sizes[role] = (w, size["l"], nf)
    dropped = droppable(cell) if chosen.get(DROP, 1.0) < 0.5 else []
    precharged = [node for node in cell.precharged if node not in dropped]
    return Point(cell.name, label, sizes, precharged, dropped)


def points(cell, template, seed=SEED):
    drawn = draw(cell.name, len(dimensions(cell)), COUNT, seed)
    found = [sizing(cell, template, f"p{index + 1}", row) for index, row in enumerate(drawn)]
    for label, value in CORNERS.items():
        found.append(sizing(cell, template, label, [value] * len(dimensions(cell))))
    return found


# ----------------------------------------------------------------------
# Table entry and sign-off configuration of a point
# ----------------------------------------------------------------------

def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_toml(item)}" for key, item in value.items()) + " }"
    raise PointsError(f"cannot write {value!r} to TOML")


def record(raw, point):
    """The cell's own table entry with the point's sizes."""
    entry = copy.deepcopy(raw)
    entry["layout"] = str(ROOT / raw["layout"])
    entry["precharged"] = list(point.precharged)
    for node in point.dropped:
        del entry["devices"][f"precharge_{node}"]
    for role, (w, l, nf) in point.sizes.items():
        spec = entry["devices"][role]
        spec.pop("nf", None)
        spec["w"], spec["l"] = w, l
        if nf > 1:
            spec["nf"] = nf
    return entry


def table_text(entry, kit):
    head = [f"{key:<14} = {_toml(value)}" for key, value in entry.items() if key != "devices"]
    devices = [f"{role:<14} = {_toml(spec)}" for role, spec in entry["devices"].items()]
    return "\n".join([f'kit = "{kit}"', "", "[[cell]]"] + head + ["", "[cell.devices]"] + devices) + "\n"


def config_text(point):
    return "\n".join([
        'kind = "cells"',
        'kit  = "ihp-sg13g2"',
        "",
        "[library]",
        f'cells     = ["{point.cell}"]',
        'layout    = "build/gds/{cell}.gds"',
        'schematic = "build/cdl/{cell}.cdl"',
        'lef       = ["build/lef/{cell}.lef"]',
        "row       = false",
        "",
        "[[cell]]",
        f'name       = "{point.cell}"',
        'precharge  = "!CLK"',
        'parasitics = "rc"',
        "",
    ])


# ----------------------------------------------------------------------
# Build and judge one point
# ----------------------------------------------------------------------

def stage(point, raw, kit, folder):
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "signoff").mkdir(parents=True)
    (folder / "cells.toml").write_text(table_text(record(raw, point), kit))
    shutil.copy(TEMPLATE, folder / "template.toml")
    (folder / "signoff" / f"{point.name}.toml").write_text(config_text(point))


def build(point, folder):
    """Table, CDL, devices, GDS and LEF of a point; the slice width in tracks."""
    template, cells = table.load(folder / "cells.toml", folder / "template.toml")
    cell = table.find(cells, point.cell)
    netlist.write(cell, folder / "build" / "cdl", cells)
    magic.run(cell, folder / "build" / "devices")
    gds = slice.build(cell, template, devices=folder / "build" / "devices", folder=folder / "build" / "gds",
                      cells=cells)
    lef.write(cell, gds=folder / "build" / "gds", folder=folder / "build" / "lef")
    return round(slice.width_of(gds, cell.name) / template.track, 3)


def judge(path, checks=CHECKS):
    """Verdict of each check in a sign-off report, with the first failure as its cause."""
    path = Path(path)
    statuses = {check: "none" for check in checks}
    if not path.is_file():
        return Verdict(statuses, f"{path.name} is missing")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
        found = report["checks"]
        causes = []
        for check in checks:
            entry = found.get(check)
            if entry is None:
                causes.append(f"the report has no {check} check")
                continue
            statuses[check] = str(entry["status"])
            if statuses[check] == "pass":
                continue
            failed = [item for item in entry.get("items", []) if item["status"] != "pass"]
            if failed:
                causes.append(f"{check} {failed[0]['name']}: {' '.join(str(failed[0]['text']).split())}")
            else:
                causes.append(f"{check} is {statuses[check]}")
        version = str(report.get("version", ""))
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        return Verdict({check: "none" for check in checks}, f"{path.name} cannot be read: {error!r}")
    return Verdict(statuses, causes[0] if causes else "", version)


def signoff(folder, name, timeout=SIGNOFF_TIMEOUT):
    """DRC and LVS of a run folder, which stands as the project's root."""
    none = {check: "none" for check in CHECKS}
    command = ["signoff", "run", f"signoff/{name}.toml", "--only", ",".join(CHECKS)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, encoding="utf-8",
                                errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        return Verdict(none, f"signoff ran past the {timeout} s guard")
    except OSError as error:
        return Verdict(none, f"signoff did not start: {error}")
    (folder / "signoff.txt").write_text(result.stdout + result.stderr, encoding="utf-8")
    lines = (result.stdout + result.stderr).strip().splitlines()
    last = lines[-1] if lines else "no output"

    # 0 is a partial verdict of checks that passed, 1 a failure
    if result.returncode not in (0, 1):
        return Verdict(none, f"signoff exited with {result.returncode}: {last}")
    verdict = judge(folder / "build" / "signoff" / name / "report.json")
    if result.returncode == 1 and verdict.passed:
        return Verdict(verdict.checks, f"signoff exited with 1 although drc and lvs passed: {last}", verdict.version)
    return verdict


def run_point(point, raw, kit):
    folder = BUILD / point.cell / point.label

    # Any exception of the flow is a failure of this point alone.
    try:
        stage(point, raw, kit, folder)
        tracks = build(point, folder)
    except Exception as error:
        result = Result(point, None)
        result.verdict.cause = "build: " + " ".join(f"{type(error).__name__}: {error}".split())
        return result
    return Result(point, tracks, signoff(folder, point.name))


def run(chosen, jobs=JOBS):
    """Every point of the chosen cells, side by side in their own folders."""
    template, cells = table.load(CELLS, TEMPLATE)
    kit, raws = table.raw_records(CELLS)
    found = []
    for name in chosen:
        cell = table.find(cells, name, CELLS)
        if cell.kind != "domino":
            raise PointsError(f"{name} is not a logic slice")
        found += points(cell, template)

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, entry, raws[entry.cell], kit) for entry in found]
        results = []
        for entry, future in zip(found, futures):
            try:
                results.append(future.result())
            except BrokenProcessPool as error:
                result = Result(entry, None)
                result.verdict.cause = f"worker died: {error}"
                results.append(result)
    return results


# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

def misses(path=MISSES):
    """Cause of every point allowed to fail, by (cell, label)."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PointsError(f"{path}: {error}") from error
    listed = {}
    for entry in data.get("miss", []):
        if not all(isinstance(entry.get(key), str) for key in ("cell", "label", "cause")):
            raise PointsError(f"{path}: a miss needs cell, label and cause")
        listed[(entry["cell"], entry["label"])] = entry["cause"]
    return listed


def unexpected(results, listed):
    """Names of failing points that are not listed, and of listed points that pass."""
    failing = [result.point.name for result in results
               if not result.passed and (result.point.cell, result.point.label) not in listed]
    passing = [result.point.name for result in results
               if result.passed and (result.point.cell, result.point.label) in listed]
    return failing, passing


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def command(chosen=CENTRAL, report=REPORT):
    words = ["python3", "-m", "droopguard.points"]
    if tuple(chosen) != CENTRAL:
        words += ["--cells", *chosen]
    return " ".join(words + ["--report", str(report)])


def _range(low, high):
    return f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"


def _tracks(value):
    if value is None:
        return "-"
    return str(int(round(value))) if abs(value - round(value)) < 1e-6 else f"{value:.2f}"


def _check(status):
    return "-" if status == "none" else status


def render(results, chosen=CENTRAL, report=REPORT, seed=SEED):
    versions = sorted({result.verdict.version for result in results if result.verdict.version})
    judged = f"signoff {', '.join(versions)}" if versions else "signoff"
    title = "Sizing points under DRC and LVS"
    lines = [
        ".. " + "-" * 70,
        ".. points.rst",
        ".. Sizing points of the central cells under DRC and LVS.",
        ".. " + "-" * 70,
        f".. Generated by droopguard.points with ``{command(chosen, report)}``, seed {seed}; do not edit.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1. Points",
        "=========",
        "",
        f"Each central cell is built at {COUNT} points of a Latin hypercube over the sizing ranges of the "
        f"cell table (``scipy.stats.qmc.LatinHypercube``, seed {seed}) and at two corners, the least with every "
        "size at the bottom of its range and the greatest with every size at the top. The hypercube walks the "
        "widths of the pull-down, foot, precharge, keeper and output inverter devices and the keeper length. "
        "Where an internal precharge can be dropped, one more dimension decides it: the device is present where "
        "the point's value is 0.5 or more, absent in the least corner and present in the greatest. A kept "
        "internal precharge, and every present one, has the size of the cell table.",
        "",
        f"Every size is snapped to {STEP:.2f} um inside its range. A PMOS wider than the template's finger limit "
        f"is folded into the least number of equal fingers, each a whole number of {STEP:.2f} um steps, its width "
        "snapped down where needed. The placer sets the slice's width, which is read from the prBoundary of the "
        "built GDS and given in Metal2 tracks of 0.48 um.",
        "",
        f"Each point is built in its own folder ``build/points/CELL/LABEL`` and judged by "
        f"``signoff run signoff/CELL_LABEL.toml --only drc,lvs`` ({judged}) with that folder as the project's "
        "root. A point that fails keeps its row, with the first failing item as its cause, and is accepted only "
        "where ``tests/cases/points/misses.toml`` lists it.",
        "",
        "2. Sizing ranges",
        "================",
        "",
        "The following table gives the ranges in um. An internal precharge device takes the range of "
        "``precharge_n``.",
        "",
    ]
    rows = [[role, _range(*limits["w"]), _range(*limits["l"])] for role, limits in table.RANGES.items()]
    lines += simple_table(["role", "w", "l"], rows)

    lines += ["", "3. Results", "==========", ""]
    for name in chosen:
        mine = [result for result in results if result.point.cell == name]
        if not mine:
            continue
        lines += [f"The following table gives the points of ``{name}``, sizes in um.", ""]
        rows = []
        for result in mine:
            sizes = result.point.sizes
            keeper = sizes.get("keeper")
            internal = "absent" if result.point.dropped else ("present" if result.point.precharged else "none")
            rows.append([
                result.point.label,
                f"{sizes['pulldown'][0]:.2f}",
                f"{sizes['foot'][0]:.2f}",
                f"{sizes['precharge'][0]:.2f}",
                f"{keeper[0]:.2f}" if keeper else "-",
                f"{keeper[1]:.2f}" if keeper else "-",
                f"{sizes['inverter_p'][0]:.2f}",
                f"{sizes['inverter_n'][0]:.2f}",
                internal,
                str(sizes["inverter_p"][2]),
                _tracks(result.tracks),
                _check(result.verdict.checks.get("drc", "none")),
                _check(result.verdict.checks.get("lvs", "none")),
                result.verdict.cause or "-",
            ])
        header = ["point", "pull-down", "foot", "precharge", "keeper w", "keeper l", "inv P", "inv N",
                  "internal precharge", "P fingers", "tracks", "DRC", "LVS", "cause"]
        lines += simple_table(header, rows)
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PointsError(message)


def main(argv=None):
    parser = _Parser(prog="python3 -m droopguard.points")
    parser.add_argument("--cells", nargs="+", default=list(CENTRAL), help="cells to draw points of")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"points built side by side, 1 to {JOBS}")
    parser.add_argument("--report", help="RST report to write")
    try:
        args = parser.parse_args(argv)
        if not 1 <= args.jobs <= JOBS:
            raise PointsError(f"--jobs must be 1 to {JOBS}")
        listed = misses()
        results = run(args.cells, args.jobs)
    except (PointsError, table.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for result in results:
        checks = "  ".join(f"{check} {_check(result.verdict.checks[check]):<4}" for check in CHECKS)
        print(f"{result.point.cell:<12} {result.point.label:<9} {_tracks(result.tracks):>5} tracks  {checks}  "
              f"{result.verdict.cause}".rstrip())
    if args.report:
        Path(args.report).write_text(render(results, args.cells, args.report), encoding="utf-8")

    failing, passing = unexpected(results, listed)
    for name in passing:
        print(f"note: {name} is listed as a miss in {MISSES.relative_to(ROOT)} but passes", file=sys.stderr)
    if failing:
        print(f"error: {len(failing)} points fail that are not listed misses: {', '.join(failing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
