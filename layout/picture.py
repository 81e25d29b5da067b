import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("gds", nargs="?", default="build/layout/mbf_ota.gds")
    parser.add_argument("png", nargs="?", default="doc/mbf_ota_layout.png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"picture: {args.gds} not found, run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if Path(LAYERS).is_file():
        view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)

    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
