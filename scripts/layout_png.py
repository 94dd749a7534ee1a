import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG in the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1600, help="image height in pixels")
    parser.add_argument("--hide", default="nwell,nsdm,psdm,npc,hvtp,areaid",
                        help="layer names left out, comma separated")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()

    # Implants and wells hide the devices at this scale
    hidden = [name for name in args.hide.split(",") if name]
    for layer in view.each_layer():
        if any(name in layer.name.lower() for name in hidden):
            layer.visible = False

    box = view.active_cellview().cell.dbbox()
    width = max(1, round(args.height * box.width() / box.height()))
    view.save_image(args.png, width, args.height)


if __name__ == "__main__":
    main()
