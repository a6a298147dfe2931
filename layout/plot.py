"""Pictures of the drawn blocks for the README: one PNG a block and the three side by side.

Run with the Python that has the klayout module ($PYTHON_EXE), after `make layout`.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["euryldo_ea", "euryldo_buf", "euryldo_fda"]
GAP_UM = 10.0


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


def side_by_side(sources, gds):
    row = db.Layout()
    row.dbu = 0.001
    top = row.create_cell("euryldo_core_row")
    x = 0.0
    for path in sources:
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        target = row.create_cell(cell.name)
        target.copy_tree(cell)
        bbox = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - bbox.left, -bbox.bottom)))
        x += bbox.width() + GAP_UM
    row.write(gds)


def main(build, out):
    sources = [os.path.join(build, name + ".gds") for name in BLOCKS]
    for path in sources:
        if not os.path.isfile(path):
            sys.exit("no layout %s; run make layout first" % path)
    for name, path in zip(BLOCKS, sources):
        render(path, os.path.join(out, "layout_%s.png" % name.split("_")[1]), 400)
    row = os.path.join(build, "core_row.gds")
    side_by_side(sources, row)
    render(row, os.path.join(out, "layout_core.png"), 800)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout", sys.argv[2] if len(sys.argv) > 2 else "doc")
