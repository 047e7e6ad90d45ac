# Layout picture

import argparse
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
LONG_SIDE = 1200

# Drawing layers, bottom first
# Each entry is name, GDS layer, datatype, colour and KLayout dither pattern.
# The GDS numbers are those of the sky130A Magic technology file, section
# cifinput, style sky130.
LAYERS = [
    ("nwell", 64, 20, 0x8C8C8C, 3),
    ("diff", 65, 20, 0x2CA02C, 5),
    ("tap", 65, 44, 0xA6A600, 9),
    ("poly", 66, 20, 0xD62728, 2),
    ("li1", 67, 20, 0x9467BD, 13),
    ("met1", 68, 20, 0x1F77B4, 26),
    ("met2", 69, 20, 0xFF7F0E, 25),
    ("met3", 70, 20, 0xE377C2, 35),
    ("met4", 71, 20, 0x17BECF, 40),
]

# Legend text goes on a named layer, so that no GDS layer of the cell is drawn with it
TEXT_LAYER = "picture_legend"


def fail(message):
    print("picture: FAIL, " + message, file=sys.stderr)
    sys.exit(1)


def read_cell(gds, name):
    if not os.path.isfile(gds):
        fail("no GDS file " + gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read " + gds + ": " + str(error).splitlines()[0])
    cell = layout.cell(name)
    if cell is None:
        fail("no cell " + name + " in " + gds)
    if cell.bbox().empty():
        fail("cell " + name + " in " + gds + " is empty")
    return layout, cell


def count_shapes(layout, cell):
    counts = {}
    for name, number, datatype, colour, pattern in LAYERS:
        index = layout.find_layer(number, datatype)
        count = 0
        if index is not None:
            shapes = db.RecursiveShapeIterator(layout, cell, index)
            while not shapes.at_end():
                count += 1
                shapes.next()
        counts[name] = count
    return counts


def add_legend(layout, cell, counts):
    # Place a column of swatches to the right of the cell, scaled to its long side
    box = cell.dbbox()
    row = max(box.width(), box.height()) / 18.0
    swatch = 0.6 * row
    left = box.right + row
    top = box.top
    generator = db.TextGenerator.default_generator()
    picture = layout.create_cell(cell.name + "_picture")
    picture.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    text_index = layout.layer(db.LayerInfo(TEXT_LAYER))

    def write(text, x, y, height):
        glyphs = generator.text(text, layout.dbu, height / 0.7)
        glyphs.move(int(round(x / layout.dbu)), int(round(y / layout.dbu)))
        picture.shapes(text_index).insert(glyphs)

    # Write the heading, then one row for each layer
    write(cell.name, left, top - 0.5 * row, 0.5 * row)
    size = "%.3f x %.3f um" % (box.width(), box.height())
    write(size, left, top - 1.1 * row, 0.35 * row)
    for position, (name, number, datatype, colour, pattern) in enumerate(LAYERS):
        bottom = top - (position + 2.2) * row
        index = layout.layer(number, datatype)
        picture.shapes(index).insert(db.DBox(left, bottom, left + swatch, bottom + swatch))
        label = "%s %d/%d" % (name, number, datatype)
        if counts[name] == 0:
            label += " (none)"
        write(label, left + swatch + 0.3 * row, bottom + 0.15 * swatch, 0.7 * swatch)
    return picture


def draw(layout, picture, png):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = picture
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("bitmap-oversampling", "1")
    view.clear_layers()

    # Add the layers bottom first, because KLayout draws later entries over earlier ones
    for name, number, datatype, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = "%d/%d@1" % (number, datatype)
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    text = lay.LayerPropertiesNode()
    text.source = TEXT_LAYER + "@1"
    text.fill_color = 0x000000
    text.frame_color = 0x000000
    text.dither_pattern = 0
    view.insert_layer(view.end_layers(), text)
    view.max_hier()

    # Fit the long side to LONG_SIDE pixels with a small margin
    box = picture.dbbox()
    box = box.enlarged(0.03 * max(box.width(), box.height()))
    if box.width() >= box.height():
        width, height = LONG_SIDE, int(round(LONG_SIDE * box.height() / box.width()))
    else:
        width, height = int(round(LONG_SIDE * box.width() / box.height())), LONG_SIDE
    try:
        view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    except RuntimeError as error:
        fail("cannot write " + png + ": " + str(error).splitlines()[0])
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail("KLayout wrote no " + png)
    return width, height


def mark_generated(png, source, cell):
    # Insert a tEXt chunk after IHDR, so that the file says where it came from
    with open(png, "rb") as stream:
        data = stream.read()
    signature = b"\x89PNG\r\n\x1a\n"
    if not data.startswith(signature) or data[12:16] != b"IHDR":
        fail(png + " is not a PNG file")
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    comment = "Generated by doc/layout/picture.py from %s, cell %s. Do not edit." % (source, cell)
    body = b"Comment\x00" + comment.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(png, "wb") as stream:
        stream.write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG picture of a cell in a GDS file.")
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "gds", "sense_amp.gds"))
    parser.add_argument("cell", nargs="?", default="sense_amp")
    parser.add_argument("png", nargs="?", default=os.path.join(ROOT, "doc", "layout", "sense_amp.png"))
    arguments = parser.parse_args()

    # Read the cell and count its shapes on each layer
    print("picture: reading cell %s from %s" % (arguments.cell, arguments.gds))
    layout, cell = read_cell(arguments.gds, arguments.cell)
    counts = count_shapes(layout, cell)
    if sum(counts.values()) == 0:
        fail("cell %s has no shape on any drawing layer" % arguments.cell)
    box = cell.dbbox()
    print("picture: bounding box (%.3f, %.3f) to (%.3f, %.3f) um" % (box.left, box.bottom, box.right, box.top))
    print("picture: size %.3f x %.3f um" % (box.width(), box.height()))

    # List the layers
    print("picture: %-6s %-6s %-8s %-8s %s" % ("layer", "GDS", "colour", "pattern", "shapes"))
    for name, number, datatype, colour, pattern in LAYERS:
        print("picture: %-6s %-6s #%06x  %-8d %d" % (name, "%d/%d" % (number, datatype), colour, pattern, counts[name]))

    # Draw the picture
    try:
        os.makedirs(os.path.dirname(os.path.abspath(arguments.png)), exist_ok=True)
        if os.path.exists(arguments.png):
            os.remove(arguments.png)
    except OSError as error:
        fail("cannot write " + arguments.png + ": " + error.strerror)
    picture = add_legend(layout, cell, counts)
    width, height = draw(layout, picture, arguments.png)
    source = os.path.relpath(os.path.abspath(arguments.gds), ROOT)
    mark_generated(arguments.png, source, arguments.cell)
    print("picture: wrote %s, %d x %d px, %d bytes" % (arguments.png, width, height, os.path.getsize(arguments.png)))


if __name__ == "__main__":
    main()
