# Generated output: doc/knivel_core.png is written by this script from build/layout/knivel_core.gds.
import sys

import klayout.lay as lay

LAYERS = [
    (64, 20, "#b0b0b0", "nwell"),
    (65, 20, "#3cb371", "diff"),
    (65, 44, "#3cb371", "tap"),
    (66, 20, "#d62728", "poly"),
    (66, 13, "#ff7f0e", "poly resistor"),
    (67, 20, "#8c564b", "li"),
    (68, 20, "#1f77b4", "met1"),
    (69, 20, "#9467bd", "met2"),
    (70, 20, "#17becf", "met3"),
    (71, 20, "#bcbd22", "met4"),
    (83, 44, "#000000", "text"),
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(gds, True)
    view.max_hier()
    for layer, datatype, color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1000)
