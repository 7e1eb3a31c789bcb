"""Device-drawing functions for the SKY130 layout scripts, in um."""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "diode": (81, 23),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

# Rule values, with the kit's rule names
DIFF_WIDTH = 0.15                    # difftap.1
DIFF_SPACING = 0.27                  # difftap.3
POLY_WIDTH = 0.15                    # poly.1a
POLY_SPACING = 0.21                  # poly.2
POLY_DIFF_SPACING = 0.075            # poly.4
DIFF_GATE_EXTENSION = 0.25           # poly.7
GATE_END_CAP = 0.13                  # poly.8
LICON = 0.17                         # licon.1
LICON_SPACING = 0.17                 # licon.2
DIFF_LICON_ENCLOSURE = 0.06          # licon.5a is 0.04, licon.5c 0.06 on one side
TAP_LICON_ENCLOSURE = 0.12           # licon.7
POLY_LICON_ENCLOSURE = 0.05          # licon.8
POLY_LICON_ENCLOSURE_END = 0.08      # licon.8a
LICON_GATE_SPACING = 0.055           # licon.11
POLY_LICON_PDIFF_SPACING = 0.235     # licon.9 + psdm.5a (licon.14 is 0.19 to n diffusion)
NPC_LICON_ENCLOSURE = 0.1            # licon.15
GATE_CONTACT_GAP = 0.3               # diffusion to gate licon, over licon.9 + psdm.5a
NPC_WIDTH = 0.27                     # npc.1
LI_WIDTH = 0.17                      # li.1
LI_SPACING = 0.17                    # li.3
LI_LICON_ENCLOSURE_END = 0.08        # li.5
LI_AREA = 0.0561                     # li.6
MCON = 0.17                          # ct.1
MCON_SPACING = 0.19                  # ct.2
MET1_WIDTH = 0.14                    # m1.1
MET1_SPACING = 0.14                  # m1.2
MET1_MCON_ENCLOSURE = 0.03           # m1.4
MET1_MCON_ENCLOSURE_END = 0.06       # m1.5
MET1_AREA = 0.083                    # m1.6
VIA = 0.15                           # via.1a
VIA_SPACING = 0.17                   # via.2
MET1_VIA_ENCLOSURE_END = 0.085       # via.5a (via.4a is 0.055)
MET2_WIDTH = 0.14                    # m2.1
MET2_SPACING = 0.14                  # m2.2
MET2_VIA_ENCLOSURE_END = 0.085       # m2.5 (m2.4 is 0.055)
MET2_AREA = 0.0676                   # m2.6
VIA2 = 0.2                           # via2.1a
VIA2_SPACING = 0.2                   # via2.2
MET2_VIA2_ENCLOSURE_END = 0.085      # via2.5 (via2.4 is 0.04)
MET3_WIDTH = 0.3                     # m3.1
MET3_SPACING = 0.3                   # m3.2
MET3_VIA2_ENCLOSURE = 0.065          # m3.4
MET3_AREA = 0.24                     # m3.6
VIA3 = 0.2                           # via3.1
VIA3_SPACING = 0.2                   # via3.2
MET3_VIA3_ENCLOSURE_END = 0.09       # via3.5 (via3.4 is 0.06)
MET4_WIDTH = 0.3                     # m4.1
MET4_SPACING = 0.3                   # m4.2
MET4_VIA3_ENCLOSURE = 0.065          # m4.3
MET4_AREA = 0.24                     # m4.4a
CAPM_WIDTH = 1.0                     # capm.1
CAPM_SPACING = 0.84                  # capm.2a
MET3_CAPM_ENCLOSURE = 0.14           # capm.3
CAPM_VIA3_ENCLOSURE = 0.14           # capm.4
CAPM_MET3_SPACING = 1.34             # capm.11 in Magic's rules (unrelated met3)
CAPM_VIA2_SPACING = 0.14             # capm.8 plus via2.4
IMPLANT_ENCLOSURE = 0.125            # nsd.5a, psd.5a
IMPLANT_WIDTH = 0.38                 # nsdm.2, psdm.2
IMPLANT_SPACING = 0.38               # nsdm.1, psdm.1
NWELL_ENCLOSURE = 0.18               # difftap.8, difftap.10
NWELL_NDIFF_SPACING = 0.34           # difftap.9
NWELL_WIDTH = 0.84                   # nwell.1
NWELL_SPACING = 1.27                 # nwell.2a
LVTN_ENCLOSURE = 0.18                # lvtn.4b
LVTN_WIDTH = 0.38                    # lvtn.1a
LVTN_FET_SPACING = 0.415             # lvtn.3a, lvtn.3b: lvt to other gates

