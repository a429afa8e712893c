# ============================================================================
# rm_rings_png.py    picture of the drawn ring core
# ============================================================================
# Run as: klayout -zz -r layout/rm_rings_png.py (KLAYOUT_PATH as for the GDS)

import os

import pya

GDS    = "build/gds/rm_rings.gds"
OUT    = "doc/rm_rings_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = 900    # pixels, which keeps the file well under 150 kB

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.max_hier()

# markers and text layers add clutter at this scale
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63, 40, 111, 128) or layer.source_datatype in (2, 25):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(OUT, WIDTH, height)
print(f"wrote {OUT} ({WIDTH} x {height})")
