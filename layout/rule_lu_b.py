# LU.b on the flat top cell, klayout -zz -r layout/rule_lu_b.py -rd gds=FILE [-rd top=CELL]
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rule_common  # noqa: E402

TIE_REACH = 20.0
CIRCLE_SIDES = 64


def reach_polygon(layout):
    """A 64-gon inscribed in the reach circle, with corners on both axes and diagonals."""
    radius = TIE_REACH / layout.dbu
    points = [pya.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                        round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
              for step in range(CIRCLE_SIDES)]
    return pya.Polygon(points)


def check(path, top_name):
    layout, top = rule_common.load_flat_top(path, top_name)

    def layer(name, number, datatype, required=False):
        return rule_common.region(layout, top, name, number, datatype, required)

    activ = layer("Activ", 1, 0, required=True)
    p_implant = layer("pSD", 14, 0, required=True)
    n_block = layer("nSD:block", 7, 21)
    wells = layer("NWell", 31, 0) + layer("PWell:block", 46, 21)

    # N+ and ties as the kit's deck derives them. Activ under nSD:block is neither. Every PCell
    # counts as drawn, so the collector Activ of npn13G2 is N+ in PWell and its pSD ring is a tie.
    n_plus = (activ - p_implant - n_block - wells).merged()
    ties = ((activ & p_implant) - wells).merged()

    # The reach polygon is inscribed in the 20 um circle, so the covered zone falls short of the
    # true distance by at most 24 nm between its corners and never goes beyond it.
    covered = ties.minkowski_sum(reach_polygon(layout)).merged()
    beyond = (n_plus - covered).merged()

    square_um = layout.dbu ** 2
    print(f"N+ outside a well: {n_plus.count()} areas, {n_plus.area() * square_um:.3f} um2; "
          f"substrate ties: {ties.count()}")

    areas = sorted(beyond.each(), key=lambda polygon: (polygon.bbox().center().x,
                                                       polygon.bbox().center().y))
    for polygon in areas:
        box = polygon.bbox()
        corners = ", ".join(f"{value * layout.dbu:.3f}"
                            for value in (box.left, box.bottom, box.right, box.top))
        print(f"LU.b at {rule_common.place(layout, box)}: {polygon.area() * square_um:.3f} um2 "
              f"of N+ beyond {TIE_REACH:g} um of a substrate tie, box ({corners})")
    return len(areas)


rule_common.run(check, "LU.b", globals())
