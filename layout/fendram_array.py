"""fendram array layout"""

import argparse
import struct
import sys
import zlib
from pathlib import Path

import gdstk
import numpy

ROOT = Path(__file__).resolve().parent.parent

# sky130 layer and datatype
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# cell pitch, set by the MIM plates
WIDTH = 3.44
HEIGHT = 6.2
COLUMNS = 16
DATA_ROWS = 8
ROWS = DATA_ROWS + 1

# cell shapes, in um from the cell's lower left corner
CELL = {
    DIFF: [(0.6, 0.46, 1.44, 1.34), (1.9, 1.51, 2.32, 3.09)],    # M2 0.84/0.3, M1 0.42/1
    POLY: [(0.47, 0.75, 2.03, 1.05), (1.77, 1.8, 2.45, 2.8), (1.3, 2.135, 1.9, 2.465)],
    NSDM: [(0.475, 0.075, 2.445, 3.475)],
    NPC: [(1.68, 0.715, 2.05, 1.085), (1.28, 2.115, 1.65, 2.485)],
    LICON: [
        (0.7, 0.525, 0.87, 0.695), (1.17, 0.525, 1.34, 0.695),    # M2 source
        (0.7, 1.105, 0.87, 1.275), (1.17, 1.105, 1.34, 1.275),    # M2 drain
        (1.78, 0.815, 1.95, 0.985),                           # M2 gate
        (2.025, 1.575, 2.195, 1.745),                         # M1 source
        (2.025, 2.855, 2.195, 3.025),                         # M1 drain
        (1.38, 2.215, 1.55, 2.385),                           # M1 gate
        (3.355, 1.415, 3.525, 1.585),                         # substrate tap
    ],
    TAP: [(3.27, 1.1, 3.61, 1.9)],
    PSDM: [(3.145, 0.975, 3.735, 2.025)],
    LI: [
        (0.62, 0.525, 1.42, 0.695),
        (0.62, 1.105, 1.42, 1.275),
        (1.74, 0.735, 1.99, 1.825), (1.74, 1.495, 3.18, 1.825), (2.86, 1.495, 3.18, 4.15),
        (2.0, 2.775, 2.22, 3.105),
        (1.38, 2.135, 1.55, 2.465),
        (3.355, 1.335, 3.525, 1.665),
    ],
    MCON: [
        (0.7, 0.525, 0.87, 0.695), (1.17, 0.525, 1.34, 0.695),
        (0.955, 1.105, 1.125, 1.275),
        (2.025, 2.855, 2.195, 3.025),
        (1.38, 2.215, 1.55, 2.385),
        (2.935, 3.9, 3.105, 4.07),
        (3.355, 1.415, 3.525, 1.585),
    ],
    MET1: [
        (0.0, 0.05, WIDTH, 0.8),          # RWL
        (0.0, 2.155, WIDTH, 2.445),       # WWL
        (0.9, 1.045, 1.18, 1.375),
        (1.98, 2.77, 2.24, 3.11),
        (2.89, 3.81, 3.15, 4.14),
        (3.3, 1.175, 3.58, 1.81),
    ],
    VIA1: [
        (0.965, 1.135, 1.115, 1.285),
        (2.035, 2.865, 2.185, 3.015),
        (2.945, 3.9, 3.095, 4.05),
        (3.365, 1.26, 3.515, 1.41),
    ],
    MET2: [
        (0.97, 0.0, 1.11, HEIGHT),        # RBL
        (2.04, 0.0, 2.18, HEIGHT),        # WBL
        (0.9, 1.05, 1.18, 1.37),
        (1.98, 2.78, 2.24, 3.1),
        (2.88, 3.815, 3.16, 4.685),
        (3.3, 1.175, 3.58, 1.805),
    ],
    VIA2: [(2.92, 4.4, 3.12, 4.6), (3.34, 1.52, 3.54, 1.72)],
    MET3: [
        (0.0, 0.56, 3.61, 3.04),          # VSS plate of the storage capacitor
        (2.78, 4.25, 3.28, 4.75),         # SN landing
        (0.0, 4.26, 1.57, 5.54),          # RWLB plate of the boost capacitor
        (0.0, 5.06, WIDTH, 5.54),         # RWLB
    ],
    CAPM: [(0.62, 0.7, 2.82, 2.9), (0.43, 4.4, 1.43, 5.4)],
    VIA3: [
        (2.0, 2.1, 2.2, 2.3), (2.4, 2.1, 2.6, 2.3), (2.0, 2.5, 2.2, 2.7), (2.4, 2.5, 2.6, 2.7),
        (2.92, 4.4, 3.12, 4.6),
        (0.83, 4.8, 1.03, 5.0),
    ],
    MET4: [(1.93, 2.03, 2.67, 4.5), (0.76, 4.335, 3.185, 5.07)],
}

# VSS bar on the right edge, 1.34 um clear of the last boost capacitor (Magic's capm.11)
VSS_BAR = (0.93, 1.93)
# drawing order and colour of the picture
PICTURE = [
    (DIFF, (40, 160, 40)), (TAP, (40, 120, 160)), (POLY, (200, 40, 40)), (LI, (120, 80, 200)),
    (MET1, (60, 90, 230)), (MET2, (230, 150, 40)), (MET3, (60, 200, 200)),
    (CAPM, (230, 60, 160)), (MET4, (150, 150, 150)),
]


