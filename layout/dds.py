"""Layout of dds."""

import devices as d

NAME = "dds"

WIDTH = 15.0
ROW_GAP = 0.9

# vertical met3 tracks of the OTA, 0.8 um apart
TRACKS = {
    "col_aps": 1.5, "vref": 2.3, "inp": 3.1, "s": 3.9, "fold_diode": 4.7, "fold_out": 5.5,
    "mirror": 6.3, "vbnc": 7.1, "tail": 7.9, "vbp": 8.7, "top_diode": 9.5, "top_out": 10.3,
    "dds_out": 11.1, "inn": 11.9, "vbpc": 12.7, "vbn": 13.5,
}
PORTS = ["col_aps", "vref", "s", "dds_out", "vbn", "vbp", "vbnc", "vbpc"]

UNIT_W = 2.0
ROW_X = 0.935

# capacitor line, bottom to top: dummy, Cin (A), C1 (B), C2 (C)
CAP_ORDER = "DAAABCAAAACBAAAD"
CAP_SIDE = 5.0
CAP_X = 4.0
CAP_PITCH = CAP_SIDE + 1.6
INP_BUS = (2.85, 3.35)
INN_BUS = (11.65, 12.15)
COL_APS_BUS = (1.25, 1.75)
DDS_OUT_BUS = (10.85, 11.35)


def row(cell, wiring, kind, y, l, fingers, nets, gate, x=ROW_X):
    """One multi-finger row: nets names the source and drain columns from the
    left, each on its own strap height."""
    device = d.transistor(cell, kind, x, y, UNIT_W, l, fingers=fingers)
    heights = {}
    for column, net in zip(device.columns, nets):
        if net not in heights:
            heights[net] = d.levels(y)[len(heights)]
        wiring.connect(net, column, heights[net])
    wiring.connect(gate, device.gate)
    return device


def switch(cell, wiring, y, x, source, drain):
    device = d.transistor(cell, "nfet_01v8", x, y, 0.42, 0.15)
    wiring.connect(source, device.source[0], y - 0.3)
    wiring.connect(drain, device.drain[0])
    wiring.connect("s", device.gate)
    return device