# MIM capacitance of cap_mim_m3_1, fF/um2
MIM_DENSITY = 2.0

KINDS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

# Stack order from poly to met4: (cut, size, spacing, enclosure below, enclosure above)
STACK = ["poly", "li1", "met1", "met2", "met3", "met4"]
CUTS = {
    ("poly", "li1"): ("licon", LICON, LICON_SPACING, POLY_LICON_ENCLOSURE_END, LI_LICON_ENCLOSURE_END),
    ("li1", "met1"): ("mcon", MCON, MCON_SPACING, 0.0, MET1_MCON_ENCLOSURE_END),
    ("met1", "met2"): ("via", VIA, VIA_SPACING, MET1_VIA_ENCLOSURE_END, MET2_VIA_ENCLOSURE_END),
    ("met2", "met3"): ("via2", VIA2, VIA2_SPACING, MET2_VIA2_ENCLOSURE_END, MET3_VIA2_ENCLOSURE),
    ("met3", "met4"): ("via3", VIA3, VIA3_SPACING, MET3_VIA3_ENCLOSURE_END, MET4_VIA3_ENCLOSURE),
}
MIN_AREA = {"li1": LI_AREA, "met1": MET1_AREA, "met2": MET2_AREA, "met3": MET3_AREA, "met4": MET4_AREA}
MIN_WIDTH = {"poly": POLY_WIDTH, "li1": LI_WIDTH, "met1": MET1_WIDTH, "met2": MET2_WIDTH,
             "met3": MET3_WIDTH, "met4": MET4_WIDTH}

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_PREFIX = "sky130_fd_sc_hd__"

# Supply rails of the column blocks, as x spans on met2 and met3
VDD_RAIL = (0.3, 0.9)
VSS_RAIL = (14.1, 14.7)

# Met3 tracks and the met2 straps that reach them
TRACK = 0.5
STRAP = 0.32

# Cascoded pMOS units of comparator_load, which comparator_stage repeats
UNIT_X = 1.7
UNIT_PITCH = 3.0
UNIT_W = 2.0
UNIT_SOURCE_L = 4.0
UNIT_CASCODE_L = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer; returns its box (x0, y0, x1, y1)."""
    number, datatype = LAYERS[layer]
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cut_array(cell, layer, size, spacing, xc, yc, columns, rows):
    """columns x rows cuts centred on (xc, yc); returns the box around them."""
    width = columns * size + (columns - 1) * spacing
    height = rows * size + (rows - 1) * spacing
    x0, y0 = snap(xc - width / 2), snap(yc - height / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + spacing), y0 + j * (size + spacing)
            rect(cell, layer, x, y, x + size, y + size)
    return (x0, y0, x0 + width, y0 + height)


def count(length, size, spacing):
    """How many cuts of a pitch fit in a length."""
    return max(1, int((length + spacing + 1e-6) // (size + spacing)))


def pad(box, layer, along=None):
    """Grows a box about its centre to the layer's minimum width and area,
    for the area only along "x" or "y" if given."""
    x0, y0, x1, y1 = box
    width = max(x1 - x0, MIN_WIDTH.get(layer, 0))
    height = max(y1 - y0, MIN_WIDTH.get(layer, 0))
    area = MIN_AREA.get(layer, 0)
    if width * height < area and along == "x":
        width = up(area / height + GRID)
    elif width * height < area and along == "y":
        height = up(area / width + GRID)
    elif width * height < area:
        side = up(math.sqrt(area) + GRID)
        width, height = max(width, side), max(height, side)
        if width * height < area:
            height = up(area / width + GRID)
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    return (snap(xc - up(width / 2)), snap(yc - up(height / 2)), snap(xc + up(width / 2)), snap(yc + up(height / 2)))


def via_stack(cell, x, y, bottom="li1", top="met4", columns=1, rows=1):
    """Cuts and landing pads from bottom to top, centred on (x, y).

    Returns {layer: pad box}. From poly the licon gets its npc. The pads meet each
    layer's minimum area, so callers can stop a wire on one.
    """
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    needed = {layer: None for layer in layers}
    for below, above in zip(layers, layers[1:]):
        cut, size, spacing, enclosure_below, enclosure_above = CUTS[(below, above)]
        box = cut_array(cell, cut, size, spacing, x, y, columns, rows)
        for layer, enclosure in ((below, enclosure_below), (above, enclosure_above)):
            grown = grow(box, enclosure)
            old = needed[layer]
            needed[layer] = grown if old is None else (min(old[0], grown[0]), min(old[1], grown[1]),
                                                        max(old[2], grown[2]), max(old[3], grown[3]))
        if cut == "licon":
            rect(cell, "npc", *pad(grow(box, NPC_LICON_ENCLOSURE), "npc"))
    pads = {}
    for layer in layers:
        box = needed[layer]
        if layer == "poly":
            box = grow(box, POLY_LICON_ENCLOSURE_END - POLY_LICON_ENCLOSURE, 0)
        pads[layer] = rect(cell, layer, *pad(box, layer))
    return pads


@dataclass
class Mos:
    """Where a drawn transistor's terminals are, as met1 boxes (x0, y0, x1, y1)."""
    columns: list = field(default_factory=list)
    gate: tuple = None
    gate_li: tuple = None
    diffusion: tuple = None
    extent: tuple = None

    @property
    def source(self):
        return self.columns[0::2]

    @property
    def drain(self):
        return self.columns[1::2]


