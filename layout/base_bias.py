"""Base bias: delta-VBE reference, cascoded PMOS copy, Qr feed resistors and filter."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

SCHEMATIC = os.path.join(kit.ROOT, "lna", "base_bias.spice")
REFERENCE = kit.netlist(SCHEMATIC, "base_bias_reference")
OPEN = kit.netlist(SCHEMATIC, "base_bias_open")
FEED = kit.netlist(SCHEMATIC, "base_bias_mirror")

MIRROR_ROWS = 4
ROW_GAP = 4.6


def size(devices, name, key):
    return kit.microns(devices[name][2][key])


def fingers(devices, name):
    return int(devices[name][2]["ng"])


def mirror(cell, x, y):
    """PMOS mirror: MPA, MPB and MOUT interdigitated in rows of one PCell each.

    The three share gate, source and well, so each row is one multi-finger device whose drain
    strips go to MPA, MPB or MOUT. In the two inner rows MPA and MPB swap places about the
    middle strip, which puts all three centroids at the centre of the array. Fingers of 20 um
    keep every part of the channel within 20 um of a well tie (LU.a). Returns the Metal3 lines
    as {net: [(x1, x2)]} and the array outline.
    """
    layout = cell.layout()
    finger = size(REFERENCE, "XMPB", "w") / fingers(REFERENCE, "XMPB")
    length = REFERENCE["XMPB"][2]["l"]
    counts = {"A": fingers(REFERENCE, "XMPA"), "B": fingers(REFERENCE, "XMPB"), "O": fingers(OPEN, "XMOUT")}
    for name, devices in (("XMPA", REFERENCE), ("XMOUT", OPEN)):
        if abs(size(devices, name, "w") / fingers(devices, name) - finger) > 1e-6:
            raise ValueError("%s fingers differ from XMPB's" % name)
    per_row = sum(counts.values()) // MIRROR_ROWS
    drains = per_row // 2
    middle = drains // 2
    if counts["A"] != 2 * MIRROR_ROWS or counts["B"] != 2 * MIRROR_ROWS or per_row % 2:
        raise ValueError("the mirror rows expect one MPA and one MPB drain strip a row")
    row_params = {"w": "%gu" % (finger * per_row), "l": length, "ng": str(per_row)}

    # nets on Metal2 across each row, local y in the channel
    source_bus = (0.8, 4.8)
    copy_bus = (6.0, 11.0)
    track = {"A": (12.5, 14.5), "B": (16.0, 18.0)}

    rows = []
    row_y = y
    for row in range(MIRROR_ROWS):
        placed = kit.place(cell, kit.device(layout, "pmosHV", **row_params), x, row_y)
        strips, gates, active = kit.mos_parts(placed)
        bar = kit.gate_bar(cell, gates, active[3], 1)
        rows.append((strips, active, bar))
        row_y = active[3] + ROW_GAP
    left, bottom = rows[0][1][0], rows[0][1][1]
    right, top = rows[-1][1][2], rows[-1][2][3]
    centre = (rows[0][0][2 * middle + 1][0] + rows[0][0][2 * middle + 1][2]) / 2
    lines = {"VBEA": [(centre - 5.0, centre - 3.5)], "GATEP": [(centre + 3.5, centre + 5.0)],
             "VDDB": [(left + 15.0, left + 17.0), (right - 17.0, right - 15.0)],
             "SOURCE_CASCODE": [(left + 40.0, left + 42.0), (right - 42.0, right - 40.0)]}
    net_of_track = {"A": "VBEA", "B": "GATEP"}

    # well ties below, between and above the rows
    tie_rows = [bottom - 2.5] + [active[3] + 1.5 for _, active, _ in rows]
    for tie_y in tie_rows:
        tie = kit.device(layout, "ntap1", w="1u", l="%gu" % (right - left))
        kit.place(cell, tie, right, tie_y, rotation=90)
    kit.box(cell, "NWell", left - 0.62, tie_rows[0] - 0.62, right + 0.62, tie_rows[-1] + 1.62)
    for tie_y in tie_rows:
        for x1, x2 in lines["VDDB"]:
            kit.via(cell, "Metal1", "Metal3", x1, tie_y + 0.16, x2, tie_y + 0.84)

    for row, (strips, active, bar) in enumerate(rows):
        base = active[1]
        kinds = ["O"] * drains
        a, b = (middle + 1, middle - 1) if row % 4 in (1, 2) else (middle - 1, middle + 1)
        kinds[a], kinds[b] = "A", "B"

        # sources to VDDB, MOUT drains to the copy bus
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                kit.strip_via(cell, strip, base + source_bus[0], base + source_bus[1])
            elif kinds[index // 2] == "O":
                kit.strip_via(cell, strip, base + copy_bus[0], base + copy_bus[1])
        kit.box(cell, "Metal2", left, base + source_bus[0], right, base + source_bus[1])
        kit.box(cell, "Metal2", left, base + copy_bus[0], right, base + copy_bus[1])
        for x1, x2 in lines["VDDB"]:
            kit.via(cell, "Metal2", "Metal3", x1, base + source_bus[0], x2, base + source_bus[1])
        for x1, x2 in lines["SOURCE_CASCODE"]:
            kit.via(cell, "Metal2", "Metal3", x1, base + copy_bus[0], x2, base + copy_bus[1])

        # MPA and MPB drains on their own tracks to the middle lines
        for kind in ("A", "B"):
            strip = strips[2 * kinds.index(kind) + 1]
            low, high = base + track[kind][0], base + track[kind][1]
            kit.strip_via(cell, strip, low, high)
            x1, x2 = lines[net_of_track[kind]][0]
            kit.box(cell, "Metal2", min(strip[0], x1), low, max(strip[2], x2), high)
            kit.via(cell, "Metal2", "Metal3", x1, low, x2, high)

        # gates to GATEP
        x1, x2 = lines["GATEP"][0]
        kit.via(cell, "Metal1", "Metal3", x1, bar[1], x2, bar[3])

    outline = (left - 0.62, tie_rows[0] - 0.62, right + 0.62, tie_rows[-1] + 1.62)
    for net, spans in lines.items():
        for x1, x2 in spans:
            kit.box(cell, "Metal3", x1, outline[1], x2, outline[3])
    return lines, outline


# npn unit grid, and bus rows relative to a unit's centre
UNIT_PITCH = (7.7, 8.5)
BASE_BUS = (-4.3, -3.8)
COLLECTOR_BUS = (2.1, 2.6)
EMITTER_BAR = (-0.5, 0.5)
STUB = 0.6


def npn_terminals(instance):
    """Return the base, emitter and collector rectangles of a placed npn13G2."""
    kit.npn_cover(instance.parent_cell, instance)
    base, collector = kit.terminals(instance, "Metal1")
    emitter = kit.terminals(instance, "Metal2")[0]
    return base, emitter, collector


def stub(cell, pin, y1, y2):
    """Run a Metal1 stub from the middle of a pin to y2 and put a Via1 over y1 to y2."""
    middle = (pin[0] + pin[2]) / 2
    low, high = min(pin[1], y1), max(pin[3], y2)
    kit.box(cell, "Metal1", middle - STUB / 2, low, middle + STUB / 2, high)
    kit.via(cell, "Metal1", "Metal2", middle - STUB / 2, y1, middle + STUB / 2, y2)


def core(cell, x, y):
    """Delta-VBE pair as a 3 x 3 grid with XQA in the middle, XQCB left of it, XRPTAT right.

    Bases and the XQA collector meet on Metal2 buses below each row, XQB collectors on buses
    above each row, XQB emitters on bars through the rows. Metal3 columns join them at the
    sides: VBEA far left, DEGEN both sides, GATEP far right. XQA's emitter drops to VSS on
    Metal3 through the middle. Returns {net: Metal3 column (x1, y1, x2, y2)} with the VSS rail,
    the start-up VDDB column and the ring ties, and the substrate ring.
    """
    layout = cell.layout()
    unit = kit.device(layout, "npn13G2", Nx=REFERENCE["XQA"][2]["nx"])
    if any(REFERENCE[name][2]["nx"] != REFERENCE["XQA"][2]["nx"] for name in REFERENCE if name.startswith("XQB")):
        raise ValueError("the core grid expects XQA and every XQB unit of one size")
    half = kit.extent(unit)[2]
    pitch_x, pitch_y = UNIT_PITCH
    grid = {}
    for row in (-1, 0, 1):
        for column in (-1, 0, 1):
            grid[column, row] = kit.place(cell, unit, x + column * pitch_x, y + row * pitch_y)
    left, right = x - pitch_x - half, x + pitch_x + half
    columns = {"VBEA": (left - 4.5, left - 3.5), "DEGEN_LEFT": (left - 2.5, left - 1.5),
               "DEGEN_RIGHT": (right + 1.5, right + 2.5), "GATEP": (right + 3.5, right + 4.5)}
    bottom = y - pitch_y + BASE_BUS[0] - 1.0
    top = y + pitch_y + COLLECTOR_BUS[1] + 1.0

    for (column, row), placed in grid.items():
        base, emitter, collector = npn_terminals(placed)
        centre_y = y + row * pitch_y
        stub(cell, base, centre_y + BASE_BUS[0], centre_y + BASE_BUS[1])
        if (column, row) == (0, 0):
            # XQA is diode-connected: its collector reaches the base bus of the row above
            stub(cell, collector, centre_y + pitch_y + BASE_BUS[0], centre_y + pitch_y + BASE_BUS[1])
        else:
            stub(cell, collector, centre_y + COLLECTOR_BUS[0], centre_y + COLLECTOR_BUS[1])

    # row buses and emitter bars out to the columns
    for row in (-1, 0, 1):
        centre_y = y + row * pitch_y
        low, high = columns["VBEA"][0], columns["GATEP"][1]
        kit.box(cell, "Metal2", low, centre_y + BASE_BUS[0], right, centre_y + BASE_BUS[1])
        kit.via(cell, "Metal2", "Metal3", low, centre_y + BASE_BUS[0], columns["VBEA"][1], centre_y + BASE_BUS[1])
        kit.box(cell, "Metal2", left, centre_y + COLLECTOR_BUS[0], high, centre_y + COLLECTOR_BUS[1])
        kit.via(cell, "Metal2", "Metal3", columns["GATEP"][0], centre_y + COLLECTOR_BUS[0], high,
                centre_y + COLLECTOR_BUS[1])
        if row == 0:
            spans = [(columns["DEGEN_LEFT"][0], x - pitch_x + 1.0), (x + pitch_x - 1.0, columns["DEGEN_RIGHT"][1])]
        else:
            spans = [(columns["DEGEN_LEFT"][0], columns["DEGEN_RIGHT"][1])]
        for x1, x2 in spans:
            kit.box(cell, "Metal2", x1, centre_y + EMITTER_BAR[0], x2, centre_y + EMITTER_BAR[1])
        for name in ("DEGEN_LEFT", "DEGEN_RIGHT"):
            kit.via(cell, "Metal2", "Metal3", columns[name][0], centre_y + EMITTER_BAR[0], columns[name][1],
                    centre_y + EMITTER_BAR[1])

    # XQCB left of the grid on the middle row's base bus, collector out to its own column
    sink_x = columns["VBEA"][0] - 2.0 - half
    sink = kit.place(cell, kit.device(layout, "npn13G2", Nx=OPEN["XQCB"][2]["nx"]), sink_x, y)
    base, sink_emitter, collector = npn_terminals(sink)
    stub(cell, base, y + BASE_BUS[0], y + BASE_BUS[1])
    kit.box(cell, "Metal2", base[0], y + BASE_BUS[0], columns["VBEA"][1], y + BASE_BUS[1])
    columns["CASCODE_GATE"] = (sink_x - half - 2.5, sink_x - half - 1.5)
    stub(cell, collector, y + COLLECTOR_BUS[0], y + COLLECTOR_BUS[1])
    kit.box(cell, "Metal2", columns["CASCODE_GATE"][0], y + COLLECTOR_BUS[0], collector[2], y + COLLECTOR_BUS[1])
    kit.via(cell, "Metal2", "Metal3", columns["CASCODE_GATE"][0], y + COLLECTOR_BUS[0],
            columns["CASCODE_GATE"][1], y + COLLECTOR_BUS[1])

    # XRPTAT right of the grid, from the top emitter bar down to VSS
    resistor_x = columns["GATEP"][1] + 1.5
    resistor = kit.device(layout, "rppd", **{key: REFERENCE["XRPTAT"][2][key] for key in ("w", "l", "b")})
    heads = sorted(kit.terminals(resistor), key=lambda head: head[1])
    placed = kit.place(cell, resistor, resistor_x, y + pitch_y - heads[-1][1] - 0.2)
    low_head, high_head = sorted(kit.terminals(placed), key=lambda head: head[1])
    kit.via(cell, "Metal1", "Metal2", *high_head)
    kit.box(cell, "Metal2", columns["DEGEN_RIGHT"][0], y + pitch_y + EMITTER_BAR[0], high_head[2],
            y + pitch_y + EMITTER_BAR[1])
    kit.via(cell, "Metal1", "Metal3", *low_head)

    # start-up right of XRPTAT, on the lowest row's VBEA and GATEP buses
    start = startup(cell, low_head[2] + 3.0, y - pitch_y)
    for bus in (BASE_BUS, COLLECTOR_BUS):
        kit.box(cell, "Metal2", right, y - pitch_y + bus[0], start["right"], y - pitch_y + bus[1])

    # emitters to a VSS rail on Metal4 below the grid
    rail = (columns["CASCODE_GATE"][0], bottom - 6.0, start["right"], bottom - 4.5)
    x1, x2 = start["VSS"]
    kit.box(cell, "Metal1", x1, rail[1], x2, start["VSS_TOP"])
    kit.via(cell, "Metal1", "Metal4", x1, rail[1], x2, rail[3])
    drops = [sink_emitter, npn_terminals(grid[0, 0])[1]]
    for emitter in drops:
        kit.via(cell, "Metal2", "Metal3", emitter[0], emitter[1], emitter[2], emitter[3])
        kit.box(cell, "Metal3", emitter[0], rail[1], emitter[2], emitter[3])
        kit.via(cell, "Metal3", "Metal4", emitter[0], rail[1], emitter[2], rail[3])
    kit.box(cell, "Metal3", low_head[0], rail[1], low_head[2], low_head[3])
    kit.via(cell, "Metal3", "Metal4", low_head[0], rail[1], low_head[2], rail[3])
    kit.box(cell, "Metal4", *rail)

    # substrate ring, tied to the rail
    ring = (rail[0] - 2.0, rail[1] - 3.0, rail[2] + 2.0, top + 2.0)
    kit.ptap_ring(cell, *ring)
    ties = ((rail[0] + 2.0, rail[0] + 3.0), (low_head[0], low_head[2]))
    for x1, x2 in ties:
        kit.box(cell, "Metal3", x1, ring[1] + 0.1, x2, rail[3])
        kit.via(cell, "Metal1", "Metal3", x1, ring[1] + 0.1, x2, ring[1] + 0.9)
        kit.via(cell, "Metal3", "Metal4", x1, rail[1], x2, rail[3])

    for name, (x1, x2) in columns.items():
        kit.box(cell, "Metal3", x1, bottom, x2, top)
    found = {name: (x1, bottom, x2, top) for name, (x1, x2) in columns.items()}
    found["VSS"] = rail
    found["VDDB"] = start["VDDB"]
    found["TIES"] = [(x1, ring[1] + 0.1, x2, rail[3]) for x1, x2 in ties]
    return found, ring


def gate_contact(cell, placed, side):
    """Contact the gate of a one-finger MOS above (side=1) or below (side=-1); returns the Metal1 bar."""
    _, gates, active = kit.mos_parts(placed)
    return kit.gate_bar(cell, gates, active[3] if side > 0 else active[1], side)


def startup(cell, x, y):
    """Start-up devices from (x, y), the centre of the lowest core row.

    MS3 and MS1 sit over the VBEA and GATEP buses of that row, MS2 above them in its own well.
    KICK runs on Metal3. Returns the VSS Metal1 column, the VDDB Metal3 column and the right edge.
    """
    layout = cell.layout()
    params = lambda name: {key: REFERENCE[name][2][key] for key in ("w", "l", "ng")}

    # MS3, gate down to the VBEA bus
    ms3 = kit.place(cell, kit.device(layout, "nmosHV", **params("XMS3")), x, y + BASE_BUS[1] + 1.8)
    strips, gates, active = kit.mos_parts(ms3)
    gate = gate_contact(cell, ms3, -1)
    kit.box(cell, "Metal1", gate[0], y + BASE_BUS[0], gate[2], gate[3])
    kit.via(cell, "Metal1", "Metal2", gate[0], y + BASE_BUS[0], gate[2], y + BASE_BUS[1])
    kick_x = (x + 6.0, x + 6.6)
    kit.box(cell, "Metal1", strips[1][0], active[1] + 0.7, kick_x[1], active[1] + 1.3)
    kit.via(cell, "Metal1", "Metal3", kick_x[0], active[1] + 0.7, kick_x[1], active[1] + 1.3)
    kick_low = active[1] + 0.7
    vss_x = (x - 1.2, x - 0.6)
    kit.box(cell, "Metal1", vss_x[0], active[1] + 0.7, strips[0][2], active[1] + 1.3)

    # MS1 over the GATEP bus, drain down to it, gate bar above to KICK
    ms1 = kit.place(cell, kit.device(layout, "nmosHV", **params("XMS1")), x, y + COLLECTOR_BUS[1] + 0.4)
    strips, gates, active = kit.mos_parts(ms1)
    gate = gate_contact(cell, ms1, 1)
    kit.box(cell, "Metal1", gate[0], gate[1], kick_x[1], gate[3])
    kit.via(cell, "Metal1", "Metal3", kick_x[0], gate[1], kick_x[1], gate[3])
    drain = strips[-1]
    kit.box(cell, "Metal1", drain[0], y + COLLECTOR_BUS[0], drain[0] + 0.6, drain[3])
    kit.via(cell, "Metal1", "Metal2", drain[0], y + COLLECTOR_BUS[0], drain[0] + 0.6, y + COLLECTOR_BUS[1])
    kit.box(cell, "Metal1", vss_x[0], active[1], strips[0][2], active[3])

    # MS2 in its own well with a tie above
    ms2 = kit.place(cell, kit.device(layout, "pmosHV", **params("XMS2")), x, gate[3] + 2.1)
    strips, gates, active = kit.mos_parts(ms2)
    gate = gate_contact(cell, ms2, -1)
    kit.box(cell, "Metal1", vss_x[0], gate[1], gate[2], gate[3])
    # a plain well contact, as an ntap1's buried layer this close to the other wells trips NBL.d
    tie_y = active[3] + 1.0
    kit.well_tap(cell, active[0], tie_y, active[2] - active[0], 1.0)
    kit.box(cell, "NWell", active[0] - 0.62, active[1] - 0.62, active[2] + 0.62, tie_y + 1.31)
    kit.box(cell, "Metal1", strips[0][0], strips[0][1], strips[0][2], tie_y + 0.5)
    drain = strips[-1]
    kit.via(cell, "Metal1", "Metal2", drain[0] - 0.2, drain[1], drain[2] + 0.2, drain[3])
    kit.box(cell, "Metal2", kick_x[0], drain[1], drain[2] + 0.2, drain[3])
    kit.via(cell, "Metal2", "Metal3", kick_x[0], drain[1], kick_x[1], drain[3])
    kit.box(cell, "Metal3", kick_x[0], kick_low, kick_x[1], drain[3])
    vddb = (active[2] - 3.0, tie_y + 0.16, active[2] - 2.0, tie_y + 0.84)
    kit.via(cell, "Metal1", "Metal3", *vddb)
    return {"VSS": vss_x, "VSS_TOP": gate[3], "VDDB": vddb, "right": active[2] + 1.0}


# Metal2 tracks below the feed resistors, bottom and top relative to the resistor bodies
FEED_PITCH = 2.0
JUMPER = (-2.0, -1.5)
MIRROR_TRACK = (-3.2, -2.7)
BIAS_TRACK = (-4.4, -3.9)
QBASE_TRACK = (-5.6, -5.1)


def feed_resistors(cell, x, y):
    """10 R_f and the two R_f/2 pieces as one interleaved row of equal rppd strips.

    Order: dummy, ten 10 R_f pieces, R_f/2 to FILT, R_f/2 to BIAS, ten 10 R_f pieces, dummy.
    Each group of ten runs as a meander; a Metal2 jumper under the R_f/2 pieces joins the two.
    Returns the heads' x of the FILT link and the row's right edge.
    """
    layout = cell.layout()
    pieces = sorted((name for name in FEED if name.startswith("XRNF")), key=lambda name: int(name[4:]))
    params = {key: FEED["XRFA"][2][key] for key in ("w", "l", "b")}
    for name in pieces + ["XRFB"]:
        if {key: FEED[name][2][key] for key in ("w", "l", "b")} != params:
            raise ValueError("%s differs from XRFA; the feed row expects equal strips" % name)
    half = len(pieces) // 2
    order = ["DUMMY"] + pieces[:half] + ["XRFA", "XRFB"] + pieces[half:] + ["DUMMY"]
    strip = kit.device(layout, "rppd", **params)
    heads = []
    for index in range(len(order)):
        placed = kit.place(cell, strip, x + index * FEED_PITCH, y)
        heads.append(sorted(kit.terminals(placed), key=lambda head: head[1]))

    def link(first, second, end):
        a, b = heads[first][end], heads[second][end]
        kit.box(cell, "Metal1", a[0], a[1], b[2], a[3])

    def drop(index, track):
        head = heads[index][0]
        middle = (head[0] + head[2]) / 2
        kit.box(cell, "Metal1", middle - 0.3, y + track[0], middle + 0.3, head[3])
        kit.via(cell, "Metal1", "Metal2", middle - 0.3, y + track[0], middle + 0.3, y + track[1])
        return middle

    # meanders: top links on odd pairs, bottom links on even pairs, within each group of ten
    for start in (1, half + 3):
        for offset in range(half - 1):
            link(start + offset, start + offset + 1, 1 if offset % 2 == 0 else 0)
    link(half + 1, half + 2, 1)
    jumper = (drop(half, JUMPER), drop(half + 3, JUMPER))
    kit.box(cell, "Metal2", jumper[0] - 0.3, y + JUMPER[0], jumper[1] + 0.3, y + JUMPER[1])
    ends = {"MIRROR": [drop(1, MIRROR_TRACK), drop(half + 1, MIRROR_TRACK)],
            "BIAS": [drop(half + 2, BIAS_TRACK)], "QBASE": [drop(len(order) - 2, QBASE_TRACK)]}

    # dummies tied to substrate ties beside the row
    ties = []
    for index, side in ((0, -1), (len(order) - 1, 1)):
        low, high = heads[index]
        outer = (low[0] - 1.1, low[0] - 0.5) if side < 0 else (low[2] + 0.5, low[2] + 1.1)
        kit.box(cell, "Metal1", outer[0], low[1], outer[1], high[3])
        for head in (low, high):
            kit.box(cell, "Metal1", min(head[0], outer[0]), head[1], max(head[2], outer[1]), head[3])
        tie_x = outer[0] - 1.6 if side < 0 else outer[1] + 0.6
        kit.ptap(cell, tie_x, low[1], 1.0, high[3] - low[1])
        kit.box(cell, "Metal1", min(outer[0], tie_x + 0.5), low[1], max(outer[1], tie_x + 0.5), low[3])
        ties.append((tie_x + 0.08, low[1] + 0.16, tie_x + 0.92, high[3] - 0.16))
    filt = (heads[half + 1][1][0], heads[half + 2][1][2], heads[half + 1][1][3])
    return ends, filt, ties


def capacitor(cell, devices, names, x, y, columns):
    """Draw parallel cap_cmim devices of the schematic as one array of equal squares."""
    area = sum(size(devices, name, "w") * size(devices, name, "l") for name in names)
    outline, plates = kit.mim_array(cell, area, x, y, columns)

    # The PCell insets the top plate by up to 0.5 um at some sizes, which leaves a gap in the
    # array's bridges, so each bridge is drawn again from plate to plate.
    _, side = kit.mim_squares(area)
    inner = (min(10.0, side / 3), side - min(10.0, side / 3))
    for first, second in zip(plates, plates[1:]):
        if abs(first[1] - second[1]) < 0.01:
            kit.box(cell, "TopMetal1", first[2] - 1.0, first[1] + inner[0], second[0] + 1.0, first[1] + inner[1])
    for first, second in zip(plates, plates[columns:]):
        kit.box(cell, "TopMetal1", first[0] + inner[0], first[3] - 1.0, first[0] + inner[1], second[1] + 1.0)
    return outline, plates


def top_tab(cell, plate, down, bottom, top, x_width=2.5):
    """Bring a MIM top plate out below (down=True) or above its array on a TopMetal1 tab.

    The tab ends in a via stack from Metal3 between bottom and top; returns that rectangle.
    """
    middle = (plate[0] + plate[2]) / 2
    x1, x2 = middle - x_width / 2, middle + x_width / 2
    if down:
        kit.box(cell, "TopMetal1", x1, bottom, x2, plate[1] + 1.0)
    else:
        kit.box(cell, "TopMetal1", x1, plate[3] - 1.0, x2, top)
    kit.via(cell, "Metal3", "TopMetal1", x1, bottom, x2, top)
    return (x1, bottom, x2, top)


def cascode_pair(cell, x, y):
    """MCAS in its own well on SOURCE_CASCODE, MCB beside it in a VDDB well.

    Returns {net: rectangle}: MIRROR bus end, SOURCE_CASCODE and VDDB Metal3 columns,
    CASCODE_GATE Metal3 pads.
    """
    layout = cell.layout()
    params = lambda name: {key: OPEN[name][2][key] for key in ("w", "l", "ng")}
    cascode = kit.place(cell, kit.device(layout, "pmosHV", **params("XMCAS")), x, y)
    strips, gates, active = kit.mos_parts(cascode)
    mirror_bus, source_bus = (y + 2.0, y + 6.0), (y + 12.0, y + 16.0)
    for index, strip in enumerate(strips):
        bus = source_bus if index % 2 == 0 else mirror_bus
        kit.strip_via(cell, strip, *bus)
    kit.box(cell, "Metal2", active[0] - 1.5, mirror_bus[0], active[2], mirror_bus[1])
    kit.box(cell, "Metal2", active[0], source_bus[0], active[2], source_bus[1])
    bar = kit.gate_bar(cell, gates, active[3], 1)
    gate_pad = (active[0] + 2.0, bar[1], active[0] + 3.5, bar[3])
    kit.via(cell, "Metal1", "Metal3", *gate_pad)
    tie_y = active[1] - 2.6
    kit.place(cell, kit.device(layout, "ntap1", w="1u", l="%gu" % (active[2] - active[0])), active[2], tie_y,
              rotation=90)
    upper_tie = active[3] + 1.6
    kit.place(cell, kit.device(layout, "ntap1", w="1u", l="%gu" % (active[2] - active[0])), active[2], upper_tie,
              rotation=90)
    kit.box(cell, "NWell", active[0] - 0.62, tie_y - 0.62, active[2] + 0.62, upper_tie + 1.62)
    column = (active[2] - 2.0, None, active[2] - 0.5)
    kit.via(cell, "Metal2", "Metal3", column[0], source_bus[0], column[2], source_bus[1])
    for y1 in (tie_y, upper_tie):
        kit.via(cell, "Metal1", "Metal3", column[0], y1 + 0.16, column[2], y1 + 0.84)
    found = {"MIRROR": (active[0] - 1.5, mirror_bus[0], active[0] - 0.9, mirror_bus[1]),
             "SOURCE_CASCODE": (column[0], tie_y, column[2], upper_tie + 0.84),
             "CASCODE_GATE": [gate_pad]}

    # MCB, diode-connected, with a well tie on its left
    diode_x = active[2] + 8.0
    diode = kit.place(cell, kit.device(layout, "pmosHV", **params("XMCB")), diode_x, y + 8.0)
    strips, gates, active = kit.mos_parts(diode)
    bar = kit.gate_bar(cell, gates, active[3], 1)
    drain = strips[-1]
    kit.box(cell, "Metal1", bar[0], bar[1], drain[2], bar[3])
    kit.box(cell, "Metal1", drain[0], drain[1], drain[2], bar[3])
    pad = (active[0], bar[3], active[2] + 0.2, bar[3] + 1.2)
    kit.box(cell, "Metal1", bar[0], bar[1], bar[2], pad[3])
    kit.via(cell, "Metal1", "Metal3", *pad)
    found["CASCODE_GATE"].append(pad)
    tie_x = active[0] - 2.2
    kit.ntap(cell, tie_x, active[1], 1.0, active[3] - active[1])
    kit.box(cell, "NWell", tie_x - 0.62, active[1] - 0.62, active[2] + 0.62, active[3] + 0.62)
    kit.box(cell, "Metal1", tie_x + 0.08, active[1] + 0.8, strips[0][2], active[1] + 1.4)
    found["VDDB"] = (tie_x + 0.08, active[1] + 0.16, tie_x + 0.92, active[3] - 0.16)
    kit.via(cell, "Metal1", "Metal3", *found["VDDB"])
    return found


def jog(cell, first, second, y1, y2, metal="Metal4"):
    """Join two vertical Metal3 columns (x1, y1, x2, y2) by a horizontal run between y1 and y2."""
    for column in (first, second):
        kit.box(cell, "Metal3", column[0], min(column[1], y1), column[2], max(column[3], y2))
        kit.via(cell, "Metal3", metal, column[0], y1, column[2], y2)
    kit.box(cell, metal, min(first[0], second[0]), y1, max(first[2], second[2]), y2)


def draw(layout):
    cell = layout.create_cell("base_bias")

    # PMOS mirror along the bottom, core above its middle
    lines, outline = mirror(cell, 0.62, 3.12)
    edge, top = outline[0], outline[3]
    centre = (lines["VBEA"][0][1] + lines["GATEP"][0][0]) / 2
    columns, ring = core(cell, centre, top + 30.0)
    jogs, vddb_rail, vss_rail = (top + 1.5, top + 3.0), (top + 4.0, top + 6.0), (top + 7.0, top + 8.5)
    for net in ("VBEA", "GATEP"):
        x1, x2 = lines[net][0]
        jog(cell, (x1, outline[1], x2, top), columns[net], *jogs)

    # VDDB and VSS rails across the cell above the mirror
    right = outline[2]
    kit.box(cell, "Metal4", edge, vddb_rail[0], right, vddb_rail[1])
    for x1, x2 in lines["VDDB"]:
        kit.box(cell, "Metal3", x1, top, x2, vddb_rail[1])
        kit.via(cell, "Metal3", "Metal4", x1, vddb_rail[0], x2, vddb_rail[1])
    start_vddb = columns["VDDB"]
    kit.box(cell, "Metal3", start_vddb[0], vddb_rail[0], start_vddb[2], start_vddb[3])
    kit.via(cell, "Metal3", "Metal4", start_vddb[0], vddb_rail[0], start_vddb[2], vddb_rail[1])
    kit.box(cell, "Metal4", edge, vss_rail[0], ring[2], vss_rail[1])
    for x1, y1, x2, y2 in columns["TIES"]:
        kit.via(cell, "Metal3", "Metal4", x1, max(y1, vss_rail[0]), x2, vss_rail[1])

    # feed resistors, XCFF, MCAS and MCB left of the core
    feed_y = top + 15.5
    ends, filt, ties = feed_resistors(cell, edge + 5.0, feed_y)
    for x1, y1, x2, y2 in ties:
        kit.box(cell, "Metal1", x1, vss_rail[0], x2, y2)
        kit.via(cell, "Metal1", "Metal4", x1, vss_rail[0], x2, vss_rail[1])
    feed_right = ties[-1][2] + 0.1
    cap_x = feed_right + 4.0
    plate_outline, plates = capacitor(cell, FEED, ["XCFF"], cap_x, feed_y + 1.0, 1)
    tab = (plate_outline[2] + 1.2, feed_y + 7.0, plate_outline[2] + 3.2, feed_y + 9.0)
    kit.box(cell, "TopMetal1", plates[0][2] - 1.0, tab[1], tab[2], tab[3])
    kit.via(cell, "Metal2", "TopMetal1", *tab)
    kit.box(cell, "Metal2", tab[0], feed_y + MIRROR_TRACK[0], tab[0] + 0.6, tab[3])
    bottom_plate = (cap_x + 1.0, feed_y + QBASE_TRACK[0], cap_x + 3.0, plate_outline[1] + 1.0)
    kit.box(cell, "Metal5", *bottom_plate)
    kit.via(cell, "Metal2", "Metal5", bottom_plate[0], bottom_plate[1], bottom_plate[2], feed_y + QBASE_TRACK[1])
    pair = cascode_pair(cell, tab[2] + 6.0, feed_y)
    mirror_end = pair["MIRROR"]
    kit.box(cell, "Metal2", mirror_end[0], feed_y + MIRROR_TRACK[0], mirror_end[2], mirror_end[3])
    tracks = {"MIRROR": (MIRROR_TRACK, mirror_end[2]), "BIAS": (BIAS_TRACK, max(ends["BIAS"]) + 0.3),
              "QBASE": (QBASE_TRACK, bottom_plate[2])}
    for net, (track, reach) in tracks.items():
        kit.box(cell, "Metal2", edge, feed_y + track[0], reach, feed_y + track[1])
        kit.pin(cell, "Metal2", net, edge, feed_y + track[0], edge + 2.0, feed_y + track[1])

    # SOURCE_CASCODE from the mirror's left line, VDDB down to the rail
    x1, x2 = lines["SOURCE_CASCODE"][0]
    cascode_column = pair["SOURCE_CASCODE"]
    jog(cell, (x1, outline[1], x2, top), (cascode_column[0], jogs[0], cascode_column[2], cascode_column[3]), *jogs)
    diode_vddb = pair["VDDB"]
    kit.box(cell, "Metal3", diode_vddb[0], vddb_rail[0], diode_vddb[2], diode_vddb[3])
    kit.via(cell, "Metal3", "Metal4", diode_vddb[0], vddb_rail[0], diode_vddb[2], vddb_rail[1])

    # CASCODE_GATE on Metal4 from MCAS and MCB over the core to XCCB
    gate_line = (feed_y + 24.0, feed_y + 25.5)
    for pad in pair["CASCODE_GATE"] + [columns["CASCODE_GATE"]]:
        jog(cell, pad, pad, *gate_line)
    sink_outline, sink_plates = capacitor(cell, OPEN, ["XCCB"], ring[2] + 14.0, feed_y, 2)
    gate_tab = top_tab(cell, sink_plates[0], False, gate_line[0] - 1.0, gate_line[1] + 1.0)
    kit.box(cell, "Metal4", pair["CASCODE_GATE"][0][0], gate_line[0], gate_tab[2], gate_line[1])

    # MIM band: XCF on the left, XCGATE on the right
    mim_y = ring[3] + 8.0
    filter_outline, filter_plates = capacitor(cell, FEED, ["XCF1", "XCF2", "XCF3", "XCF4"], edge + 2.0, mim_y, 8)
    plate = min(filter_plates, key=lambda rect: abs((rect[0] + rect[2]) / 2 - (filt[0] + filt[1]) / 2) + rect[1])
    filt_tab = top_tab(cell, plate, True, filter_outline[1] - 4.5, filter_outline[1] - 1.5)
    column = ((filt[0] + filt[1]) / 2 - 0.5, (filt[0] + filt[1]) / 2 + 0.5)
    kit.via(cell, "Metal1", "Metal3", filt[0], filt[2] - 0.43, filt[1], filt[2])
    kit.box(cell, "Metal3", column[0], filt[2] - 0.43, column[1], filt_tab[3])
    kit.box(cell, "Metal3", min(column[0], filt_tab[0]), filt_tab[1], max(column[1], filt_tab[2]), filt_tab[3])
    kit.box(cell, "Metal5", edge, vss_rail[0], edge + 2.0, filter_outline[1])
    kit.via(cell, "Metal4", "Metal5", edge, vss_rail[0], edge + 2.0, vss_rail[1])
    gate_outline, gate_plates = capacitor(cell, OPEN, ["XCGATE"], filter_outline[2] + 4.0, mim_y, 3)
    plate = min(gate_plates, key=lambda rect: (rect[1], rect[0]))
    gatep_tab = top_tab(cell, plate, True, gate_outline[1] - 4.5, gate_outline[1] - 1.5)
    gatep = columns["GATEP"]
    kit.box(cell, "Metal3", gatep[0], gatep[3], gatep[2], gatep_tab[3])
    kit.via(cell, "Metal3", "Metal4", gatep[0], gatep_tab[1], gatep[2], gatep_tab[3])
    kit.box(cell, "Metal4", gatep[0], gatep_tab[1], gatep_tab[2], gatep_tab[3])

    # VDDB up the mirror's right line to the bottom plates of XCCB and XCGATE
    x1, x2 = lines["VDDB"][-1]
    kit.box(cell, "Metal3", x1, top, x2, gate_outline[1] - 1.0)
    kit.via(cell, "Metal3", "Metal5", x1, gate_outline[1] - 3.5, x2, gate_outline[1] - 1.0)
    kit.box(cell, "Metal5", x1, gate_outline[1] - 3.5, x2, gate_outline[1] + 0.6)
    kit.box(cell, "Metal5", sink_outline[2], sink_outline[1] + 2.0, x2, sink_outline[1] + 5.0)
    kit.via(cell, "Metal3", "Metal5", x1, sink_outline[1] + 2.0, x2, sink_outline[1] + 5.0)

    # supply pins
    kit.pin(cell, "Metal4", "VDDB", edge, vddb_rail[0], edge + 2.0, vddb_rail[1])
    kit.pin(cell, "Metal4", "VSS", edge, vss_rail[0], edge + 2.0, vss_rail[1])
    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write(layout, draw(layout), kit.output("build/gds/base_bias.gds"))
