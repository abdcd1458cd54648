# ------------------------------------------------------------------------------
# tech.py    sky130A layers, design rules and device names
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass

KIT = "sky130A"

DBU  = 0.001     # um per database unit
GRID = 5         # manufacturing grid, database units


def check_kit(name):
    if name != KIT:
        raise ValueError(f"kit: '{name}' is not supported, only {KIT}")
    return name


def check_bounds(part, bounds):
    """Each field of bounds a number within its range, refused with the field, the value and the bound."""
    for name, (low, high) in bounds.items():
        value = getattr(part, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise ValueError(f"{name}: {value!r} is outside {low:g} to {high:g}")


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, KIT)


# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "dnwell":   (64, 18),
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "hvi":      (75, 20),
    "capm":     (89, 44),
    "capm2":    (97, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "hvntm":    (125, 20),
    "boundary": (235, 4),
}

# label and pin purposes of each routing layer
LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}


# ------------------------------------------------------------------------------
# Design rules in um, under the names the kit's decks print
# ------------------------------------------------------------------------------

RULES = {
    "dnwell.2":      3.0,     # deep n-well width
    "dnwell.3":      6.3,     # deep n-well spacing
    "nwell.1":       0.84,
    "nwell.5a":      0.4,     # n-well over deep n-well edge, outside
    "nwell.7":       1.03,    # n-well over deep n-well edge, inside
    "nwell.8":       2.0,     # HV n-well spacing
    "diff/tap.1":    0.15,
    "diff/tap.3":    0.27,
    "diff/tap.9":    0.34,    # n-diffusion to n-well
    "diff/tap.11":   0.13,    # p-tap to n-well
    "diff/tap.14":   0.29,    # MV diffusion width
    "diff/tap.15a":  0.3,     # MV diffusion spacing
    "diff/tap.15b":  0.37,    # MV n-diffusion to MV p-tap
    "diff/tap.17":   0.33,    # n-well over MV p-diffusion
    "diff/tap.19":   0.33,    # n-well over MV n-tap
    "diff/tap.20":   0.76,    # MV diffusion in n-well to p-tap
    "poly.1a":       0.15,
    "poly.2":        0.21,
    "poly.4":        0.075,   # poly to diffusion
    "poly.7":        0.25,    # diffusion past gate
    "poly.8":        0.13,    # poly past gate
    "licon.1":       0.17,
    "licon.2":       0.17,
    "licon.5a":      0.04,    # diffusion around contact
    "licon.5c":      0.06,    # diffusion around contact, one direction
    "licon.7":       0.12,    # tap around contact, one direction
    "licon.8":       0.05,    # poly around contact
    "licon.8a":      0.08,    # poly around contact, one direction
    "licon.11":      0.055,   # contact to gate
    "licon.14":      0.19,    # poly contact to diffusion
    "npc.1":         0.27,
    "nsdm.1":        0.38,
    "nsdm.2":        0.38,
    "nsd.5a":        0.125,   # implant around diffusion
    "hvi.1":         0.6,
    "hvi.2a":        0.7,
    "hvntm.1":       0.7,
    "hvntm.3":       0.185,   # hvntm around MV n-diffusion
    "li.1":          0.17,
    "li.3":          0.17,
    "li.5":          0.08,
    "li.6":          0.0561,  # um2
    "ct.1":          0.17,    # mcon
    "ct.2":          0.19,
    "m1.1":          0.14,
    "m1.2":          0.14,
    "m1.3ab":        0.28,    # beside met1 wider than 3 um
    "m1.4":          0.03,
    "m1.5":          0.06,
    "m1.6":          0.083,   # um2
    "via.1a":        0.15,
    "via.2":         0.17,
    "via.4a":        0.055,
    "via.5a":        0.085,
    "m2.1":          0.14,
    "m2.2":          0.14,
    "m2.3ab":        0.28,
    "m2.4":          0.055,
    "m2.5":          0.085,
    "m2.6":          0.0676,  # um2
    "via2.1a":       0.2,
    "via2.2":        0.2,
    "via2.4":        0.04,
    "via2.5":        0.085,
    "m3.1":          0.3,
    "m3.2":          0.3,
    "m3.3cd":        0.4,
    "m3.4":          0.065,
    "via3.1":        0.2,
    "via3.2":        0.2,
    "via3.4":        0.06,
    "via3.5":        0.09,
    "m4.1":          0.3,
    "m4.2":          0.3,
    "m4.3":          0.065,
    "capm.1":        1.0,
    "capm.2a":       0.84,
    "capm.2b":       1.2,
    "capm.3":        0.14,
    "capm.4":        0.14,
    "capm.5":        0.14,
    "capm.11":       1.34,    # Magic's figure, stricter than the KLayout deck's 0.5
    "via4.1":        0.8,
    "via4.2":        0.8,
    "via4.4":        0.19,
    "m5.1":          1.6,
    "m5.2":          1.6,
    "m5.3":          0.31,
    "m5.4":          4.0,     # um2
    "cap2m.1":       1.0,
    "cap2m.2a":      0.84,
    "cap2m.2b":      1.2,
    "cap2m.3":       0.14,    # met4 around cap2m
    "cap2m.4":       0.2,     # cap2m around via4
    "cap2m.5":       0.2,
    "cap2m.8":       0.14,    # via3 to cap2m, Magic's 0.08 on the via3 contact with via3.4
    "cap2m.11":      1.34,    # Magic's figure, as capm.11
}


def rule(name):
    return RULES[name]


def nm(um):
    return int(round(um / DBU))


def snap(um):
    return round(um / (GRID * DBU)) * GRID * DBU


def on_grid(um):
    return abs(um / (GRID * DBU) - round(um / (GRID * DBU))) < 1e-6


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceKind:
    name:       str
    polarity:   str      # "n" or "p"
    thick:      bool     # g5v0d10v5 gate oxide
    w_min:      float
    l_min:      float


DEVICES = {
    "nfet_g5v0d10v5": DeviceKind("sky130_fd_pr__nfet_g5v0d10v5", "n", True,  0.42, 0.5),
    "pfet_g5v0d10v5": DeviceKind("sky130_fd_pr__pfet_g5v0d10v5", "p", True,  0.42, 0.5),
    "nfet_01v8":      DeviceKind("sky130_fd_pr__nfet_01v8",      "n", False, 0.42, 0.15),
    "pfet_01v8":      DeviceKind("sky130_fd_pr__pfet_01v8",      "p", False, 0.42, 0.15),
}

MIM_MODEL  = "sky130_fd_pr__cap_mim_m3_1"
MIM2_MODEL = "sky130_fd_pr__cap_mim_m3_2"
MIM_MODELS = (MIM_MODEL, MIM2_MODEL)


def device(kind):
    if kind not in DEVICES:
        raise ValueError(f"kind: '{kind}' is not a known device, expected one of {sorted(DEVICES)}")
    return DEVICES[kind]


# ------------------------------------------------------------------------------
# MIM capacitor model parameters
# ------------------------------------------------------------------------------

def mim_parameters():
    """Area coefficient (F/um2) and width offset (um) from the kit's nominal capacitor file."""
    path = os.path.join(kit_root(), "libs.tech", "combined", "continuous", "parameters_cap_nom.spice")
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.replace("=", " = ").split()
            if len(words) >= 4 and words[0] == ".param" and words[1] in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
                values[words[1]] = float(words[3].strip("{}").split("+")[0])
    if set(values) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise ValueError(f"MIM parameters not found in {path}")
    return values["sw_cap_mim_ca"] * 1e12, values["sw_cap_mim_dw"] * 1e6
