"""Pixel tile, 15 um x 15 um: photodiode, follower, select, MIM pair and comparator input."""

import math

import gdstk

import devices as d

PITCH = 15.0

# MIM pair, stacked along the column. The 1.48 um between the two capm is the
# 1.34 um that Magic asks from a capm to another bottom plate (capm.11), plus
# that plate's 0.14 um enclosure.
CAP_X = (0.40, 13.60)
CAP_L = 3.63
CAP_TOP = 14.40
CAP_GAP = 1.48

# Column lines on met2: (x0, x1). vdd runs beside the photodiode and vcomp beyond the vss
# line, because every vcomp step moves pd by C(pd, vcomp)/C(pd) of the step.
COLUMNS = {
    "vdd": (5.75, 6.05),
    "vss": (10.05, 10.35),
    "vcomp": (10.90, 11.20),
    "col_aps": (13.75, 14.05),
    "col_cmp": (14.70, 14.90),
}
# A vss line between col_aps and col_cmp keeps the two apart; it is 0.26 um wide,
# just wide enough to enclose its via along the line.
SHIELD = (14.195, 14.455)

# x of the az line down to the T-switch and pull-up gates
AZ_X = 9.3

# row lines on met1: (y0, y1)
ROWS = {
    "az": (5.85, 6.05),
    "rst_n": (6.35, 6.55),
    "rs": (6.85, 7.05),
}


def centre(span):
    return (span[0] + span[1]) / 2


def wire(cell, layer, x0, y0, x1, y1):
    return d.rect(cell, layer, x0, y0, x1, y1)


