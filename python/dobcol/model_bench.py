"""Model bench: the model's parameters from block runs at this corner, and its thresholds against the column's."""

import math
import os
import re
import sys

from . import model, post, simulate, stability, threshold_bench, timing

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SMALL_SIGNAL = ["vaz", "c_total", "c_comp", "c_aps", "c_pd", "c_pd_vcomp", "c_pd_vc", "c_pd_reset", "c_column_aps",
                "c_vcomp_line", "follower_gain", "sf_level", "reset_noise", "autozero_noise", "follower_noise",
                "level_noise"]
HOLD = ["injection", "held_change", "vcomp_change", "kick", "dark_level", "dark_fall"]
DVREJECT = 0.084
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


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


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def wiring(netlist, first, second, cell="pixel"):
    """The capacitors between two nets of a subcircuit, summed, in farads."""
    lines = stability.subcircuit(netlist, cell)
    nodes = {node for line in lines[1:-1] for node in line.split()[1:]}
    for net in (first, second):
        if net not in nodes:
            raise ValueError(f"{cell} has no net named {net}")
    total = 0.0
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor in {cell}: {line!r}")
        if {fields[1], fields[2]} == {first, second}:
            total += spice_number(fields[3])
    return total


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


def pixel_from(small, hold, level, frame=timing.FRAME_S, dvreject=DVREJECT, exposure=None):
    """The model's parameters from the two block runs. The hold run reads vc one frame after the store with
    vcomp at vcomp_hi, so the droop is its change less vcomp's share. The reference frame falls from the
    dark level after its release (clock 43) to level at the next read's clock 4, over the exposure in
    rows, or over the whole frame when exposure is None."""
    for name in ("c_total", "c_comp", "c_aps", "c_pd", "c_pd_reset", "c_column_aps", "c_vcomp_line", "follower_gain"):
        if small[name] <= 0:
            raise ValueError(f"{name} = {small[name]:g} is not positive")
    if small["c_comp"] + small["c_aps"] >= small["c_total"]:
        raise ValueError("the two plates hold more than the whole of vc")
    if not 0 <= small["c_pd_vcomp"] + small["c_pd_vc"] < small["c_pd"]:
        raise ValueError("pd's coupling to vcomp and vc is negative or larger than pd")
    slope = model.signal_slope(hold["dark_level"] - level, frame, exposure)
    if slope < 0:
        raise ValueError(f"the reference level {level:.4f} V lies above the dark level {hold['dark_level']:.4f} V")
    droop = hold["held_change"] - model.threshold_share(small["c_comp"], small["c_total"]) * hold["vcomp_change"]
    return model.Pixel(caps=small["c_aps"], ccomp=small["c_comp"], c_total=small["c_total"],
                       follower_gain=small["follower_gain"], dvreject=dvreject,
                       injection=hold["injection"], kick=hold["kick"], droop=droop, frame=frame, slope=slope,
                       reset_noise=small["reset_noise"],
                       follower_noise=small["follower_noise"], autozero_noise=small["autozero_noise"],
                       level_noise=small["level_noise"], c_photodiode=small["c_pd"],
                       c_pd_vcomp=small["c_pd_vcomp"], c_pd_vc=small["c_pd_vc"])


def model_at(level, reference, cells, header, netlist, folder, exposure=None):
    """Small-signal and hold runs at one reference level of pd, and the model's pixel there."""
    log = simulate.run_deck(f"model_small_signal_{level}", simulate.body("benches/model_small_signal.sp"),
                            {"pd_level": reference}, header, netlist, folder, probe_copy(cells))
    small = values(log, SMALL_SIGNAL, f"model_small_signal_{level}")
    log = simulate.run_deck(f"model_hold_{level}", simulate.body("benches/model_hold.sp"),
                            {"pd_level": reference}, header, netlist, folder)
    hold = values(log, HOLD, f"model_hold_{level}")
    return small, hold, pixel_from(small, hold, reference, exposure=exposure)


def exposure_from(environment=None):
    """The exposure in rows that the row sets, or None for the whole frame.

    The column's thresholds come from the threshold bench, which runs 2 ms frames with no hold, so the
    model is compared only at that framing. Any other stops the bench rather than compare unlike cases.
    """
    frame, exposure, _ = simulate.row_framing(environment)
    if abs(frame - timing.FRAME_S) > 1e-9 or exposure < frame / timing.ROW_S - 1e-6:
        raise ValueError(f"the threshold bench finds the column's thresholds over whole {timing.FRAME_S * 1e3:g} ms "
                         f"frames only, so the model is not judged at a frame of {frame:g} s and an exposure of "
                         f"{exposure:g} rows")
    return None


