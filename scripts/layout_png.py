"""Write a small PNG of each drawn cell from the GDS that the build writes."""
import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    scale = size / max(box.width(), box.height())
    width, height = max(1, round(scale * box.width())), max(1, round(scale * box.height()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("-o", "--out", type=pathlib.Path, required=True, help="folder for the PNGs")
    parser.add_argument("--size", type=int, default=480, help="longer side in pixels")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for gds in args.gds:
        if not gds.is_file():
            raise SystemExit(f"{gds}: no such GDS")
        render(gds, args.out / f"{gds.stem}.png", args.size)


if __name__ == "__main__":
    main()