def transistor(cell, kind, x, y, w, l, fingers=1, gate="top"):
    """A MOSFET with its diffusion's lower-left corner at (x, y).

    The gates run vertically: w is along y and l along x. Source and drain
    columns alternate from the left (source first), each contacted to li1 and
    met1. The gate fingers join in a poly bar above (gate="top") or below the
    diffusion, contacted to li1 and met1 over its middle. Implant, lvtn and,
    for pMOS, the n-well are drawn; a well tap is not.
    """
    polarity, lvt = KINDS[kind]
    end = LICON_GATE_SPACING + LICON + DIFF_LICON_ENCLOSURE
    inner = 2 * LICON_GATE_SPACING + LICON
    length = 2 * end + fingers * l + (fingers - 1) * inner
    diffusion = rect(cell, "diff", x, y, x + length, y + w)
    device = Mos(diffusion=diffusion)

    # source and drain columns
    contacts = count(w - 2 * DIFF_LICON_ENCLOSURE, LICON, LICON_SPACING)
    for j in range(fingers + 1):
        left = x + DIFF_LICON_ENCLOSURE if j == 0 else x + end + j * l + (j - 1) * inner + LICON_GATE_SPACING
        xc = left + LICON / 2
        licons = cut_array(cell, "licon", LICON, LICON_SPACING, xc, y + w / 2, 1, contacts)
        li = grow(licons, 0, LI_LICON_ENCLOSURE_END)
        li = rect(cell, "li1", *pad(li, "li1", "y"))
        mcons = cut_array(cell, "mcon", MCON, MCON_SPACING, xc, y + w / 2, 1,
                          count(li[3] - li[1], MCON, MCON_SPACING))
        metal = pad(grow(mcons, MET1_MCON_ENCLOSURE, MET1_MCON_ENCLOSURE_END), "met1", "y")
        device.columns.append(rect(cell, "met1", *metal))

    # gates and the bar that joins them
    direction = 1 if gate == "top" else -1
    bar_gap = GATE_CONTACT_GAP - POLY_LICON_ENCLOSURE
    bar_height = LICON + 2 * POLY_LICON_ENCLOSURE
    if direction > 0:
        bar = (y + w + bar_gap, y + w + bar_gap + bar_height)
        span = (y - GATE_END_CAP, bar[1])
    else:
        bar = (y - bar_gap - bar_height, y - bar_gap)
        span = (bar[0], y + w + GATE_END_CAP)
    first = x + end
    last = x + end + (fingers - 1) * (l + inner) + l
    for i in range(fingers):
        left = first + i * (l + inner)
        rect(cell, "poly", left, span[0], left + l, span[1])
    rect(cell, "poly", first, bar[0], last, bar[1])
    xc, yc = snap((first + last) / 2), snap((bar[0] + bar[1]) / 2)
    licon = cut_array(cell, "licon", LICON, LICON_SPACING, xc, yc, 1, 1)
    rect(cell, "poly", *grow(licon, POLY_LICON_ENCLOSURE_END, POLY_LICON_ENCLOSURE))
    rect(cell, "npc", *grow(licon, NPC_LICON_ENCLOSURE))
    device.gate_li = rect(cell, "li1", *grow(licon, 0.1, 0))
    mcon = cut_array(cell, "mcon", MCON, MCON_SPACING, xc, yc, 1, 1)
    device.gate = rect(cell, "met1", *grow(mcon, 0.12, MET1_MCON_ENCLOSURE))

    # implant, threshold and well
    body = (x, min(y, bar[0]), x + length, max(y + w, bar[1]))
    implant = grow(diffusion, IMPLANT_ENCLOSURE)
    rect(cell, "nsdm" if polarity == "n" else "psdm", *implant)
    if lvt:
        rect(cell, "lvtn", *grow(diffusion, LVTN_ENCLOSURE))
    extent = (min(body[0], implant[0]), min(body[1], implant[1]), max(body[2], implant[2]), max(body[3], implant[3]))
    if polarity == "p":
        well = grow(diffusion, NWELL_ENCLOSURE)
        extra_x = max(0, NWELL_WIDTH - (well[2] - well[0])) / 2
        extra_y = max(0, NWELL_WIDTH - (well[3] - well[1])) / 2
        well = rect(cell, "nwell", *grow(well, up(extra_x), up(extra_y)))
        extent = (min(extent[0], well[0]), min(extent[1], well[1]), max(extent[2], well[2]), max(extent[3], well[3]))
    device.extent = tuple(snap(v) for v in extent)
    return device


