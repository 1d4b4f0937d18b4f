"""Renders a GDS to a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" \
    / "sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700, help="largest width in pixels")
    parser.add_argument("--height", type=int, default=900, help="largest height in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).exists():
        raise SystemExit(f"no layout at {args.gds}")
    if not LAYER_PROPERTIES.exists():
        raise SystemExit(f"no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # The picture keeps the cell's own aspect within the largest size.
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = min(args.width / box.width(), args.height / box.height())
    view.save_image(args.png, max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
