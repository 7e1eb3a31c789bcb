"""Layout of threshold_switch."""

import devices as d

NAME = "threshold_switch"

ROW_Y = 0.5
ROW_X = 1.2
SWITCH_Y = 4.3
W = 1.0
L = 0.15


def build():
    library, cell = d.new_block(NAME)

    # kit row, flipped so that its ground rail faces the switches
    row_height = d.kit_size(library, d.KIT_PREFIX + "tapvpwrvgnd_1")[1]
    top = ROW_Y + row_height
    gates, gate_right = d.kit_row(cell, library, ["tapvpwrvgnd_1", "nor2_1"], ROW_X, top, flipped=True)

    # pin positions of nor2_1, in its own frame before the flip
    def pin(x, y):
        return d.kit_pin(gates["nor2_1"], x, y)

    a_pin = pin(1.19, 1.2)
    b_pin = pin(0.17, 1.2)
    y_pin = pin(0.26, 2.02)

    # switches, gate bars towards the row
    switches = {}
    for name, x in (("lo", b_pin[0] - 0.36), ("hi", a_pin[0] - 0.36), ("rest", 3.6)):
        switches[name] = d.transistor(cell, "nfet_01v8", x, SWITCH_Y, W, L, gate="bottom")
    implant = (switches["lo"].diffusion[0], SWITCH_Y, switches["rest"].diffusion[2], SWITCH_Y + W)
    d.rect(cell, "nsdm", *d.grow(implant, d.IMPLANT_ENCLOSURE))

    # gate wiring in met2: cmp_lo from B, cmp_hi from A, rest from Y
    stacks = {}
    for name, (x, y) in (("lo", b_pin), ("hi", a_pin), ("rest", y_pin)):
        stacks[name] = d.via_stack(cell, x, y, "li1", "met2")
    gates = {}
    for name, device in switches.items():
        box = device.gate
        gates[name] = d.via_stack(cell, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, "met1", "met2")["met2"]
    for name in ("lo", "hi"):
        start, end = stacks[name]["met2"], gates[name]
        xc = (start[0] + start[2]) / 2
        d.rect(cell, "met2", xc - 0.1, start[1], xc + 0.1, end[3])
    start, end = stacks["rest"]["met2"], gates["rest"]
    yc = (start[1] + start[3]) / 2
    xc = (end[0] + end[2]) / 2
    d.rect(cell, "met2", start[0], yc - 0.1, xc + 0.1, yc + 0.1)
    d.rect(cell, "met2", xc - 0.1, yc - 0.1, xc + 0.1, end[3])

    # vcomp on met2 across the switch sources
    bus_y = SWITCH_Y + 0.5
    sources = []
    for device in switches.values():
        column = device.source[0]
        sources.append(d.via_stack(cell, (column[0] + column[2]) / 2, bus_y, "met1", "met2")["met2"])
    vcomp = d.rect(cell, "met2", sources[0][0], bus_y - 0.1, 5.4, bus_y + 0.1)

    # level inputs, drains up to the top edge
    height = d.snap(SWITCH_Y + W + 1.2)
    levels = {}
    for name, device in switches.items():
        column = device.drain[0]
        levels[name] = d.rect(cell, "met1", column[0], column[1], column[2], height)

    # substrate tap beside the switches
    substrate = d.tap(cell, "p", 5.0, SWITCH_Y)
    tap_y = (substrate["met1"][1] + substrate["met1"][3]) / 2
    d.rect(cell, "met1", substrate["met1"][0], tap_y - 0.15, d.VSS_RAIL[1], tap_y + 0.15)

    # row rails out to the supply rails
    d.row_to_rail(cell, "vdd", ROW_X, ROW_Y)
    d.row_to_rail(cell, "vss", gate_right, top)
    d.via_stack(cell, sum(d.VSS_RAIL) / 2, tap_y, "met1", "met2", rows=2)
    d.supply_rails(cell, height)

    # ports
    d.label(cell, "vcomp", "met2", vcomp[2] - 0.4, vcomp[1], vcomp[2], vcomp[3])
    for name, port in (("lo", "vcomp_lo"), ("hi", "vcomp_hi"), ("rest", "vcomp_rest")):
        box = levels[name]
        d.label(cell, port, "met1", box[0], height - 0.4, box[2], height)
    for name, port in (("lo", "cmp_lo"), ("hi", "cmp_hi")):
        box = stacks[name]["met2"]
        xc = (box[0] + box[2]) / 2
        d.label(cell, port, "met2", xc - 0.1, top + 0.3, xc + 0.1, top + 0.6)
    return library


if __name__ == "__main__":
    d.write(build(), NAME)
