# =============================================================================
# junctions.py  drawn source and drain diffusion of ra_cl
# =============================================================================
from __future__ import annotations

from liagm import kit as kitmod
from liagm.layout.mos import diffusion
from liagm.sizing.circuit import ROSTER, SizingError

# devices drawn in one row, their two-finger units alternating
SHARED_ROWS = (("M1P", "M1N"),)


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# Until ra_cl is laid out, each device is planned as the primitives draw a
# row: two-finger units that share their drain inside and their sources
# with the next unit, an odd finger at the end, and a dummy at each end
# that sits beside a source strip.
def device_row(name: str, count: int, source: str, drain: str) -> tuple:
    """Device of each finger (None for a dummy) and the net of each strip."""
    if count < 1:
        raise SizingError(f"{name}: {count} fingers")
    owners, nets = [None, name], [source, source, drain]
    for k in range(1, count):
        owners.append(name)
        nets.append(source if k % 2 else drain)
    if nets[-1] == source:
        owners.append(None)
        nets.append(source)
    return owners, nets


def shared_row(names: tuple, count: int, source: str, drains: tuple) -> tuple:
    """Devices of equal finger count in two-finger units, alternating, with
    the source shared between units and a dummy at each end."""
    if count % 2:
        raise SizingError(f"{' and '.join(names)}: {count} fingers each, not two-finger units")
    owners, nets = [None], [source, source]
    for unit in range(count // 2 * len(names)):
        k = unit % len(names) if unit % 4 < 2 else len(names) - 1 - unit % len(names)
        owners += [names[k]] * 2
        nets += [drains[k], source]
    owners.append(None)
    nets.append(source)
    return owners, nets


# -----------------------------------------------------------------------------
# Diffusion per device
# -----------------------------------------------------------------------------
def drawn(fingers: dict, shapes: dict, kit: str = "sky130A") -> dict:
    """Diffusion per finger of every ra_cl device from its finger count and
    its (finger width, L) in um: name -> Diffusion."""
    k = kitmod.get(kit)
    roster = {name: (group, d, s) for name, group, d, g, s, b, role in ROSTER}
    out = {}
    for names in SHARED_ROWS:
        _, _, source = roster[names[0]]
        alike = {(fingers[n], shapes[n], roster[n][2]) for n in names}
        if len(alike) != 1:
            raise SizingError(f"{', '.join(names)} share a row but not their finger count, shape or source")
        owners, nets = shared_row(names, fingers[names[0]], source, tuple(roster[n][1] for n in names))
        out.update(diffusion(k, *shapes[names[0]], owners, nets,
                             {n: (roster[n][1], roster[n][2]) for n in names}))
    for name, (_, drain, source) in roster.items():
        if name in out:
            continue
        owners, nets = device_row(name, fingers[name], source, drain)
        out.update(diffusion(k, *shapes[name], owners, nets, {name: (drain, source)}))
    return out
