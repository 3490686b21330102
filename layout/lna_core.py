"""Drawn LNA core: the five blocks, the supply decoupling and the wiring between them."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
import cascode
import tank_bank
import rail_filter
import base_bias
import cascode_bias

# bias blocks right of the channel, bottom up, with the nets each brings to its tracks
BIAS_BLOCKS = [(base_bias, ("BIAS", "MIRROR", "QBASE", "VSS", "VDDB")),
               (cascode_bias, ("CASC", "VDDB", "VSS", "CGND"))]

SCHEMATIC = os.path.join(kit.ROOT, "lna", "lna_core.spice")
DECOUPLING = sorted(name for name in kit.netlist(SCHEMATIC, "lna_core")
                    if name.lower().startswith("xdecouple"))
DECOUPLING_CAP = kit.sizes(SCHEMATIC, "lna_core", DECOUPLING[0], "w", "l")
TANK_FEED = kit.sizes(SCHEMATIC, "lna_core", "Xtank_feed", "w", "l")

# vertical Metal4 tracks between the left column and the bias blocks on the right, with widths
# CASC and CGND run side by side. The Q2 base return flows up one and down the other, so the
# pair encloses little area and adds little of the inductance that a capacitance extraction misses.
# The supplies come in from the rail filter on the left and VSS separates them from the bias
# tracks. Half a femtofarad from either supply to BIAS takes about 2 dB off the supply rejection
# at 10 MHz.
TRACKS = [("VDD", 1.5), ("VDDB", 1.5), ("VSS", 3.0), ("BIAS", 1.5), ("QBASE", 1.5), ("MIRROR", 1.5),
          ("CASC", 3.0), ("CGND", 3.0)]
TRACK_GAP = 1.5
SUPPLIES = ("VDD", "VDDB")
BIAS_NETS = ("BIAS", "QBASE", "MIRROR")


def decoupling(layout):
    """Draw the tank decoupling as MIM squares on VTANK over VSS, fed from VDD by the rsil above it."""
    cell = layout.create_cell("decoupling")
    area = len(DECOUPLING) * kit.microns(DECOUPLING_CAP["w"]) * kit.microns(DECOUPLING_CAP["l"])
    outline, plates = kit.mim_array(cell, area, 0.0, 0.0, 4, 20)

    # VSS strip below the bottom plates
    kit.box(cell, "Metal5", outline[0], outline[1] - 3.0, outline[2], outline[1])
    kit.via(cell, "Metal3", "Metal5", outline[0], outline[1] - 3.0, outline[2], outline[1] - 1.0)
    kit.pin(cell, "Metal3", "VSS", outline[2] - 3.0, outline[1] - 3.0, outline[2], outline[1] - 1.0)

    # VTANK on a TopMetal1 tab beside the right plate of the second row, where Ld lands
    plate = max(plates[4:8], key=lambda rect: rect[2])
    tab = (plate[2] - 1.0, plate[1] + 4.0, outline[2] + 4.0, plate[3] - 4.0)
    kit.box(cell, "TopMetal1", *tab)
    vtank = (outline[2], tab[1], outline[2] + 4.0, tab[3])
    kit.via(cell, "TopMetal1", "TopMetal2", *vtank)
    kit.pin(cell, "TopMetal2", "VTANK", *vtank)

    # tank feed above the top right plate, its lower end down onto the plate on TopMetal1
    top_plate = max(plates[-4:], key=lambda rect: rect[2])
    feed = kit.place(cell, kit.device(layout, "rsil", **TANK_FEED), 0.0, 0.0)
    size = kit.extent(feed)
    feed.transform(kit.pya.Trans(kit.um(top_plate[2] - 2.0 - size[2]), kit.um(outline[3] + 4.0 - size[1])))
    low, high = kit.terminals(feed)
    kit.via(cell, "Metal1", "TopMetal1", low[0], low[1] - 3.0, low[2], low[3])
    kit.box(cell, "TopMetal1", low[0], top_plate[3] - 4.0, low[2], low[3])

    # VDD at the upper end on TopMetal2
    kit.via(cell, "Metal1", "TopMetal2", high[0], high[1], high[2], high[3] + 3.0)
    kit.pin(cell, "TopMetal2", "VDD", high[0], high[1], high[2], high[3] + 3.0)
    return cell


def stub(cell, pin, x, metal):
    """Run a pin horizontally on metal to x, with a via from the pin's own metal where they differ."""
    name, (x1, y1, x2, y2) = pin
    if name != metal:
        lower, upper = sorted((name, metal), key=kit.METALS.index)
        kit.via(cell, lower, upper, x1, y1, x2, y2)
    kit.box(cell, metal, min(x1, x), y1, max(x2, x), y2)


