# ----------------------------------------------------------------------
# setup_bench.py
# A pin's Liberty setup applied in its fastest-discharging state.
# ----------------------------------------------------------------------

import glob
import sys
from pathlib import Path

from droopguard import characterise, liberty, spice, table, waveform
from droopguard.characterise import CharacteriseError, Edges
from droopguard.patterns import BenchError

CONFIG = Path("signoff/droopguard.toml")

# The runs take the characteriser's load, step and timing, because the
# Liberty setup is the passing end of its bisection, where Y or X stands
# close to its level by design.
LOAD = characterise.LOADS[0]
STEP = characterise.CONSTRAINT_STEP

SETTINGS = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def corner_library(corner, cell, config=CONFIG):
    """The Liberty file of a corner that holds the cell."""
    for pattern in characterise.corner_entry(corner, config).get("lib", []):
        for path in sorted(glob.glob(pattern)):
            library = liberty.parse(path)
            if any(group.args == [cell] for group in library.all("cell")):
                return Path(path), library
    raise BenchError(f"no Liberty of corner {corner} holds {cell}")


def pin_group(library, cell, pin, path):
    """The Liberty group of one pin of one cell."""
    cells = [group for group in library.all("cell") if group.args == [cell]]
    if not cells:
        raise BenchError(f"{path}: no cell {cell}")
    pins = [group for group in cells[0].all("pin") if group.args == [pin]]
    if not pins:
        raise BenchError(f"{path}: {cell} has no pin {pin}")
    return pins[0]


def constraint_table(library, cell, pin, path, kind="setup_rising"):
    """Index and values of one of the pin's fall_constraint tables, by timing type."""
    for timing in pin_group(library, cell, pin, path).all("timing"):
        if timing.attributes.get("timing_type") != kind:
            continue
        tables = timing.all("fall_constraint")
        if not tables:
            break
        try:
            indices, values = liberty.table(tables[0], library)
        except ValueError as error:
            raise BenchError(f"{path}: {cell} pin {pin} {kind} table: {error}") from error
        if len(indices) != 2:
            raise BenchError(f"{path}: {cell} pin {pin} {kind} table has no index")
        return indices[0], indices[1], values
    raise BenchError(f"{path}: {cell} pin {pin} has no {kind} fall_constraint")


def setup_table(library, cell, pin, path):
    """Index and values of the pin's setup_rising fall_constraint."""
    return constraint_table(library, cell, pin, path, "setup_rising")


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(cell, pin, data_slew, clock_slew, setup, edges, vdd, header, netlist):
    """One grid point: the pin's group falls at its setup before CLK rises."""
    group, state = characterise.setup_state(cell, pin)
    _, _, clock, stop = characterise.setup_timing(edges, data_slew, clock_slew)
    nodes = {name: name.lower() if name in group else ("high" if state[name] else "vss") for name in cell.inputs}
    lines = [
        f"setup of {cell.name} pin {pin}, data slew {data_slew:g} ns, clock slew {clock_slew:g} ns",
        f".include {header}",
        f".include {netlist}",
        "",
        f"* {' '.join(group)} falling {setup:g} ns before CLK rises, the other inputs high",
        "Vdd   vdd   0  {vdd}",
        "Vss   vss   0  0",
        "Vhigh high  0  {vdd}",
        f"Vclk  clk   0  {edges.absolute(clock, clock_slew, False, vdd)}",
    ]
    for name in group:
        lines.append(f"V{name.lower():<4} {name.lower():<5} 0  {edges.absolute(clock - setup, data_slew, True, vdd)}")
    ports = [nodes[name] for name in cell.inputs] + ["clk", "y", "vdd", "vss"]
    lines += [
        f"Xcell {' '.join(ports)} {cell.name}",
        f"Cload y 0 {LOAD * 1000:g}f",
        "",
        f".tran {STEP} {stop + 0.05:.6f}n",
        f".meas tran y_peak MAX v(y) FROM=0 TO={stop:.6f}n",
        f".meas tran x_least MIN v(xcell.x) FROM=0 TO={stop:.6f}n",
        ".end",
        "",
    ]
    return "\n".join(lines)


def levels(cell, pin, data_slews, clock_slews, values, edges, vdd, header, netlist, folder):
    """Y peak and least X of every grid point, shares of VDD, by (data slew, clock slew)."""
    folder = Path(folder)
    found = {}
    for row, data in enumerate(data_slews):
        for column, clock in enumerate(clock_slews):
            name = f"setup_{row}{column}"
            path = folder / f"{name}.sp"
            path.write_text(deck(cell, pin, data, clock, values[row][column], edges, vdd, header, netlist))
            measured = spice.run_deck(path, folder / name, ["y_peak", "x_least"])
            found[data, clock] = {key: value / vdd for key, value in measured.items()}
    return found


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def run(cell_name, pin, config=CONFIG):
    settings = spice.signoff_settings(SETTINGS)
    vdd = settings["SIGNOFF_VDD"]
    _, cells = table.load()
    cell = table.find(cells, cell_name)
    if pin not in cell.inputs:
        raise BenchError(f"{cell_name} has no input {pin}")
    path, library = corner_library(settings["SIGNOFF_CORNER"], cell_name, config)
    data, clock, values = setup_table(library, cell_name, pin, path)
    edges = Edges(waveform.load(), characterise.thresholds(path))
    return levels(cell, pin, data, clock, values, edges, vdd, settings["SIGNOFF_HEADER"],
                  settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m droopguard.setup_bench CELL PIN", file=sys.stderr)
        return 2
    try:
        found = run(*argv)
    except (BenchError, CharacteriseError, liberty.LibertyError, spice.SimulationError,
            table.TableError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (data, clock), value in found.items():
        print(f"* data slew {data:g} ns, clock slew {clock:g} ns: "
              f"Y peak {value['y_peak']:.6f}, least X {value['x_least']:.6f} of VDD")
    print(f"y_peak_vdd = {max(value['y_peak'] for value in found.values()):.6g}")
    print(f"x_least_vdd = {min(value['x_least'] for value in found.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
