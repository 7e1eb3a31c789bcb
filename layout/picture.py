"""Draws a cell of a GDS file to a small PNG: picture.py LAYOUT.gds PICTURE.png [CELL] [--width PIXELS]."""

import argparse
import struct
import zlib

import klayout.db as db
import klayout.lay as lay
import numpy

# layer, datatype, name, colour, stipple (KLayout's dither pattern index), from the top down
STYLE = [
    (71, 20, "met4", 0x2f4f4f, 1),
    (89, 44, "capm", 0xff7f0e, 5),
    (70, 20, "met3", 0x8c564b, 1),
    (69, 20, "met2", 0xe377c2, 9),
    (68, 20, "met1", 0x1f77b4, 10),
    (67, 20, "li1", 0x9467bd, 11),
    (66, 44, "licon", 0x000000, 0),
    (66, 20, "poly", 0xd62728, 2),
    (81, 23, "diode", 0xb8860b, 1),
    (65, 44, "tap", 0x17becf, 3),
    (65, 20, "diff", 0x2ca02c, 3),
    (64, 20, "nwell", 0x9a9a9a, 1),
]
BACKGROUND = 0xffffff


def render(source, name, width):
    """The cell drawn width pixels wide, as rows of 0xRRGGBB values."""
    view = lay.LayoutView()
    view.set_config("drawing-workers", "1")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(name) if name else layout.top_cell()
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()
    for number, datatype, label, colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = label
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, round(width * box.height() / max(box.width(), 1e-9)))

    # No oversampling, so every pixel keeps one layer's colour
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, db.DBox())
    # to_bytes() starts with the width and height as two 32-bit words
    data = numpy.frombuffer(pixels.to_bytes(), dtype="<u4", offset=8)
    return data.reshape(height, width) & 0xffffff


def palette_of(image):
    """Maps every colour to the nearest one of the style; returns the indices and the palette."""
    palette = numpy.array(list(dict.fromkeys([BACKGROUND] + [style[3] for style in STYLE])), dtype=numpy.int64)
    colours, inverse = numpy.unique(image, return_inverse=True)

    def channels(values):
        return numpy.stack([(values >> shift) & 0xff for shift in (16, 8, 0)], axis=-1)

    distance = ((channels(colours)[:, None, :] - channels(palette)[None, :, :]) ** 2).sum(axis=-1)
    indices = distance.argmin(axis=1)[inverse.reshape(image.shape)]
    return indices.astype(numpy.uint8), palette


def write_png(path, indices, palette):
    """An indexed PNG, four bits a pixel for up to 16 colours."""
    height, width = indices.shape
    depth = 4 if len(palette) <= 16 else 8
    if depth == 4:
        if width % 2:
            indices = numpy.pad(indices, ((0, 0), (0, 1)))
        indices = (indices[:, 0::2] << 4) | indices[:, 1::2]
    rows = numpy.hstack([numpy.zeros((height, 1), dtype=numpy.uint8), indices.astype(numpy.uint8)])

    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

    colours = b"".join(int(colour).to_bytes(3, "big") for colour in palette)
    with open(path, "wb") as file:
        file.write(b"\x89PNG\r\n\x1a\n")
        file.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, depth, 3, 0, 0, 0)))
        file.write(chunk(b"PLTE", colours))
        file.write(chunk(b"IDAT", zlib.compress(rows.tobytes(), 9)))
        file.write(chunk(b"IEND", b""))


def main():
    parser = argparse.ArgumentParser(description="Draws a cell of a GDS file to a small PNG.")
    parser.add_argument("layout")
    parser.add_argument("picture")
    parser.add_argument("cell", nargs="?", help="the top cell if not given")
    parser.add_argument("--width", type=int, default=600, help="picture width in pixels (default 600)")
    arguments = parser.parse_args()
    image = render(arguments.layout, arguments.cell, arguments.width)
    write_png(arguments.picture, *palette_of(image))


if __name__ == "__main__":
    main()