def tap(cell, kind, x, y, columns=1, rows=1):
    """A substrate tap (kind "p", p+ to the p-well) or well tap (kind "n", n+ in
    its own n-well) with its lower-left corner at (x, y), contacted to met1.
    Returns {"tap": box, "li1": box, "met1": box}."""
    width = columns * LICON + (columns - 1) * LICON_SPACING + 2 * TAP_LICON_ENCLOSURE
    height = rows * LICON + (rows - 1) * LICON_SPACING + 2 * TAP_LICON_ENCLOSURE
    diffusion = rect(cell, "tap", x, y, x + width, y + height)
    xc, yc = x + width / 2, y + height / 2
    licons = cut_array(cell, "licon", LICON, LICON_SPACING, xc, yc, columns, rows)
    li = rect(cell, "li1", *pad(grow(licons, 0, LI_LICON_ENCLOSURE_END), "li1"))
    mcons = cut_array(cell, "mcon", MCON, MCON_SPACING, xc, yc,
                      count(li[2] - li[0], MCON, MCON_SPACING), count(li[3] - li[1], MCON, MCON_SPACING))
    metal = rect(cell, "met1", *pad(grow(mcons, MET1_MCON_ENCLOSURE_END), "met1"))
    implant = grow(diffusion, IMPLANT_ENCLOSURE)
    extra = max(0, IMPLANT_WIDTH - (implant[2] - implant[0])) / 2, max(0, IMPLANT_WIDTH - (implant[3] - implant[1])) / 2
    rect(cell, "psdm" if kind == "p" else "nsdm", *grow(implant, up(extra[0]), up(extra[1])))
    if kind == "n":
        well = grow(diffusion, NWELL_ENCLOSURE)
        extra = max(0, NWELL_WIDTH - (well[2] - well[0])) / 2, max(0, NWELL_WIDTH - (well[3] - well[1])) / 2
        rect(cell, "nwell", *grow(well, up(extra[0]), up(extra[1])))
    return {"tap": diffusion, "li1": li, "met1": metal}


