"""Picture of a drawn cell from its GDS, with the kit's KLayout layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype) drawn in the picture, bottom first
SHOWN = [
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (68, 44),  # via
    (69, 20),  # met2
    (69, 44),  # via2
    (70, 20),  # met3
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ota_core")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no GDS at {args.gds}")
    if not os.path.isfile(args.layers):
        sys.exit(f"plot_layout: no layer properties at {args.layers}")

    layout = db.Layout()
    layout.read(args.gds)
    if layout.cell(args.cell) is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.active_cellview().cell_name = args.cell
    view.max_hier()

    # only the layers above, with the kit's colours
    shown = set(SHOWN)
    found = set()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in shown
        if props.visible:
            found.add(key)
        view.set_layer_properties(layer, props)
        layer.next()
    missing = shown - found
    if missing:
        sys.exit(f"plot_layout: layers missing from {args.layers}: {sorted(missing)}")

    box = layout.cell(args.cell).dbbox()
    height = int(round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(args.png, args.width, height)
    del index
    print(f"plot_layout: {args.png}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
