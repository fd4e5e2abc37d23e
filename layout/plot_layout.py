# Picture of a drawn cell for the docs: plot_layout.py GDS PNG (make layout-png)
import sys
import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype): name, fill colour; drawn bottom to top
LAYERS = [
    ((64, 20), "nwell", 0xd0d0d0),
    ((65, 20), "diff", 0x40a040),
    ((65, 44), "tap", 0x208020),
    ((66, 20), "poly", 0xd03030),
    ((67, 20), "li1", 0x9060c0),
    ((68, 20), "met1", 0x3070e0),
    ((69, 20), "met2", 0xe070c0),
    ((70, 20), "met3", 0x30b0b0),
    ((89, 44), "capm", 0xe0a020),
    ((71, 20), "met4", 0x707070),
    ((72, 20), "met5", 0xa0a040),
]


def main(gds, png, width=1000, height=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if name in ("met4", "met5") else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    box = view.cellview(index).cell.dbbox()
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um drawn at {width} x {height} pixels")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
