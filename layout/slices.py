import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from dh_bitcell import BOUNDARY, new_layout

# SLICES FOR THE PLOTS
# One column slice (dh_outlatch, dh_colsa and dh_blpre from left to right, its right edge where the
# array begins) and one row slice (dh_trigdrv, its top edge where the array begins, over dh_wldrv),
# each placed by abutment of the leaves' boundaries. The macro's own assembly places them the same way.
# The row slice is turned a quarter clockwise for the plot, so that the array's edge is on the right
# in both plots.
COLUMN = ("dh_outlatch", "dh_colsa", "dh_blpre")
ROW = ("dh_trigdrv", "dh_wldrv")


def frame(cell):
    """The leaf's boundary box in um."""
    layer = cell.layout().find_layer(*BOUNDARY)
    if layer is None or cell.shapes(layer).is_empty():
        raise SystemExit(f"{cell.name} has no boundary")
    return cell.dbbox_per_layer(layer)


def slice_cell(layout, gds_folder, name, leaves, horizontal):
    top = layout.create_cell(name)
    position = 0.0
    for leaf in leaves:
        source = db.Layout()
        source.read(str(Path(gds_folder) / f"{leaf}.gds"))
        cell = layout.create_cell(leaf)
        cell.copy_tree(source.cell(leaf))
        box = frame(cell)
        if horizontal:
            place = db.DTrans(position - box.left, -box.bottom)
            position += box.width()
        else:
            position -= box.height()
            place = db.DTrans(-box.left, position - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), place))
    return top


def main(gds_folder, out_folder):
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    for name, leaves, horizontal in (("dh_column_slice", COLUMN, True), ("dh_row_slice", ROW, False)):
        layout = new_layout()
        if horizontal:
            slice_cell(layout, gds_folder, name, leaves, horizontal)
        else:
            stack = slice_cell(layout, gds_folder, f"{name}_stack", leaves, horizontal)
            layout.create_cell(name).insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DTrans.R270)))
        layout.write(str(out_folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
