# Generates doc/core_layout.png from build/gds/core.gds
import os

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {"pSD", "nSD", "EXTBlock", "SalBlock", "TRANS", "HeatRes", "HeatTrans", "Substrate", "Activ.mask"}

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "core.gds"), True)
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    if layer.source_layer_index < 0 and layer.name.split(".")[0] in HIDDEN:
        layer.visible = False
    if any(layer.name.startswith(name) for name in HIDDEN):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 900, 700)
