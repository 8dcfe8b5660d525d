# =============================================================================
# junctions.py  drawn source and drain diffusion of ra_cl
# =============================================================================
from __future__ import annotations

from liagm.layout.mos import Diffusion


def drawn(fingers: dict, shapes: dict, kit: str = "sky130A") -> dict:
    """Diffusion per finger of every ra_cl device, from its finger count and
    its (finger width, L) in um, as the floorplan's rows draw it:
    name -> Diffusion."""
    # imported here: the floorplan reads the sizing's roster
    from liagm.layout import floorplan

    return {name: Diffusion(*values) for name, values in floorplan.junctions(fingers, shapes, kit).items()}
