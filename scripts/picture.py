# ==============================================================================
# picture.py
# PNG picture of a built cell in the kit's colours
# ==============================================================================
import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS into a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)

    # the kit's layer properties are read where they lie, never copied
    if not os.environ.get("PDK_ROOT"):
        print("picture: PDK_ROOT is not set", file=sys.stderr)
        return 2
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            print(f"picture: no file {path}", file=sys.stderr)
            return 2

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
