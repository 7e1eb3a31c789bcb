"""Column slice: four pixel tiles over the column circuit, 15 um wide."""

import gdstk

import column_bias
import comparator_load
import comparator_stage
import dds
import devices as d
import event_latch
import pixel
import pixel_array
import threshold_switch

NAME = "slice"
WIDTH = 15.0

# gaps between the blocks, bottom up
CHANNEL_BIAS = 4.0      # column_bias to dds, where their ports face each other
CHANNEL_DDS = 2.8       # dds to event_latch
GAP_LATCH = 3.6         # event_latch to comparator_stage
GAP_LOAD = 1.0          # comparator_load to threshold_switch
GAP_PIXEL = 4.6         # threshold_switch to the tiles

# vertical lines through the comparator blocks, met3
COL_APS_X = 1.5
D_X = 3.05              # cmp_out down onto the latch's d track

# heights in the blocks' own coordinates where a via reaches a wire with room around it
BUS_FOOT = 4.85         # foot of the stage's vbp and vbpc buses
PRE_Y = 6.5
ENABLE_Y = 5.5
SELECT_Y = 2.02         # the select contacts of the threshold switch's gate

# latch ports, x of the vias that take them up to met4
RESET_X = 7.5
PLUS_X = 9.9
MINUS_X = 9.8

# lanes of vbp and vbpc through the dds, met4, right of its capacitor buses
VBP_LANE = 12.65
VBPC_LANE = 13.25

LANE = 0.3
WIRE = 0.3


def adopt(library, source, name):
    """Adds a block's library to ours, kit cells once, and returns the block's cell."""
    present = {cell.name for cell in library.cells}
    for cell in source.cells:
        if cell.name not in present:
            library.add(cell)
    return next(cell for cell in source.cells if cell.name == name)


