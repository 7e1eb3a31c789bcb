"""Layout of comparator_stage."""

import devices as d

NAME = "comparator_stage"

# pMOS units as in comparator_load, second and first stage at the bottom, replica above
UNITS = 10
BOTTOM = 4.6

ROW_Y = 0.5
GATE_X = 10.5
N_X = 8.6
PRECHARGE_W = 2.0
WIRE = 0.2


def build():
    library, cell = d.new_block(NAME)
    half = d.MCON / 2

    def centre(box):
        return d.snap((box[0] + box[2]) / 2), d.snap((box[1] + box[3]) / 2)

    def via(point):
        return d.via_stack(cell, point[0], point[1], "met1", "met2")["met2"]

    # pMOS units, with the well tap and the substrate tap under the vss rail
    shared = d.LICON_GATE_SPACING + d.LICON + d.DIFF_LICON_ENCLOSURE
    sources, cascodes = d.pmos_units(cell, UNITS, BOTTOM)
    top_unit = BOTTOM + (UNITS - 1) * d.UNIT_PITCH
    height = d.snap(top_unit + d.UNIT_W + 1.2)

    d.rect(cell, "met1", d.VDD_RAIL[0], BOTTOM, sources[0].source[0][2], top_unit + d.UNIT_W)
    vbp_bus = d.rect(cell, "met1", sources[0].gate[0], BOTTOM, sources[0].gate[2], height)
    vbpc_bus = d.rect(cell, "met1", cascodes[0].gate[0], BOTTOM, cascodes[0].gate[2], height)
    replica_bottom = BOTTOM + 2 * d.UNIT_PITCH
    column = cascodes[0].source[0]
    d.rect(cell, "met1", column[0], replica_bottom, column[2], top_unit + d.UNIT_W)
    column = cascodes[0].drain[0]
    vaz_bus = d.rect(cell, "met1", column[0], replica_bottom, column[2], top_unit + d.UNIT_W)
    second_drain = cascodes[0].drain[0]
    first_drain = cascodes[1].drain[0]

    # supply rails beside the units
    d.rect(cell, "met1", d.VSS_RAIL[0], BOTTOM, d.VSS_RAIL[1], top_unit + d.UNIT_W)
    rail_vias = d.count(top_unit + d.UNIT_W - BOTTOM - 0.4, d.VIA, d.VIA_SPACING)
    for rail in (d.VDD_RAIL, d.VSS_RAIL):
        d.cut_array(cell, "via", d.VIA, d.VIA_SPACING, (rail[0] + rail[1]) / 2,
                    (BOTTOM + top_unit + d.UNIT_W) / 2, 1, rail_vias)

    # output gate row, flipped so that its ground rail faces the nMOS devices
    tap_width, row_height = d.kit_size(library, d.KIT_PREFIX + "tapvpwrvgnd_1")
    row_top = ROW_Y + row_height
    gates, gate_end = d.kit_row(cell, library, ["tapvpwrvgnd_1", "nor3b_1"], GATE_X - tap_width, row_top,
                                flipped=True)
    d.row_to_rail(cell, "vdd", GATE_X - tap_width, ROW_Y)
    d.row_to_rail(cell, "vss", gate_end, row_top)

    def pin(x, y):
        return d.kit_pin(gates["nor3b_1"], x, y)

    pin_a = pin(1.645, 1.53)
    pin_b = pin(1.185, 1.08)
    pin_c = pin(2.16, 1.08)
    pin_y = pin(0.17, 1.0)
    for point in (pin_a, pin_b, pin_c, pin_y):
        d.cut_array(cell, "mcon", d.MCON, d.MCON_SPACING, point[0], point[1], 1, 1)
    pre_pad = via(pin_b)
    enable_pad = via(pin_c)
    out_pad = via(pin_y)
    d.wire(cell, "met2", WIRE, pin_y, (pin_y[0], WIRE / 2))

    # gain stages: input, then its enable switch towards vss
    enable_x = pin_c[0] - d.snap(shared + 0.15)
    stages = {}
    for name, y in (("second", BOTTOM + 0.5), ("first", BOTTOM + d.UNIT_PITCH + 0.5)):
        device = d.transistor(cell, "nfet_01v8", N_X, y, 1.0, 0.5)
        enable = d.transistor(cell, "nfet_01v8_lvt", enable_x, y, 0.6, 0.3)
        stages[name] = (device, enable)
        tail = device.drain[0]
        d.rect(cell, "met1", tail[2] - 0.01, y + 0.2, enable.source[0][0] + 0.01, y + 0.4)
        ground = enable.drain[0]
        d.rect(cell, "met1", ground[0], y + 0.2, d.VSS_RAIL[1], y + 0.4)

    # second: unit drain, input drain and the output gate's A
    second, first_pair = stages["second"][0], stages["first"][0]
    y_second = d.snap(BOTTOM + 1.0)
    d.rect(cell, "met1", second_drain[0], y_second - WIRE / 2, second.source[0][2], y_second + WIRE / 2)
    link_x = d.snap((second_drain[2] + second.source[0][0]) / 2)
    d.rect(cell, "met1", pin_a[0] + half + d.MET1_MCON_ENCLOSURE_END, pin_a[1] - half - d.MET1_MCON_ENCLOSURE,
           link_x - WIRE / 2, pin_a[1] + half + d.MET1_MCON_ENCLOSURE)
    d.rect(cell, "met1", link_x - WIRE / 2, pin_a[1] - half - d.MET1_MCON_ENCLOSURE, link_x + WIRE / 2,
           y_second + WIRE / 2)

    # first: unit drain, input drain and the second input's gate
    y_first = d.snap(BOTTOM + d.UNIT_PITCH + 1.0)
    d.rect(cell, "met1", first_drain[0], y_first - WIRE / 2, first_pair.source[0][2], y_first + WIRE / 2)
    column = first_pair.source[0]
    gate = second.gate
    d.rect(cell, "met1", column[0], gate[1], column[2], column[1] + 0.01)
    d.rect(cell, "met1", column[0], gate[1], gate[2], gate[3])

    # cmp_en up through both enable gates
    top_enable = centre(stages["first"][1].gate)
    for name in stages:
        via(centre(stages[name][1].gate))
    d.wire(cell, "met2", WIRE, centre(enable_pad), (pin_c[0], top_enable[1]))

    # precharge, gate from pre below, vaz on the left and col_cmp on the right
    precharge_y = BOTTOM + 2 * d.UNIT_PITCH + 0.4
    precharge = d.transistor(cell, "nfet_01v8_lvt", pin_b[0] - d.snap(shared + 0.075), precharge_y, PRECHARGE_W, 0.15,
                             gate="bottom")
    gate_point = centre(precharge.gate)
    via(gate_point)
    d.wire(cell, "met2", WIRE, centre(pre_pad), (pin_b[0], gate_point[1]))
    vaz_y = d.snap(precharge_y + 0.5)
    d.rect(cell, "met1", vaz_bus[0], vaz_y - WIRE / 2, precharge.source[0][2], vaz_y + WIRE / 2)

    # col_cmp from the first input's gate to the precharge drain
    column_top = d.snap(precharge_y + PRECHARGE_W - 0.5)
    column_start = centre(first_pair.gate)
    via(column_start)
    drain_point = (centre(precharge.drain[0])[0], column_top)
    via(drain_point)
    d.wire(cell, "met2", WIRE, column_start, (column_start[0], column_top), drain_point)

    # replica access pair, sharing its vaz drain
    access_y = d.snap(precharge_y + 4.6)
    access = d.transistor(cell, "nfet_01v8_lvt", N_X, access_y, 4.0, 0.3, fingers=2)
    middle = centre(access.columns[1])
    via(middle)
    via((centre(vaz_bus)[0], middle[1]))
    d.wire(cell, "met2", WIRE, (vaz_bus[0], middle[1]), middle)
    left, right = access.columns[0], access.columns[2]
    d.rect(cell, "met1", left[0], left[1] - 0.45, right[2], left[1] - 0.25)
    d.rect(cell, "met1", left[0], left[1] - 0.45, left[2], left[3])
    d.rect(cell, "met1", right[0], right[1] - 0.45, right[2], right[3])
    gate_point = centre(access.gate)
    via(gate_point)
    d.wire(cell, "met2", WIRE, (d.VDD_RAIL[0], gate_point[1]), gate_point)

    # replica inputs, diode connected, two rows of four
    input_rows = [d.snap(access_y + 5.4), d.snap(access_y + 7.9)]
    spine_bottom = left[3]
    for y in input_rows:
        devices_row = []
        x = N_X
        for _ in range(4):
            devices_row.append(d.transistor(cell, "nfet_01v8", x, y, 1.0, 0.5))
            x += 1.07 + 0.3
        d.rect(cell, "nsdm", *d.grow((N_X, y, devices_row[-1].diffusion[2], y + 1.0), d.IMPLANT_ENCLOSURE))
        gate = devices_row[0].gate
        d.rect(cell, "met1", devices_row[0].source[0][0], gate[1], devices_row[-1].gate[2], gate[3])
        for device in devices_row:
            column = device.source[0]
            d.rect(cell, "met1", column[0], column[1], column[2], gate[3])
            column = device.drain[0]
            d.rect(cell, "met1", column[0], y - 0.55, column[2], column[3])
        d.rect(cell, "met1", devices_row[0].drain[0][0], y - 0.55, d.VSS_RAIL[1], y - 0.35)
        column = devices_row[0].source[0]
        d.rect(cell, "met1", column[0], spine_bottom - 0.01, column[2], column[1] + 0.01)
        spine_bottom = gate[3] - 0.01

    # vbn is not used inside the stage
    vbn = d.rect(cell, "met1", 9.6, height - 0.5, 10.0, height)

    # supply rails and ports
    d.supply_rails(cell, height)
    d.label(cell, "vbp", "met1", vbp_bus[0], height - 0.5, vbp_bus[2], height)
    d.label(cell, "vbpc", "met1", vbpc_bus[0], height - 0.5, vbpc_bus[2], height)
    d.label(cell, "vbn", "met1", *vbn)
    d.label(cell, "cmp_out", "met2", pin_y[0] - WIRE / 2, 0, pin_y[0] + WIRE / 2, 0.3)
    d.label(cell, "pre", "met2", pin_b[0] - WIRE / 2, row_top + 0.4, pin_b[0] + WIRE / 2, row_top + 0.7)
    d.label(cell, "cmp_en", "met2", pin_c[0] - WIRE / 2, row_top + 0.4, pin_c[0] + WIRE / 2, row_top + 0.7)
    d.label(cell, "col_cmp", "met2", column_start[0] - WIRE / 2, column_top - 1.0, column_start[0] + WIRE / 2,
            column_top - 0.7)
    return library


if __name__ == "__main__":
    d.write(build(), NAME)
