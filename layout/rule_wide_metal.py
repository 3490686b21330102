# Wide-metal spacing on the flat top cell
# klayout -zz -r layout/rule_wide_metal.py -rd gds=FILE [-rd top=CELL]
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rule_common  # noqa: E402

METALS = [("Metal1", 8, "M1"), ("Metal2", 10, "M2"), ("Metal3", 30, "M3"), ("Metal4", 50, "M4"),
          ("Metal5", 67, "M5"), ("TopMetal2", 134, "TM2")]

# rule suffix, line wider than, parallel run more than, min space (um)
RULES = {
    "M1": [("e", 0.3, 1.0, 0.22), ("f", 10.0, 10.0, 0.6)],
    "M2": [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)],
    "M3": [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)],
    "M4": [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)],
    "M5": [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)],
    "TM2": [("bR", 5.0, 50.0, 5.0)],
}


def dbu(layout, value):
    return int(round(value / layout.dbu))


def wide_space(layout, metal, width, run, space):
    """Edge pairs closer than space between the sides of the wide parts and any metal edge."""
    half = dbu(layout, width / 2)

    # Shrinking by half the width and growing back keeps exactly the parts wider than the
    # threshold. Only their sides on the metal outline count, not the cuts into narrow metal.
    wide = metal.sized(-half).sized(half)
    wide_sides = wide.edges() & metal.edges()

    # More than the run means at least one database unit more. Projection metrics keep each pair
    # to the stretch where the edges face each other, which is where the run is measured.
    pairs = wide_sides.separation_check(
        metal.edges(), dbu(layout, space), False, pya.Edges.Projection, None,
        dbu(layout, run) + 1, None, pya.Edges.NeverIncludeZeroDistance)

    # Two wide lines face each other in both directions, so keep one pair per place.
    unique = {}
    for pair in pairs.each():
        unique.setdefault(pair.bbox().to_s(), pair)
    return list(unique.values())


def run_length(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    dx, dy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    along = [point.x * dx + point.y * dy for point in (first.p1, first.p2)]
    other = [point.x * dx + point.y * dy for point in (second.p1, second.p2)]
    return max(0.0, min(max(along), max(other)) - max(min(along), min(other)))


def check(path, top_name):
    layout, top = rule_common.load_flat_top(path, top_name)
    metals = [(name, short, rule_common.region(layout, top, name, number, 0, True))
              for name, number, short in METALS]

    # The kit leaves IND regions out of TM2.bR, and this check does not. The core draws no
    # inductor, so a coil drawn on TopMetal2 later needs that exception here.
    violations = []
    for name, short, metal in metals:
        print(f"{name}: {metal.count()} shapes")
        for suffix, width, run, space in RULES[short]:
            for pair in wide_space(layout, metal, width, run, space):
                box = pair.bbox()
                violations.append((f"{short}.{suffix}", box.center().x, box.center().y, name,
                                   pair.distance() * layout.dbu, run_length(pair) * layout.dbu,
                                   width, space, box))

    violations.sort(key=lambda item: (item[0], item[1], item[2]))
    for rule, _, _, name, distance, length, width, space, box in violations:
        print(f"{rule} at {rule_common.place(layout, box)}: space {distance:.3f} um < {space:g} um "
              f"over {length:.3f} um beside {name} wider than {width:g} um")
    return len(violations)


rule_common.run(check, "wide-metal spacing", globals())
