# Picture of a layout's main layers: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png
import pya

# layer, colour, dither pattern
STYLE = [
    ((64, 20), 0x7cb342, 2),
    ((65, 44), 0x8d6e63, 0),
    ((65, 20), 0x2e7d32, 0),
    ((66, 20), 0xe53935, 0),
    ((66, 13), 0x6a1b9a, 0),
    ((68, 20), 0x1e88e5, 3),
    ((69, 20), 0xf9a825, 5),
    ((70, 20), 0x00897b, 9),
    ((89, 44), 0x37474f, 6),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
width = int(globals().get("width", "1000"))
cell = view.active_cellview().cell
box = cell.dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
