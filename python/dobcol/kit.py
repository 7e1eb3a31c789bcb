"""SKY130 model set-up for decks that the project runs outside signoff."""

import os
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "res_typical__cap_typical"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": 0, "rescap": "res_high__cap_high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 70, "rescap": "res_low__cap_low"},
}

RES_CAP_PARAMETERS = {"res_typical__cap_typical": ("nom", "nom"),
                      "res_high__cap_high": ("high", "high"),
                      "res_low__cap_low": ("low", "low")}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no SKY130 model set under {path}")
    return path


def header(corner):
    """Model includes, temperature and supply for one of the project's corners."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    models = pdk_root()
    continuous = models / "continuous"
    res, cap = RES_CAP_PARAMETERS[setting["rescap"]]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{setting['process']}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {models}/corners/{setting['process']}.spice",
        f".include {models}/corners/{setting['process']}/specialized_cells.spice",
        f".include {models}/rescap/{setting['rescap']}.spice",
        f".include {models}/rescap/{setting['rescap']}__lin.spice",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        ".option gmin=1e-15 chgtol=1e-16",
    ]
    return "\n".join(lines) + "\n"
