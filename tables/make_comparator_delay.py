#!/usr/bin/env python3
"""Writes the comparator chain's decision time against load current and col_cmp capacitance."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from dobcol.kit import CORNERS, header  # noqa: E402

LOAD_CURRENTS_UA = [1, 2, 4]
# col_cmp carries about 1.6 pF with the 240 pixels of the column
LOAD_CAPACITANCES_PF = [0.5, 0.8, 1.1, 1.4, 1.7, 2.0]
INPUT_MV = 16
CALIBRATION_STEP_MV = 50
CLOCK_S = 1 / 6e6
PRECHARGE_CLOCKS = 3
# A row leaves 13 clocks per comparison; the window is longer so that slow cases still get a time.
WINDOW_CLOCKS = 24
CELLS = ["pixel", "comparator_load", "comparator_stage"]
COLUMNS = ["corner", "load_ua", "col_cmp_load_pf", "input_mv", "decision_high_us", "decision_low_us"]


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise RuntimeError(f"no standard cell netlist at {path}")
    return path


def pulse(name, node, start, width):
    """A PWL control line from 0 to vdd and back, through a kit buffer."""
    return (f"v{name} {node}_in 0 pwl(0 0 {start:.6e} 0 {start + 1e-9:.6e} {{vdd}} "
            f"{start + width:.6e} {{vdd}} {start + width + 1e-9:.6e} 0)\n"
            f"xbuffer_{name} {node}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def deck(corner, load_ua, load_pf, vcomp_step, sequence):
    """One auto-zeroed pixel on a column, then vcomp steps that put vc below (-1) or above (+1) its trip.

    The col_cmp load is a plain capacitor standing for the idle pixels and the wire, and the
    bias current of every unit scales with the load current.
    """
    unit_a = load_ua * 1e-6 / 4
    window = WINDOW_CLOCKS * CLOCK_S
    first_step = 2e-6
    stop = first_step + len(sequence) * window
    lines = [f"comparator chain delay at {corner}, {load_ua} uA, {load_pf} pF", header(corner)]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    lines.append(f".include {standard_cells()}")
    lines.append(f"""
vdd vdd 0 {{vdd}}
ibp vbp 0 {unit_a:.4e}
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
vbpc_source pcs 0 {{vdd-0.25}}
xbpc vbpc vbpc pcs vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
ibpc vbpc 0 {unit_a:.4e}
ibn vdd vbn {unit_a:.4e}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xsink col_aps vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
vpd_source pd_in 0 {{vdd-0.25}}
rpd pd_in pd 1meg
""")
    lines.append(pulse("rs", "rs", 0.1e-6, stop))
    lines.append(pulse("az", "az", 0.5e-6, 1.0e-6))
    lines.append(pulse("enable", "cmp_en", first_step, stop))
    precharge = ["0 0"]
    vcomp = ["0 0.3"]
    for index, sign in enumerate(sequence):
        start = first_step + index * window
        end = start + PRECHARGE_CLOCKS * CLOCK_S
        precharge.append(f"{start:.6e} 0 {start + 1e-9:.6e} {{vdd}} {end:.6e} {{vdd}} {end + 1e-9:.6e} 0")
        level = 0.3 + sign * vcomp_step
        vcomp.append(f"{start:.6e} {vcomp[-1].split()[-1]} {start + 2e-9:.6e} {level:.6f}")
    lines.append(f"vpre pre_in 0 pwl({' '.join(precharge)})\n"
                 "xbuffer_pre pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2")
    lines.append(f"vcomp_source vcomp_in 0 pwl({' '.join(vcomp)})\nrcomp vcomp_in vcomp 1k")
    lines.append(f"""
