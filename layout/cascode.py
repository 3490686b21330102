"""Cascode gain stage with the Qr mirror units in the Q1 row."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

# Q1 units and Qr units share one row and one orientation. Each Qr sits second from an end, so
# the two sets have the same centroid and see the same mean temperature along the row.
ROW = ["Q1", "QR", "Q1", "Q1", "QR", "Q1"]
SCHEMATIC = os.path.join(kit.ROOT, "lna", "cascode.spice")
MIRROR_SCHEMATIC = os.path.join(kit.ROOT, "lna", "base_bias.spice")


def unit(path, subckt, instance):
    """Return the npn13G2 PCell parameters of one schematic instance."""
    return {"Nx": int(kit.sizes(path, subckt, instance, "Nx")["Nx"])}


UNIT = {"Q1": unit(SCHEMATIC, "cascode", "XQ1a"), "Q2": unit(SCHEMATIC, "cascode", "XQ2a"),
        "QR": unit(MIRROR_SCHEMATIC, "base_bias_mirror", "XQR1")}
INPUT_CAP = kit.sizes(SCHEMATIC, "cascode", "XCin", "w", "l")
EMITTER_CAP = kit.sizes(SCHEMATIC, "cascode", "XCex", "w", "l")
OUTPUT_CAP = kit.sizes(SCHEMATIC, "cascode", "XCs", "w", "l")
FEEDBACK = kit.sizes(SCHEMATIC, "cascode", "XRfb", "w", "l")
STOPPER = kit.sizes(SCHEMATIC, "cascode", "XRstop", "w", "l")

GAP = 1.0
Q2_ROW = 14.5
FINGER = 0.6

# bus rows, bottom and top y in um
BIAS_BUS = (-5.6, -4.4)
QBASE_BUS = (-7.6, -6.8)
LOW_TIE = (-10.0, -9.0)
C1_BUS = (4.4, 5.6)
MIRROR_BUS = (6.8, 7.6)
MID_TIE = (9.0, 10.0)
TANK_BAR = (Q2_ROW + 4.0, Q2_ROW + 6.0)
EMIT_BUS = (-2.4, 2.4)


def npn_terminals(instance):
    """Return the base, emitter and collector rectangles of a placed npn13G2."""
    base, collector = kit.terminals(instance, "Metal1")
    emitter = kit.terminals(instance, "Metal2")[0]
    return base, emitter, collector


def fingers(x1, x2, count):
    """Return count Metal1 finger spans spread evenly across x1 to x2."""
    if count == 1:
        middle = (x1 + x2) / 2
        return [(middle - FINGER / 2, middle + FINGER / 2)]
    step = (x2 - x1 - FINGER) / (count - 1)
    return [(x1 + k * step, x1 + k * step + FINGER) for k in range(count)]


def place_row(cell, kinds, y, x):
    """Place npn units left to right from x with GAP between their outlines; returns the instances."""
    layout = cell.layout()
    placed = []
    for kind in kinds:
        device = kit.device(layout, "npn13G2", **UNIT[kind])
        left, _, right, _ = kit.extent(device)
        placed.append((kind, kit.place(cell, device, x - left, y)))
        kit.npn_cover(cell, placed[-1][1])
        x = x - left + right + GAP
    return placed


def draw(layout):
    """Draw the cascode with the Qr units and return its cell."""
    cell = layout.create_cell("cascode")

    # Q1 and Qr row
    row = place_row(cell, ROW, 0.0, 0.0)
    row_left = kit.extent(row[0][1])[0]
    row_right = kit.extent(row[-1][1])[2]
    q1 = [instance for kind, instance in row if kind == "Q1"]
    qr = [instance for kind, instance in row if kind == "QR"]

    # bases down to the BIAS and QBASE buses
    for kind, instance in row:
        base, _, _ = npn_terminals(instance)
        bus = BIAS_BUS if kind == "Q1" else QBASE_BUS
        for x1, x2 in fingers(base[0], base[2], 5 if kind == "Q1" else 1):
            kit.box(cell, "Metal1", x1, bus[0], x2, base[3])
            kit.via(cell, "Metal1", "Metal2", x1, bus[0], x2, bus[1])
    bias_left = kit.extent(q1[0])[0]
    kit.box(cell, "Metal2", bias_left, BIAS_BUS[0], row_right + 4.0, BIAS_BUS[1])
    qbase_left = kit.extent(qr[0])[0]
    kit.box(cell, "Metal2", qbase_left, QBASE_BUS[0], row_right + 4.0, QBASE_BUS[1])
    kit.pin(cell, "Metal2", "BIAS", row_right + 2.0, BIAS_BUS[0], row_right + 4.0, BIAS_BUS[1])
    kit.pin(cell, "Metal2", "QBASE", row_right + 2.0, QBASE_BUS[0], row_right + 4.0, QBASE_BUS[1])

    # collectors up to the C1 and MIRROR buses
    for kind, instance in row:
        _, _, collector = npn_terminals(instance)
        bus = C1_BUS if kind == "Q1" else MIRROR_BUS
        for x1, x2 in fingers(collector[0], collector[2], 5 if kind == "Q1" else 1):
            kit.box(cell, "Metal1", x1, collector[1], x2, bus[1])
            kit.via(cell, "Metal1", "Metal2", x1, bus[0], x2, bus[1])
    kit.box(cell, "Metal2", bias_left, C1_BUS[0], kit.extent(q1[-1])[2], C1_BUS[1])
    kit.box(cell, "Metal2", qbase_left, MIRROR_BUS[0], row_right + 4.0, MIRROR_BUS[1])
    kit.pin(cell, "Metal2", "MIRROR", row_right + 2.0, MIRROR_BUS[0], row_right + 4.0, MIRROR_BUS[1])

    # substrate ties below the row and between the rows
    kit.ptap(cell, row_left, LOW_TIE[0], row_right - row_left, LOW_TIE[1] - LOW_TIE[0])
    mid_left = kit.extent(qr[0])[0]
    mid_right = kit.extent(qr[1])[2]
    kit.ptap(cell, mid_left, MID_TIE[0], mid_right - mid_left, MID_TIE[1] - MID_TIE[0])

    # Qr emitters to VSS, joining both tie rows
    for instance in qr:
        _, emitter, _ = npn_terminals(instance)
        middle = (emitter[0] + emitter[2]) / 2
        kit.via(cell, "Metal2", "Metal3", emitter[0], emitter[1], emitter[2], emitter[3])
        kit.box(cell, "Metal3", middle - 0.8, LOW_TIE[0], middle + 0.8, MID_TIE[1])
        for tie in (LOW_TIE, MID_TIE):
            kit.via(cell, "Metal1", "Metal3", middle - 0.8, tie[0] + 0.08, middle + 0.8, tie[1] - 0.08)
    kit.via(cell, "Metal1", "Metal3", row_right - 2.0, LOW_TIE[0] + 0.08, row_right, LOW_TIE[1] - 0.08)
    kit.box(cell, "Metal3", row_right - 2.0, LOW_TIE[0] + 0.08, row_right + 4.0, LOW_TIE[1] - 0.08)
    kit.pin(cell, "Metal3", "VSS", row_right + 2.0, LOW_TIE[0] + 0.08, row_right + 4.0, LOW_TIE[1] - 0.08)

    # Q1 emitters up to the EMIT bus on TopMetal2
    for instance in q1:
        _, emitter, _ = npn_terminals(instance)
        kit.via(cell, "Metal2", "Metal5", emitter[0], emitter[1], emitter[2], emitter[3])
        kit.via(cell, "Metal5", "TopMetal2", emitter[0], EMIT_BUS[0] + 0.8, emitter[2], EMIT_BUS[1] - 0.8)
    emit_left = kit.extent(q1[0], "Metal2")[0]
    kit.box(cell, "TopMetal2", emit_left, EMIT_BUS[0], kit.extent(q1[-1], "Metal2")[2], EMIT_BUS[1])

    # Q2 row over the middle of the Q1 row
    q2_left, _, q2_right, _ = kit.extent(kit.device(layout, "npn13G2", **UNIT["Q2"]))
    q2_width = 2 * (q2_right - q2_left) + GAP
    q2_x = (row_left + row_right - q2_width) / 2
    q2 = [instance for _, instance in place_row(cell, ["Q2", "Q2"], Q2_ROW, q2_x)]

    # C1 from the Q1 collectors to the Q2 emitters on Metal3 straps
    for instance in q2:
        _, emitter, _ = npn_terminals(instance)
        kit.box(cell, "Metal3", emitter[0], C1_BUS[0], emitter[2], emitter[3])
        kit.via(cell, "Metal2", "Metal3", emitter[0], C1_BUS[0], emitter[2], C1_BUS[1])
        kit.via(cell, "Metal2", "Metal3", emitter[0], emitter[1], emitter[2], emitter[3])

    # Q2 collectors to the TANK bar, up to TopMetal2
    for instance in q2:
        _, _, collector = npn_terminals(instance)
        for x1, x2 in fingers(collector[0], collector[2], 5):
            kit.box(cell, "Metal1", x1, collector[1], x2, TANK_BAR[1])
    tank_left = kit.terminals(q2[0], "Metal1")[1][0]
    tank_right = kit.terminals(q2[1], "Metal1")[1][2]
    kit.via(cell, "Metal1", "Metal5", tank_left, TANK_BAR[0], tank_right, TANK_BAR[1])
    kit.via(cell, "Metal5", "TopMetal2", tank_left, TANK_BAR[0], tank_right, TANK_BAR[1])

    # Q2 bases joined on Metal1, out to the stopper on the left
    base_a, _, _ = npn_terminals(q2[0])
    base_b, _, _ = npn_terminals(q2[1])
    stopper = kit.device(layout, "rsil", **STOPPER)
    stopper_x = kit.extent(q2[0])[0] - 1.5
    placed = kit.place(cell, stopper, stopper_x, base_a[1] - 1.0, rotation=90)
    ends = sorted(kit.terminals(placed), key=lambda end: end[0])
    kit.box(cell, "Metal1", ends[1][0], base_a[1], base_b[2], base_a[3])
    kit.box(cell, "Metal1", ends[1][0], min(ends[1][1], base_a[1]), ends[1][2], max(ends[1][3], base_a[3]))
    casc = ends[0]
    kit.via(cell, "Metal1", "Metal2", casc[0] - 1.0, casc[1], casc[2], casc[3])
    casc_x = casc[0] - 1.0
    casc_y = TANK_BAR[1] + 6.0
    kit.box(cell, "Metal2", casc_x, casc[1], casc_x + 0.8, casc_y + 1.0)
    kit.box(cell, "Metal2", casc_x, casc_y, row_right + 4.0, casc_y + 1.0)
    kit.pin(cell, "Metal2", "CASC", row_right + 2.0, casc_y, row_right + 4.0, casc_y + 1.0)

    # Cin and Cex below the row
    cex = kit.device(layout, "cmim", **EMITTER_CAP)
    cap_top = LOW_TIE[0] - 2.5
    cin_area = kit.microns(INPUT_CAP["w"]) * kit.microns(INPUT_CAP["l"])
    count, side = kit.mim_squares(cin_area, 4)
    cin_y = cap_top - 0.6 - side * 2 - kit.MIM_GAP
    cin_bottom, cin_plates = kit.mim_array(cell, cin_area, row_left + 0.6, cin_y, 2, count)
    emit_tab = kit.terminals(q1[-1], "Metal2")[0]
    cex_x = (emit_tab[0] + emit_tab[2]) / 2 - kit.extent(cex, "MIM")[2] / 2
    cex_at = kit.place(cell, cex, cex_x, cap_top - kit.extent(cex)[3])

    # BIAS bus to the Cin bottom plate and on TopMetal1 to the Cex top plate
    tab_x = kit.extent(q1[0], "Metal2")[0] + 4.0
    kit.via(cell, "Metal2", "Metal5", tab_x, BIAS_BUS[0], tab_x + 6.0, BIAS_BUS[1])
    kit.box(cell, "Metal5", tab_x, cap_top - 1.0, tab_x + 6.0, BIAS_BUS[1])
    bias_route = (cap_top + 1.2, cap_top + 4.6)
    kit.via(cell, "Metal5", "TopMetal1", tab_x, bias_route[0], tab_x + 6.0, bias_route[1])
    cex_plate = kit.extent(cex_at, "TopMetal1")
    kit.box(cell, "TopMetal1", tab_x, bias_route[0], cex_plate[2], bias_route[1])
    kit.box(cell, "TopMetal1", cex_plate[0], cex_plate[3], cex_plate[2], bias_route[1])

    # EMIT from the Cex bottom plate to the Q1d emitter stack and down to the pin
    kit.box(cell, "Metal5", emit_tab[0], cap_top, emit_tab[2], emit_tab[3])
    emit_x = (emit_tab[0] + emit_tab[2]) / 2
    kit.box(cell, "TopMetal2", emit_x - 3.0, cin_bottom[1], emit_x + 3.0, EMIT_BUS[1])
    kit.pin(cell, "TopMetal2", "EMIT", emit_x - 3.0, cin_bottom[1], emit_x + 3.0, cin_bottom[1] + 3.0)

    # feedback resistor left of the rows, IN below and OUT above
    feedback = kit.device(layout, "rppd", **FEEDBACK)
    feedback_x = row_left - 6.0
    placed = kit.place(cell, feedback, feedback_x, LOW_TIE[0])
    low_end, high_end = sorted(kit.terminals(placed), key=lambda end: end[1])
    cin_plate = cin_plates[-2]
    in_box = (feedback_x - 1.0, low_end[1] - 2.0, feedback_x + 2.0, low_end[3])
    kit.via(cell, "Metal1", "TopMetal1", *in_box)
    kit.box(cell, "TopMetal1", in_box[0], cin_plate[3] - 4.0, in_box[2], in_box[3])
    kit.box(cell, "TopMetal1", in_box[0], cin_plate[3] - 4.0, cin_plate[0] + 1.0, cin_plate[3])
    in_pin = (in_box[0] - 6.0, cin_plate[3] - 4.0, in_box[0] + 2.0, cin_plate[3] - 0.5)
    kit.via(cell, "TopMetal1", "TopMetal2", *in_pin)
    kit.pin(cell, "TopMetal2", "IN", in_pin[0], in_pin[1], in_pin[0] + 3.0, in_pin[3])

    # Cs above the Q1 row and left of Q2, TANK on its top plate and OUT below
    cs = kit.device(layout, "cmim", **OUTPUT_CAP)
    cs_at = kit.place(cell, cs, row_left + 0.6, MID_TIE[1] + 2.0)
    cs_top = kit.extent(cs_at, "TopMetal1")
    kit.box(cell, "TopMetal1", cs_top[2] - 1.0, TANK_BAR[0], tank_left + 1.0, TANK_BAR[1])
    kit.box(cell, "TopMetal2", tank_right - 2.0, TANK_BAR[0], row_right + 4.0, TANK_BAR[1])
    kit.pin(cell, "TopMetal2", "TANK", row_right + 1.0, TANK_BAR[0], row_right + 4.0, TANK_BAR[1])
    cs_bottom = kit.extent(cs_at, "Metal5")
    out_box = (feedback_x - 1.0, high_end[1], feedback_x + 2.0, high_end[3] + 2.0)
    kit.via(cell, "Metal1", "Metal5", *out_box)
    kit.box(cell, "Metal5", out_box[0], out_box[1], cs_bottom[0] + 1.0, cs_bottom[1] + 4.0)
    kit.box(cell, "Metal5", out_box[0], out_box[1], out_box[2], cs_bottom[1] + 4.0)
    out_pin = (out_box[0] - 6.0, cs_bottom[1] + 0.5, out_box[2], cs_bottom[1] + 4.0)
    kit.via(cell, "Metal5", "TopMetal2", *out_pin)
    kit.pin(cell, "TopMetal2", "OUT", out_pin[0], out_pin[1], out_pin[0] + 3.0, out_pin[3])
    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write(layout, draw(layout), kit.output("build/gds/cascode.gds"))
