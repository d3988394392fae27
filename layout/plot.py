#!/usr/bin/env python3
"""PNG of the drawn DOCCIII with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Only the layers a reader needs, so the devices and the wiring stay legible.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "layout" / "pelif_docciii.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "pelif_docciii_layout.png")
    parser.add_argument("--width", type=int, default=520)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"plot: no such layout: {args.gds}")
    if not KIT_LAYERS.is_file():
        sys.exit(f"plot: no layer properties at {KIT_LAYERS}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(KIT_LAYERS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)
    print(f"{args.out}: {args.width} x {height} px, {args.out.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
