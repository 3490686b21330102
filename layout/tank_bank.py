"""Switched tank capacitor bank with the BAND inverter and the snubber."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

SCHEMATIC = os.path.join(kit.ROOT, "lna", "tank_bank.spice")


def sized(instance, *names):
    """Return PCell parameters of one tank_bank instance."""
    return kit.sizes(SCHEMATIC, "tank_bank", instance, *names)


PULL_DOWN = sized("XRpull", "w", "l")
OFF_BIAS = sized("XRoff", "w", "l")
INVERTER_P = sized("XMinvp", "w", "l", "ng")
INVERTER_N = sized("XMinvn", "w", "l", "ng")
SWITCH = sized("XMsw", "w", "l", "ng")
FIXED = sized("XCfix", "w", "l")
SWITCHED = sized("XCsw", "w", "l")
SNUBBER_R = sized("XRsnub", "w", "l")
SNUBBER_C = sized("XCsnub", "w", "l")

COLUMN = 6.0
RIGHT = 25.5
SPINE = (RIGHT - 1.5, RIGHT)
TANK_SPINE = (21.5, 25.5)
VDD_SPINE = (4.0, 5.0)


def tie_row(cell, y, x1=COLUMN, x2=RIGHT):
    """Place a 1 um ptap1 row from x1 to x2 at y and join it to the VSS spine on Metal3."""
    kit.ptap(cell, x1, y, x2 - x1, 1.0)
    kit.via(cell, "Metal1", "Metal3", SPINE[0], y + 0.08, SPINE[1], y + 0.92)
    return y + 0.08, y + 0.92


def draw(layout):
    """Draw the tank bank and return its cell."""
    cell = layout.create_cell("tank_bank")

    # substrate tie along the bottom
    tie_row(cell, 0.0, -0.5)

    # rhigh pull-down and off-state bias, side by side on the left
    pull = kit.place(cell, kit.device(layout, "rhigh", **PULL_DOWN), 0.0, 2.5)
    off = kit.place(cell, kit.device(layout, "rhigh", **OFF_BIAS), 2.5, 2.5)
    pull_low, pull_high = kit.terminals(pull)
    off_low, off_high = kit.terminals(off)
    kit.box(cell, "Metal1", pull_low[0], 0.5, pull_low[2], pull_low[3])

    # snubber rsil up the column and its cap to the right
    snubber_resistor = kit.place(cell, kit.device(layout, "rsil", **SNUBBER_R), COLUMN, 3.0)
    snubber_low, snubber_high = kit.terminals(snubber_resistor)
    snubber_cap = kit.place(cell, kit.device(layout, "cmim", **SNUBBER_C), COLUMN + 4.0, 4.0)
    snubber_plate = kit.extent(snubber_cap, "TopMetal1")
    snubber_bottom = kit.extent(snubber_cap, "Metal5")
    kit.via(cell, "Metal1", "TopMetal1", COLUMN, 1.2, COLUMN + 2.0, snubber_low[3])
    kit.box(cell, "TopMetal1", COLUMN, 1.2, snubber_plate[0] + 2.0, snubber_plate[1] + 2.0)
    kit.via(cell, "Metal1", "Metal5", snubber_bottom[2] - 3.6, 0.08, snubber_bottom[2], 0.92)
    kit.box(cell, "Metal5", snubber_bottom[2] - 3.6, 0.08, snubber_bottom[2], snubber_bottom[1] + 0.2)

    # fixed tank capacitor
    fixed_y = snubber_high[3] + 2.7
    fixed = kit.place(cell, kit.device(layout, "cmim", **FIXED), COLUMN, fixed_y)
    fixed_plate = kit.extent(fixed, "TopMetal1")
    fixed_bottom = kit.extent(fixed, "Metal5")
    kit.via(cell, "Metal1", "TopMetal1", COLUMN, snubber_high[1], COLUMN + 2.0, snubber_high[1] + 1.9)
    kit.box(cell, "TopMetal1", COLUMN, snubber_high[1], COLUMN + 2.0, fixed_plate[1] + 0.5)
    kit.box(cell, "Metal5", snubber_bottom[2] - 3.6, snubber_bottom[3] - 0.5, snubber_bottom[2],
            fixed_bottom[1] + 0.5)

    # switched capacitor
    switched_y = fixed_plate[3] + 3.6
    switched = kit.place(cell, kit.device(layout, "cmim", **SWITCHED), COLUMN, switched_y)
    switched_plate = kit.extent(switched, "TopMetal1")
    switched_bottom = kit.extent(switched, "Metal5")

    # TANK spine on TopMetal1 at the right, pin on TopMetal2
    kit.box(cell, "TopMetal1", TANK_SPINE[0], snubber_high[1], TANK_SPINE[1], switched_plate[3])
    kit.box(cell, "TopMetal1", fixed_plate[2] - 0.5, fixed_plate[1], TANK_SPINE[0] + 0.5, fixed_plate[3])
    kit.box(cell, "TopMetal1", switched_plate[2] - 0.5, switched_plate[1], TANK_SPINE[0] + 0.5,
            switched_plate[3])
    tank_pin = (TANK_SPINE[0], (fixed_plate[1] + fixed_plate[3]) / 2 - 2.5,
                TANK_SPINE[1], (fixed_plate[1] + fixed_plate[3]) / 2 + 2.5)
    kit.via(cell, "TopMetal1", "TopMetal2", *tank_pin)
    kit.pin(cell, "TopMetal2", "TANK", *tank_pin)

    # switch transistor over its own tie row
    tie = tie_row(cell, switched_bottom[3] + 1.4)
    switch = kit.place(cell, kit.device(layout, "nmosHV", **SWITCH), COLUMN, tie[1] + 1.6)
    strips, gates, active = kit.mos_parts(switch)
    gate = kit.gate_bar(cell, gates, active[3], 1)
    kit.box(cell, "ThickGateOx", active[0] - 0.27, active[1] - 0.52, active[2] + 0.27, gate[3] + 0.34)
    kit.box(cell, "Metal1", active[0], tie[0] + 0.4, active[2], active[1] - 0.4)
    middle = (active[1] + active[3]) / 2
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            kit.box(cell, "Metal1", strip[0], active[1] - 0.5, strip[2], strip[1])
        else:
            kit.strip_via(cell, strip, middle - 0.5, middle + 0.5)
    kit.box(cell, "Metal2", active[0], middle - 0.5, active[2], middle + 0.5)

    # SWITCH from the drains to the Csw bottom plate and the off-state rhigh
    kit.via(cell, "Metal2", "Metal5", active[2] - 2.6, middle - 0.5, active[2], middle + 0.5)
    kit.box(cell, "Metal5", active[2] - 2.6, switched_bottom[3] - 0.5, active[2], middle + 0.5)
    kit.via(cell, "Metal1", "Metal2", off_high[0] - 0.27, off_high[1], off_high[2] + 0.27, off_high[1] + 1.0)
    kit.box(cell, "Metal2", off_high[0] - 0.27, middle - 0.5, off_high[2] + 0.27, off_high[1] + 1.0)
    kit.box(cell, "Metal2", off_high[0] - 0.27, middle - 0.5, active[0] + 0.5, middle + 0.5)

    # BAND inverter above the switch
    low_tie = tie_row(cell, gate[3] + 1.2)
    inverter_n = kit.place(cell, kit.device(layout, "nmosHV", **INVERTER_N), COLUMN, low_tie[1] + 1.6)
    n_strips, n_gates, n_active = kit.mos_parts(inverter_n)
    inverter_p = kit.place(cell, kit.device(layout, "pmosHV", **INVERTER_P), COLUMN, n_active[3] + 3.0)
    p_strips, p_gates, p_active = kit.mos_parts(inverter_p)
    well = kit.extent(inverter_p, "NWell")
    kit.box(cell, "ThickGateOx", well[0], n_active[1] - 0.52, well[2], well[3])
    kit.box(cell, "GatPoly", n_gates[0][0], n_gates[0][3] - 0.1, n_gates[0][2], p_gates[0][1] + 0.1)
    pad_y = (n_active[3] + p_active[1]) / 2
    band_pad = (VDD_SPINE[1] - 0.2, pad_y - 0.4, n_gates[0][0] + 0.1, pad_y + 0.4)
    kit.via(cell, "GatPoly", "Metal1", *band_pad)
    kit.box(cell, "Metal1", n_strips[0][0], low_tie[0] + 0.4, n_strips[0][2], n_active[1])
    kit.box(cell, "Metal1", n_strips[1][0], n_active[3] - 0.2, n_strips[1][2], p_active[1] + 0.2)

    # GATE from the inverter down to the switch gate bar on Metal2
    gate_x = n_strips[1][2] + 0.3
    kit.box(cell, "Metal1", n_strips[1][0], pad_y - 0.4, gate_x + 0.8, pad_y + 0.4)
    kit.via(cell, "Metal1", "Metal2", gate_x, pad_y - 0.4, gate_x + 0.8, pad_y + 0.4)
    kit.box(cell, "Metal2", gate_x, gate[1], gate_x + 0.8, pad_y + 0.4)
    kit.via(cell, "Metal1", "Metal2", gate_x, gate[1], gate_x + 0.8, gate[3])

    # well tie and VDD bar over the inverter
    # The well tie is drawn here rather than placed as ntap1, because the buried layer of ntap1
    # beside the pmosHV well breaks Magic's NBL.d.
    tie_x = well[2] + 0.6
    kit.well_tap(cell, tie_x, p_active[1], 1.0, 2.0)
    kit.box(cell, "NWell", well[0], well[1], tie_x + 1.62, well[3])
    tie_metal = (tie_x + 0.07, p_active[1] + 0.02, tie_x + 0.93, p_active[1] + 1.98)
    vdd_y = well[3] + 0.4
    kit.box(cell, "Metal1", p_strips[0][0], p_active[3] - 0.2, p_strips[0][2], vdd_y + 0.8)
    kit.box(cell, "Metal1", tie_metal[0], tie_metal[3] - 0.2, tie_metal[2], vdd_y + 0.8)
    kit.box(cell, "Metal1", VDD_SPINE[0], vdd_y, tie_metal[2], vdd_y + 0.8)
    kit.via(cell, "Metal1", "Metal4", VDD_SPINE[0], vdd_y, VDD_SPINE[1], vdd_y + 0.8)

    # VDD spine on Metal4 from the off-state rhigh to the inverter
    kit.box(cell, "Metal1", off_low[0], off_low[1] - 0.2, VDD_SPINE[1], off_low[3] + 0.3)
    kit.via(cell, "Metal1", "Metal4", VDD_SPINE[0], off_low[1] - 0.6, VDD_SPINE[1], off_low[3] + 0.3)
    band = (pull_high[0] - 0.27, pull_high[1], pull_high[2] + 0.27, pull_high[1] + 1.0)
    kit.box(cell, "Metal4", VDD_SPINE[0], off_low[1] - 0.6, VDD_SPINE[1], band[3] + 2.0)
    kit.pin(cell, "Metal4", "VDD", VDD_SPINE[0], band[3], VDD_SPINE[1], band[3] + 2.0)

    # BAND from the pull-down to the inverter gate on Metal3, pin at the top
    kit.via(cell, "Metal1", "Metal3", *band)
    kit.via(cell, "Metal1", "Metal3", band_pad[0], band_pad[1], band_pad[0] + 1.0, band_pad[3])
    kit.box(cell, "Metal3", band[0], band_pad[1], band_pad[0] + 1.0, band_pad[3])
    kit.box(cell, "Metal3", band[0], band_pad[1], band[2], band[3])
    kit.pin(cell, "Metal3", "BAND", band[0], band[3], band[2], band[3] + 2.0)

    # VSS spine on Metal3 at the right
    top_tie = low_tie[1]
    kit.box(cell, "Metal3", SPINE[0], -1.5, SPINE[1], top_tie)
    kit.pin(cell, "Metal3", "VSS", SPINE[0], -1.5, SPINE[1], 0.0)
    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write(layout, draw(layout), kit.output("build/gds/tank_bank.gds"))