def bias_crossing(cell, pin, span, right_x):
    """Bring a right-hand supply pin over the bias tracks on TopMetal2 to its track at span."""
    # On Metal5 this crossing put about 0.4 fF between the supply and each bias track. TopMetal2
    # is the level farthest from Metal4, and the lifts sit in the gaps beside the tracks.
    name, (x1, y1, x2, y2) = pin
    lift = (right_x - 2.5, right_x - 0.5)
    stub(cell, pin, lift[0], "Metal5")
    kit.via(cell, "Metal5", "TopMetal2", lift[0], y1, lift[1], y2)
    middle = sum(span) / 2
    drop = (middle - 1.0, middle + 1.0)
    kit.box(cell, "TopMetal2", drop[0], y1, lift[1], y2)
    kit.via(cell, "Metal4", "TopMetal2", drop[0], y1, drop[1], y2)


def draw(layout):
    """Draw the core with every block and the wiring between them; returns its cell."""
    cell = layout.create_cell("lna_core")

    # left column with the cascode, the tank bank and rail filter, and the decoupling on top
    gain = kit.place(cell, cascode.draw(layout), 0.0, 0.0)
    gain_box = kit.extent(gain)
    tank = kit.place(cell, tank_bank.draw(layout), 8.5, gain_box[3] + 4.4)
    tank_box = kit.extent(tank)
    filter_cell = rail_filter.draw(layout)
    filter_size = kit.extent(filter_cell)
    filter_x = tank_box[2] + 3.0 + filter_size[3]
    rail = kit.place(cell, filter_cell, filter_x, tank_box[1] + 4.0 - filter_size[0], rotation=90)
    rail_box = kit.extent(rail)
    supply = kit.place(cell, decoupling(layout), gain_box[0], max(tank_box[3], rail_box[3]) + 6.0)
    supply_box = kit.extent(supply)
    left_edge = gain_box[0]

    # channel tracks, then the bias blocks right of them, base bias beside the cascode
    x = max(supply_box[2], rail_box[2], gain_box[2]) + 3.0
    track = {}
    for net, width in TRACKS:
        track[net] = (x, x + width)
        x += width + TRACK_GAP
    right_x = x + 1.5
    blocks = []
    y = gain_box[1]
    for module, nets in BIAS_BLOCKS:
        block_cell = module.draw(layout)
        size = kit.extent(block_cell)
        blocks.append((kit.place(cell, block_cell, right_x - size[0], y - size[1]), nets))
        y = kit.extent(blocks[-1][0])[3] + 6.0

    # every block pin onto its track, over Metal3 from the left column
    reach = {net: [] for net, _ in TRACKS}
    for block, nets in ((gain, ("BIAS", "QBASE", "MIRROR", "CASC", "VSS")), (tank, ("VSS",)),
                        (rail, ("VSS", "VDD", "VDDB")), (supply, ("VSS",))):
        for net in nets:
            name, pin = kit.pin_box(block, net)
            stub(cell, (name, pin), track[net][1], "Metal3")
            kit.via(cell, "Metal3", "Metal4", track[net][0], pin[1], track[net][1], pin[3])
            reach[net] += [pin[1], pin[3]]

    # A right-hand pin on Metal2 or Metal3 runs out on its own metal, one on Metal4 over Metal5, so
    # nothing but the pin's own metal and one via level is drawn over the block's edge.
    right_pins = [(net, kit.pin_box(block, net)) for block, nets in blocks for net in nets]
    for net, (name, pin) in right_pins:
        reach[net] += [pin[1], pin[3]]
    bias_span = (min(min(reach[net]) for net in BIAS_NETS), max(max(reach[net]) for net in BIAS_NETS))
    for net, (name, pin) in right_pins:
        if net in SUPPLIES and pin[1] < bias_span[1] and pin[3] > bias_span[0]:
            bias_crossing(cell, (name, pin), track[net], right_x)
            continue
        metal = name if name in ("Metal2", "Metal3") else "Metal5"
        stub(cell, (name, pin), track[net][0], metal)
        lower, upper = sorted((metal, "Metal4"), key=kit.METALS.index)
        kit.via(cell, lower, upper, track[net][0], pin[1], track[net][1], pin[3])

    # VDD track from the rail filter up to the tank feed on TopMetal2
    name, supply_pin = kit.pin_box(supply, "VDD")
    vdd_top = (supply_pin[1], supply_pin[3])
    kit.via(cell, "Metal4", "TopMetal2", track["VDD"][0] - 1.0, vdd_top[0], track["VDD"][1] + 1.0,
            vdd_top[1])
    kit.box(cell, "TopMetal2", supply_pin[2] - 1.0, vdd_top[0], track["VDD"][1] + 1.0, vdd_top[1])
    kit.pin(cell, "TopMetal2", "VDD", *supply_pin)
    reach["VDD"] += list(vdd_top)
    name, tank_supply = kit.pin_box(supply, "VTANK")
    kit.pin(cell, "TopMetal2", "VTANK", *tank_supply)

    # tracks, VSS and CGND down to the bottom edge as ports
    for net in ("VSS", "CGND"):
        reach[net].append(gain_box[1])
        kit.pin(cell, "Metal4", net, track[net][0], gain_box[1], track[net][1], gain_box[1] + 3.0)
    for net, spots in reach.items():
        if spots:
            kit.box(cell, "Metal4", track[net][0], min(spots), track[net][1], max(spots))

    # TANK from the cascode bar up to the tank bank on TopMetal2
    name, tank_pin = kit.pin_box(tank, "TANK")
    name, gain_tank = kit.pin_box(gain, "TANK")
    kit.box(cell, "TopMetal2", tank_pin[0], gain_tank[1], tank_pin[2], tank_pin[3])
    kit.pin(cell, "TopMetal2", "TANK", tank_pin[0], gain_box[3], tank_pin[2], gain_box[3] + 3.0)

    # VTANK of the tank bank straight up into the decoupling top plates
    name, tank_vdd = kit.pin_box(tank, "VDD")
    supply_plates = kit.extent(supply, "TopMetal1")
    link = (tank_vdd[0] - 1.5, tank_vdd[3] + 0.5, tank_vdd[2] + 1.5, tank_vdd[3] + 3.0)
    kit.box(cell, "Metal4", tank_vdd[0], tank_vdd[1], tank_vdd[2], link[3])
    kit.via(cell, "Metal4", "TopMetal1", *link)
    kit.box(cell, "TopMetal1", link[0], link[1], link[2], supply_plates[1] + 1.0)

    # ports of the cascode
    for port in ("IN", "OUT", "EMIT"):
        name, pin = kit.pin_box(gain, port)
        kit.pin(cell, name, port, *pin)

    # BAND out to the left edge on Metal3
    name, band = kit.pin_box(tank, "BAND")
    kit.box(cell, "Metal3", left_edge, band[1], band[2], band[3])
    kit.pin(cell, "Metal3", "BAND", left_edge, band[1], left_edge + 3.0, band[3])
    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write(layout, draw(layout), kit.output("build/gds/lna_core.gds"))
