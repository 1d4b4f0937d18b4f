"""Renders the routed sequencer's GDS to a small PNG, the cells faint and the router's metal in colour."""

import argparse
from pathlib import Path

import klayout.lay as lay

# sky130 GDS layer, datatype, fill colour, and whether the layer is hatched
LAYERS = [
    ((64, 20), 0xe0e0e0, False),   # nwell
    ((65, 20), 0xc8e6c8, False),   # diff
    ((66, 20), 0xf0c8c8, False),   # poly
    ((67, 20), 0xb4b4dc, False),   # li1
    ((68, 20), 0x3070e0, True),    # met1
    ((69, 20), 0xe04040, True),    # met2
    ((70, 20), 0x30a030, True),    # met3
    ((71, 20), 0xd08000, True),    # met4
    ((72, 20), 0x9040c0, True),    # met5
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=480)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, hatched in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if hatched else 1
        props.transparent = hatched
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
