"""Drawing helpers on the IHP SG13G2 kit, shared by the LNA core's block scripts."""

import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "nBuLay": 32, "MIM": 36, "Substrate": 40,
    "ThickGateOx": 44, "Via3": 49, "Metal4": 50, "TEXT": 63, "Via4": 66, "Metal5": 67,
    "EXTBlock": 111, "TopVia1": 125, "TopMetal1": 126, "Vmim": 129, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, size, space, enclosure by the lower and the upper layer
# Via1 to Via4 and Cont take the array spacing and the end-cap enclosure everywhere, so any
# array size and direction passes.
CUTS = {
    ("GatPoly", "Metal1"): ("Cont", 0.16, 0.20, 0.07, 0.05),
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopMetal1", "TopMetal2"): ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}
GRID = 0.005

# Magic's Slt.c wants slits in TopMetal1 wider than 30 um, and the kit's deck forbids slits over
# MIM (Slt.e1), so a MIM top plate stays under 30 um and larger capacitors are arrays.
MIM_SIDE_LIMIT = 29.7
MIM_GAP = 2.4
LIBRARY = "SG13_dev"


def new_layout():
    """Return an empty layout in the kit's technology with a 1 nm database unit."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def um(value):
    """Convert micrometres to database units on the 5 nm grid."""
    return int(round(value / GRID)) * int(round(GRID * 1000))


def layer(layout, name, purpose=0):
    """Return the layer index of a kit layer by name and datatype (0 drawing, 2 pin, 25 label)."""
    return layout.layer(LAYERS[name], purpose)


def rect(x1, y1, x2, y2):
    """Return a database box from corners in micrometres, in any order."""
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def box(cell, name, x1, y1, x2, y2, purpose=0):
    """Draw a rectangle on a kit layer, corners in micrometres."""
    cell.shapes(layer(cell.layout(), name, purpose)).insert(rect(x1, y1, x2, y2))


def device(layout, name, **params):
    """Return the variant cell of a kit PCell from SG13_dev, sizes given as strings such as '2u'."""
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError("no PCell %s in %s (run under klayout with KLAYOUT_PATH set)" % (name, LIBRARY))
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place a child cell at (x, y) um, rotated by a multiple of 90 degrees, mirrored about x first."""
    trans = pya.Trans(rotation // 90, mirror, um(x), um(y))
    return parent.insert(pya.CellInstArray(child.cell_index(), trans))


def extent(item, name=None):
    """Return (x1, y1, x2, y2) in um of a cell or placed instance, or of one layer's shapes in it."""
    if isinstance(item, pya.Instance):
        cell, trans = item.cell, item.trans
    else:
        cell, trans = item, pya.Trans()
    if name is None:
        found = cell.bbox()
    else:
        found = cell.bbox_per_layer(layer(cell.layout(), name))
    found = found.transformed(trans)
    return (found.left / 1000, found.bottom / 1000, found.right / 1000, found.top / 1000)


def wire(cell, name, points, width):
    """Draw an orthogonal path on one layer through points in um, square ends half a width out."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wire segment %s to %s is not orthogonal" % ((xa, ya), (xb, yb)))
        box(cell, name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def _cut_array(cell, cut, size, space, x1, y1, x2, y2):
    """Fill a rectangle in um with a centred array of square cuts."""
    step = size + space
    columns = int((x2 - x1 - size) / step + 1e-9) + 1
    rows = int((y2 - y1 - size) / step + 1e-9) + 1
    if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
        raise ValueError("no %s fits in %.3f x %.3f um" % (cut, x2 - x1, y2 - y1))
    left = x1 + (x2 - x1 - (columns - 1) * step - size) / 2
    bottom = y1 + (y2 - y1 - (rows - 1) * step - size) / 2
    left, bottom = um(left) / 1000, um(bottom) / 1000
    shapes = cell.shapes(layer(cell.layout(), cut))
    for column in range(columns):
        for row in range(rows):
            x = left + column * step
            y = bottom + row * step
            shapes.insert(rect(x, y, x + size, y + size))
    return columns * rows


def via(cell, bottom, top, x1, y1, x2, y2):
    """Draw every metal from bottom to top over a rectangle in um and fill each level with cuts."""
    stack = (["GatPoly"] if bottom == "GatPoly" else []) + METALS
    names = stack[stack.index(bottom):stack.index(top) + 1]
    for name in names:
        box(cell, name, x1, y1, x2, y2)
    for lower, upper in zip(names, names[1:]):
        cut, size, space, below, above = CUTS[(lower, upper)]
        inset = max(below, above)
        _cut_array(cell, cut, size, space, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def via_stack(parent, bottom, top, x, y, columns=2, rows=2):
    """Place the kit's via_stack PCell centred at (x, y) um."""
    stack = device(parent.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)
    return place(parent, stack, x, y)


def label(cell, name, text, x, y):
    """Write a net name as text on a metal's label datatype (25) at (x, y) um."""
    cell.shapes(layer(cell.layout(), name, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def pin(cell, name, text, x1, y1, x2, y2):
    """Draw a pin: metal and pin shapes over the rectangle and the net name at its centre."""
    box(cell, name, x1, y1, x2, y2)
    box(cell, name, x1, y1, x2, y2, purpose=2)
    label(cell, name, text, (x1 + x2) / 2, (y1 + y2) / 2)


def pins(cell):
    """Return {net: [(metal, (x1, y1, x2, y2)), ...]} for the pins drawn in a cell's own shapes."""
    layout = cell.layout()
    found = {}
    for name in METALS:
        texts = cell.shapes(layer(layout, name, 25))
        shapes = cell.shapes(layer(layout, name, 2))
        for text in texts.each():
            if not text.is_text():
                continue
            point = text.text.trans.disp
            for shape in shapes.each():
                area = shape.bbox()
                if area.contains(pya.Point(point.x, point.y)):
                    found.setdefault(text.text_string, []).append(
                        (name, (area.left / 1000, area.bottom / 1000, area.right / 1000, area.top / 1000)))
    return found


def pin_box(instance, net, metal=None):
    """Return (metal, (x1, y1, x2, y2)) in the parent's um of a placed block's first pin on a net."""
    for name, (x1, y1, x2, y2) in pins(instance.cell)[net]:
        if metal is None or name == metal:
            moved = rect(x1, y1, x2, y2).transformed(instance.trans)
            return name, (moved.left / 1000, moved.bottom / 1000, moved.right / 1000, moved.top / 1000)
    raise KeyError("no pin %s on %s in %s" % (net, metal, instance.cell.name))


def terminals(item, name="Metal1"):
    """Return the pin rectangles (datatype 2) of one layer in a cell or a placed instance, in um."""
    if isinstance(item, pya.Instance):
        cell, trans = item.cell, item.cplx_trans
    else:
        cell, trans = item, pya.ICplxTrans()
    found = []
    for shape in cell.begin_shapes_rec(layer(cell.layout(), name, 2)):
        area = shape.shape().bbox().transformed(shape.trans()).transformed(trans)
        found.append((area.left / 1000, area.bottom / 1000, area.right / 1000, area.top / 1000))
    return sorted(found, key=lambda area: (area[1], area[0]))


def npn_cover(cell, instance):
    """Widen a placed npn13G2's base and collector strips by 0.05 um around their contact bars."""
    # Magic's CntB.h1 wants 0.05 um of Metal1 around the bars, where the PCell draws 0.04 um.
    for x1, y1, x2, y2 in terminals(instance):
        box(cell, "Metal1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)


def shapes_of(instance, name):
    """Return the merged rectangles of one layer in a placed instance, in the parent's um, left to right."""
    region = pya.Region(instance.cell.begin_shapes_rec(layer(instance.cell.layout(), name))).merged()
    region.transform(instance.cplx_trans)
    found = []
    for polygon in region.each():
        area = polygon.bbox()
        found.append((area.left / 1000, area.bottom / 1000, area.right / 1000, area.top / 1000))
    return sorted(found)


def mos_parts(instance):
    """Return (Metal1 source and drain strips, gate fingers, Activ) of a placed MOS PCell, in um."""
    return shapes_of(instance, "Metal1"), shapes_of(instance, "GatPoly"), shapes_of(instance, "Activ")[0]


def gate_bar(cell, gates, y, side):
    """Join gate fingers in poly above (side 1) or below (side -1) the channel edge y; returns the bar."""
    left, right = gates[0][0], gates[-1][2]
    if side > 0:
        bar = (left, y + 0.2, right, y + 0.9)
        box(cell, "GatPoly", left, y + 0.1, right, y + 0.2)
    else:
        bar = (left, y - 0.9, right, y - 0.2)
        box(cell, "GatPoly", left, y - 0.2, right, y - 0.1)
    via(cell, "GatPoly", "Metal1", *bar)
    return bar


def gate_capacitor(cell, x, y, params):
    """Place an hv NMOS gate capacitor; returns its source and drain bar below and gate bar above."""
    placed = place(cell, device(cell.layout(), "nmosHV", **params), x, y)
    strips, gates, active = mos_parts(placed)
    source = (active[0], active[1] - 0.8, active[2], active[1] + 0.3)
    box(cell, "Metal1", *source)
    gate = gate_bar(cell, gates, active[3], 1)
    box(cell, "ThickGateOx", active[0] - 0.34, active[1] - 0.52, active[2] + 0.34, gate[3] + 0.34)
    return source, gate


def gate_bank(cell, x, y, width, length, row_width=300.0, finger_limit=30.0):
    """Draw a gate width as rows of gate capacitors; returns ([(tie y, source, gate)], next tie y)."""
    # Fingers stay under finger_limit, so tie rows below and above each row reach every part of
    # the channel (LU.b). LVS sums the fingers, so any split of the schematic's width matches.
    fingers = math.ceil(width / finger_limit - 1e-9)
    finger = round(width / fingers / 0.01) * 0.01
    per_row = max(1, int(row_width // (microns(length) + 0.38)))
    rows = []
    while fingers > 0:
        count = min(fingers, per_row)
        params = {"w": "%gu" % round(finger * count, 4), "l": length, "ng": str(count)}
        source, gate = gate_capacitor(cell, x, y + 2.6, params)
        rows.append((y, source, gate))
        y = gate[3] + 2.0
        fingers -= count
    return rows, y


def bent_length(total, width, bends, space=0.18):
    """Return the PCell segment length l of a meander of total length, each bend adding 2 w + ps."""
    return (total - bends * (2 * width + space)) / (bends + 1)


def strip_via(cell, strip, y1, y2):
    """Put a Via1 column on a narrow Metal1 source or drain strip from y1 to y2, widening the strip there."""
    middle = (strip[0] + strip[2]) / 2
    box(cell, "Metal1", middle - 0.13, y1, middle + 0.13, y2)
    box(cell, "Metal2", middle - 0.13, y1, middle + 0.13, y2)
    _cut_array(cell, "Via1", 0.19, 0.29, middle - 0.095, y1 + 0.05, middle + 0.095, y2 - 0.05)


def ptap(cell, x, y, width, length):
    """Place a substrate tie (ptap1) with its lower left corner at (x, y) um."""
    tie = device(cell.layout(), "ptap1", w="%gu" % width, l="%gu" % length)
    return place(cell, tie, x, y)


def ntap(cell, x, y, width, length):
    """Place a well tie (ntap1) at (x, y) um, 1 um wide (NBL.a); beside other NWell it trips Magic's NBL.d."""
    tie = device(cell.layout(), "ntap1", w="%gu" % width, l="%gu" % length)
    return place(cell, tie, x, y)


def well_tap(cell, x, y, width, length):
    """Draw an N+ well contact (Activ, Cont, Metal1) at (x, y) um inside the caller's NWell."""
    box(cell, "Activ", x, y, x + width, y + length)
    box(cell, "Metal1", x + 0.07, y + 0.02, x + width - 0.07, y + length - 0.02)
    _cut_array(cell, "Cont", 0.16, 0.20, x + 0.07, y + 0.07, x + width - 0.07, y + length - 0.07)


def ptap_ring(cell, x1, y1, x2, y2, width=1.0):
    """Surround a rectangle in um with four ptap1 strips joined by a Metal1 ring; corners stay open."""
    gap = 0.6
    ptap(cell, x1, y1, width, y2 - y1)
    ptap(cell, x2 - width, y1, width, y2 - y1)
    ptap(cell, x1 + width + gap, y1, x2 - x1 - 2 * (width + gap), width)
    ptap(cell, x1 + width + gap, y2 - width, x2 - x1 - 2 * (width + gap), width)
    inset = 0.08
    for a, b, c, d in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                       (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        box(cell, "Metal1", a + inset, b + inset, c - inset, d - inset)


def netlist(path, subckt):
    """Return {instance: (nodes, model, params)} of one subcircuit in a SPICE file, params as written."""
    lines = []
    for raw in open(path):
        text = raw.split(";")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    found, inside = {}, False
    for text in lines:
        words = text.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            pairs = (word.split("=", 1) for word in words[1:] if "=" in word)
            params = {key.lower(): value for key, value in pairs}
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (plain[:-1], plain[-1], params)
    if not found:
        raise KeyError("no subcircuit %s with instances in %s" % (subckt, path))
    return found


def sizes(path, subckt, instance, *names):
    """Return the named parameters of one instance in a SPICE file, as a dict for a PCell."""
    found = {name.lower(): entry for name, entry in netlist(path, subckt).items()}
    params = found[instance.lower()][2]
    return {name: params[name.lower()] for name in names}


def microns(text):
    """Convert a SPICE size such as '44u' or '0.45u' to micrometres."""
    return float(text.rstrip("u"))


def mim_squares(area, count=None):
    """Split a MIM area in um2 into equal squares under the side limit; returns (count, side in um)."""
    if count is None:
        count = math.ceil(area / MIM_SIDE_LIMIT ** 2 - 1e-9)
    side = round(math.sqrt(area / count) / 0.01) * 0.01
    if side > MIM_SIDE_LIMIT + 1e-9:
        raise ValueError("%d squares of %.2f um exceed the %.1f um limit" % (count, side, MIM_SIDE_LIMIT))
    return count, side


def mim_array(cell, area, x, y, columns, count=None):
    """Place a MIM area as squares in columns from (x, y) um; returns (bottom plate outline, top plates)."""
    count, side = mim_squares(area, count)
    square = device(cell.layout(), "cmim", w="%gu" % side, l="%gu" % side)
    pitch = side + MIM_GAP
    plates = []
    for index in range(count):
        placed = place(cell, square, x + (index % columns) * pitch, y + (index // columns) * pitch)
        plates.append(extent(placed, "TopMetal1"))
    used = min(count, columns)
    rows = (count + columns - 1) // columns
    outline = (x - 0.6, y - 0.6, x + (used - 1) * pitch + side + 0.6, y + (rows - 1) * pitch + side + 0.6)
    for row in range(rows):
        across = min(columns, count - row * columns)
        bottom = y + row * pitch - (0.6 if row == 0 else MIM_GAP)
        box(cell, "Metal5", x - 0.6, bottom, x + (across - 1) * pitch + side + 0.6,
            y + row * pitch + side + 0.6)
    # top plates bridged across the gaps, each plate still under the slit width
    inner = (min(10.0, side / 3), side - min(10.0, side / 3))
    for index, plate in enumerate(plates):
        if index % columns < columns - 1 and index + 1 < count:
            box(cell, "TopMetal1", plate[2] - 1.0, plate[1] + inner[0], plate[2] + MIM_GAP + 1.0,
                plate[1] + inner[1])
        if index + columns < count:
            box(cell, "TopMetal1", plate[0] + inner[0], plate[3] - 1.0, plate[0] + inner[1],
                plate[3] + MIM_GAP + 1.0)
    return outline, plates


def write(layout, cell, path):
    """Write one cell and everything below it to a GDS file."""
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def output(default):
    """Return the GDS path given as -rd out=PATH on the klayout command line, or a default."""
    return getattr(sys.modules["__main__"], "out", None) or default
