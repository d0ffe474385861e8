"""Picture of the drawn mixer core: the layouts side by side in one PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1000, 560
GAP_UM = 10.0


def main(arguments):
    *sources, target = arguments
    layout = db.Layout()
    for source in sources:
        layout.read(source)
    tops = [cell for cell in layout.top_cells()]
    names = [os.path.splitext(os.path.basename(source))[0] for source in sources]
    order = [layout.cell(name) for name in names]
    if any(cell is None for cell in order) or len(tops) != len(order):
        sys.exit(f"expected top cells {names}, found {[cell.name for cell in tops]}")

    # Side by side, bottoms aligned
    core = layout.create_cell("core")
    x = 0.0
    for cell in order:
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        core.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = core
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    print(f"wrote {target} from layout {index}")


if __name__ == "__main__":
    main(sys.argv[1:])
