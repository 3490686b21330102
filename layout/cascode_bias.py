"""Cascode base bias: divider, base-current compensation diode and the two-pole gate filter."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

SCHEMATIC = os.path.join(kit.ROOT, "lna", "cascode_bias.spice")
# the devices sit in the subcircuit that opens the diode loop for its bench
SUBCIRCUIT = "cascode_bias_open"
DEVICES = kit.netlist(SCHEMATIC, SUBCIRCUIT)


def sized(instance, *names):
    """Return PCell parameters of one cascode_bias instance."""
    return kit.sizes(SCHEMATIC, SUBCIRCUIT, instance, *names)


UPPER = sized("XRtop", "w", "l")
LOWER = sized("XRlow", "w", "l")
FILTER = sized("XRF", "w", "l")
DIODE = {"Nx": int(sized("XQD", "Nx")["Nx"])}
COMPENSATION = sized("XRB", "w", "l")
SEGMENT = 100.0
# The meander's poly space is 0.7 um. Magic wants 0.4 um from the body to other poly (Sal.c),
# and between 0.36 and 0.67 um the PCell leaves pSD and EXTBlock notches that the deck refuses.
MEANDER_SPACE = 0.7


def gates(net):
    """Return (total width, length) of the hv NMOS gate capacitors whose gate is on net."""
    found = [params for nodes, model, params in DEVICES.values()
             if model.lower() == "sg13_hv_nmos" and nodes[1].upper() == net]
    lengths = {params["l"] for params in found}
    if len(lengths) != 1:
        raise ValueError("gates on %s differ in length or are missing: %s" % (net, sorted(lengths)))
    return sum(kit.microns(params["w"]) for params in found), lengths.pop()


FIRST_POLE = gates("A")
SECOND_POLE = gates("CASC")
TRUNK = 1.5


def divider(cell):
    """Draw the resistors and the diode; returns the A, CASC and VDDB points and the right edge."""
    layout = cell.layout()

    # diode, emitter to the tie row
    diode = kit.place(cell, kit.device(layout, "npn13G2", **DIODE), 4.5, 6.0)
    kit.npn_cover(cell, diode)
    base, collector = kit.terminals(diode)
    emitter = kit.terminals(diode, "Metal2")[0]
    center = (emitter[0] + emitter[2]) / 2
    kit.box(cell, "Metal2", center - 0.5, 0.08, center + 0.5, emitter[3])
    kit.via(cell, "Metal1", "Metal2", center - 0.5, 0.08, center + 0.5, 0.92)

    # compensation rhigh as a meander, both ends at its foot
    total = kit.microns(COMPENSATION["w"]), kit.microns(COMPENSATION["l"])
    bends = max(1, 2 * round(total[1] / SEGMENT / 2) - 1)
    segment = kit.bent_length(total[1], total[0], bends, MEANDER_SPACE)
    meander = kit.device(layout, "rhigh", w=COMPENSATION["w"], l="%.2fu" % segment, b=str(bends),
                         ps="%gu" % MEANDER_SPACE)
    placed = kit.place(cell, meander, 10.0, 3.0)
    db_end, diode_end = sorted(kit.terminals(placed))

    # DB from the diode base to the meander's left end
    kit.box(cell, "Metal1", base[0], base[1], 8.4, base[3])
    kit.box(cell, "Metal1", 7.9, db_end[1], 8.4, base[3])
    kit.box(cell, "Metal1", 7.9, db_end[1], db_end[2], db_end[3])

    # DIODE from the collector over Metal2 to the meander and the lower resistor
    low = kit.place(cell, kit.device(layout, "rppd", **LOWER), diode_end[2] + 2.5, 3.0)
    low_end, low_top = kit.terminals(low)
    kit.box(cell, "Metal1", diode_end[0], diode_end[1], low_end[2], diode_end[3])
    kit.box(cell, "Metal1", low_end[0], min(low_end[1], diode_end[1]), low_end[2], low_end[3])
    kit.box(cell, "Metal1", center - 0.3, collector[1], center + 0.3, collector[3] + 3.0)
    kit.via(cell, "Metal1", "Metal2", center - 0.5, collector[3] + 2.2, center + 0.5, collector[3] + 3.0)
    kit.box(cell, "Metal2", center - 0.5, collector[3] + 2.2, diode_end[0] + 1.0, collector[3] + 3.0)
    kit.box(cell, "Metal1", diode_end[0], 1.5, diode_end[0] + 1.0, diode_end[3])
    kit.via(cell, "Metal1", "Metal2", diode_end[0], 1.5, diode_end[0] + 1.0, diode_end[3])
    kit.box(cell, "Metal2", diode_end[0], 1.5, diode_end[0] + 1.0, collector[3] + 3.0)

    # node A where the lower, filter and upper resistors meet
    filter_y = low_top[3] + 1.4
    filter_r = kit.place(cell, kit.device(layout, "rppd", **FILTER), low_end[0] - 0.02, filter_y)
    filter_end, filter_top = kit.terminals(filter_r)
    upper_length = kit.microns(UPPER["l"])
    upper_y = low_top[1] - upper_length - 0.13
    upper = kit.place(cell, kit.device(layout, "rppd", **UPPER), low_end[2] + 1.5, upper_y)
    upper_end, upper_top = kit.terminals(upper)
    node_a = (low_top[0], low_top[1], upper_top[2] + 0.6, filter_end[3])
    kit.box(cell, "Metal1", *node_a)

    # VDDB from the upper resistor's foot
    vddb = (upper_end[0], upper_end[1] - 0.7, upper_end[2], upper_end[3])
    kit.via(cell, "Metal1", "Metal2", *vddb)

    casc = (filter_top[0], filter_top[1], filter_top[2], filter_top[3] + 0.7)
    kit.box(cell, "Metal1", *casc)
    right = max(kit.extent(upper)[2], node_a[2])
    kit.ptap(cell, 0.0, 0.0, right, 1.0)
    return node_a, casc, vddb, right


def draw(layout):
    """Draw the cascode bias and return its cell."""
    cell = layout.create_cell("cascode_bias")
    node_a, casc, vddb, divider_right = divider(cell)
    bank_x = divider_right + 7.0

    # gate filter, the CASC bank next to its pin and the A bank above
    second, y = kit.gate_bank(cell, bank_x, 0.0, SECOND_POLE[0], SECOND_POLE[1])
    first, y = kit.gate_bank(cell, bank_x, y, FIRST_POLE[0], FIRST_POLE[1])
    rows = second + first
    right = max(source[2] for _, source, _ in rows)
    ties = [tie for tie, _, _ in rows] + [y]
    for tie in ties:
        kit.ptap(cell, bank_x, tie, right + 6.0 - bank_x, 1.0)

    # CASC trunk on Metal2 beside the lower bank, pin on Metal3 at the left edge
    casc_x = bank_x - 2.0
    for _, _, gate in second:
        kit.box(cell, "Metal1", casc_x, gate[1], gate[0] + 1.0, gate[3])
        kit.via(cell, "Metal1", "Metal2", casc_x, gate[1], casc_x + TRUNK, gate[3])
    kit.via(cell, "Metal1", "Metal3", *casc)
    kit.box(cell, "Metal2", casc_x, min(gate[1] for _, _, gate in second), casc_x + TRUNK,
            max([gate[3] for _, _, gate in second] + [casc[3]]))
    kit.via(cell, "Metal2", "Metal3", casc_x, casc[1], casc_x + TRUNK, casc[3])
    kit.box(cell, "Metal3", 0.0, casc[1], casc_x + TRUNK, casc[3])
    kit.pin(cell, "Metal3", "CASC", 0.0, casc[1], 2.0, casc[3])

    # A trunk on Metal2 further left, from the divider up to the upper bank
    a_x = bank_x - 4.5
    for _, _, gate in first:
        kit.box(cell, "Metal1", a_x, gate[1], gate[0] + 1.0, gate[3])
        kit.via(cell, "Metal1", "Metal2", a_x, gate[1], a_x + TRUNK, gate[3])
    kit.box(cell, "Metal2", a_x, node_a[1], a_x + TRUNK, max(gate[3] for _, _, gate in first))
    kit.via(cell, "Metal1", "Metal2", node_a[2] - 1.0, node_a[1], node_a[2], node_a[3])
    kit.box(cell, "Metal2", node_a[2] - 1.0, node_a[1], a_x + TRUNK, node_a[3])

    # VDDB out to the left edge on Metal2
    kit.box(cell, "Metal2", 0.0, vddb[1], vddb[2], vddb[3])
    kit.pin(cell, "Metal2", "VDDB", 0.0, vddb[1], 2.0, vddb[3])

    # CGND trunk on Metal2 at the right, out along the bottom on Metal4
    cgnd_x = right + 1.0
    for _, source, _ in rows:
        kit.box(cell, "Metal1", source[2] - 1.0, source[1], cgnd_x + TRUNK, source[3])
        kit.via(cell, "Metal1", "Metal2", cgnd_x, source[1], cgnd_x + TRUNK, source[3])
    kit.box(cell, "Metal2", cgnd_x, -4.0, cgnd_x + TRUNK, rows[-1][1][3])
    kit.via(cell, "Metal2", "Metal4", cgnd_x, -4.0, cgnd_x + TRUNK, -2.5)
    kit.box(cell, "Metal4", 0.0, -4.0, cgnd_x + TRUNK, -2.5)
    kit.pin(cell, "Metal4", "CGND", 0.0, -4.0, 2.0, -2.5)

    # VSS trunk on Metal3 at the far right, joining every tie row and the divider's
    vss_x = right + 4.0
    for tie in ties:
        kit.via(cell, "Metal1", "Metal3", vss_x, tie + 0.08, vss_x + TRUNK, tie + 0.92)
    kit.box(cell, "Metal1", bank_x - 8.0, 0.08, bank_x + 0.5, 0.92)
    kit.via(cell, "Metal1", "Metal3", bank_x - 8.0, 0.08, bank_x - 6.5, 0.92)
    kit.box(cell, "Metal3", vss_x, 0.08, vss_x + TRUNK, ties[-1] + 0.92)
    kit.box(cell, "Metal3", 0.0, 0.08, vss_x + TRUNK, 0.92)
    kit.pin(cell, "Metal3", "VSS", 0.0, 0.08, 2.0, 0.92)
    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write(layout, draw(layout), kit.output("build/gds/cascode_bias.gds"))
