# ==============================================================================
# plot_layout.py   PNG view of a GDS layout
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG file")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, the file's only top cell by default")
    parser.add_argument("--layers", help="KLayout layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no such file {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
        view.select_cell(cell.cell_index(), index)
    elif len(layout.top_cells()) != 1:
        sys.exit(f"plot_layout: {args.gds} has {len(layout.top_cells())} top cells; name one with --cell")
    if args.layers:
        view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
