# ---------------------------------------------------------------------------
# pcells.py : npn13G2 and rhigh cells from the kit PCells
# ---------------------------------------------------------------------------
# klayout -zz -r layout/pcells.py -rd nx=10,4 -rd rhigh=500:40500:49 -rd out=build/cells
# KLAYOUT_PATH must hold $PDK_ROOT/ihp-sg13g2/libs.tech/klayout, so that the
# SG13_dev library is registered before this script runs.

import os
import sys

import pya


# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

def argument(name, default=None):
    value = globals().get(name, default)
    if value is None:
        sys.stderr.write("pcells.py: -rd %s=... is required\n" % name)
        sys.exit(2)
    return str(value)


def emitter_counts(text):
    counts = []
    for field in text.replace(" ", "").split(","):
        if not field.isdigit() or not 1 <= int(field) <= 10:
            sys.stderr.write("pcells.py: Nx must be 1 to 10, got '%s'\n" % field)
            sys.exit(2)
        if int(field) not in counts:
            counts.append(int(field))
    return counts


def rhigh_sizes(text):
    """(w, l, b) in nm, nm and bends from W:L:B fields; empty text gives none."""
    sizes = []
    for field in text.replace(" ", "").split(","):
        if not field:
            continue
        parts = field.split(":")
        if len(parts) != 3 or not all(part.isdigit() for part in parts):
            sys.stderr.write("pcells.py: rhigh size must be W:L:B in nm, got '%s'\n" % field)
            sys.exit(2)
        size = tuple(int(part) for part in parts)
        if size[2] % 2 == 0:
            sys.stderr.write("pcells.py: rhigh %s has an even bend count\n" % field)
            sys.exit(2)
        if size not in sizes:
            sizes.append(size)
    return sizes


def microns(nm):
    """Exact PCell length string, 40500 -> '40.5u'."""
    text = "%d.%03d" % (nm // 1000, nm % 1000)
    return text.rstrip("0").rstrip(".") + "u"


counts    = emitter_counts(argument("nx"))
resistors = rhigh_sizes(argument("rhigh", ""))
directory = argument("out", "build/cells")

os.makedirs(directory, exist_ok=True)

if pya.Library.library_by_name("SG13_dev") is None:
    sys.stderr.write("pcells.py: library SG13_dev is missing, check KLAYOUT_PATH\n")
    sys.exit(2)


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

pin_layers = {(8, 2): "Metal1", (10, 2): "Metal2"}


def pin_shapes(layout, cell):
    """[(metal, box in um)] of every pin shape below the cell."""
    shapes = []
    for (number, datatype), metal in pin_layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for found in cell.begin_shapes_rec(index).each():
            shapes.append((metal, found.shape().bbox().transformed(found.trans()).to_dtype(layout.dbu)))
    return shapes


def terminals(layout, cell):
    """{name: (metal, box in um)} from the TEXT labels that lie on pin shapes."""
    labels = []
    text_layer = layout.find_layer(63, 0)
    if text_layer is not None:
        for found in cell.begin_shapes_rec(text_layer).each():
            if found.shape().is_text():
                labels.append(found.shape().text.transformed(found.trans()).to_dtype(layout.dbu))
    named = {}
    for metal, box in pin_shapes(layout, cell):
        for label in labels:
            if box.contains(pya.DPoint(label.x, label.y)) and label.string not in named:
                named[label.string] = (metal, box)
    return named


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------
# The PCell proxy is written as a plain structure. Context information is left
# out so that the GDS carries no library reference for gds21 to trip over, and
# time stamps are left out so that a rebuild gives the same bytes.

def pcell(name, kit_cell, parameters):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    device = layout.create_cell(kit_cell, "SG13_dev", parameters)
    if device is None or device.bbox().empty():
        sys.stderr.write("pcells.py: %s %s gave no geometry\n" % (kit_cell, parameters))
        sys.exit(1)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    return layout, top


def write(layout, top):
    path = os.path.join(directory, top.name + ".gds")
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(path, options)
    box = top.bbox().to_dtype(layout.dbu)
    print("%s  %.3f x %.3f um  %s" % (path, box.width(), box.height(), box))


# ---------------------------------------------------------------------------
# npn13G2, one file per emitter count
# ---------------------------------------------------------------------------

for count in counts:
    layout, top = pcell("npn13G2_nx%d" % count, "npn13G2", {"Nx": str(count)})

    # The router reads these pins from the GDS, so a cell without them is refused.
    found = terminals(layout, top)
    missing = [pin for pin in ("C", "B", "E") if pin not in found]
    if missing:
        sys.stderr.write("pcells.py: npn13G2 Nx=%d has no pin %s\n" % (count, " ".join(missing)))
        sys.exit(1)

    write(layout, top)
    for pin in ("C", "B", "E"):
        metal, where = found[pin]
        print("  %s  %-7s %s" % (pin, metal, where))


# ---------------------------------------------------------------------------
# rhigh, one file per size
# ---------------------------------------------------------------------------
# The PCell labels no pin, so the router takes its two Metal1 pin shapes in
# order of x. With an odd bend count both sit on the lower edge of the cell.

for width, length, bends in resistors:
    name = "rhigh_w%d_l%d_b%d" % (width, length, bends)
    parameters = {"w": microns(width), "l": microns(length), "b": str(bends), "ps": "0.18u"}
    layout, top = pcell(name, "rhigh", parameters)

    heads = sorted((box for metal, box in pin_shapes(layout, top) if metal == "Metal1"), key=lambda box: box.left)
    lower = top.dbbox().bottom + 1.0
    if len(heads) != 2 or any(head.top > lower for head in heads):
        sys.stderr.write("pcells.py: %s does not have two Metal1 pins on its lower edge\n" % name)
        sys.exit(1)

    write(layout, top)
    for index, head in enumerate(heads, 1):
        print("  %d  Metal1  %s" % (index, head))
