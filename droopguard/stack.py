# ----------------------------------------------------------------------
# stack.py
# Array mode of the placer.
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db


PIN_REACH = 0.20    # label inset from a slice edge, inside the 0.40 um pin box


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

    left = 0.0
    for index, column in enumerate(stack.columns):
        width = template.width(column)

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

        # clock spine of the column
        s.text("Metal3", f"CLK{index}", left + template["spine"]["x"], s.height / 2)
        left += width

    # rails on every bit edge, VSS at both ends
    for edge in range(stack.bits + 1):
        s.text("Metal1", "VSS" if edge % 2 == 0 else "VDD", template.width(stack.columns[0]) / 2,
               end + edge * pitch)
