"""Render a GDS cell to PNG with the kit's layer colours: klayout -zz -r tools/snapshot.py -rd gds=X -rd png=Y"""
import os
import sys

import klayout.lay as lay

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from cellkit import kit  # noqa: E402

view = lay.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
view.load_layer_props(str(kit.path(kit.LAYER_PROPS)))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1100)  # noqa: F821
