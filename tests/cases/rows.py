# ----------------------------------------------------------------------------
# rows.py  hand-made gate rows and damaged layouts for the checks
# ----------------------------------------------------------------------------

import klayout.db as db

from mouse_ladder.measure.geometry import LAYERS, Gate


def row(nets, length=150, column=290, width=2000, shift=None):
    """Gates left to right on one row, a column between each, with optional moves in nm."""
    shift = shift or {}
    gates, x = [], column
    for index, net in enumerate(nets):
        dx = shift.get(index, 0)
        gates.append(Gate(net, x + dx, 0, x + dx + length, width))
        x += length + column
    return gates


def sides(gates, outer):
    """Sides as the extraction gives them, with outer nets at the two row ends."""
    found = []
    for index, gate in enumerate(gates):
        left = outer[0] if index == 0 else "S"
        right = outer[1] if index == len(gates) - 1 else "S"
        found.append((gate, left, right))
    return found


def damaged(source, target, layer, inside):
    """Copy a layout with every shape of layer that touches the box inside (nm) removed."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    index = layout.layer(*LAYERS[layer])
    region = db.Region(top.shapes(index)).merged()
    cut = db.Region(db.Box(*inside))
    top.shapes(index).clear()
    top.shapes(index).insert(region - cut)
    layout.write(str(target))
    return target
