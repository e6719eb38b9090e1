import sys

import klayout.lay as lay

# layers shown, in drawing order, with their colours
LAYERS = [
    ((64, 20), 0x8080ff, "nwell"),
    ((65, 20), 0x00c000, "diff"),
    ((66, 20), 0xff0000, "poly"),
    ((67, 20), 0xc080ff, "li1"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xff40ff, "met2"),
    ((70, 20), 0x00c0c0, "met3"),
    ((89, 44), 0xffc000, "capm"),
    ((71, 20), 0xc0c000, "met4"),
    ((72, 20), 0xff8000, "met5"),
]


def main():
    if len(sys.argv) != 4:
        print("usage: plot.py LAYOUT.gds OUTPUT.png WIDTH_PIXELS", file=sys.stderr)
        return 2
    source, target, width = sys.argv[1], sys.argv[2], int(sys.argv[3])

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
