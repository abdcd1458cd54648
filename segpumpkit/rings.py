# ------------------------------------------------------------------------------
# rings.py    tap guard rings and deep n-well
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from typing import NamedTuple

from .draw import cuts
from .tech import rule

TAP        = round(rule("licon.1") + 2 * rule("licon.7"), 3)
CORNER     = 0.2     # cuts stop short of a ring's corners
LABEL      = 0.5     # pin label width

RING_KINDS = {"dnw", "ntap"}


class Rect(NamedTuple):
    x1: float
    y1: float
    x2: float
    y2: float

    def grown(self, by):
        return Rect(round(self.x1 - by, 4), round(self.y1 - by, 4), round(self.x2 + by, 4), round(self.y2 + by, 4))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


def frame(canvas, layer, inner, width):
    """Four boxes around inner, each width wide."""
    outer = inner.grown(width)
    canvas.box(layer, outer.x1, outer.y1, outer.x2, inner.y1)
    canvas.box(layer, outer.x1, inner.y2, outer.x2, outer.y2)
    canvas.box(layer, outer.x1, inner.y1, inner.x1, inner.y2)
    canvas.box(layer, inner.x2, inner.y1, outer.x2, inner.y2)


# ------------------------------------------------------------------------------
# Tap ring
# ------------------------------------------------------------------------------

@dataclass
class GuardRing:
    kind:   str            # "ptap" or "ntap"
    inner:  Rect           # clear area the ring surrounds
    net:    str = "VSS"
    well:   bool = False   # an n-tap ring draws the n-well it ties
    label:  bool = True    # False inside a cell whose ports are elsewhere

    def __post_init__(self):
        if self.kind not in ("ptap", "ntap"):
            raise ValueError(f"kind: '{self.kind}' is not a guard ring, expected 'ptap' or 'ntap'")
        if self.well and self.kind != "ntap":
            raise ValueError("well: only an n-tap ring draws an n-well")
        if self.inner.width <= 0 or self.inner.height <= 0:
            raise ValueError(f"inner: {self.inner} has no area")

    @property
    def outer(self):
        return self.inner.grown(TAP)

    @property
    def nwell(self):
        return self.outer.grown(rule("diff/tap.19"))

    def draw(self, canvas):
        inner = self.inner
        frame(canvas, "tap", inner, TAP)
        implant = rule("nsd.5a")
        frame(canvas, "psdm" if self.kind == "ptap" else "nsdm", inner.grown(-implant), TAP + 2 * implant)
        frame(canvas, "li", inner, TAP)
        frame(canvas, "met1", inner, TAP)
        if self.well:
            canvas.box("nwell", *self.nwell)

        margin = rule("licon.7")
        outer = self.outer
        sides = [
            (inner.x1, outer.y1 + margin, inner.x2, inner.y1 - margin),
            (inner.x1, inner.y2 + margin, inner.x2, outer.y2 - margin),
            (outer.x1 + margin, inner.y1 + CORNER, inner.x1 - margin, inner.y2 - CORNER),
            (inner.x2 + margin, inner.y1 + CORNER, outer.x2 - margin, inner.y2 - CORNER),
        ]
        for side in sides:
            cuts(canvas, "licon", *side)
            cuts(canvas, "mcon", *side)
        if self.label:
            middle = (inner.x1 + inner.x2) / 2
            canvas.pin(self.net, "met1", middle - LABEL / 2, outer.y1, middle + LABEL / 2, inner.y1)


# ------------------------------------------------------------------------------
# Deep n-well with its n-tap ring
# ------------------------------------------------------------------------------

WELL_INSIDE  = rule("diff/tap.20") - rule("diff/tap.19")   # p-tap inside to the n-well ring
WELL_OUTSIDE = 1.9   # to the n-well ring's outer edge, nwell.7 and nwell.5a with 0.04 um to spare


@dataclass
class DeepNwell:
    inner:  Rect           # isolated p-well area, up to the outer edge of its p-tap ring
    net:    str = "DNW"
    label:  bool = True

    def __post_init__(self):
        if self.inner.width <= 0 or self.inner.height <= 0:
            raise ValueError(f"inner: {self.inner} has no area")

    @property
    def outer(self):
        return self.inner.grown(WELL_OUTSIDE)

    @property
    def dnwell(self):
        return self.outer.grown(-rule("nwell.5a"))

    @property
    def ring(self):
        return GuardRing("ntap", self.inner.grown(rule("diff/tap.20")), net=self.net, label=self.label)

    def draw(self, canvas):
        canvas.box("dnwell", *self.dnwell)
        frame(canvas, "nwell", self.inner.grown(WELL_INSIDE), WELL_OUTSIDE - WELL_INSIDE)
        self.ring.draw(canvas)