def mim(cell, x, y, w, l, columns=None, rows=None):
    """A cap_mim_m3_1 with its capm's lower-left corner at (x, y), w along x
    and l along y.

    The met3 bottom plate encloses the capm by MET3_CAPM_ENCLOSURE; the met4 top
    plate covers the via3 array and stays inside the capm. Any other met3 must
    keep CAPM_MET3_SPACING from the capm. Returns {"capm", "met3", "met4"}.
    """
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", *grow(capm, MET3_CAPM_ENCLOSURE))
    inner = grow(capm, -CAPM_VIA3_ENCLOSURE)
    columns = columns or count(inner[2] - inner[0], VIA3, VIA3_SPACING)
    rows = rows or count(inner[3] - inner[1], VIA3, VIA3_SPACING)
    vias = cut_array(cell, "via3", VIA3, VIA3_SPACING, (inner[0] + inner[2]) / 2, (inner[1] + inner[3]) / 2, columns, rows)
    top = rect(cell, "met4", *grow(vias, MET4_VIA3_ENCLOSURE))
    return {"capm": capm, "met3": bottom, "met4": top}


def diode(cell, x, y, w, l, contacts=1):
    """An n+/p-well diode (diode_pw2nd_05v5) of w x l um with its lower-left
    corner at (x, y). Its contacts sit in one row along the bottom edge,
    starting at the left, so that little metal shades the junction. Returns
    {"diff": box, "li1": box, "met1": box}."""
    diffusion = rect(cell, "diff", x, y, x + w, y + l)
    rect(cell, "diode", *diffusion)
    rect(cell, "nsdm", *grow(diffusion, IMPLANT_ENCLOSURE))
    xc = x + DIFF_LICON_ENCLOSURE + (contacts * LICON + (contacts - 1) * LICON_SPACING) / 2
    yc = y + DIFF_LICON_ENCLOSURE + LICON / 2
    licons = cut_array(cell, "licon", LICON, LICON_SPACING, xc, yc, contacts, 1)
    li = rect(cell, "li1", *pad(grow(licons, LI_LICON_ENCLOSURE_END, 0), "li1", "x"))
    mcons = cut_array(cell, "mcon", MCON, MCON_SPACING, (li[0] + li[2]) / 2, yc,
                      count(li[2] - li[0], MCON, MCON_SPACING), 1)
    metal = rect(cell, "met1", *pad(grow(mcons, MET1_MCON_ENCLOSURE_END, MET1_MCON_ENCLOSURE), "met1", "x"))
    return {"diff": diffusion, "li1": li, "met1": metal}


def label(cell, text, layer, x0, y0, x1, y1):
    """A port: its name on datatype 5 at the box's centre and a pin shape on
    datatype 16, both on a metal (li1 to met4) that the caller has drawn there."""
    number = LAYERS[layer][0]
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=number, texttype=LABEL_DATATYPE))
    return box


_kit = {}


def kit_cell(library, name):
    """The kit standard cell name, read from sky130_fd_sc_hd.gds and added to
    library with the cells it places, once per library."""
    if "cells" not in _kit:
        source = gdstk.read_gds(str(KIT_GDS), unit=1e-6)
        _kit["cells"] = {cell.name: cell for cell in source.cells}
    added = _kit.setdefault(id(library), {})
    if name not in added:
        cell = _kit["cells"][name]
        for each in [cell, *cell.dependencies(True)]:
            if each.name not in added:
                library.add(each)
                added[each.name] = each
    return added[name]


def kit_size(library, name):
    """Width and height of a kit standard cell: its boundary (236/0), or its
    standard-cell area (81/4) where the cell has no boundary (the tap cells)."""
    polygons = kit_cell(library, name).polygons
    boxes = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == (236, 0)]
    boxes = boxes or [p.bounding_box() for p in polygons if (p.layer, p.datatype) == (81, 4)]
    (x0, y0), (x1, y1) = boxes[0]
    return snap(x1 - x0), snap(y1 - y0)


def place(cell, library, name, x, y, rotation=0, x_reflection=False):
    """Places kit standard cell name in cell with its origin at (x, y); rotation in degrees."""
    reference = gdstk.Reference(kit_cell(library, name), (snap(x), snap(y)),
                                rotation=math.radians(rotation), x_reflection=x_reflection)
    cell.add(reference)
    return reference


