"""Layout of event_latch."""

import devices as d

NAME = "event_latch"

ROW_X = 1.2
ROW_Y = 0.5
TRACK_Y = 3.6
WIRE = 0.2


def build():
    library, cell = d.new_block(NAME)
    height_row = d.kit_size(library, d.KIT_PREFIX + "tapvpwrvgnd_1")[1]

    # two rows sharing the vdd rail, the upper one flipped
    vdd_y = ROW_Y + height_row
    upper_y = vdd_y + height_row
    lower, lower_end = d.kit_row(cell, library, ["tapvpwrvgnd_1", "inv_1", "dlrbp_1"], ROW_X, ROW_Y)
    upper, upper_end = d.kit_row(cell, library, ["tapvpwrvgnd_1", "dlrtp_1", "xnor2_1", "nand2_1"],
                                 ROW_X, upper_y, flipped=True)
    origins = {**lower, **upper}

    def at(name, x, y):
        return d.kit_pin(origins[name], x, y)

    def mcon(point):
        d.cut_array(cell, "mcon", d.MCON, d.MCON_SPACING, point[0], point[1], 1, 1)

    def to_met2(point):
        mcon(point)
        return d.via_stack(cell, point[0], point[1], "met1", "met2")["met2"]

    # pin contacts, in each cell's own frame
    inverter_in = at("inv_1", 0.405, 1.195)
    inverter_out = at("inv_1", 0.935, 1.04)
    plus_d = at("dlrbp_1", 1.625, 1.04)
    plus_gate = at("dlrbp_1", 0.205, 1.54)
    plus_reset = at("dlrbp_1", 4.9, 1.16)
    plus_qn = at("dlrbp_1", 7.65, 1.2)
    minus_d = at("dlrtp_1", 1.6, 1.1)
    minus_gate = at("dlrtp_1", 0.205, 1.54)
    minus_reset = at("dlrtp_1", 4.91, 1.16)
    minus_q = at("dlrtp_1", 5.81, 1.2)
    xnor_a = at("xnor2_1", 1.28, 1.175)
    xnor_b = at("xnor2_1", 0.55, 1.15)
    xnor_y = at("xnor2_1", 3.05, 1.7)
    nand_a = at("nand2_1", 1.1, 1.2)
    nand_b = at("nand2_1", 0.26, 1.19)
    nand_y = at("nand2_1", 0.95, 0.57)

    # inverted input into C+, on met1 under the latch's own met1
    mcon(inverter_out)
    mcon(plus_d)
    half = d.MCON / 2
    d.rect(cell, "met1", inverter_out[0] - half - d.MET1_MCON_ENCLOSURE_END, plus_d[1] - half - d.MET1_MCON_ENCLOSURE,
           plus_d[0] + half + d.MET1_MCON_ENCLOSURE_END, plus_d[1] + half + d.MET1_MCON_ENCLOSURE)

    # d to the inverter and to C-
    to_met2(inverter_in)
    to_met2(minus_d)
    d.wire(cell, "met2", WIRE, inverter_in, (inverter_in[0], TRACK_Y), (minus_d[0], TRACK_Y), minus_d)
    d_track = (inverter_in[0], TRACK_Y, minus_d[0], TRACK_Y)

    # latch reset
    to_met2(plus_reset)
    to_met2(minus_reset)
    d.wire(cell, "met2", WIRE, plus_reset, (plus_reset[0], TRACK_Y), (minus_reset[0], TRACK_Y), minus_reset)
    reset_track = (minus_reset[0], TRACK_Y, plus_reset[0], TRACK_Y)

    # C+ to both gates
    for point in (plus_qn, xnor_a, nand_a):
        to_met2(point)
    d.wire(cell, "met2", WIRE, plus_qn, (plus_qn[0], TRACK_Y))
    d.wire(cell, "met2", WIRE, xnor_a, (xnor_a[0], TRACK_Y), (nand_a[0], TRACK_Y), nand_a)
    plus_track = (xnor_a[0], TRACK_Y, nand_a[0], TRACK_Y)

    # C- on met1 above the upper row's pins
    minus_y = upper_y - 0.69
    for point in (minus_q, xnor_b, nand_b):
        mcon(point)
        d.rect(cell, "met1", point[0] - half - d.MET1_MCON_ENCLOSURE, point[1] - half - d.MET1_MCON_ENCLOSURE_END,
               point[0] + half + d.MET1_MCON_ENCLOSURE, minus_y + WIRE / 2)
    minus_wire = d.rect(cell, "met1", minus_q[0] - half - d.MET1_MCON_ENCLOSURE, minus_y - WIRE / 2,
                        nand_b[0] + half + d.MET1_MCON_ENCLOSURE, minus_y + WIRE / 2)

    # strobes and outputs to the block edges
    height = d.snap(upper_y + 0.66)
    for point in (plus_gate, minus_gate, xnor_y, nand_y):
        to_met2(point)
    d.wire(cell, "met2", WIRE, plus_gate, (plus_gate[0], WIRE / 2))
    for point in (minus_gate, xnor_y, nand_y):
        d.wire(cell, "met2", WIRE, point, (point[0], height - WIRE / 2))

    # rails out to the supply rails
    d.row_to_rail(cell, "vdd", ROW_X, vdd_y)
    d.row_to_rail(cell, "vss", lower_end, ROW_Y)
    d.row_to_rail(cell, "vss", upper_end, upper_y)
    d.supply_rails(cell, height)

    # ports
    for track, name in ((d_track, "d"), (reset_track, "latch_rst_n"), (plus_track, "c_plus")):
        d.label(cell, name, "met2", track[0], track[1] - WIRE / 2, track[2], track[3] + WIRE / 2)
    d.label(cell, "c_minus", "met1", *minus_wire)
    d.label(cell, "stb_p", "met2", plus_gate[0] - WIRE / 2, 0, plus_gate[0] + WIRE / 2, 0.3)
    for point, name in ((minus_gate, "stb_m"), (xnor_y, "event"), (nand_y, "polarity")):
        d.label(cell, name, "met2", point[0] - WIRE / 2, height - 0.3, point[0] + WIRE / 2, height)
    return library


if __name__ == "__main__":
    d.write(build(), NAME)
