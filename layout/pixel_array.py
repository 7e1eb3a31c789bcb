"""Four pixel tiles abutted along the column."""

import gdstk

import devices as d
import pixel

TILES = 4


def build(library):
    tile = library.new_cell("pixel")
    pd_metal = pixel.build(tile)
    cell = library.new_cell("pixel_array")
    for row in range(TILES):
        cell.add(gdstk.Reference(tile, (0, row * pixel.PITCH)))

    # The extraction reads only the top cell's labels, so every port is named here.
    top = TILES * pixel.PITCH
    for name, (x0, x1) in pixel.COLUMNS.items():
        d.label(cell, name, "met2", x0, top - 1.0, x1, top - 0.2)
    for row in range(TILES):
        offset = row * pixel.PITCH
        for name, (y0, y1) in pixel.ROWS.items():
            d.label(cell, f"{name}{row}", "met1", 0.1, offset + y0, 0.6, offset + y1)
        x0, y0, x1, y1 = pd_metal
        d.label(cell, f"pd{row}", "met1", x0, offset + y0, x1, offset + y1)
    return cell


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    build(library)
    d.write(library, "pixel_array")


if __name__ == "__main__":
    main()