class Slice:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        return d.rect(self.cell, layer, x0, y0, x1, y1)

    def across(self, layer, x0, x1, y, width=WIRE):
        return self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def along(self, layer, x, y0, y1, width=WIRE):
        return self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def stack(self, x, y, bottom, top):
        return d.via_stack(self.cell, x, y, bottom, top)

    def narrow_via2(self, x, y):
        """A via2 on a 0.2 um met2 line: 0.04 um of met2 beside the cut, 0.085 um at its ends."""
        half = d.VIA2 / 2
        self.box("via2", x - half, y - half, x + half, y + half)
        self.box("met2", x - half - 0.04, y - half - 0.085, x + half + 0.04, y + half + 0.085)
        self.box("met3", x - half - 0.065, y - 0.365, x + half + 0.065, y + 0.365)

    def pin(self, name, layer, x0, y0, x1, y1):
        d.label(self.cell, name, layer, x0, y0, x1, y1)

    def left_pin(self, name, layer, y, width=WIRE):
        self.pin(name, layer, 0.0, y - width / 2, 0.5, y + width / 2)


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    array = pixel_array.build(library)
    blocks = {}
    for module in (column_bias, dds, event_latch, comparator_stage, comparator_load, threshold_switch):
        blocks[module.NAME] = adopt(library, module.build(), module.NAME)
    height = {name: d.snap(cell.bounding_box()[1][1]) for name, cell in blocks.items()}
    stage, load = Ports(blocks["comparator_stage"]), Ports(blocks["comparator_load"])
    latch, threshold = Ports(blocks["event_latch"]), Ports(blocks["threshold_switch"])
    cell = library.new_cell(NAME)
    s = Slice(cell)

    # stack, bottom up; column_bias is mirrored so that its ports face those of the dds
    bias_top = height["column_bias"]
    dds_bottom = d.snap(bias_top + CHANNEL_BIAS)
    dds_top = d.snap(dds_bottom + height["dds"])
    latch_bottom = d.snap(dds_top + CHANNEL_DDS)
    latch_top = d.snap(latch_bottom + height["event_latch"])
    stage_bottom = d.snap(latch_top + GAP_LATCH)
    load_bottom = d.snap(stage_bottom + height["comparator_stage"])
    load_top = d.snap(load_bottom + height["comparator_load"])
    threshold_bottom = d.snap(load_top + GAP_LOAD)
    threshold_top = d.snap(threshold_bottom + height["threshold_switch"])
    array_bottom = d.snap(threshold_top + GAP_PIXEL)

    cell.add(gdstk.Reference(blocks["column_bias"], (0, bias_top), x_reflection=True))
    for name, y in (("dds", dds_bottom), ("event_latch", latch_bottom), ("comparator_stage", stage_bottom),
                    ("comparator_load", load_bottom), ("threshold_switch", threshold_bottom)):
        cell.add(gdstk.Reference(blocks[name], (0, y)))
    cell.add(gdstk.Reference(array, (0, array_bottom)))

    # supply rails through the gaps; the load sits on the stage, rail on rail
    for rail in (d.VDD_RAIL, d.VSS_RAIL):
        for y0, y1 in ((bias_top, dds_bottom), (dds_top, latch_bottom), (latch_top, stage_bottom),
                       (load_top, threshold_bottom)):
            s.box("met3", rail[0], y0 - 0.5, rail[1], y1 + 0.5)

    # column_bias to dds: met3 stubs from either edge, each net on its own level.
    # A stub from one edge never overlaps in height one from the other edge.
    level = [d.snap(bias_top + 0.8 * k) for k in range(5)]
    low_x, high_x = column_bias.TRACKS, dds.TRACKS
    half = d.TRACK / 2

    def from_bias(net, y):
        x = low_x[net]
        s.box("met3", x - half, bias_top - 0.5, x + half, y + half)

    def from_dds(net, y):
        x = high_x[net]
        s.box("met3", x - half, y - half, x + half, dds_bottom + 0.5)

    from_bias("col_aps", level[1])
    from_dds("col_aps", level[1])
    s.box("met3", high_x["col_aps"] - half, level[1] - half, low_x["col_aps"] + half, level[1] + half)

    for net, y, layer in (("vbpc", level[1], "met4"), ("vbp", level[2], "met4"), ("vbnc", level[3], "met2")):
        from_bias(net, y)
        from_dds(net, y)
        bottom, top = ("met2", "met3") if layer == "met2" else ("met3", layer)
        for x in (low_x[net], high_x[net]):
            s.stack(x, y, bottom, top)
        s.across(layer, low_x[net], high_x[net], y)

    from_bias("ibias", level[1])
    s.stack(low_x["ibias"], level[1], "met2", "met3")
    s.across("met2", 0.0, low_x["ibias"], level[1])
    s.left_pin("ibias", "met2", level[1])

    from_dds("dds_out", level[3])
    s.stack(high_x["dds_out"], level[3], "met2", "met3")
    s.across("met2", high_x["dds_out"], WIDTH, level[3])
    s.pin("dds_out", "met2", WIDTH - 0.5, level[3] - WIRE / 2, WIDTH, level[3] + WIRE / 2)

    for net, layer in (("vref", "met2"), ("s", "met4")):
        from_dds(net, level[4])
        bottom, top = ("met2", "met3") if layer == "met2" else ("met3", layer)
        s.stack(high_x[net], level[4], bottom, top)
        s.across(layer, 0.0, high_x[net], level[4])
        s.left_pin(net, layer, level[4])

    # vbp and vbpc up through the dds. Its OTA has no met4, so there each lane
    # steps onto its own track; over the capacitors the lanes keep right of the buses.
    vbp_x, vbpc_x = stage.x("vbp"), stage.x("vbpc")
    vbp_jog = dds_bottom + 55.0
    vbp_drop = dds_bottom + 40.6
    s.stack(high_x["vbp"], vbp_drop, "met3", "met4")
    s.along("met4", high_x["vbp"], vbp_drop, vbp_jog + LANE / 2, LANE)
    s.across("met4", high_x["vbp"] - LANE / 2, VBP_LANE + LANE / 2, vbp_jog, LANE)
    vbpc_drop = dds_bottom + 47.0
    s.stack(high_x["vbpc"], vbpc_drop, "met3", "met4")
    s.across("met4", high_x["vbpc"], VBPC_LANE + LANE / 2, vbpc_drop, 0.5)

    # dds to event_latch: the lanes turn onto the bus lines of the comparator blocks
    vbp_turn = d.snap(latch_bottom - 2.0)
    vbpc_turn = d.snap(latch_bottom - 1.2)
    s.along("met4", VBP_LANE, vbp_jog - LANE / 2, vbp_turn + LANE / 2, LANE)
    s.along("met4", VBPC_LANE, vbpc_drop, vbpc_turn + LANE / 2, LANE)
    s.stack(vbp_x, vbp_turn, "met3", "met4")
    s.across("met4", vbp_x, VBP_LANE + LANE / 2, vbp_turn, LANE)
    s.stack(vbpc_x, vbpc_turn, "met3", "met4")
    s.across("met4", vbpc_x, VBPC_LANE + LANE / 2, vbpc_turn, LANE)

    # col_aps comes down onto the top end of its dds track
    col_aps_drop = d.snap(dds_bottom + track_top(blocks["dds"], high_x["col_aps"]) - 0.5)
    s.stack(COL_APS_X, col_aps_drop, "met3", "met4")
    s.stack(COL_APS_X, vbp_turn, "met3", "met4")
    s.along("met4", COL_APS_X, col_aps_drop, vbp_turn, LANE)

    # stb_p out of the latch's bottom edge
    stb_p_x, stb_p_y = latch.x("stb_p"), d.snap(latch_bottom - 0.6)
    s.along("met2", stb_p_x, stb_p_y - WIRE / 2, latch_bottom + 0.3)
    s.across("met2", 0.0, stb_p_x, stb_p_y)
    s.left_pin("stb_p", "met2", stb_p_y)

    # vbp and vbpc up to the foot of the stage's buses; the load's buses continue them
    bus_foot = stage_bottom + BUS_FOOT
    s.along("met3", vbp_x, vbp_turn, bus_foot)
    s.along("met3", vbpc_x, vbpc_turn, bus_foot)
    s.stack(vbp_x, bus_foot, "met1", "met3")
    s.stack(vbpc_x, bus_foot, "met1", "met3")

    # latch ports out to the left on met4
    track = latch_bottom + latch.y("latch_rst_n")
    s.stack(RESET_X, track, "met2", "met4")
    s.across("met4", 0.0, RESET_X, track)
    s.left_pin("latch_rst_n", "met4", track)
    plus_y = d.snap(track + 0.8)
    s.stack(PLUS_X, track, "met2", "met4")
    s.along("met4", PLUS_X, track, plus_y + WIRE / 2)
    s.across("met4", 0.0, PLUS_X, plus_y)
    s.left_pin("c_plus", "met4", plus_y)
    minus_y = latch_bottom + latch.y("c_minus")
    s.stack(MINUS_X, minus_y, "met1", "met4")
    s.across("met4", 0.0, MINUS_X, minus_y)
    s.left_pin("c_minus", "met4", minus_y)

    # stage to latch: cmp_out onto the latch's d track, the outputs and stb_m out to the left
    out_y = d.snap(stage_bottom - 0.6)
    cmp_out = stage.x("cmp_out")
    s.along("met2", cmp_out, out_y, stage_bottom + 0.3, 0.32)
    s.stack(cmp_out, out_y, "met2", "met4")
    s.across("met4", D_X, cmp_out, out_y)
    s.stack(D_X, out_y, "met3", "met4")
    s.along("met3", D_X, track, out_y)
    s.stack(D_X, track, "met2", "met3")
    for name, y in (("polarity", stage_bottom - 1.4), ("event", stage_bottom - 2.2)):
        x, y = latch.x(name), d.snap(y)
        s.along("met2", x, latch_top - 0.3, y)
        s.stack(x, y, "met2", "met4")
        s.across("met4", 0.0, x, y)
        s.left_pin(name, "met4", y)
    x, y = latch.x("stb_m"), d.snap(stage_bottom - 3.0)
    s.along("met2", x, latch_top - 0.3, y + WIRE / 2)
    s.across("met2", 0.0, x + WIRE / 2, y)
    s.left_pin("stb_m", "met2", y)

    # stage controls out to the left on met4, from heights where their wires stand alone
    for name, y in (("pre", PRE_Y), ("cmp_en", ENABLE_Y)):
        x, y = stage.x(name), stage_bottom + y
        s.stack(x, y, "met2", "met4")
        s.across("met4", 0.0, x, y)
        s.left_pin(name, "met4", y)

    # col_cmp onto the stage's input wire and the load's column bus
    cmp_lane, cmp_stage_y = stage.x("col_cmp"), stage_bottom + stage.y("col_cmp")
    s.stack(cmp_lane, cmp_stage_y, "met2", "met3")
    branch_x, branch_y = load.x("col_cmp"), d.snap(load_top - 0.4)
    s.stack(branch_x, branch_y, "met1", "met3")
    s.across("met3", branch_x, cmp_lane, branch_y)

    # threshold switch: selects out on met1 under the rail, vcomp in on met2
    lo_y = threshold_bottom + SELECT_Y
    s.across("met1", 0.0, threshold.x("cmp_lo"), lo_y, 0.2)
    s.left_pin("cmp_lo", "met1", lo_y, 0.2)
    hi_x, hi_y = threshold.x("cmp_hi"), threshold_bottom + SELECT_Y + 0.53
    s.stack(hi_x, hi_y, "met1", "met2")
    s.across("met1", 0.0, hi_x, hi_y, 0.2)
    s.left_pin("cmp_hi", "met1", hi_y, 0.2)
    vcomp_x, vcomp_y = threshold.x("vcomp"), threshold_bottom + threshold.y("vcomp")
    s.box("met2", pixel.COLUMNS["vcomp"][0], vcomp_y - 0.1, pixel.COLUMNS["vcomp"][1], array_bottom + 0.3)
    s.across("met2", vcomp_x, pixel.COLUMNS["vcomp"][1], vcomp_y, 0.2)

    # tiles to the column blocks, one level each: col_aps, vdd, a vss strap that lies between
    # col_aps and col_cmp where they run side by side, col_cmp, and vss to its rail
    level = [d.snap(array_bottom - 0.6 - 0.8 * k) for k in range(4)] + [d.snap(array_bottom - 4.0)]
    aps_x, aps_turn = sum(pixel.COLUMNS["col_aps"]) / 2, 13.5
    s.along("met2", aps_x, level[0] - WIRE / 2, array_bottom + 0.3)
    s.across("met2", aps_turn, pixel.COLUMNS["col_aps"][1], level[0], 0.37)
    s.stack(aps_turn, level[0], "met2", "met4")
    s.across("met4", COL_APS_X, aps_turn, level[0])
    s.along("met4", COL_APS_X, threshold_top - 0.5, level[0] + WIRE / 2)
    s.stack(COL_APS_X, threshold_top - 0.5, "met3", "met4")
    s.along("met3", COL_APS_X, vbp_turn, threshold_top - 0.5)

    # the tiles' vss line between col_aps and col_cmp goes on below the array
    s.box("met2", pixel.SHIELD[0], array_bottom - 1.0, pixel.SHIELD[1], array_bottom + 0.3)

    vdd_x = sum(pixel.COLUMNS["vdd"]) / 2
    s.along("met2", vdd_x, level[1], array_bottom + 0.3)
    s.stack(vdd_x, level[1], "met2", "met3")
    s.across("met3", d.VDD_RAIL[0], vdd_x, level[1], 0.4)
    s.box("met3", d.VDD_RAIL[0], threshold_top - 0.5, d.VDD_RAIL[1], level[1] + 0.2)

    vss_x = sum(pixel.COLUMNS["vss"]) / 2
    s.along("met2", vss_x, level[4], array_bottom + 0.3)
    s.stack(vss_x, level[2], "met2", "met3")
    s.across("met3", cmp_lane - WIRE / 2, 14.0, level[2])
    s.stack(vss_x, level[4], "met2", "met3")
    s.across("met3", vss_x, d.VSS_RAIL[1], level[4])
    s.box("met3", d.VSS_RAIL[0], threshold_top - 0.5, d.VSS_RAIL[1], level[4] + WIRE / 2)

    cmp_x = sum(pixel.COLUMNS["col_cmp"]) / 2
    cmp_y = d.snap(level[3] - 0.1)
    s.box("met2", pixel.COLUMNS["col_cmp"][0], cmp_y, pixel.COLUMNS["col_cmp"][1], array_bottom + 0.3)
    s.narrow_via2(cmp_x, cmp_y)
    s.across("met3", cmp_lane - WIRE / 2, cmp_x, cmp_y)
    s.along("met3", cmp_lane, cmp_stage_y, cmp_y + WIRE / 2)

    # threshold levels out to the left on met1
    for name, k in (("vcomp_rest", 0), ("vcomp_hi", 1), ("vcomp_lo", 2)):
        x0, _, x1, _ = threshold.box(name)
        y = d.snap(array_bottom - 1.0 - 0.6 * k)
        s.box("met1", x0, threshold_top - 0.4, x1, y + 0.1)
        s.box("met1", 0.0, y - 0.1, x1, y + 0.1)
        s.left_pin(name, "met1", y, 0.2)

    # ports of the tiles and the supplies; only the top cell's labels count. The
    # photodiode keeps its port on its own contact, since a wire to the edge would shade it.
    tiles = Ports(array)
    for row in range(pixel_array.TILES):
        offset = array_bottom + row * pixel.PITCH
        for name, (y0, y1) in pixel.ROWS.items():
            s.pin(f"{name}{row}", "met1", 0.1, offset + y0, 0.6, offset + y1)
        x0, y0, x1, y1 = tiles.box(f"pd{row}")
        s.pin(f"pd{row}", "met1", x0, array_bottom + y0, x1, array_bottom + y1)
    d.rail_ports(cell)
    return library


class Ports:
    """A block's labelled pins, in its own coordinates."""

    def __init__(self, cell):
        self.cell = cell
        self.points = {label.text: label.origin for label in cell.labels}

    def x(self, name):
        return d.snap(self.points[name][0])

    def y(self, name):
        return d.snap(self.points[name][1])

    def box(self, name):
        point = self.points[name]
        for polygon in self.cell.polygons:
            if polygon.datatype == d.PIN_DATATYPE and polygon.contain(point):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                return tuple(d.snap(v) for v in (x0, y0, x1, y1))
        raise SystemExit(f"{self.cell.name} has no pin shape under {name}")


def track_top(cell, x):
    """Top of the met3 track that leaves a block's bottom edge at x."""
    tops = [polygon.bounding_box()[1][1] for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == d.LAYERS["met3"]
            and polygon.bounding_box()[0][1] == 0 and polygon.contain((x, 0.1))]
    return max(tops)


if __name__ == "__main__":
    d.write(build(), NAME)
