"""Bias rail filter, an rsil series element and hv NMOS gate capacitors."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

SCHEMATIC = os.path.join(kit.ROOT, "lna", "rail_filter.spice")
SHUNTS = sorted(name for name in kit.netlist(SCHEMATIC, "rail_filter")
                if name.lower().startswith("xshunt"))
SHUNT = kit.sizes(SCHEMATIC, "rail_filter", SHUNTS[0], "w", "l", "ng")
SERIES = kit.sizes(SCHEMATIC, "rail_filter", "Xseries", "w", "l")
ROW_PITCH = 19.5
TRUNK = 2.0


def draw(layout):
    """Draw the rail filter and return its cell."""
    cell = layout.create_cell("rail_filter")

    # gate capacitor rows, each over its own substrate tie
    sources, gates = [], []
    for row in range(len(SHUNTS)):
        y = 4.0 + row * ROW_PITCH
        source, gate = kit.gate_capacitor(cell, 6.0, y, SHUNT)
        kit.ptap(cell, source[0], y - 3.0, source[2] - source[0], 1.0)
        kit.box(cell, "Metal1", source[0], y - 2.92, source[2], source[1] + 0.1)
        sources.append(source)
        gates.append(gate)
    right = max(source[2] for source in sources)
    top = gates[-1][3] + 1.0

    # VSS trunk on Metal2 at the right
    trunk_x = right + 1.0
    for source in sources:
        kit.box(cell, "Metal1", source[2] - 1.0, source[1] - 2.2, trunk_x + TRUNK, source[3])
        kit.via(cell, "Metal1", "Metal2", trunk_x, source[1] - 2.2, trunk_x + TRUNK, source[3])
    kit.box(cell, "Metal2", trunk_x, 0.0, trunk_x + TRUNK, top)
    kit.pin(cell, "Metal2", "VSS", trunk_x, 0.0, trunk_x + TRUNK, 2.0)

    # VDDB trunk on Metal2 at the left
    vddb_x = 2.5
    for gate in gates:
        kit.box(cell, "Metal1", vddb_x, gate[1], gate[0] + 1.0, gate[3])
        kit.via(cell, "Metal1", "Metal2", vddb_x, gate[1] - 0.4, vddb_x + TRUNK, gate[3] + 0.4)

    # series rsil from VDD below to VDDB above, left of the trunk
    series = kit.place(cell, kit.device(layout, "rsil", **SERIES), 0.0, 4.0)
    low, high = kit.terminals(series)
    kit.box(cell, "Metal1", high[0], high[1], vddb_x + TRUNK, high[3])
    kit.via(cell, "Metal1", "Metal2", vddb_x, high[1] - 0.5, vddb_x + TRUNK, high[3] + 0.5)
    kit.box(cell, "Metal2", vddb_x, 0.0, vddb_x + TRUNK, top)
    kit.pin(cell, "Metal2", "VDDB", vddb_x, 0.0, vddb_x + TRUNK, 2.0)
    kit.via(cell, "Metal1", "Metal2", low[0], low[1] - 0.6, low[2], low[3])
    kit.pin(cell, "Metal2", "VDD", low[0], 0.0, low[2], low[1] - 0.6)
    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write(layout, draw(layout), kit.output("build/gds/rail_filter.gds"))
