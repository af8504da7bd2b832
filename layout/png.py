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
PINS = [(70, 16), (71, 16)]

SCALE_UM = 20       # length of the scale bar
STAGGER  = 6        # label rows beside the cell, so that neighbours do not overlap
ROW_UM   = 3.5
SIDE_UM  = 6.0      # leader length at the left and right edges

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

# port names on leaders out of the edge each pin sits on
edges = {"bottom": [], "top": [], "left": [], "right": []}
for layer, datatype in PINS:
    pin = layout.find_layer(layer, datatype)
    if pin is None:
        continue
    for shape in top.shapes(pin).each():
        if shape.is_text():
            # metal 3 pins end trunks at the bottom or top, metal 4 pins end bars at the sides
            x, y = shape.text_dpos.x, shape.text_dpos.y
            if layer == 70:
                edge = "bottom" if y - box.bottom < box.top - y else "top"
            else:
                edge = "left" if x - box.left < box.right - x else "right"
            edges[edge].append((x, y, shape.text_string))

for edge, pins in edges.items():
    vertical = edge in ("bottom", "top")
    for k, (x, y, name) in enumerate(sorted(pins)):
        leader = pya.Annotation()
        reach = ROW_UM * (1 + k % STAGGER)
        if edge == "bottom":
            leader.p1, leader.p2 = pya.DPoint(x, box.bottom), pya.DPoint(x, box.bottom - reach)
        elif edge == "top":
            leader.p1, leader.p2 = pya.DPoint(x, box.top), pya.DPoint(x, box.top + reach)
        elif edge == "left":
            leader.p1, leader.p2 = pya.DPoint(box.left, y), pya.DPoint(box.left - SIDE_UM, y)
        else:
            leader.p1, leader.p2 = pya.DPoint(box.right, y), pya.DPoint(box.right + SIDE_UM, y)
        leader.style = pya.Annotation.StyleLine
        leader.fmt = name
        leader.main_position = pya.Annotation.PositionP2
        if edge == "bottom":
            leader.main_yalign = pya.Annotation.AlignTop
        elif edge == "top":
            leader.main_yalign = pya.Annotation.AlignBottom
        else:
            leader.main_xalign = (pya.Annotation.AlignRight if edge == "left"
                                  else pya.Annotation.AlignLeft)
        view.insert_annotation(leader)

# scale bar under the labels
bar_y = box.bottom - ROW_UM * (STAGGER + 2)
bar = pya.Annotation()
bar.p1 = pya.DPoint(box.left, bar_y)
bar.p2 = pya.DPoint(box.left + SCALE_UM, bar_y)
bar.style = pya.Annotation.StyleRuler
bar.fmt = f"{SCALE_UM} um"
view.insert_annotation(bar)

top_y = box.top + (ROW_UM * (STAGGER + 1) if edges["top"] else 2)
view.zoom_box(pya.DBox(box.left - SIDE_UM - 8, bar_y - 4, box.right + SIDE_UM + 8, top_y))
view.save_image(target, 1100, 1500)
print(f"{target}: {os.path.getsize(target)} bytes")
