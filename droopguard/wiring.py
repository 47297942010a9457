# ----------------------------------------------------------------------
# wiring.py
# Wiring capacitance of named nets in an extracted netlist.
# ----------------------------------------------------------------------

import sys
from pathlib import Path

from droopguard import extracted


class WiringError(Exception):
    pass


def nets(text, cell):
    """Every net that a device or a capacitor of the subcircuit touches."""
    found = set(extracted.ports(text, cell))
    for device in extracted.devices(text, cell):
        found.update(device.terminals().values())
    for one, other, _ in extracted.capacitors(text, cell):
        found.update((one, other))
    return found


def capacitance(text, cell, net):
    """Sum of the wiring capacitors with one terminal on the net and the other elsewhere (F)."""
    if net not in nets(text, cell):
        raise WiringError(f"{cell}: no net {net} in the netlist")
    return extracted.coupling(extracted.capacitors(text, cell), net, None)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python -m droopguard.wiring NETLIST CELL NET...", file=sys.stderr)
        return 2
    path, cell, names = Path(argv[0]), argv[1], argv[2:]
    try:
        text = path.read_text()
        total = sum(farads for _, _, farads in extracted.capacitors(text, cell))
        print(f"{cell}: {total * 1e15:.3f} fF of wiring in all")
        for net in names:
            print(f"{cell}: {net:4s} {capacitance(text, cell, net) * 1e15:.3f} fF")
    except (OSError, extracted.NetlistError, WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
