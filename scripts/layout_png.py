#!/usr/bin/env python3
"""Layout pictures of the drawn blocks."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer, datatype, name, colour, dither pattern (0 solid, 1 hollow, 3 dots, 5 and 9 hatches).
# The view draws later entries on top, so the list runs up the stack.
LAYERS = (
    (64, 20, "nwell", 0xbababa, 0),
    (65, 20, "diff", 0x4dac26, 0),
    (65, 44, "tap", 0x4dac26, 0),
    (66, 20, "poly", 0xd7191c, 0),
    (67, 20, "li1", 0x9ecae1, 0),
    (68, 20, "met1", 0x2c7bb6, 0),
    (69, 20, "met2", 0xd01c8b, 0),
    (70, 20, "met3", 0x1b9e77, 3),
    (89, 44, "capm", 0xdfc27d, 0),
    (71, 20, "met4", 0xe08214, 9),
    (72, 20, "met5", 0x7b3294, 1),
)
CAPTION = (255, 0)
SIDE_PX = 480


def scale_bar_um(width_um):
    """A round length near a fifth of the width."""
    for length in (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000):
        if length >= width_um / 5:
            return length
    return 1000


def picture(name):
    gds = ROOT / "build" / "layout" / name / f"{name}.gds"
    out = ROOT / "doc" / "plots" / f"layout_{name}.png"
    if not gds.is_file():
        raise SystemExit(f"layout_png: {gds.relative_to(ROOT)} is missing; run make layout first")

    # Load the block and read its size
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0")
    view.set_config("text-font", "0")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    width, height = box.width(), box.height()

    # Add the caption above the block and the scale bar below it
    bar = scale_bar_um(width)
    margin = 0.08 * max(width, height)
    caption = layout.layer(*CAPTION)
    text = db.DText(f"{name}  {width:.1f} x {height:.1f} um", box.left, box.top + margin * 0.45)
    text.size = margin * 0.45
    top.shapes(caption).insert(text)
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - margin * 0.5)
    ruler.p2 = db.DPoint(box.left + bar, box.bottom - margin * 0.5)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{bar} um"
    view.insert_annotation(ruler)

    # Add a legend row of the layers that the block uses
    present = [entry for entry in LAYERS if layout.find_layer(entry[0], entry[1]) is not None]
    step = (width + margin * 1.6) / max(len(present), 1)
    swatch = margin * 0.35
    for position, (gds_layer, datatype, label, _, _) in enumerate(present):
        x = box.left - margin * 0.8 + position * step
        y = box.bottom - margin * 1.5
        top.shapes(layout.layer(gds_layer, datatype)).insert(db.DBox(x, y, x + swatch, y + swatch))
        legend = db.DText(label, x + swatch * 1.3, y)
        legend.size = swatch
        top.shapes(caption).insert(legend)

    # Colour the layers
    view.clear_layers()
    for gds_layer, datatype, label, colour, dither in LAYERS + ((*CAPTION, "caption", 0x000000, 1),):
        props = lay.LayerPropertiesNode()
        props.source = f"{gds_layer}/{datatype}@{index + 1}"
        props.name = label
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # Fit the picture to the block with its caption and bar
    frame = db.DBox(box.left - margin, box.bottom - margin * 1.8, box.right + margin, box.top + margin)
    scale = SIDE_PX / max(frame.width(), frame.height())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), round(frame.width() * scale), round(frame.height() * scale),
                                 0, 1, 0, frame, False)
    print(f"layout_png: wrote {out.relative_to(ROOT)} ({out.stat().st_size // 1024} kB)")


def main(names):
    if not names:
        raise SystemExit("usage: layout_png.py NAME [NAME ...]")
    for name in names:
        picture(name)


if __name__ == "__main__":
    main(sys.argv[1:])