xactive vdd 0 pd vdd rs az vcomp col_aps col_cmp pixel
ccolumn col_cmp 0 {load_pf}p
xload vdd 0 col_cmp vbp vbpc comparator_load
xstage vdd 0 col_cmp pre cmp_en vbp vbpc vbn cmp_out comparator_stage
xlatch_plus cmp_out 0 vdd 0 0 vdd vdd q_plus sky130_fd_sc_hd__dlrtp_1
xlatch_minus cmp_out 0 vdd 0 0 vdd vdd q_minus sky130_fd_sc_hd__dlrtp_1
.csparam supply={{vdd}}
.tran 1n {stop:.6e} 0 10n
.control
set num_threads=1
save v(cmp_out) v(xactive.vc)
run
define value_at(signal, instant) mean((time eq vecmin((time ge instant)*time + (time lt instant)*1))*signal)*length(time)
let rail = supply/2
""")
    for index, sign in enumerate(sequence):
        start = first_step + index * window
        end = start + window
        wrong = "(v(cmp_out) lt rail)" if sign > 0 else "(v(cmp_out) gt rail)"
        lines.append(f"""let vc_before = value_at(v(xactive.vc), {start - 5e-9:.6e})
let vc_after = value_at(v(xactive.vc), {start + 30e-9:.6e})
let vc_step_mv = 1000*(vc_after - vc_before)
echo "vc_step_{index}_mv = $&vc_step_mv"
let window = (time ge {start:.6e}) & (time le {end:.6e})
let last_wrong = vecmax({wrong}*window*time)
let final_wrong = value_at({wrong}, {end:.6e})
let decision = 1e6*max(0, last_wrong - {start:.6e})
echo "decision_{index}_us = $&decision"
echo "final_wrong_{index} = $&final_wrong"
""")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def simulate(text, workdir, name):
    source = Path(workdir) / f"{name}.sp"
    source.write_text(text)
    # signoff runs ngspice in HSPICE compatibility; the kit's hvt bins need it at ss
    (Path(workdir) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", str(source)], capture_output=True, text=True, cwd=workdir)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.MULTILINE))
    if run.returncode != 0 or "decision_0_us" not in figures:
        raise RuntimeError(f"ngspice failed on {source}:\n{run.stdout[-3000:]}\n{run.stderr[-2000:]}")
    return {key: float(value) for key, value in figures.items()}


def vc_gain(corner, workdir):
    """vc step per volt of vcomp step while vc floats, from one step of CALIBRATION_STEP_MV."""
    step = CALIBRATION_STEP_MV / 1000
    figures = simulate(deck(corner, 2, 0.5, step, [1]), workdir, f"calibration_{corner}")
    return figures["vc_step_0_mv"] / CALIBRATION_STEP_MV


def characterise(corner, workdir):
    gain = vc_gain(corner, workdir)
    if not 0.3 < gain < 0.6:
        raise RuntimeError(f"vc gain {gain:.3f} at {corner} is outside the capacitor divider's range")
    vcomp_step = INPUT_MV / 1000 / gain
    rows = []
    for load_ua in LOAD_CURRENTS_UA:
        for load_pf in LOAD_CAPACITANCES_PF:
            # below, above, below: the last two steps each start from the opposite decision
            figures = simulate(deck(corner, load_ua, load_pf, vcomp_step, [-1, 1, -1]), workdir,
                               f"delay_{corner}_{load_ua}_{load_pf}")
            times = []
            for index in (1, 2):
                if figures[f"final_wrong_{index}"] > 0.5:
                    times.append("")
                else:
                    times.append(f"{figures[f'decision_{index}_us']:.3f}")
            rows.append([corner, load_ua, load_pf, INPUT_MV] + times)
            print(f"{corner} {load_ua} uA {load_pf} pF: high {times[0]} us, low {times[1]} us", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "comparator_delay.csv"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    arguments = parser.parse_args()
    rows = []
    with tempfile.TemporaryDirectory() as workdir:
        for corner in arguments.corners:
            rows += characterise(corner, workdir)
    with open(arguments.out, "w", newline="") as handle:
        handle.write("# Generated by tables/make_comparator_delay.py; do not edit. Decision time from the vcomp "
                     f"step for {INPUT_MV} mV at vc, empty where cmp_out is still wrong "
                     f"{WINDOW_CLOCKS} clocks after the step\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


if __name__ == "__main__":
    main()