def rectangles(cell, layer, boxes):
    for left, bottom, right, top in boxes:
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1]))


def pin(cell, layer, name, left, bottom, right, top):
    pin_layer = PIN[layer]
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=pin_layer[0], datatype=pin_layer[1]))
    cell.add(gdstk.Label(name, ((left + right) / 2, (bottom + top) / 2), layer=pin_layer[0],
                         texttype=pin_layer[1]))


def draw_cell():
    cell = gdstk.Cell("fendram_cell")
    for layer, boxes in CELL.items():
        rectangles(cell, layer, boxes)
    pin(cell, MET2, "RBL", 0.97, 0.0, 1.11, 0.3)
    pin(cell, MET2, "WBL", 2.04, 0.0, 2.18, 0.3)
    pin(cell, MET1, "RWL", 0.0, 0.05, 0.3, 0.8)
    pin(cell, MET1, "WWL", 0.0, 2.155, 0.3, 2.445)
    pin(cell, MET3, "RWLB", 0.0, 5.06, 0.3, 5.54)
    pin(cell, MET3, "VSS", 0.0, 0.56, 0.3, 3.04)
    return cell


def draw_pair(cell):
    # Column 2k+1 is column 2k mirrored, so the two RBLs that the dummy row shorts
    # see the same wiring on either side.
    pair = gdstk.Cell("fendram_array_pair")
    for row in range(ROWS):
        pair.add(gdstk.Reference(cell, (0, row * HEIGHT)))
        pair.add(gdstk.Reference(cell, (2 * WIDTH, row * HEIGHT), rotation=numpy.pi, x_reflection=True))
    return pair


def draw_array(pair):
    array = gdstk.Cell("fendram_array")
    width = COLUMNS * WIDTH
    height = ROWS * HEIGHT
    for column in range(0, COLUMNS, 2):
        array.add(gdstk.Reference(pair, (column * WIDTH, 0)))

    # join the VSS plates
    bar_left, bar_right = width + VSS_BAR[0], width + VSS_BAR[1]
    rectangles(array, MET3, [(bar_left, 0.56, bar_right, (ROWS - 1) * HEIGHT + 3.04)])
    rectangles(array, MET3, [(width, row * HEIGHT + 0.56, bar_left, row * HEIGHT + 3.04) for row in range(ROWS)])
    pin(array, MET3, "VSS", bar_left, 0.56, bar_right, 3.04)

    # label bitlines at the sense side
    for column in range(COLUMNS):
        pair_left = (column - column % 2) * WIDTH
        for name, (left, right) in (("RBL", (0.97, 1.11)), ("WBL", (2.04, 2.18))):
            if column % 2:
                left, right = 2 * WIDTH - right, 2 * WIDTH - left
            pin(array, MET2, f"{name}{column}", pair_left + left, 0.0, pair_left + right, 0.3)

    # label word lines at the decoder side
    for row in range(ROWS):
        suffix = "D" if row == DATA_ROWS else str(row)
        base = row * HEIGHT
        pin(array, MET1, f"RWL{suffix}", 0.0, base + 0.05, 0.3, base + 0.8)
        pin(array, MET1, f"WWL{suffix}", 0.0, base + 2.155, 0.3, base + 2.445)
        pin(array, MET3, f"RWLB{suffix}", 0.0, base + 5.06, 0.3, base + 5.54)
    return array


def write_png(path, cell, scale):
    (left, bottom), (right, top) = cell.bounding_box()
    columns = int(numpy.ceil((right - left) * scale)) + 1
    lines = int(numpy.ceil((top - bottom) * scale)) + 1
    image = numpy.full((lines, columns, 3), 255.0)
    polygons = cell.get_polygons(include_paths=False)
    for layer, colour in PICTURE:
        mask = numpy.zeros((lines, columns), dtype=bool)
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) != layer:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            mask[int((top - y1) * scale):int(numpy.ceil((top - y0) * scale)),
                 int((x0 - left) * scale):int(numpy.ceil((x1 - left) * scale))] = True
        image[mask] = 0.55 * image[mask] + 0.45 * numpy.array(colour)
    raw = b"".join(b"\x00" + row.tobytes() for row in image.astype(numpy.uint8))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    header = struct.pack(">IIBBBBB", columns, lines, 8, 2, 0, 0, 0)
    comment = b"Software\x00layout/fendram_array.py"
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"tEXt", comment)
                     + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "fendram_array.png")
    arguments = parser.parse_args()

    # draw the hierarchy
    cell = draw_cell()
    pair = draw_pair(cell)
    array = draw_array(pair)

    # write one GDS for each signed-off cell
    arguments.gds.mkdir(parents=True, exist_ok=True)
    for top in (cell, array):
        library = gdstk.Library("fendram", unit=1e-6, precision=5e-9)
        library.add(top, *top.dependencies(True))
        path = arguments.gds / f"{top.name}.gds"
        library.write_gds(path)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")

    # write the picture
    write_png(arguments.png, array, 8)
    (left, bottom), (right, top) = array.bounding_box()
    print(f"wrote {arguments.png.name}: array {right - left:.2f} um by {top - bottom:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
