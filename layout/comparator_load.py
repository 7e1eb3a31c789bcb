"""Layout of comparator_load."""

import devices as d

NAME = "comparator_load"

UNITS = 4
BOTTOM = 0.6


def build():
    library, cell = d.new_block(NAME)

    # units, with the well tap and the substrate tap under the vss rail
    sources, cascodes = d.pmos_units(cell, UNITS, BOTTOM)
    top_unit = BOTTOM + (UNITS - 1) * d.UNIT_PITCH
    height = d.snap(top_unit + d.UNIT_W + 1.0)

    # vertical met1 buses: vdd, vbp, cascode node, vbpc, col_cmp
    def bus(box, y0=BOTTOM, y1=top_unit + d.UNIT_W):
        return d.rect(cell, "met1", box[0], y0, box[2], y1)

    d.rect(cell, "met1", d.VDD_RAIL[0], 0, sources[0].source[0][2], height)
    vbp_bus = bus(sources[0].gate, 0, height)
    bus(cascodes[0].source[0])
    vbpc_bus = bus(cascodes[0].gate, 0, height)
    column_bus = bus(cascodes[0].drain[0], 0, height)
    for unit in range(UNITS):
        d.rect(cell, "met1", *sources[unit].gate)
        d.rect(cell, "met1", *cascodes[unit].gate)
    d.rect(cell, "met1", d.VSS_RAIL[0], 0, d.VSS_RAIL[1], height)

    # supply rails over the met1 buses
    rail_vias = d.count(height - 0.6, d.VIA, d.VIA_SPACING)
    for rail in (d.VDD_RAIL, d.VSS_RAIL):
        d.cut_array(cell, "via", d.VIA, d.VIA_SPACING, (rail[0] + rail[1]) / 2, height / 2, 1, rail_vias)
    d.supply_rails(cell, height)

    # ports
    for box, name in ((vbp_bus, "vbp"), (vbpc_bus, "vbpc"), (column_bus, "col_cmp")):
        d.label(cell, name, "met1", box[0], height - 0.5, box[2], height)
    return library


if __name__ == "__main__":
    d.write(build(), NAME)