def main():
    try:
        header, netlist, folder = simulate.environment_paths()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        exposure = exposure_from()
        cells = netlist.read_text()

        # transistors: the applied thresholds at both levels, and the reference level of each
        found = threshold_bench.both_levels(header, netlist, folder)

        # block runs at each reference level
        models = {level: model_at(level, reference, cells, header, netlist, folder, exposure)
                  for level, (_, _, reference) in found.items()}
        pd_vcomp, pd_vc = wiring(cells, "pd", "vcomp"), wiring(cells, "pd", "vc")
    except (simulate.SimulationError, post.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {}
    errors, noises = [], []
    for level, (darker, brighter, reference) in found.items():
        small, hold, pixel = models[level]
        model_darker, model_brighter = model.referred_thresholds(pixel)
        errors.append(model.threshold_error((model_darker, model_brighter), (darker, brighter)))
        noises.append(model.frame_noise(pixel))
        figures.update({
            f"model_dark_{level}_mv": model_darker * 1e3,
            f"model_bright_{level}_mv": model_brighter * 1e3,
            f"column_dark_{level}_mv": darker * 1e3,
            f"column_bright_{level}_mv": brighter * 1e3,
            f"threshold_error_{level}_mv": errors[-1] * 1e3,
            f"reference_{level}_v": reference,
            f"noise_{level}_uv": noises[-1] * 1e6,
        })

    # the rest at the level deep in the range
    small, hold, pixel = models[threshold_bench.DEEP.name]
    direct = model.threshold_share(pixel.ccomp, pixel.c_total)
    step_share = model.threshold_step_share(pixel.follower_gain, pixel.caps, pixel.ccomp, pixel.c_total,
                                            pixel.c_pd_vcomp, pixel.c_pd_vc, pixel.c_photodiode)
    figures = {
        "noise_uv": max(noises) * 1e6,
        "threshold_error_mv": max(errors) * 1e3,
        **figures,
        "caps_ff": pixel.caps * 1e15,
        "ccomp_ff": pixel.ccomp * 1e15,
        "vc_ff": pixel.c_total * 1e15,
        "follower_gain": pixel.follower_gain,
        "injection_mv": pixel.injection * 1e3,
        "droop_mv": pixel.droop * 1e3,
        "kick_mv": pixel.kick * 1e3,
        "signal_slope_v_per_s": pixel.slope,
        "dark_fall_mv": hold["dark_fall"] * 1e3,

        # pd's coupling, from the pixel's capacitors and from the AC run
        "pd_vcomp_ff": pd_vcomp * 1e15,
        "pd_vc_ff": pd_vc * 1e15,
        "pd_ff": pixel.c_photodiode * 1e15,
        "pd_vcomp_ac_ff": pixel.c_pd_vcomp * 1e15,
        "pd_vc_ac_ff": pixel.c_pd_vc * 1e15,
        "photodiode_path_pct": (step_share / direct - 1) * 100,

        # each noise term at its node beside kT/C of what it charges, then its share at vc
        "reset_noise_uv": pixel.reset_noise * 1e6,
        "reset_kt_c_uv": model.kt_over_c(temperature, small["c_pd_reset"]) * 1e6,
        "pd_reset_ff": small["c_pd_reset"] * 1e15,
        "follower_noise_uv": pixel.follower_noise * 1e6,
        "follower_kt_c_uv": model.kt_over_c(temperature, small["c_column_aps"]) * 1e6,
        "column_aps_ff": small["c_column_aps"] * 1e15,
        "autozero_noise_uv": pixel.autozero_noise * 1e6,
        "autozero_kt_c_uv": model.kt_over_c(temperature, pixel.c_total) * 1e6,
        "level_noise_uv": pixel.level_noise * 1e6,
        "level_kt_c_uv": model.kt_over_c(temperature, small["c_vcomp_line"]) * 1e6,
        "vcomp_line_pf": small["c_vcomp_line"] * 1e12,
        "reset_term_uv": model.reset_term(pixel) * 1e6,
        "follower_term_uv": model.follower_term(pixel) * 1e6,
        "autozero_term_uv": model.autozero_term(pixel) * 1e6,
        "level_term_uv": model.level_term(pixel) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
