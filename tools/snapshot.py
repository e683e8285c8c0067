"""Render a GDS cell to PNG with the kit's layer colours: klayout -zz -r tools/snapshot.py -rd gds=X -rd png=Y"""
import klayout.lay as lay
import os

view = lay.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1100)  # noqa: F821
