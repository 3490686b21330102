# Picture of the drawn core for the documents, klayout -zz -r layout/plot.py -rd gds=... -rd png=...
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.zoom_fit()
view.save_image(png, 900, 1100)
