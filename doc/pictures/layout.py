# PNG of a cell's layout for the documents, from its built GDS:
#   klayout -zz -rd gds=build/gds/duq_lsup_1.gds -rd png=doc/pictures/duq_lsup_1.png -r doc/pictures/layout.py
import os

import klayout.lay as lay

# Activ, GatPoly, Cont, Metal1 to Metal4 with their vias, NWell, ThickGateOx, pSD
SHOWN = {"1/0", "5/0", "6/0", "8/0", "19/0", "10/0", "29/0", "30/0", "49/0", "50/0", "31/0",
         "44/0", "14/0"}

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = f"{properties.source_layer}/{properties.source_datatype}" in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()
# 520 pixels high, as wide as the cell's aspect asks
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, max(200, int(520 * box.width() / box.height()) + 40), 520)
