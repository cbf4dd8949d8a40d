# ==============================================================================
# plot_chain.py   PNG view of the drawn leaves side by side
# ==============================================================================

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
LABEL_LAYER = (255, 0)


def area_um2(cell, dbu):
    box = cell.bbox()
    return box.width() * dbu * box.height() * dbu


def main():
    parser = argparse.ArgumentParser(description="Draw drawn leaves side by side, each named with its area")
    parser.add_argument("gds", nargs="+", help="one GDS file a leaf, in the order drawn from left to right")
    parser.add_argument("--png", required=True)
    parser.add_argument("--layers", help="KLayout layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    chain = db.Layout()
    chain.dbu = 0.001
    top = chain.create_cell("chain")
    label_layer = chain.layer(*LABEL_LAYER)
    text = db.TextGenerator.default_generator()
    leaves = []
    for path in args.gds:
        if not os.path.isfile(path):
            sys.exit(f"plot_chain: no such file {path}")
        leaf = db.Layout()
        leaf.read(path)
        if len(leaf.top_cells()) != 1:
            sys.exit(f"plot_chain: {path} has {len(leaf.top_cells())} top cells")
        leaves.append(leaf)

    # labels scale with the tallest leaf so that they read at any size
    height = max(8.0, 0.05 * max(leaf.top_cell().dbbox().height() for leaf in leaves))
    x = 0.0
    for leaf in leaves:
        source = leaf.top_cell()
        target = chain.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))

        words = f"{source.name}  {area_um2(source, leaf.dbu):,.0f} um2"
        region = text.text(words, chain.dbu, height).moved(db.Point(round(x / chain.dbu), round(-2.0 * height / chain.dbu)))
        top.shapes(label_layer).insert(region)
        x += max(box.width(), region.bbox().width() * chain.dbu) + max(GAP_UM, 2.0 * height)

    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "chain.gds")
        chain.write(merged)
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        index = view.load_layout(merged, True)
        if args.layers:
            view.load_layer_props(args.layers)
        label = lay.LayerPropertiesNode()
        label.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@{index + 1}"
        label.fill_color = 0x000000
        label.frame_color = 0x000000
        label.dither_pattern = 0
        view.insert_layer(view.end_layers(), label)
        view.max_hier()
        view.zoom_fit()
        view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
