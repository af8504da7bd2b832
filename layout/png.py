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
PIN = (70, 16)

SCALE_UM = 20       # length of the scale bar
STAGGER  = 6        # label rows below the cell, so that neighbours do not overlap
ROW_UM   = 3.5

# ------------------------------------------------------------------------------
# Render
# ------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
view.max_hier()

layout = view.cellview(0).layout()
top = view.cellview(0).cell
node = view.begin_layers()
while not node.at_end():
    entry = node.current()
    index = entry.layer_index()
    info = layout.get_info(index) if index >= 0 else None
    entry.visible = info is not None and (info.layer, info.datatype) in SHOWN
    node.next()

box = top.dbbox()

# port names on leaders below their trunks
pin = layout.find_layer(*PIN)
labels = []
if pin is not None:
    for shape in top.shapes(pin).each():
        if shape.is_text():
            labels.append((shape.text_dpos.x, shape.text_string))
for k, (x, name) in enumerate(sorted(labels)):
    leader = pya.Annotation()
    leader.p1 = pya.DPoint(x, box.bottom)
    leader.p2 = pya.DPoint(x, box.bottom - ROW_UM * (1 + k % STAGGER))
    leader.style = pya.Annotation.StyleLine
    leader.fmt = name
    leader.main_position = pya.Annotation.PositionP2
    leader.main_yalign = pya.Annotation.AlignTop
    view.insert_annotation(leader)

# scale bar under the labels
bar_y = box.bottom - ROW_UM * (STAGGER + 2)
bar = pya.Annotation()
bar.p1 = pya.DPoint(box.left, bar_y)
bar.p2 = pya.DPoint(box.left + SCALE_UM, bar_y)
bar.style = pya.Annotation.StyleRuler
bar.fmt = f"{SCALE_UM} um"
view.insert_annotation(bar)

view.zoom_box(pya.DBox(box.left - 4, bar_y - 4, box.right + 4, box.top + 2))
view.save_image(target, 1100, 1500)
print(f"{target}: {os.path.getsize(target)} bytes")
