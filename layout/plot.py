"""Picture of drawn blocks side by side, from their GDS files, with the kit's layer colours."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP_UM = 10


def side_by_side(paths):
    """One layout holding each file's top cell, left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0
    for path in paths:
        block = db.Layout()
        block.read(path)
        cell = layout.create_cell(block.top_cell().name)
        cell.copy_tree(block.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP_UM / layout.dbu)
    return layout


def main(png, paths, width=1600, height=700):
    with tempfile.TemporaryDirectory() as folder:
        combined = os.path.join(folder, "blocks.gds")
        side_by_side(paths).write(combined)
        view = lay.LayoutView()
        view.load_layout(combined, True)
        view.load_layer_props(PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py OUT.png BLOCK.gds [BLOCK.gds ...]")
    main(sys.argv[1], sys.argv[2:])
