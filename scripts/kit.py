"""Model header for the ngspice runs of the sizing scripts."""

import os
from dataclasses import dataclass

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# resistor and capacitor corners: (resistor, capacitor) parameter files and the kit's rescap file
RESCAP = {
    "typical": ("nom", "nom", "res_typical__cap_typical"),
    "high": ("high", "high", "res_high__cap_high"),
    "low": ("low", "low", "res_low__cap_low"),
    "res_high_cap_low": ("high", "low", "res_high__cap_low"),
    "res_low_cap_high": ("low", "high", "res_low__cap_high"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str = "typical"


# the specification's corners, and the supply and temperature extremes of the range
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40, "high"),
    "ff_hot": Corner("ff_hot", "ff", 1.98, 125, "low"),
}
EXTREMES = [(vdd, temp) for vdd in (1.62, 1.98) for temp in (-40, 125)]

# the crossings that the ranges allow: slow transistors at the high supply, fast ones at the
# low supply, and resistors and capacitors high against low with slow and fast transistors
CROSSINGS = {
    "ss_cold_1v98": Corner("ss_cold_1v98", "ss", 1.98, -40, "high"),
    "ff_hot_1v62": Corner("ff_hot_1v62", "ff", 1.62, 125, "low"),
    "ss_cold_rhcl": Corner("ss_cold_rhcl", "ss", 1.62, -40, "res_high_cap_low"),
    "ss_cold_rlch": Corner("ss_cold_rlch", "ss", 1.62, -40, "res_low_cap_high"),
    "ff_hot_rhcl": Corner("ff_hot_rhcl", "ff", 1.98, 125, "res_high_cap_low"),
    "ff_hot_rlch": Corner("ff_hot_rlch", "ff", 1.98, 125, "res_low_cap_high"),
}


def header(corner, mismatch=False, seed=1):
    """Lines that load the kit's models for one corner, as a deck's first lines."""
    if corner.process not in PROCESSES:
        raise ValueError(f"unknown process {corner.process!r}")
    if corner.rescap not in RESCAP:
        raise ValueError(f"unknown resistor and capacitor corner {corner.rescap!r}")
    if not os.path.isdir(COMBINED):
        raise FileNotFoundError(f"the kit's models are not at {COMBINED}")
    res, cap, rc = RESCAP[corner.rescap]
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rc}.spice",
        f"rescap/{rc}__lin.spice",
    ]
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f".include {os.path.join(COMBINED, f)}" for f in files]
    lines += [f".option seed={seed}", f".temp {corner.temp}", f".param vdd={corner.vdd}", ".param vref=1.0"]
    return "\n".join(lines) + "\n"
