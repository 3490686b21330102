# Test layouts for the rule scripts, klayout -zz -r draw.py -rd outdir=DIR -rd layouts=NAME:A+B,...
import os

import pya

LAYERS = {
    "Activ": (1, 0), "nSD:block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "PWell:block": (46, 21), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}
CASES = os.path.dirname(os.path.abspath(__file__))


def draw(name, case_names):
    layout = pya.Layout()
    layout.dbu = 0.001

    # A layout of no case file has no cell at all. Case lines are 'LAYER X1 Y1 X2 Y2' in um,
    # 'cell NAME X Y' sends the boxes after it into a child cell placed at (X, Y), and 'top'
    # sends them back to the top cell.
    if case_names:
        top = layout.create_cell("top")
        cell = top
        for case_name in case_names:
            with open(os.path.join(CASES, case_name + ".txt")) as handle:
                for line in handle:
                    words = line.split("#")[0].split()
                    if not words:
                        continue
                    if words[0] == "cell":
                        cell = layout.create_cell(words[1])
                        offset = pya.DTrans(float(words[2]), float(words[3]))
                        top.insert(pya.DCellInstArray(cell.cell_index(), offset))
                    elif words[0] == "top":
                        cell = top
                    else:
                        number, datatype = LAYERS[words[0]]
                        x1, y1, x2, y2 = (float(word) for word in words[1:5])
                        cell.shapes(layout.layer(number, datatype)).insert(pya.DBox(x1, y1, x2, y2))

    layout.write(os.path.join(outdir, name + ".gds"))


for entry in layouts.split(","):
    name, _, cases = entry.partition(":")
    draw(name, [case for case in cases.split("+") if case])
