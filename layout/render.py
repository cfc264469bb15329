"""render.py -- a small PNG of a drawn cell, for the datasheet and the README.

    $PYTHON_EXE layout/render.py build/gds/CELL.gds doc/layout/CELL.png [WIDTH]

Draws the cell's GDS with KLayout's Python module and the kit's layer colours (sky130A.lyp under
$PDK_ROOT), all levels of the hierarchy, zoomed to fit, WIDTH pixels wide (default 640) on a white
background. The PNG is generated: `make layout-png` writes it, and it is committed with this
generator named in the README.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: render.py CELL.gds OUT.png [WIDTH]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 640
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"render.py: no {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    height = max(1, int(round(width * box.height() / max(box.width(), 1e-9))))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um ({layout.dbu} um a unit)")


if __name__ == "__main__":
    main(sys.argv)
