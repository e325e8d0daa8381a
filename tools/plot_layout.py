# Layout plot of a drawn cell
# usage: plot_layout.py CELL.gds OUT.png
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    gds, out = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no {gds}")
    pdk = os.environ.get("PDK_ROOT", "")
    lyp = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties at {lyp}")

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {gds} has {len(tops)} top cells, not one")
    top = tops[0]
    if top.bbox().empty():
        sys.exit(f"plot_layout: {top.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # 800 px across, height in the cell's own proportion
    box = top.dbbox()
    width = 800
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(out, width, height)
    print(f"plot_layout: {top.name} {box.width():.2f} x {box.height():.2f} um to {out}")


if __name__ == "__main__":
    main()
