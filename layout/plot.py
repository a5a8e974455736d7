import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    layout, image = argv[1], argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layout) or not os.path.isfile(properties):
        print(f"missing {layout} or {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 1400, 980)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
