# klayout -zz -r examples/pcell_example.py   (writes build/pcell_example.gds)
import os, sys; sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import klayout.db as db; from cellkit import klayout_lib  # create() registers the library
ly = db.Layout(); top = ly.create_cell("TOP")
inv = klayout_lib.create(ly, "inv", nf=3, wn=0.6, domain="VDD", ring_w=0.34, wp=0.9)
top.insert(db.CellInstArray(inv.cell_index(), db.Trans())); os.makedirs("build", exist_ok=True); ly.write("build/pcell_example.gds")
