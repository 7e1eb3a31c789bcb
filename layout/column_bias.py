"""Layout of column_bias."""

import math

import gdstk

import devices as d

NAME = "column_bias"

# follower sink units; the sink can be widened by raising this alone
SINK_UNITS = 3

# units of the vbp diode and of its sink, a multiple of three
VBP_UNITS = 6

ROW_GAP = 0.9

TRACKS = {"col_aps": 2.0, "ibias": 2.8, "vbn": 3.6, "vbp": 4.4, "vbnc": 5.6, "vbpc": 6.4}

UNIT_W, UNIT_L = 2.0, 4.0
CAP_SIDE = 10.0
CAP_X = 2.5


def turned(cell, kind, x, y, w, l):
    """A transistor with its gate along y, for lengths over the pitch: drawn as
    usual in a scratch cell and turned by 90 degrees, so its gate bar is on the
    left. (x, y) is the lower-left corner of the diffusion."""
    scratch = gdstk.Cell("scratch")
    device = d.transistor(scratch, kind, 0, 0, w, l)
    for polygon in scratch.polygons:
        polygon.rotate(math.pi / 2)
        polygon.translate(x + w, y)
        cell.add(polygon)

    def move(box):
        return (d.snap(x + w - box[3]), d.snap(y + box[0]), d.snap(x + w - box[1]), d.snap(y + box[2]))

    device.columns = [move(box) for box in device.columns]
    device.gate = move(device.gate)
    device.diffusion = move(device.diffusion)
    device.extent = move(device.extent)
    return device


