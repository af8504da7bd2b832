# ==============================================================================
# png.py -- picture of the OTA core layout for the datasheet
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
source = globals().get("gds", "build/gds/ota_core.gds")
target = globals().get("png", "doc/ota_core_layout.png")
props  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown, the rest are hidden to keep the picture legible
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}

# ------------------------------------------------------------------------------
# Render
# ------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

layout = view.cellview(0).layout()
node = view.begin_layers()
while not node.at_end():
    entry = node.current()
    index = entry.layer_index()
    info = layout.get_info(index) if index >= 0 else None
    entry.visible = info is not None and (info.layer, info.datatype) in SHOWN
    node.next()

view.zoom_fit()
view.save_image(target, 560, 1000)
print(f"{target}: {os.path.getsize(target)} bytes")
