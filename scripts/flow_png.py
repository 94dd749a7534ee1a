import argparse
import os
import sys

import klayout.lay as lay

FINAL_GDS = "build/flow/results/sky130hd/sequencer/base/6_final.gds"

# Device layers stay faint so that the routing reads at a few hundred pixels
SHOWN = {
    "diff": 0.3, "poly": 0.3, "li1": 0.5,
    "met1": 1.0, "via": 1.0, "met2": 1.0, "via2": 1.0, "met3": 1.0, "via3": 1.0,
    "met4": 1.0, "via4": 1.0, "met5": 1.0, "prBoundary": 1.0,
}


def faded(colour, weight):
    channels = [(colour >> shift) & 0xff for shift in (16, 8, 0)]
    red, green, blue = (round(255 - weight * (255 - channel)) for channel in channels)
    return (red << 16) | (green << 8) | blue


def main():
    parser = argparse.ArgumentParser(description="Render the routed sequencer from the flow's final GDS.")
    parser.add_argument("png")
    parser.add_argument("--gds", default=FINAL_GDS)
    parser.add_argument("--size", type=int, default=480, help="image width and height in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"flow_png: no {args.gds}, run benches/flow.sh first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # LAYERS
    for layer in view.each_layer():
        name, _, purpose = layer.name.partition(".")
        weight = SHOWN.get(name)
        if weight is None or not purpose.startswith(("drawing", "boundary")):
            layer.visible = False
            continue
        layer.fill_color = faded(layer.fill_color, weight)
        layer.frame_color = faded(layer.frame_color, weight)
        if name == "prBoundary":
            layer.dither_pattern = 1  # hollow

    view.save_image(args.png, args.size, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
