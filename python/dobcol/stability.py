"""Stability bench: the DDS loop in both phases and the auto-zero loop, cut inside a copy of the pixel."""

import re
import sys

from . import simulate

FIGURES = ["autozero_loop_gain_db", "autozero_unity_mhz", "autozero_phase_margin_deg", "copy_deviation_db",
           "dds_margin_sample_deg", "dds_margin_hold_deg", "dds_phase_margin_deg"]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def subcircuit(netlist, name):
    """The lines of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt {name} .*?^\.ends", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"the netlist has no subcircuit {name}")
    return match.group(0).splitlines()


def loop_break(netlist):
    """pixel_loop_break: the pixel with the auto-zero switch's vc terminal moved to a new port, vc_return.

    The switch is the one nMOS whose gate is az and whose channel joins vc and mid, in the schematic and in
    the extracted netlist alike.
    """
    lines = subcircuit(netlist, "pixel")
    header = lines[0].split()
    if header[1] != "pixel" or "vc_return" in header:
        raise ValueError("unexpected pixel subcircuit line")
    switches = []
    for index, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "nfet" not in line:
            continue
        drain, gate, source = fields[1:4]
        if gate == "az" and {drain, source} == {"vc", "mid"}:
            switches.append(index)
    if len(switches) != 1:
        raise ValueError(f"found {len(switches)} auto-zero switches on vc, expected one")
    fields = lines[switches[0]].split()
    fields[1:4] = ["vc_return" if terminal == "vc" else terminal for terminal in fields[1:4]]
    lines[switches[0]] = " ".join(fields)
    lines[0] = " ".join([".subckt", "pixel_loop_break"] + header[2:] + ["vc_return", "vc"])
    lines[-1] = ".ends pixel_loop_break"
    return "\n".join(lines)


def figures(log):
    found = dict(VALUE.findall(log))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the stability run printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def main():
    try:
        header, netlist, folder = simulate.environment_paths()
        definitions = loop_break(netlist.read_text())
        log = simulate.run_deck("stability", simulate.body("benches/stability.sp"), {}, header, netlist, folder,
                                definitions)
        values = figures(log)
    except (simulate.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
