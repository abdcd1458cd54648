# ------------------------------------------------------------------------------
# numbers.py    SPICE numbers, ground nets and the measurement error
# ------------------------------------------------------------------------------

import re


class MeasureError(Exception):
    pass


GROUND = ("0", "gnd")


def microseconds(seconds):
    return f"{seconds * 1e6:.4f} us"


SCALES = {
    "t": 1e12,
    "g": 1e9,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")


def spice_number(text):
    """A number with an optional scale factor, read as ngspice reads it (3u, 50n, 1meg, 1.8V)."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value, suffix = float(match[1]), match[2]
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SCALES.get(suffix[:1], 1.0)