def jumper(cell, x, y0, y1, width=0.3):
    """A met2 stub between two met1 points on one x, with a via at each end."""
    d.via_stack(cell, x, y0, "met1", "met2")
    d.via_stack(cell, x, y1, "met1", "met2")
    wire(cell, "met2", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def photodiode(cell, x, y):
    """The 5 um x 5 um diode with its contact turned to the top right corner."""
    part = gdstk.Cell("part")
    drawn = d.diode(part, 0, 0, 5, 5, 1)
    for polygon in part.polygons:
        cell.add(polygon.copy().rotate(math.pi, (2.5, 2.5)).translate(x, y))
    x0, y0, x1, y1 = drawn["met1"]
    return (x + 5 - x1, y + 5 - y1, x + 5 - x0, y + 5 - y0)


def build(cell):
    """Draws the tile into cell; returns the box of pd's contact metal."""
    # photodiode, contact at its top right corner
    pd_metal = photodiode(cell, 0.45, 0.30)

    # MIM pair: Ccomp on top, Caps below, vc on both top plates
    ccomp = d.mim(cell, CAP_X[0], CAP_TOP - CAP_L, CAP_X[1] - CAP_X[0], CAP_L)
    caps = d.mim(cell, CAP_X[0], CAP_TOP - 2 * CAP_L - CAP_GAP, CAP_X[1] - CAP_X[0], CAP_L)
    wire(cell, "met4", 9.0, caps["met4"][3] - 0.3, 9.5, ccomp["met4"][1] + 0.3)

    # column and row lines
    for name, (x0, x1) in COLUMNS.items():
        wire(cell, "met2", x0, 0, x1, PITCH)
        d.label(cell, name, "met2", x0, PITCH - 1.0, x1, PITCH - 0.2)
    for name, (y0, y1) in ROWS.items():
        wire(cell, "met1", 0, y0, PITCH, y1)
        d.label(cell, name, "met1", 0.1, y0, 0.6, y1)

    # shield, tied to vss across the top of the tile
    wire(cell, "met2", SHIELD[0], 0, SHIELD[1], PITCH)
    wire(cell, "met1", COLUMNS["vss"][0], 14.49, SHIELD[1] + 0.03, 14.81)
    d.via_stack(cell, centre(COLUMNS["vss"]), 14.65, "met1", "met2")
    d.rect(cell, "via", centre(SHIELD) - d.VIA / 2, 14.575, centre(SHIELD) + d.VIA / 2, 14.725)

    # comparator input, four 1 um fingers with vc on the gate bar above
    inputs = d.transistor(cell, "nfet_01v8", 6.2, 0.5, 1, 0.5, 4, gate="top")
    # auto-zero T-switch above it: vc | mid | d
    zero = d.transistor(cell, "nfet_01v8_lvt", 7.68, 2.6, 0.42, 0.15, 2, gate="top")
    # access device: col_cmp | d | col_cmp
    access = d.transistor(cell, "nfet_01v8_lvt", 12.6, 0.5, 2, 0.3, 2, gate="top")
    substrate = d.tap(cell, "p", 10.0, 0.5)

    # vss: input sources and the tap
    for column in inputs.source:
        wire(cell, "met1", column[0], 0.1, column[2], column[3])
    wire(cell, "met1", inputs.source[0][0], 0.1, substrate["met1"][2], 0.3)
    wire(cell, "met1", substrate["met1"][0], 0.1, substrate["met1"][2], substrate["met1"][3])
    d.via_stack(cell, centre(COLUMNS["vss"]), centre(substrate["met1"][1::2]), "met1", "met2")

    # d: input drains, switch and access, on li1 under the devices
    drain_columns = [inputs.columns[1], inputs.columns[3], access.columns[1]]
    for column in drain_columns:
        xc = centre(column[0::2])
        wire(cell, "li1", xc - 0.085, 0.1, xc + 0.085, 1.0)
    wire(cell, "li1", centre(inputs.columns[1][0::2]) - 0.085, 0.1, centre(access.columns[1][0::2]) + 0.085, 0.3)
    xc = centre(zero.columns[2][0::2])
    wire(cell, "li1", xc - 0.085, 1.3, xc + 0.085, 2.8)

    # vc: input gate bar to the switch, then up through the island to the plates
    xc = centre(zero.columns[0][0::2])
    wire(cell, "li1", xc - 0.085, inputs.gate_li[1], xc + 0.085, 2.8)
    island = d.via_stack(cell, 7.0, 2.8, "met1", "met4")
    wire(cell, "met1", island["met1"][2] - 0.05, 2.66, zero.columns[0][2], 2.94)
    # met4 over the inputs and the switch keeps light off vc
    wire(cell, "met4", 6.1, 0.3, 9.7, 3.3)
    # strap up to Caps, left of mid and the az line
    wire(cell, "met4", 6.75, 3.0, 7.25, caps["met4"][1] + 0.3)

    # col_cmp: both outer access columns to the line at the right
    for column in access.columns[0::2]:
        wire(cell, "met1", column[0], 0.1, column[2], column[3])
    wire(cell, "met1", access.columns[0][0], 0.1, access.columns[2][2], 0.3)
    wire(cell, "met1", access.columns[2][0], 1.4, COLUMNS["col_cmp"][1], 1.6)
    d.via_stack(cell, centre(COLUMNS["col_cmp"]), 1.5, "met1", "met2")

    # reset and pull-up in one n-well, tapped at its right end
    reset = d.transistor(cell, "pfet_01v8", 6.7, 7.85, 0.42, 0.5, 1, gate="bottom")
    pull = d.transistor(cell, "pfet_01v8", 8.11, 7.85, 0.42, 1.0, 1, gate="bottom")
    well = d.tap(cell, "n", 10.845, 7.9)
    d.rect(cell, "nwell", 6.52, 7.64, well["tap"][2] + d.NWELL_ENCLOSURE, 8.48)
    d.rect(cell, "psdm", reset.diffusion[0] - d.IMPLANT_ENCLOSURE, reset.diffusion[1] - d.IMPLANT_ENCLOSURE,
           pull.diffusion[2] + d.IMPLANT_ENCLOSURE, pull.diffusion[3] + d.IMPLANT_ENCLOSURE)

    # follower and select
    follower = d.transistor(cell, "nfet_01v8", 11.9, 8.0, 1, 0.5, 1, gate="top")
    select = d.transistor(cell, "nfet_01v8_lvt", 13.3, 8.0, 1, 0.15, 1, gate="bottom")
    d.rect(cell, "nsdm", follower.diffusion[0] - d.IMPLANT_ENCLOSURE, follower.diffusion[1] - d.IMPLANT_ENCLOSURE,
           select.diffusion[2] + d.IMPLANT_ENCLOSURE, select.diffusion[3] + d.IMPLANT_ENCLOSURE)

    # vdd bar over the devices of the cap region
    for column in (reset.columns[1], pull.columns[1]):
        wire(cell, "met1", column[0], column[1], column[2], 8.75)
    wire(cell, "met1", well["met1"][0], well["met1"][1], well["met1"][2], 8.75)
    wire(cell, "met1", COLUMNS["vdd"][0], 8.55, follower.columns[0][2], 8.75)
    d.via_stack(cell, centre(COLUMNS["vdd"]), 8.65, "met1", "met2")

    # pd: diode contact, reset drain and follower gate. pd passes the vss and vcomp lines on li1 under
    # a vss cover, which keeps the vcomp line and the Ccomp plate off it. The li1 starts beyond the az
    # line, because over the pull-up it took 0.015 fF from az and raised az's kick into pd by 1 mV.
    pd_x = 6.45
    dive_x = 9.75
    run_y = centre(follower.gate[1::2])
    wire(cell, "met1", pd_metal[0], pd_metal[1], pd_x + 0.16, pd_metal[3])
    wire(cell, "met1", pd_x - 0.16, reset.columns[0][1], reset.columns[0][2], reset.columns[0][3])
    d.via_stack(cell, pd_x, 8.05, "met1", "met2")
    jumper(cell, pd_x, centre(pd_metal[1::2]), run_y)
    wire(cell, "met1", pd_x - 0.16, run_y - 0.115, dive_x + 0.1, run_y + 0.115)
    dive = d.via_stack(cell, dive_x, run_y, "li1", "met1")
    wire(cell, "li1", dive_x, run_y - 0.085, follower.gate_li[2], run_y + 0.085)
    wire(cell, "met1", dive["met1"][2] + d.MET1_SPACING, run_y - 0.225, follower.gate[0] - d.MET1_SPACING,
         run_y + 0.225)
    d.via_stack(cell, centre(COLUMNS["vss"]), run_y, "met1", "met2")
    d.label(cell, "pd", "met1", *pd_metal)

    # sf: follower source, select source and the Caps bottom plate
    wire(cell, "met1", follower.columns[1][0], 8.4, select.columns[0][2], 8.6)
    sf_x = centre(follower.columns[1][0::2])
    d.via_stack(cell, sf_x, 8.5, "met1", "met2")
    via_y = caps["capm"][1] - d.CAPM_VIA2_SPACING - d.VIA2 / 2
    tab = d.via_stack(cell, sf_x, via_y, "met2", "met3")
    wire(cell, "met3", tab["met3"][0], tab["met3"][1], tab["met3"][2], caps["met3"][1] + 0.1)
    wire(cell, "met2", sf_x - 0.15, via_y, sf_x + 0.15, 8.5)

    # col_aps: select drain under its line
    d.via_stack(cell, centre(select.columns[1][0::2]), 8.5, "met1", "met2")

    # vcomp: Ccomp bottom plate above its top edge
    via_y = ccomp["capm"][3] + d.CAPM_VIA2_SPACING + d.VIA2 / 2
    tab = d.via_stack(cell, centre(COLUMNS["vcomp"]), via_y, "met2", "met3")
    wire(cell, "met3", tab["met3"][0], ccomp["met3"][3] - 0.1, tab["met3"][2], tab["met3"][3])

    # vss shield between the photodiode and the az line. Without it az falling pulls pd
    # down by 17 mV through the line's fringe, and vc follows through Caps.
    wire(cell, "met1", 0.2, 5.46, AZ_X - 0.3, 5.70)
    d.via_stack(cell, AZ_X - 0.55, 5.56, "li1", "met1")
    wire(cell, "li1", AZ_X - 0.65, 5.50, centre(COLUMNS["vss"]) + 0.2, 5.70)
    d.via_stack(cell, centre(COLUMNS["vss"]), 5.5, "li1", "met2")

    # mid: switch centre to the pull-up drain on met2
    mid_x = centre(zero.columns[1][0::2])
    jumper(cell, mid_x, centre(zero.columns[1][1::2]), centre(pull.columns[0][1::2]), width=0.14)

    # gates to their rows, both az gates on one line at AZ_X away from mid and vc
    wire(cell, "met1", zero.gate[0], zero.gate[1], AZ_X + 0.07, zero.gate[3])
    wire(cell, "met1", AZ_X - 0.07, zero.gate[1], AZ_X + 0.07, ROWS["az"][1])
    xc = centre(access.gate[0::2])
    jumper(cell, xc, centre(access.gate[1::2]), centre(ROWS["rs"]))
    xc = centre(reset.gate[0::2])
    jumper(cell, xc, centre(reset.gate[1::2]), centre(ROWS["rst_n"]))
    wire(cell, "met1", pull.gate[0], pull.gate[1], AZ_X, pull.gate[3])
    jumper(cell, AZ_X, centre(pull.gate[1::2]), centre(ROWS["az"]))
    xc = centre(select.gate[0::2])
    wire(cell, "met1", xc - 0.1, ROWS["rs"][0], xc + 0.1, centre(select.gate[1::2]))
    wire(cell, "met1", centre(access.gate[0::2]), ROWS["rs"][0], xc + 0.1, ROWS["rs"][1] + 0.06)
    return pd_metal


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    build(library.new_cell("pixel"))
    d.write(library, "pixel")


if __name__ == "__main__":
    main()
