#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py   PNG view of a drawn cell
# ---------------------------------------------------------------------------

# Generates doc/plots/CELL_layout.png (make layout-plot).

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------------------
# Layers drawn, bottom to top
# ---------------------------------------------------------------------------

STYLE = [
    # name     layer       fill       dither
    ("dnwell", (64, 18),   0xdfd0a0,  2),
    ("nwell",  (64, 20),   0x9fbfdf,  2),
    ("diff",   (65, 20),   0x3fa03f,  0),
    ("tap",    (65, 44),   0x7fdf7f,  0),
    ("poly",   (66, 20),   0xd02020,  0),
    ("rpm",    (86, 20),   0xe0a0e0,  2),
    ("li",     (67, 20),   0xb080ff,  5),
    ("met1",   (68, 20),   0x2060ff,  5),
    ("met2",   (69, 20),   0xff40ff,  5),
    ("met3",   (70, 20),   0x20c0c0,  5),
    ("capm",   (89, 44),   0xffc000,  9),
    ("met4",   (71, 20),   0xa06000,  9),
    ("note",   (250, 0),   0x000000,  0),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.clear_layers()

    # scale bar and size, on a layer of the view only
    box = top.dbbox()
    width_um, height_um = box.width(), box.height()
    note = layout.layer(250, 0)
    # Large cells get a longer bar and fewer pixels, so the image stays small.
    bar = 10.0 if max(width_um, height_um) < 200 else 50.0
    pixels_per_um = min(14, 1600 / max(width_um, height_um))
    margin = 5.0 * 14 / pixels_per_um
    bar_left, bar_bottom = box.left, box.bottom - 0.6 * margin
    top.shapes(note).insert(db.DBox(bar_left, bar_bottom, bar_left + bar, bar_bottom + 0.12 * margin))
    caption = f"{top.name}  {width_um:.1f} x {height_um:.1f} um   (bar {bar:g} um)"
    top.shapes(note).insert(db.DText(caption, db.DTrans(bar_left + 1.2 * bar, bar_bottom)))

    for name, (number, kind), color, dither in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{kind}@1"
        node.name = name
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.0")
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_fit()

    view.save_image_with_options(png, int(width_um * pixels_per_um), int((height_um + margin) * pixels_per_um),
                                 1, 2, 0, db.DBox(), False)
    print(f"{png}: {width_um:.1f} x {height_um:.1f} um")


if __name__ == "__main__":
    main()
