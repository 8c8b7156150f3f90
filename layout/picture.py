# Writes doc/bitcell_array.png from the drawn array, in the kit's layer colours.
# Run as: klayout -zz -r layout/picture.py -rd gds=build/layout/bitcell_array.gds -rd png=doc/bitcell_array.png
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_TABLE = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers shown: Activ, GatPoly, Cont, pSD, NWell, Metal1 to Metal4, Via1 to Via3
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (19, 0), (29, 0), (49, 0)}

# gds and png come from klayout's -rd
for path in (gds, LAYER_TABLE):
    if not os.path.isfile(path):
        raise SystemExit(f"picture: {path} is missing")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_TABLE)
for layer in view.each_layer():
    source = layer.source_layer, layer.source_datatype
    layer.visible = source in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 760)
print(f"picture written to {png}")
