"""Draw the ladder's GDS as a PNG for the documents.

Usage: plot_layout.py LADDER.gds OUT.png
Needs the klayout Python module ($PYTHON_EXE on the project's machines).
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
BACKGROUND = "#ffffff"
BUS_LAYER = (10000, 0)
PATCH_LAYER = (10000, 1)
LABEL_LAYER = (10000, 2)
LABEL_SHARE = 0.022

SOLID = 0
HATCHED = 5

# bottom to top, a layer later in the list is painted over the earlier ones
# the metals are hatched so that the devices under them stay visible
LAYERS = [
    ("nwell", (64, 20), 0xd9ead3, SOLID),
    ("diff", (65, 20), 0x6aa84f, SOLID),
    ("poly", (66, 20), 0xcc0000, SOLID),
    ("li1", (67, 20), 0xb4a7d6, HATCHED),
    ("met1", (68, 20), 0x3d85c6, HATCHED),
    ("met2", (69, 20), 0xe69138, HATCHED),
    ("met3", (70, 20), 0x8e7cc3, HATCHED),
    ("capm", (89, 44), 0x45818e, HATCHED),
]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def s_bus(layout, top):
    """The metal under the top cell's s pin label, merged, so the whole bus on that layer."""
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string.lower() == "s":
                pin = db.Box(shape.text_pos, shape.text_pos).enlarged(1)
                metal = region(layout, top, (layout.get_info(index).layer, 20)).merged()
                return metal.interacting(db.Region(pin))
    return db.Region()


def label_places(layout, top, bus, size):
    """Where to name the array, the drivers and the s bus, from the drawn layers."""
    places = []
    poly = region(layout, top, (66, 20))
    diff = region(layout, top, (65, 20))
    bodies = poly.not_interacting(diff)
    if not bodies.is_empty():
        places.append(("resistor array", bodies.bbox().center()))
        # the drivers are the devices below the array, which leaves out the divider's switch
        outline = top.bbox()
        diff = diff & db.Region(db.Box(outline.left, outline.bottom, outline.right, bodies.bbox().bottom))
    if not diff.is_empty():
        box = diff.bbox()
        places.append(("leg drivers", db.Point(box.center().x, box.bottom - int(1.2 * size))))
    if not bus.is_empty():
        box = bus.bbox()
        places.append(("s bus", db.Point(box.right + 4 * size, box.center().y)))
    return places


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        cellview = view.cellview(view.load_layout(str(gds), False))
    except RuntimeError as error:
        raise SystemExit(f"plot_layout.py: {error}")
    layout, top = cellview.layout(), cellview.cell
    if top is None or top.bbox().empty():
        raise SystemExit(f"plot_layout.py: {gds} holds no drawn top cell")

    # the s bus redrawn solid, and region names as polygons on white patches, on layers of
    # their own in the view only. A text shape would be drawn in a bitmap font that does not
    # scale with the picture.
    bus = s_bus(layout, top)
    top.shapes(layout.layer(*BUS_LAYER)).insert(bus)
    patch_index, label_index = layout.layer(*PATCH_LAYER), layout.layer(*LABEL_LAYER)
    outline = top.bbox()
    size = int(LABEL_SHARE * max(outline.width(), outline.height()))
    generator = db.TextGenerator.default_generator()
    for text, place in label_places(layout, top, bus, size):
        glyphs = generator.text(text, layout.dbu, size * layout.dbu)
        glyphs.move(place - glyphs.bbox().center())
        top.shapes(patch_index).insert(glyphs.bbox().enlarged(size // 4))
        top.shapes(label_index).insert(glyphs)

    view.clear_layers()
    shown = LAYERS + [("s bus", BUS_LAYER, 0x1c2f8c, SOLID), ("patch", PATCH_LAYER, 0xffffff, SOLID),
                      ("label", LABEL_LAYER, 0x000000, SOLID)]
    for name, (number, datatype), colour, pattern in shown:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    drawn = top.dbbox()
    box = drawn.enlarged(0.03 * max(drawn.width(), drawn.height()))
    height = int(round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(png), WIDTH, height, 0, 1, 0, box, False)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: no layout {gds}")
    png.parent.mkdir(parents=True, exist_ok=True)
    draw(gds, png)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"plot_layout.py: no image written to {png}")


if __name__ == "__main__":
    main(sys.argv)
