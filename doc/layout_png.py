# Draws a PNG of a GDS: $PYTHON_EXE doc/layout_png.py build/binmod_macro.gds doc/binmod_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# IHP SG13G2 layer numbers, drawn from the bottom up
layers = [
    ((31, 0), "NWell", 0xd8d860, 0),
    ((1, 0), "Activ", 0x30b030, 0),
    ((14, 0), "pSD", 0xe0a040, 2),
    ((5, 0), "GatPoly", 0xd03030, 0),
    ((8, 0), "Metal1", 0x4060ff, 0),
    ((10, 0), "Metal2", 0xd040d0, 0),
    ((30, 0), "Metal3", 0x20c0c0, 0),
    ((50, 0), "Metal4", 0xf09020, 0),
    ((67, 0), "Metal5", 0x80c040, 0),
    ((36, 0), "MIM", 0xa0a0a0, 2),
    ((126, 0), "TopMetal1", 0x606060, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), name, color, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

bbox = view.cellview(index).layout().top_cell().dbbox()
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
height = int(width * bbox.height() / bbox.width()) + 40
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height} px)")
