# Layout picture

import sys
import klayout.db as db
import klayout.lay as lay

# Draw metals and wells in fixed colours, lowest first
LAYERS = [
    ("nwell", 64, 20, 0xb0b0ff),
    ("diff", 65, 20, 0x40c040),
    ("poly", 66, 20, 0xff4040),
    ("li", 67, 20, 0xc080ff),
    ("met1", 68, 20, 0x4080ff),
    ("met2", 69, 20, 0xff80c0),
    ("met3", 70, 20, 0x40e0e0),
    ("capm", 89, 44, 0xffa040),
    ("met4", 71, 20, 0xe0e040),
    ("met5", 72, 20, 0xa0a0a0),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"render: wrote {png} ({width} x {height}) from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: render.py GDS PNG WIDTH HEIGHT")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
