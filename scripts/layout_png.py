# Output stage layout picture
# Generates doc/layout.png from build/gds/sublume_output.gds (run by make layout-png).

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
SIZE_LIMIT = 200 * 1024


def round_length(span):
    """Largest 1, 2 or 5 times a power of ten that fits in a fifth of the span."""
    target = span / 5
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sublume_output.gds"
    picture = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: cannot read {gds}")

    # Load the layout with the PDK's layer colours
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        print(f"layout_png: no {properties}, using KLayout's own colours")
        view.add_missing_layers()
    view.max_hier()

    # Check that the top cell holds something
    top = view.cellview(0).cell
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png: {gds} has an empty top cell")
    print(f"layout_png: cell {top.name}, {box.width():.2f} x {box.height():.2f} um")

    # Add a scale bar under the cell
    length = round_length(box.width())
    gap = 0.06 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - gap)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - gap)
    ruler.style = lay.Annotation.StyleRuler
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    # Frame the cell and the bar, and keep the picture small
    frame = box.enlarged(0.04 * box.width(), 0.04 * box.height())
    frame += db.DPoint(box.left, box.bottom - 2.5 * gap)
    height = max(200, round(WIDTH * frame.height() / frame.width()))
    print(f"layout_png: writing {picture}, {WIDTH} x {height} px")
    os.makedirs(os.path.dirname(picture) or ".", exist_ok=True)
    view.save_image_with_options(picture, WIDTH, height, 1, 1, 0, frame, False)
    size = os.path.getsize(picture)
    print(f"layout_png: {size // 1024} kB")
    if size > SIZE_LIMIT:
        sys.exit(f"layout_png: {picture} is {size // 1024} kB, over {SIZE_LIMIT // 1024} kB")


if __name__ == "__main__":
    main()
