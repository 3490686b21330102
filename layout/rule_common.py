"""GDS reading and reporting shared by the project's own rule scripts, run under KLayout."""

import os
import sys

import pya

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load_flat_top(path, top_name=None):
    """Read a GDS file and return its layout and the flattened top cell."""
    if not path:
        raise RuleError("no GDS file given (-rd gds=FILE)")
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file (no HEADER record)")

    # Unregister every PCell library before reading. With the kit on KLAYOUT_PATH, KLayout
    # would otherwise rebuild the kit's cells from the installed library instead of taking
    # the shapes stored in the file.
    for library_id in list(pya.Library.library_ids()):
        pya.Library.library_by_id(library_id).unregister()

    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    tops = layout.top_cells()
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    elif len(tops) == 1:
        top = tops[0]
    elif not tops:
        raise RuleError(f"{path}: no top cell")
    else:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path}: several top cells ({names}), name one with -rd top=NAME")

    top.flatten(True)
    return layout, top


def region(layout, top, name, number, datatype, required):
    """Merged shapes of one layer in the flat top cell. A required layer must hold shapes."""
    index = layout.find_layer(number, datatype)
    shapes = pya.Region() if index is None else pya.Region(top.shapes(index))
    if required and shapes.is_empty():
        raise RuleError(f"missing layer {name} ({number}/{datatype}) in {top.name}")
    return shapes.merged()


def um(layout, value):
    return value * layout.dbu


def place(layout, box):
    """Centre of a box as '(x, y) um'."""
    center = box.center()
    return f"({um(layout, center.x):.3f}, {um(layout, center.y):.3f}) um"


def run(check, title, variables):
    """Run a check on the -rd variables of the KLayout call and exit with its verdict."""
    try:
        count = check(variables.get("gds"), variables.get("top"))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"{title}: not run")
        sys.exit(2)
    print(f"{title}: {count} violations")
    sys.exit(1 if count else 0)
