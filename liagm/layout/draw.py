# =============================================================================
# draw.py  grid-snapped rectangles and labels on named layers
# =============================================================================
from __future__ import annotations

import math

import gdstk

from liagm import kit as kitmod


def snap(v: float, grid: float) -> float:
    return round(round(v / grid) * grid, 6)


def snap_up(v: float, grid: float) -> float:
    # Take 1e-6 of a step off first, so a value already on the grid is
    # not pushed one step up by float noise.
    return round(math.ceil(v / grid - 1e-6) * grid, 6)


class Canvas:
    """A gdstk cell drawn in um on the kit's layer names."""

    def __init__(self, name: str, kit: kitmod.Kit):
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.grid = kit.rule("grid")

    def r(self, name: str) -> float:
        return self.kit.rule(name)

    def snap(self, v: float) -> float:
        return snap(v, self.grid)

    def snap_up(self, v: float) -> float:
        return snap_up(v, self.grid)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> tuple:
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.cell.name}: empty {layer} rectangle at ({x0}, {y0})")

        lay, dt = self.kit.layer(layer)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
        return (x0, y0, x1, y1)

    def label(self, metal: str, text: str, x: float, y: float) -> None:
        """Port label on the metal's label purpose, which Magic and KLayout attach to that metal."""
        lay, dt = self.kit.layer(f"{metal}_label")
        self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=lay, texttype=dt))

    def paste(self, src: "Canvas", dx: float, dy: float) -> None:
        """Every polygon of src, moved by (dx, dy), into this cell."""
        for p in src.cell.polygons:
            self.cell.add(p.copy().translate(dx, dy))

    def bbox(self, layers: tuple[str, ...]) -> tuple:
        keys = {self.kit.layer(n) for n in layers}
        xs, ys = [], []
        for p in self.cell.polygons:
            if (p.layer, p.datatype) in keys:
                (a, b), (c, d) = p.bounding_box()
                xs += [a, c]
                ys += [b, d]
        if not xs:
            raise ValueError(f"{self.cell.name}: nothing drawn on {', '.join(layers)}")
        return (min(xs), min(ys), max(xs), max(ys))
