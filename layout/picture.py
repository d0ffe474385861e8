"""Picture of the drawn cells in one PNG, placed roughly as the macro's floorplan has them."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1200, 900
GAP_UM = 10.0
MACRO_HEIGHT = 900

# Centre column from the bottom up; the limiter left of the quad, the bias right of the Gm pair
COLUMN = ["rf_input", "gm_pair", "quad", "if_buffer"]
BESIDE = {"lo_limiter": ("quad", -1), "bias": ("gm_pair", 1)}


def save(layout, top, target, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)
    print(f"wrote {target} from layout {index}")


def macro(source, target):
    """The placed and wired macro alone, in the proportions of its own box."""
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if [cell.name for cell in tops] != ["doubal"]:
        sys.exit(f"expected the top cell doubal, found {[cell.name for cell in tops]}")
    box = tops[0].dbbox()
    height = MACRO_HEIGHT
    width = int(round(height * box.width() / box.height())) + 20
    save(layout, tops[0], target, width, height)


def main(arguments):
    if arguments[:1] == ["--macro"]:
        if len(arguments) != 3:
            sys.exit("usage: picture.py --macro doubal.gds picture.png")
        macro(*arguments[1:])
        return
    *sources, target = arguments
    layout = db.Layout()
    for source in sources:
        layout.read(source)
    names = [os.path.splitext(os.path.basename(source))[0] for source in sources]
    cells = {name: layout.cell(name) for name in names}
    missing = [name for name, cell in cells.items() if cell is None]
    unknown = [name for name in names if name not in COLUMN and name not in BESIDE]
    if missing or unknown or len(layout.top_cells()) != len(names):
        sys.exit(f"expected top cells {names}, found {[cell.name for cell in layout.top_cells()]}")

    top = layout.create_cell("cells")
    placed = {}
    y = 0.0
    for name in COLUMN:
        if name in cells:
            box = cells[name].dbbox()
            placed[name] = db.DBox(-box.width() / 2, y, box.width() / 2, y + box.height())
            top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(-box.width() / 2 - box.left, y - box.bottom)))
            y += box.height() + GAP_UM
    for name, (neighbour, side) in BESIDE.items():
        if name not in cells:
            continue
        box = cells[name].dbbox()
        anchor = placed.get(neighbour, db.DBox(0, 0, 0, 0))
        x = anchor.right + GAP_UM if side > 0 else anchor.left - GAP_UM - box.width()
        bottom = anchor.center().y - box.height() / 2
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x - box.left, bottom - box.bottom)))

    save(layout, top, target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1:])
