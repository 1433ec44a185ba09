# Picture of the drawn rotor: klayout -zz -r layout/rotor_png.py -rd gds=GDS -rd png=PNG
import pya

# (layer, datatype): fill colour, drawn bottom to top
LAYERS = [
    ((64, 20), 0xd8e8ff),   # nwell
    ((65, 20), 0x2e9e3e),   # diffusion
    ((66, 20), 0xc03030),   # poly
    ((70, 20), 0x9ab0c8),   # metal 3, the bottom plates
    ((89, 44), 0xe8c070),   # MIM capacitor
    ((68, 20), 0x3050d0),   # metal 1
    ((69, 20), 0xb040c0),   # metal 2
    ((71, 20), 0x202020),   # metal 4, top plates and routes
    ((72, 20), 0xe07020),   # metal 5
]

view = pya.LayoutView()
index = view.load_layout(gds, 0)
layout = view.cellview(index).layout()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (number, datatype), colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.fill_color = 0xff000000 | colour
    node.frame_color = 0xff000000 | colour
    node.dither_pattern = 0
    node.width = 0
    view.insert_layer(view.end_layers(), node)

view.max_hier()
cell = layout.top_cell().dbbox()

# Caption under the cell, so that the picture names its sources
caption = pya.Annotation()
caption.p1 = pya.DPoint(cell.left, cell.bottom - 0.06 * cell.height())
caption.p2 = pya.DPoint(cell.left, cell.bottom - 0.06 * cell.height())
caption.fmt = "Drawn by layout/rotor.py, picture by layout/rotor_png.py (make layout-png)"
caption.style = pya.Annotation.StyleLine
caption.outline = pya.Annotation.OutlineDiag
caption.main_xalign = pya.Annotation.AlignLeft
caption.main_position = pya.Annotation.PositionP1
view.set_config("ruler-color", "#000000")
view.insert_annotation(caption)

box = pya.DBox(cell.left, cell.bottom - 0.1 * cell.height(), cell.right, cell.top)
view.zoom_box(box)
width = 1600
view.save_image_with_options(png, width, int(width * box.height() / box.width()), 1, 1, 0, box, False)