def build():
    library, cell = d.new_block(NAME)
    wiring = d.Wiring(cell, TRACKS, ports=TRACKS)
    unit_length = 2 * (d.LICON_GATE_SPACING + d.LICON + d.DIFF_LICON_ENCLOSURE) + UNIT_L
    row_pitch = UNIT_W + 0.52 + ROW_GAP

    # substrate tap
    wiring.strip("p", "vss", 0.5)

    # long diode of vbnc, along the column
    band = 1.8
    diode_nc = turned(cell, "nfet_01v8", 1.9, band, 0.42, 20.0)
    wiring.connect("vss", diode_nc.source[0], d.levels(band)[0])
    drain = diode_nc.drain[0]
    jumper_x = (diode_nc.gate[0] + diode_nc.gate[2]) / 2
    d.rect(cell, "met1", jumper_x - 0.115, diode_nc.gate[1], jumper_x + 0.115, drain[3])
    d.rect(cell, "met1", jumper_x - 0.115, drain[1], drain[2], drain[3])
    wiring.connect("vbnc", drain)

    # diode of vbn, the follower sink and the vbp sink, two units a row beside it
    x0 = 3.0
    units = ["vbn"] + ["col_aps"] * SINK_UNITS + ["vbp"] * VBP_UNITS
    y = band
    for row in range(0, len(units), 2):
        pair = units[row:row + 2]
        for k, net in enumerate(pair):
            unit = d.transistor(cell, "nfet_01v8", x0 + k * (unit_length + d.DIFF_SPACING), y, UNIT_W, UNIT_L)
            low, middle, high = d.levels(y)
            wiring.connect("vss", unit.source[0], low)
            wiring.connect(net, unit.drain[0], middle if net == "vbn" else high)
            wiring.connect("vbn", unit.gate)
        right = x0 + len(pair) * unit_length + (len(pair) - 1) * d.DIFF_SPACING
        d.rect(cell, "nsdm", x0 - d.IMPLANT_ENCLOSURE, y - d.IMPLANT_ENCLOSURE,
               right + d.IMPLANT_ENCLOSURE, y + UNIT_W + d.IMPLANT_ENCLOSURE)
        y += row_pitch

    # vbpc sink, two rows
    for _ in range(2):
        sink_pc = d.transistor(cell, "nfet_01v8", x0, y, UNIT_W, 10.0)
        low, middle, high = d.levels(y)
        wiring.connect("vss", sink_pc.source[0], low)
        wiring.connect("vbpc", sink_pc.drain[0], high)
        wiring.connect("vbn", sink_pc.gate)
        y += row_pitch
    top_n = max(diode_nc.diffusion[3] + d.GATE_END_CAP, sink_pc.extent[3])

    # second substrate tap, within latch-up reach of the upper nMOS
    upper = wiring.strip("p", "vss", d.snap(top_n + 0.6))

    # n-well with its tap
    well_bottom = d.snap(upper["tap"][3] + 0.6)
    y = well_bottom + 0.4
    well_tap = wiring.strip("n", "vdd", y)
    y = well_tap["tap"][3] + 0.7

    # input diode and the vbn mirror in one diffusion: xref, xref, xmirror_n
    mirror = d.transistor(cell, "pfet_01v8", 0.935, y, UNIT_W, UNIT_L, fingers=3)
    low, middle, high = d.levels(y)
    for column in mirror.source:
        wiring.connect("vdd", column, low)
    wiring.connect("ibias", mirror.drain[0], middle)
    wiring.connect("vbn", mirror.drain[1], high)
    wiring.connect("ibias", mirror.gate)
    y += row_pitch

    # vbp diode, three fingers a row
    for _ in range(VBP_UNITS // 3):
        diode_p = d.transistor(cell, "pfet_01v8", 0.935, y, UNIT_W, UNIT_L, fingers=3)
        low, middle, high = d.levels(y)
        for column in diode_p.source:
            wiring.connect("vdd", column, low)
        for column in diode_p.drain:
            wiring.connect("vbp", column, high)
        wiring.connect("vbp", diode_p.gate)
        y += row_pitch

    # second well tap, within latch-up reach of the upper pMOS
    well_tap = wiring.strip("n", "vdd", y)
    y = well_tap["tap"][3] + 0.7

    # vbnc source
    source_nc = d.transistor(cell, "pfet_01v8", 0.935, y, UNIT_W, 8.0)
    low, middle, high = d.levels(y)
    wiring.connect("vdd", source_nc.source[0], low)
    wiring.connect("vbnc", source_nc.drain[0], high)
    wiring.connect("ibias", source_nc.gate)
    y += row_pitch

    # long diode of vbpc
    diode_pc = d.transistor(cell, "pfet_01v8", 0.935, y + 0.3, 0.42, 5.5)
    wiring.connect("vdd", diode_pc.source[0], y - 0.2)
    wiring.connect("vbpc", diode_pc.drain[0])
    wiring.connect("vbpc", diode_pc.gate)
    well_top = d.snap(y + 0.3 + 0.42 + 0.52 + d.NWELL_ENCLOSURE)
    d.rect(cell, "nwell", 0.755, well_bottom, 14.245, well_top)

    # top-plate buses come down on met4 and step onto their tracks
    jogs = {"vbp": well_top + 1.6, "vbn": well_top + 0.6, "vbpc": well_top + 1.6, "vbnc": well_top + 0.6}
    for net, y in jogs.items():
        wiring.reach(net, y)
    cap_bottom = d.snap(well_top + 2.4 + d.CAPM_MET3_SPACING + 0.3)

    # decoupling, plates on vdd below and on vss above
    caps = [("vbp", "vdd"), ("vbpc", "vdd"), ("vbn", "vss"), ("vbnc", "vss")]
    buses = {"vbp": (1.2, 1.7), "vbn": (0.3, 0.8), "vbpc": (13.3, 13.8), "vbnc": (14.2, 14.7)}
    y = cap_bottom
    plates = {}
    for k, (net, plate) in enumerate(caps):
        if k == 2:
            y += d.CAPM_SPACING + 0.76
        elif k:
            y += d.CAPM_SPACING
        cap = d.mim(cell, CAP_X, y, CAP_SIDE, CAP_SIDE)
        plates.setdefault(plate, []).append(cap["met3"])
        bus = buses[net]
        middle = y + CAP_SIDE / 2
        if bus[0] < CAP_X:
            d.rect(cell, "met4", bus[0], middle - 0.5, cap["met4"][0] + 0.5, middle + 0.5)
        else:
            d.rect(cell, "met4", cap["met4"][2] - 0.5, middle - 0.5, bus[1], middle + 0.5)
        jog = jogs[net]
        d.rect(cell, "met4", bus[0], jog - 0.25, bus[1], middle + 0.5)
        track = TRACKS[net]
        d.rect(cell, "met4", min(bus[0], track - 0.25), jog - 0.25, max(bus[1], track + 0.25), jog + 0.25)
        d.via_stack(cell, track, jog, "met3", "met4")
        y += CAP_SIDE
    top = d.snap(y + 0.6)

    # bottom plates joined to their rails
    for plate, boxes in plates.items():
        rail = d.VDD_RAIL if plate == "vdd" else d.VSS_RAIL
        low = min(box[1] for box in boxes)
        high = max(box[3] for box in boxes)
        d.rect(cell, "met3", boxes[0][0], low, boxes[0][2], high)
        d.rect(cell, "met3", min(rail[0], boxes[0][0]), low, max(rail[1], boxes[0][2]), high)

    wiring.tracks(0.0, top)
    wiring.check()

    # ports
    for net, x in TRACKS.items():
        d.label(cell, net, "met3", x - d.TRACK / 2, 0.0, x + d.TRACK / 2, 0.5)
    d.rail_ports(cell)
    return library


if __name__ == "__main__":
    d.write(build(), NAME)
