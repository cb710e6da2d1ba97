# Layout picture from the GDS

import argparse
import os

import klayout.lay as lay

PDK = os.environ.get("PDK_ROOT", "/usr/local/share/pdk")
LYP = os.path.join(PDK, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "86/20"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LYP)

    # show the drawn layers only, to keep the picture readable and small
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = f"{node.source_layer}/{node.source_datatype}"
        node.visible = source in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    print(f"writing {args.png}, {args.width} x {height} pixels")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