def kit_row(cell, library, names, x, y, flipped=False):
    """Places kit cells (names without the library prefix) side by side from x,
    with their origins at height y, flipped about it if asked. Returns each
    cell's origin as (x, y, flipped) by name, and the row's right end."""
    origins = {}
    for name in names:
        place(cell, library, KIT_PREFIX + name, x, y, x_reflection=flipped)
        origins[name] = (x, y, flipped)
        x += kit_size(library, KIT_PREFIX + name)[0]
    return origins, x


def kit_pin(origin, x, y):
    """The point (x, y) of a placed kit cell's own frame, in the block's."""
    x0, y0, flipped = origin
    return snap(x0 + x), snap(y0 - y if flipped else y0 + y)


def new_block(name):
    """A library in um and its empty top cell name."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    return library, library.new_cell(name)


def write(library, name):
    """Writes name.gds into the folder named by the script's first argument, build/gds by default."""
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(folder / f"{name}.gds"))


def wire(cell, layer, width, *points):
    """A wire through points, one rectangle a straight piece."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def rail_ports(cell):
    """The vdd and vss ports at the foot of the met3 rails."""
    label(cell, "vdd", "met3", VDD_RAIL[0], 0.0, VDD_RAIL[1], 0.5)
    label(cell, "vss", "met3", VSS_RAIL[0], 0.0, VSS_RAIL[1], 0.5)


def supply_rails(cell, height):
    """The vdd and vss rails over a block's height, met2 under met3 with a
    column of via2, and their ports."""
    for rail in (VDD_RAIL, VSS_RAIL):
        rect(cell, "met2", rail[0], 0, rail[1], height)
        vias = count(height - 0.4, VIA2, VIA2_SPACING)
        cut_array(cell, "via2", VIA2, VIA2_SPACING, (rail[0] + rail[1]) / 2, height / 2, 1, vias)
        rect(cell, "met3", rail[0], 0, rail[1], height)
    rail_ports(cell)


def row_to_rail(cell, net, x, y):
    """Joins a kit row's met1 rail at height y, which ends at x, to the vdd or vss rail."""
    rail = VDD_RAIL if net == "vdd" else VSS_RAIL
    rect(cell, "met1", rail[0] if net == "vdd" else rail[1], y - 0.24, x, y + 0.24)
    via_stack(cell, (rail[0] + rail[1]) / 2, y, "met1", "met2", rows=2)


def pmos_units(cell, units, bottom):
    """Rows of cascoded pMOS current sources from height bottom, each source and
    its cascode in one diffusion with the node between them contacted. A well
    tap column on the left shares their n-well, and a substrate tap column runs
    under the vss rail. Returns the sources and the cascodes, bottom up."""
    shared = LICON_GATE_SPACING + LICON + DIFF_LICON_ENCLOSURE
    cascode_x = UNIT_X + shared + UNIT_SOURCE_L + LICON_GATE_SPACING - DIFF_LICON_ENCLOSURE
    sources, cascodes = [], []
    for unit in range(units):
        y = bottom + unit * UNIT_PITCH
        sources.append(transistor(cell, "pfet_01v8", UNIT_X, y, UNIT_W, UNIT_SOURCE_L))
        cascodes.append(transistor(cell, "pfet_01v8", cascode_x, y, UNIT_W, UNIT_CASCODE_L))
    top = bottom + (units - 1) * UNIT_PITCH + UNIT_W

    tap_x = UNIT_X - 0.4 - (LICON + 2 * TAP_LICON_ENCLOSURE)
    tap_rows = count(top - bottom - 2 * TAP_LICON_ENCLOSURE, LICON, LICON_SPACING)
    well_tap = tap(cell, "n", tap_x, bottom, rows=tap_rows)
    rect(cell, "nwell", tap_x - NWELL_ENCLOSURE, bottom - NWELL_ENCLOSURE, cascodes[0].diffusion[2] + NWELL_ENCLOSURE,
         max(top, well_tap["tap"][3]) + NWELL_ENCLOSURE)
    tap(cell, "p", VSS_RAIL[0] + 0.095, bottom, rows=tap_rows)
    return sources, cascodes


