# PNG of a cell's layout: klayout -zz -r layout/snapshot.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL_layout.png
import pya

# layer, datatype, colour, dither pattern; drawn bottom to top
LAYERS = [
    (31, 0, 0xC8E6C9, 1), (1, 0, 0x4CAF50, 5), (14, 0, 0xFFC107, 1), (5, 0, 0xE53935, 0),
    (6, 0, 0x000000, 0), (8, 0, 0x1E88E5, 3), (19, 0, 0x6A1B9A, 0), (10, 0, 0xAB47BC, 2),
    (29, 0, 0x4E342E, 0), (30, 0, 0xFF7043, 4),
]
LABELS = [(8, 25), (10, 25)]

try:
    width
except NameError:
    width = 1200

view = pya.LayoutView(True)
view.load_layout(gds, False)
view.max_hier()

# only the port labels are shown; the PCells' own texts are dropped from the copy in memory
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in LABELS:
        for cell in layout.each_cell():
            for text in list(cell.shapes(index).each(pya.Shapes.STexts)):
                cell.shapes(index).erase(text)

view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", "0.3")
view.clear_layers()
for number, datatype, colour, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
for number, datatype in LABELS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)

box = view.cellview(0).cell.dbbox().enlarged(1.0, 0.3)
height = round(int(width) * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, int(width), height)