def build():
    library, cell = d.new_block(NAME)
    wiring = d.Wiring(cell, TRACKS, PORTS)
    pitch = UNIT_W + 0.52 + ROW_GAP

    # sink mirror, common centroid over four rows: A A B, B B A, B B A, A A B
    wiring.strip("p", "vss", 0.5)
    y = 1.8
    a, b = "fold_diode", "fold_out"
    for first, last in ((a, b), (b, a), (b, a), (a, b)):
        row(cell, wiring, "nfet_01v8", y, 4.0, 3, ["vss", first, "vss", last], "mirror")
        y += pitch

    # nMOS cascodes
    row(cell, wiring, "nfet_01v8", y, 2.0, 3, ["fold_diode", "mirror", "fold_diode", "mirror"], "vbnc")
    y += pitch
    row(cell, wiring, "nfet_01v8", y, 2.0, 3, ["fold_out", "dds_out", "fold_out", "dds_out"], "vbnc")
    y += pitch

    # sampling switches
    switch(cell, wiring, y, 5.0, "vref", "inp")
    y += 2.2
    switch(cell, wiring, y, 5.0, "dds_out", "inn")
    y += 1.4
    upper = wiring.strip("p", "vss", y)

    # n-well of the sources and pMOS cascodes
    well_bottom = d.snap(upper["tap"][3] + 0.6)
    y = well_bottom + 0.4
    well_tap = wiring.strip("n", "vdd", y)
    y = well_tap["tap"][3] + 0.7
    for _ in range(2):
        row(cell, wiring, "pfet_01v8", y, 4.0, 3, ["vdd", "tail", "vdd", "tail"], "vbp")
        y += pitch

    # top sources interleaved: diode diode out, out out diode
    c, o = "top_diode", "top_out"
    for first, last in ((c, o), (o, c)):
        row(cell, wiring, "pfet_01v8", y, 4.0, 3, ["vdd", first, "vdd", last], "vbp")
        y += pitch

    # second well tap, within latch-up reach of the cascodes
    well_tap = wiring.strip("n", "vdd", y - 0.2)
    y = well_tap["tap"][3] + 0.7

    # pMOS cascodes
    row(cell, wiring, "pfet_01v8", y, 1.0, 3, ["top_diode", "mirror", "top_diode", "mirror"], "vbpc")
    y += pitch
    last = row(cell, wiring, "pfet_01v8", y, 1.0, 3, ["top_out", "dds_out", "top_out", "dds_out"], "vbpc")
    well_top = d.snap(last.gate[3] + 0.4)
    d.rect(cell, "nwell", 0.755, well_bottom, 14.245, well_top)

    # input pair in its own well on tail, A B B A; the B gates join below so that
    # the two gate straps never cross
    pair_y = d.snap(well_top + d.NWELL_SPACING + 0.7 + 0.52)
    pair_w, pair_l = 5.0, 2.0
    pair_length = 2 * (d.LICON_GATE_SPACING + d.LICON + d.DIFF_LICON_ENCLOSURE) + pair_l
    pair_x = d.snap((WIDTH - 4 * pair_length - 3 * d.DIFF_SPACING) / 2)
    tail_level, diode_level, out_level = pair_y + 1.5, pair_y + 2.5, pair_y + 3.5
    for k, (gate_net, drain_net) in enumerate([("inp", a), ("inn", b), ("inn", b), ("inp", a)]):
        x = pair_x + k * (pair_length + d.DIFF_SPACING)
        device = d.transistor(cell, "pfet_01v8_lvt", x, pair_y, pair_w, pair_l,
                              gate="top" if gate_net == "inp" else "bottom")
        wiring.connect("tail", device.source[0], tail_level)
        wiring.connect(drain_net, device.drain[0], diode_level if drain_net == a else out_level)
        wiring.connect(gate_net, device.gate)
    pair_right = pair_x + 4 * pair_length + 3 * d.DIFF_SPACING
    d.rect(cell, "psdm", pair_x - d.IMPLANT_ENCLOSURE, pair_y - d.IMPLANT_ENCLOSURE,
           pair_right + d.IMPLANT_ENCLOSURE, pair_y + pair_w + d.IMPLANT_ENCLOSURE)
    d.rect(cell, "lvtn", pair_x - d.LVTN_ENCLOSURE, pair_y - d.LVTN_ENCLOSURE,
           pair_right + d.LVTN_ENCLOSURE, pair_y + pair_w + d.LVTN_ENCLOSURE)
    body_tap = wiring.strip("n", "tail", d.snap(pair_y + pair_w + 1.1))
    pair_well = (pair_x - 0.6, pair_y - 0.75, pair_right + 0.6, body_tap["tap"][3] + 0.4)
    d.rect(cell, "nwell", *pair_well)
    ota_top = pair_well[3]

    # the met4 buses of inp and inn step down onto their tracks
    for net in ("inp", "inn"):
        wiring.reach(net, ota_top + 0.6)
        d.via_stack(cell, TRACKS[net], ota_top + 0.6, "met3", "met4")

    # capacitor line
    cap_bottom = d.snap(ota_top + 0.6 + 0.25 + d.CAPM_MET3_SPACING + 0.5)
    top_of = {"inp": ota_top + 0.6, "inn": ota_top + 0.6}
    dds_out_top = col_aps_top = cap_bottom
    for k, kind in enumerate(CAP_ORDER):
        y = cap_bottom + k * CAP_PITCH
        cap = d.mim(cell, CAP_X, y, CAP_SIDE, CAP_SIDE)
        middle = y + CAP_SIDE / 2
        if kind == "A":
            d.rect(cell, "met3", COL_APS_BUS[0], middle - 1.0, cap["met3"][0], middle + 1.0)
            d.rect(cell, "met4", INP_BUS[0], middle - 0.25, cap["met4"][0] + 0.5, middle + 0.25)
            top_of["inp"] = middle + 0.25
            col_aps_top = middle + 1.0
        elif kind == "C":
            d.rect(cell, "met3", cap["met3"][2], middle - 1.0, DDS_OUT_BUS[1], middle + 1.0)
        else:
            # bottom plate on vss through a tab and met2 to the rail
            d.rect(cell, "met3", cap["met3"][2], middle - 1.0, 10.2, middle + 1.0)
            d.via_stack(cell, 9.75, middle - 0.45, "met2", "met3")
            d.rect(cell, "met2", 9.75 - 0.185, middle - 0.45 - 0.185, sum(d.VSS_RAIL) / 2 + 0.185,
                   middle - 0.45 + 0.185)
            d.via_stack(cell, sum(d.VSS_RAIL) / 2, middle - 0.45, "met2", "met3")
        if kind in "BC":
            d.rect(cell, "met4", cap["met4"][2] - 0.5, middle - 0.25, INN_BUS[1], middle + 0.25)
            top_of["inn"] = middle + 0.25
        if kind == "C":
            dds_out_top = middle + 1.0
        if kind == "D":
            d.rect(cell, "met4", cap["met4"][2] - 0.5, middle + 0.2, 10.0, middle + 0.7)
            d.via_stack(cell, 9.75, middle + 0.45, "met3", "met4")
    top = d.snap(cap_bottom + len(CAP_ORDER) * CAP_PITCH)

    # buses along the line
    d.rect(cell, "met4", INP_BUS[0], ota_top + 0.35, INP_BUS[1], top_of["inp"])
    d.rect(cell, "met4", INN_BUS[0], ota_top + 0.35, INN_BUS[1], top_of["inn"])
    wiring.reach("col_aps", col_aps_top - 0.25)
    wiring.reach("dds_out", dds_out_top - 0.25)

    # vbn is a port of the block that no device of the OTA uses
    wiring.reach("vbn", 0.75)

    wiring.tracks(0.0, top)
    wiring.check()

    # ports
    for net in PORTS:
        x = TRACKS[net]
        d.label(cell, net, "met3", x - d.TRACK / 2, 0.0, x + d.TRACK / 2, 0.5)
    d.rail_ports(cell)
    return library


if __name__ == "__main__":
    d.write(build(), NAME)
