"""Model bench: the model's parameters from block runs at this corner, and its thresholds against the column's."""

import math
import os
import re
import sys

from . import model, post, simulate, stability, threshold, threshold_bench, timing

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SMALL_SIGNAL = ["vaz", "c_total", "c_comp", "c_aps", "follower_gain", "sf_level", "reset_noise",
                "autozero_noise", "follower_noise", "level_noise"]
HOLD = ["injection", "held_change", "vcomp_change", "kick", "dark_level", "dark_fall"]
DVREJECT = 0.084


def probe_copy(netlist):
    """pixel_probe: the pixel under test with vc and sf brought out as ports, for forcing and probing them."""
    lines = stability.subcircuit(netlist, "pixel")
    header = lines[0].split()
    if header[1] != "pixel" or "vc" in header or "sf" in header:
        raise ValueError("unexpected pixel subcircuit line")
    nodes = {node for line in lines[1:-1] for node in line.split()[1:]}
    for node in ("vc", "sf"):
        if node not in nodes:
            raise ValueError(f"the pixel has no net named {node}")
    lines[0] = " ".join([".subckt", "pixel_probe"] + header[2:] + ["vc", "sf"])
    lines[-1] = ".ends pixel_probe"
    return "\n".join(lines)


def values(log, names, run):
    """The named figures that a run echoed, each once and finite."""
    found = {}
    for name, text in VALUE.findall(log):
        if name in names:
            if name in found:
                raise ValueError(f"{run} printed {name} twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise ValueError(f"{run} printed {name} as {text!r}") from None
            if not math.isfinite(found[name]):
                raise ValueError(f"{run} printed {name} = {text}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{run} printed no {', '.join(missing)}")
    return found


def pixel_from(small, hold, level, frame=timing.FRAME_S, dvreject=DVREJECT):
    """The model's parameters from the two block runs. The hold run reads vc one frame after the store with
    vcomp at vcomp_hi, so the droop is its change less vcomp's share. The reference frame falls from the
    dark level after its reset (clock 43) to level at the next row's clock 4."""
    for name in ("c_total", "c_comp", "c_aps", "follower_gain"):
        if small[name] <= 0:
            raise ValueError(f"{name} = {small[name]:g} is not positive")
    if small["c_comp"] + small["c_aps"] >= small["c_total"]:
        raise ValueError("the two plates hold more than the whole of vc")
    integration = frame - (timing.RESET_END - timing.HIGH_STEP) * timing.CLOCK_S
    slope = (hold["dark_level"] - level) / integration
    if slope < 0:
        raise ValueError(f"the reference level {level:.4f} V lies above the dark level {hold['dark_level']:.4f} V")
    droop = hold["held_change"] - model.threshold_share(small["c_comp"], small["c_total"]) * hold["vcomp_change"]
    return model.Pixel(caps=small["c_aps"], ccomp=small["c_comp"], c_total=small["c_total"],
                       follower_gain=small["follower_gain"], dvreject=dvreject,
                       injection=hold["injection"], kick=hold["kick"], droop=droop, frame=frame, slope=slope,
                       reset_noise=small["reset_noise"], follower_noise=small["follower_noise"],
                       autozero_noise=small["autozero_noise"], level_noise=small["level_noise"])


def main():
    try:
        header, netlist, folder = simulate.environment_paths()

        # transistors: the applied thresholds and the reference level they were found at
        compare = threshold_bench.Comparisons(simulate.body("benches/threshold.sp"), header, netlist, folder)
        darker, brighter, _ = threshold.search(compare)
        if len(compare.levels) < 2:
            raise ValueError("the threshold search left no reference level")
        level = compare.levels[1]

        # block runs at that level
        definitions = probe_copy(netlist.read_text())
        log = simulate.run_deck("model_small_signal", simulate.body("benches/model_small_signal.sp"),
                                {"pd_level": level}, header, netlist, folder, definitions)
        small = values(log, SMALL_SIGNAL, "model_small_signal")
        log = simulate.run_deck("model_hold", simulate.body("benches/model_hold.sp"), {"pd_level": level},
                                header, netlist, folder)
        hold = values(log, HOLD, "model_hold")
        pixel = pixel_from(small, hold, level)
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    model_darker, model_brighter = model.referred_thresholds(pixel)
    figures = {
        "noise_uv": model.frame_noise(pixel) * 1e6,
        "threshold_error_mv": model.threshold_error((model_darker, model_brighter), (darker, brighter)) * 1e3,
        "model_dark_mv": model_darker * 1e3,
        "model_bright_mv": model_brighter * 1e3,
        "column_dark_mv": darker * 1e3,
        "column_bright_mv": brighter * 1e3,
        "reference_pd_v": level,
        "caps_ff": pixel.caps * 1e15,
        "ccomp_ff": pixel.ccomp * 1e15,
        "vc_ff": pixel.c_total * 1e15,
        "follower_gain": pixel.follower_gain,
        "injection_mv": pixel.injection * 1e3,
        "droop_mv": pixel.droop * 1e3,
        "kick_mv": pixel.kick * 1e3,
        "signal_slope_v_per_s": pixel.slope,
        "dark_fall_mv": hold["dark_fall"] * 1e3,
        "reset_term_uv": model.reset_term(pixel) * 1e6,
        "follower_term_uv": model.follower_term(pixel) * 1e6,
        "autozero_term_uv": model.autozero_term(pixel) * 1e6,
        "level_term_uv": model.level_term(pixel) * 1e6,
        "autozero_kt_c_uv": model.kt_over_c(temperature, pixel.c_total) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
