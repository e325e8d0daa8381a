# Layout plot of the sampler's core
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib
matplotlib.use("Agg")
import matplotlib.image as mpimg
import matplotlib.pyplot as plt
from PIL import Image

ACTIV, GATPOLY = (1, 0), (5, 0)
PAIR_LAYERS = {(1, 0), (5, 0), (6, 0), (8, 0), (7, 0), (14, 0)}
PAIR_FINGERS = 10
CORE_PIXELS, PAIR_PIXELS = 420, 560

# A strap reaches at least this much further past one side of the diffusion than the
# gate's end cap past the other.
STRAP_UM = 0.1


def read_top(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise ValueError(f"{tops[0].name} is empty")
    return layout, tops[0]


def pair_fingers(layout, top, core):
    """Gates of the input pair from left to right, each 'A', 'B' or 'D'."""
    region = lambda spec: db.Region(top.begin_shapes_rec(layout.layer(*spec)))
    window = db.Region(core.to_itype(layout.dbu))
    activ, poly = region(ACTIV) & window, region(GATPOLY) & window
    gates = sorted((poly & activ).each(), key=lambda gate: gate.bbox().left)

    # The pair is the row of ten single gates of equal length that shares one diffusion.
    rows = {}
    for gate in gates:
        rows.setdefault((gate.bbox().bottom, gate.bbox().height()), []).append(gate)
    rows = [row for row in rows.values() if len(row) == PAIR_FINGERS]
    if len(rows) != 1:
        raise ValueError(f"found {len(rows)} rows of {PAIR_FINGERS} gates in the core, not one input pair")
    row = rows[0]

    # A gate strapped below its diffusion takes vref, one strapped above takes din,
    # and the outermost two are the dummies.
    merged = poly.merged()
    fingers = []
    for index, gate in enumerate(row):
        box = gate.bbox()
        strap = next(shape.bbox() for shape in merged.each() if shape.bbox().contains(box.center()))
        below = (box.bottom - strap.bottom) * layout.dbu
        above = (strap.top - box.top) * layout.dbu
        if index in (0, len(row) - 1):
            kind = "D"
        elif below > above + STRAP_UM:
            kind = "A"
        elif above > below + STRAP_UM:
            kind = "B"
        else:
            raise ValueError(f"gate {index} of the pair reaches {below:.2f} um below and {above:.2f} um above its diffusion")
        fingers.append((kind, box.to_dtype(layout.dbu)))
    return fingers


def render(path, lyp, top, box, visible, width, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(path, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    view.load_layer_props(lyp)
    view.max_hier()

    # Show only the chosen layers, if any are chosen
    if visible:
        iterator = view.begin_layers()
        while not iterator.at_end():
            properties = iterator.current()
            properties.visible = (properties.source_layer, properties.source_datatype) in visible
            view.set_layer_properties(iterator, properties)
            iterator.next()
    view.zoom_box(box)
    view.save_image(out, width, int(width * box.height() / box.width()))


def scale_bar(axes, box, length):
    x = box.left + 0.4
    y = box.bottom + 0.35
    axes.plot([x, x + length], [y, y], color="black", linewidth=3, solid_capstyle="butt")
    axes.text(x + length / 2, y + 0.15, f"{length:g} um", ha="center", va="bottom", fontsize=9,
              bbox=dict(facecolor="white", edgecolor="none", pad=1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--name", help="what the GDS was made from, for the title (default: the GDS path)")
    args = parser.parse_args()
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties at {lyp}")

    # Find the core and its input pair
    print(f"plot_layout: reading {args.gds}")
    try:
        layout, top = read_top(args.gds)
        cell_box = top.dbbox()
        core = db.DBox(cell_box.left, cell_box.bottom, cell_box.left + 15.2, cell_box.top)
        fingers = pair_fingers(layout, top, core)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"plot_layout: {error}")
    order = "".join(kind for kind, _ in fingers)
    if order[1:-1] != "AABBBBAA":
        sys.exit(f"plot_layout: the input pair reads {order}, not DAABBBBAAD")
    print(f"plot_layout: {top.name} {cell_box.width():.2f} x {cell_box.height():.2f} um, input pair {order}")
    left = min(box.left for _, box in fingers) - 0.6
    right = max(box.right for _, box in fingers) + 0.6
    bottom = min(box.bottom for _, box in fingers)
    pair = db.DBox(left, bottom - 1.6, right, bottom + 3.6)

    # Render the core with every layer and the pair with its devices' layers
    with tempfile.TemporaryDirectory() as folder:
        images = []
        for box, visible, width in ((core, None, CORE_PIXELS), (pair, PAIR_LAYERS, PAIR_PIXELS)):
            image = os.path.join(folder, f"{len(images)}.png")
            render(args.gds, lyp, top, box, visible, width, image)
            images.append(mpimg.imread(image))

    # Draw both with axes in um, the fingers named and a scale bar each
    figure, (core_axes, pair_axes) = plt.subplots(1, 2, figsize=(11, 6.2), dpi=80,
                                                  gridspec_kw={"width_ratios": [1, 1.25]})
    for axes, image, box in ((core_axes, images[0], core), (pair_axes, images[1], pair)):
        axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
    core_axes.add_patch(plt.Rectangle((pair.left, pair.bottom), pair.width(), pair.height(),
                                      fill=False, edgecolor="black", linewidth=1.2, linestyle="--"))
    core_axes.set_title("core: tail, input pair, latch, reset and buffers", fontsize=10)
    scale_bar(core_axes, core, 2)
    for kind, box in fingers:
        pair_axes.text(box.center().x, pair.top - 0.45, kind, ha="center", va="bottom", fontsize=12,
                       fontweight="bold", bbox=dict(facecolor="white", edgecolor="none", pad=0.5))
    pair_axes.set_title("input pair: A vref (strapped below), B din (strapped above), D dummy",
                        fontsize=10)
    scale_bar(pair_axes, pair, 1)
    name = args.name or args.gds
    figure.suptitle(f"Sampler layout, {cell_box.width():.1f} by {cell_box.height():.1f} um cell, "
                    f"input pair {order[1:-1]} with a dummy at each end\nfrom {name}", fontsize=11)
    figure.tight_layout()

    # Keep the file small: the layer colours fit a palette
    print(f"plot_layout: writing {args.output}")
    with tempfile.TemporaryDirectory() as folder:
        full = os.path.join(folder, "full.png")
        figure.savefig(full)
        Image.open(full).convert("RGB").quantize(colors=128).save(args.output, optimize=True)


if __name__ == "__main__":
    main()