def levels(y, w=2.0):
    """Strap heights inside a transistor row of width w from y: lower, middle, upper."""
    return y + w / 2 - 0.5, y + w / 2, y + w / 2 + 0.5


class Wiring:
    """Met2 straps from met1 terminals to vertical met3 tracks, one track a net.

    tracks gives each net's track x. The supply nets run on the rails over the
    given height. The tracks of the nets in ports start at the bottom edge,
    where their ports are, and the others span only their own straps.
    """

    def __init__(self, cell, tracks, ports):
        self.cell = cell
        self.x = {"vdd": sum(VDD_RAIL) / 2, "vss": sum(VSS_RAIL) / 2, **tracks}
        self.ports = ports
        self.span = {}
        self.shapes = {"met1": [], "met2": [], "met3": []}
        self.cuts = {"via": [], "via2": []}

    def add(self, net, layer, box):
        self.shapes[layer].append((net, box))
        return box

    def connect(self, net, box, y=None):
        """Joins a met1 terminal to the net's track with a strap at height y."""
        x = snap((box[0] + box[2]) / 2)
        y = snap((box[1] + box[3]) / 2) if y is None else snap(y)
        self.add(net, "met1", box)
        if y - STRAP / 2 < box[1] or y + STRAP / 2 > box[3]:
            self.add(net, "met1", rect(self.cell, "met1", box[0], min(box[1], y), box[2], max(box[3], y)))
        pads = via_stack(self.cell, x, y, "met1", "met2")
        self.cuts["via"].append((x, y))
        self.add(net, "met1", pads["met1"])
        self.strap(net, x, y)

    def strap(self, net, x, y):
        track = self.x[net]
        self.add(net, "met2", rect(self.cell, "met2", min(x, track) - STRAP / 2, y - STRAP / 2,
                                   max(x, track) + STRAP / 2, y + STRAP / 2))
        pads = via_stack(self.cell, track, y, "met2", "met3")
        self.cuts["via2"].append((snap(track), y))
        self.add(net, "met2", pads["met2"])
        self.add(net, "met3", pads["met3"])
        self.reach(net, y)

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def strip(self, kind, net, y, x=1.4, columns=34):
        """A tap row across the block, joined to net."""
        contact = tap(self.cell, kind, x, y, columns=columns)
        self.connect(net, contact["met1"])
        return contact

    def tracks(self, bottom, top):
        for net, (low, high) in self.span.items():
            if net in ("vdd", "vss"):
                rail = VDD_RAIL if net == "vdd" else VSS_RAIL
                self.add(net, "met3", rect(self.cell, "met3", rail[0], bottom, rail[1], top))
            else:
                x = self.x[net]
                start = bottom if net in self.ports else low - 0.25
                self.add(net, "met3", rect(self.cell, "met3", x - TRACK / 2, start, x + TRACK / 2, high + 0.25))

    def check(self):
        """Spacing between the straps and tracks of different nets, and between cuts."""
        spacing = {"met1": MET1_SPACING, "met2": MET2_SPACING, "met3": MET3_SPACING}
        errors = []
        for layer, shapes in self.shapes.items():
            for i, (net_a, a) in enumerate(shapes):
                for net_b, b in shapes[i + 1:]:
                    if net_a == net_b:
                        continue
                    gap_x = max(a[0] - b[2], b[0] - a[2])
                    gap_y = max(a[1] - b[3], b[1] - a[3])
                    gap = math.hypot(gap_x, gap_y) if gap_x > 0 and gap_y > 0 else max(gap_x, gap_y)
                    if gap < spacing[layer] - 1e-6:
                        errors.append(f"{layer} {net_a} {a} against {net_b} {b}")
        for cut, size, spacing_cut in (("via", VIA, VIA_SPACING), ("via2", VIA2, VIA2_SPACING)):
            points = sorted(set(self.cuts[cut]))
            for i, (xa, ya) in enumerate(points):
                for xb, yb in points[i + 1:]:
                    if max(abs(xa - xb), abs(ya - yb)) - size < spacing_cut - 1e-6:
                        errors.append(f"{cut} at {xa, ya} against {xb, yb}")
        if errors:
            raise SystemExit("wiring conflicts:\n" + "\n".join(errors))
