import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG through KLayout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ditan_core")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.exists(args.layers):
        view.load_layer_props(args.layers)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"{args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"rendered {os.path.abspath(args.gds)} cell {args.cell} "
          f"({box.width():.1f} x {box.height():.1f} um) to {args.png}")


if __name__ == "__main__":
    main()
