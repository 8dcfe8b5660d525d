# =============================================================================
# mos.py  row of MOS fingers on one diffusion
# =============================================================================
from __future__ import annotations

from dataclasses import dataclass, field

from liagm.layout.draw import Canvas, snap, snap_up
from liagm.layout.via import cut_array


# Enclosure of the row's diffusion by each device marker. The native marker
# has no rule of its own and is drawn with lvtn.
MARKER_ENCLOSURE = {
    "lvtn":     "lvtn.4b",
    "hvi":      "hvdifftap.22",
    "hvntm":    "hvntm.3",
    "lvnative": "lvtn.4b",
}


@dataclass(frozen=True)
class Finger:
    gate: str             # gate net
    side: str = "top"     # where the gate is contacted: "top" or "bottom"
    dummy: bool = False


@dataclass
class Row:
    device: str
    finger_w: float
    l: float
    pitch: float
    sd_x: list            # centre x of each source/drain region
    gate_x: list          # centre x of each gate
    strap_y: tuple        # y extent of the met1 source/drain straps
    bar_y: dict           # side -> (y0, y1) of its met1 gate bar
    bar_net: dict         # side -> gate net of that bar
    diff: tuple           # diffusion box
    fingers: list = field(default_factory=list)
    sd_nets: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Strip geometry and junctions
# -----------------------------------------------------------------------------
def strip_geometry(kit, l: float) -> tuple:
    """Width of every source/drain strip of a row and its finger pitch, um.
    The end strips are as wide as the inner ones."""
    r, grid = kit.rule, kit.rule("grid")
    lic = r("licon.1")
    pad_w = max(l, lic + 2 * r("licon.8"))
    sd_w = snap_up(max(lic + 2 * r("licon.11"), pad_w + r("poly.2") - l, r("poly.7")), grid)
    return sd_w, snap(l + sd_w, grid)


@dataclass(frozen=True)
class Diffusion:
    ad_um2: float         # per finger
    as_um2: float
    pd_um: float          # perimeter, gate edge included
    ps_um: float


def diffusion(kit, finger_w: float, l: float, owners: list, sd_nets: list, terminals: dict) -> dict:
    """Drain and source diffusion per finger of each device in one row.

    owners names the device of each finger (None for a dummy), sd_nets the
    net of each strip, terminals the (drain, source) nets of each device.
    A strip is shared evenly by the gates beside it, and its perimeter
    counts the edges along the gates, as the models read PD and PS (perMod
    1: they subtract the gate edge themselves). What a dummy gate takes of
    a strip stays on that strip's net: it goes to the devices with a
    terminal on that net, by their finger counts, so that every net carries
    all the diffusion drawn on it."""
    nf = len(owners)
    if nf == 0 or len(sd_nets) != nf + 1:
        raise ValueError(f"{nf} fingers need {nf + 1} source/drain nets, not {len(sd_nets)}")
    unknown = sorted({o for o in owners if o is not None} - set(terminals))
    if unknown:
        raise ValueError(f"fingers of {', '.join(unknown)} but no terminals given for them")
    sd_w, _ = strip_geometry(kit, l)
    area = {name: [0.0, 0.0] for name in terminals}
    perim = {name: [0.0, 0.0] for name in terminals}
    count = {name: owners.count(name) for name in terminals}
    pooled = {}

    for j, net in enumerate(sd_nets):
        beside = [owners[k] for k in (j - 1, j) if 0 <= k < nf]
        a = sd_w * finger_w
        p = 2 * (sd_w + finger_w)
        for owner in beside:
            share = (a / len(beside), p / len(beside))
            if owner is None:
                pooled.setdefault(net, [0.0, 0.0])
                pooled[net][0] += share[0]
                pooled[net][1] += share[1]
                continue
            side = _side(owner, net, terminals)
            area[owner][side] += share[0]
            perim[owner][side] += share[1]

    for net, (a, p) in pooled.items():
        takers = [(name, side) for name in terminals for side in (0, 1)
                  if terminals[name][side] == net and count[name]]
        if not takers:
            raise ValueError(f"dummy diffusion on {net}, but no device of the row has a terminal on it")
        total = sum(count[name] for name, _ in takers)
        for name, side in takers:
            area[name][side] += a * count[name] / total
            perim[name][side] += p * count[name] / total

    out = {}
    for name, n in count.items():
        if n == 0:
            raise ValueError(f"{name} has no finger in the row")
        out[name] = Diffusion(*(round(v / n, 6) for v in (area[name][0], area[name][1],
                                                          perim[name][0], perim[name][1])))
    return out


def row_totals(kit, finger_w: float, l: float, rows, terminals: dict) -> dict:
    """Drain and source diffusion summed over rows of (owners, sd_nets):
    name -> [ad, as, pd, ps, fingers], each row's per-finger figures times
    the device's fingers in it."""
    out = {}
    for owners, nets in rows:
        present = {n: terminals[n] for n in terminals if n in owners}
        for name, d in diffusion(kit, finger_w, l, owners, nets, present).items():
            n = owners.count(name)
            acc = out.setdefault(name, [0.0, 0.0, 0.0, 0.0, 0])
            for k, v in enumerate((d.ad_um2, d.as_um2, d.pd_um, d.ps_um)):
                acc[k] += v * n
            acc[4] += n
    return out


def _side(owner: str, net: str, terminals: dict) -> int:
    drain, source = terminals[owner]
    if net == drain:
        return 0
    if net == source:
        return 1
    raise ValueError(f"{owner} has a finger beside a strip on {net}, which is neither its drain "
                     f"{drain} nor its source {source}")


def mos_row(c: Canvas, device: str, finger_w: float, l: float, fingers: list,
            sd_nets: list, strap_span: tuple | None = None) -> Row:
    """Draw the row with its diffusion from (0, 0) to (length, finger_w).
    strap_span widens the met1 straps to cover a y range (for met2 tracks)."""
    dev = c.kit.check_size(device, finger_w, l)
    if not dev.drawn:
        raise ValueError(f"{device}: the layout primitives do not draw this device yet")
    unknown = [m for m in dev.markers if m not in MARKER_ENCLOSURE]
    if unknown:
        raise ValueError(f"{device}: no enclosure known for marker(s) {', '.join(unknown)}")
    nf = len(fingers)
    if nf == 0 or len(sd_nets) != nf + 1:
        raise ValueError(f"{c.cell.name}: {nf} fingers need {nf + 1} source/drain nets, not {len(sd_nets)}")
    r = c.r
    W = finger_w
    lic, li_ext, mc = r("licon.1"), r("li.5"), r("ct.1")
    pad_w = max(l, lic + 2 * r("licon.8"))
    sd_w, pitch = strip_geometry(c.kit, l)
    sd_x = [c.snap(sd_w / 2 + j * pitch) for j in range(nf + 1)]
    gate_x = [c.snap(sd_w + l / 2 + i * pitch) for i in range(nf)]
    x_end = c.snap(nf * pitch + sd_w)
    diff = c.rect("diff", 0, 0, x_end, W)

    # Implant and device markers over the diffusion.
    e = r("nsd.5a")
    c.rect("psdm" if dev.polarity == "p" else "nsdm", -e, -e, x_end + e, W + e)
    for marker in dev.markers:
        m = r(MARKER_ENCLOSURE[marker])
        c.rect(marker, -m, -m, x_end + m, W + m)

    # Source/drain contacts: licon column, li strip, mcon column, met1 strap.
    # As wide as a via's met1 pad, so a via lands on a strap without a notch.
    half_s = c.snap_up(r("via.1a") / 2 + r("via.5a"))
    lic_box = (-lic / 2, r("licon.5c"), lic / 2, W - r("licon.5c"))
    li_y = None
    strap_y = None
    for x in sd_x:
        cuts = cut_array(c, "licon", (x + lic_box[0], lic_box[1], x + lic_box[2], lic_box[3]),
                         lic, r("licon.2"))
        ly0 = min(cy for _, cy in cuts) - lic / 2 - li_ext
        ly1 = max(cy for _, cy in cuts) + lic / 2 + li_ext
        c.rect("li", x - lic / 2, ly0, x + lic / 2, ly1)
        mcuts = cut_array(c, "mcon", (x - mc / 2, ly0, x + mc / 2, ly1), mc, r("ct.2"))
        sy0 = min(cy for _, cy in mcuts) - mc / 2 - r("m1.5")
        sy1 = max(cy for _, cy in mcuts) + mc / 2 + r("m1.5")
        if strap_span:
            sy0, sy1 = min(sy0, strap_span[0]), max(sy1, strap_span[1])
        c.rect("met1", x - half_s, sy0, x + half_s, sy1)
        li_y, strap_y = (ly0, ly1), (c.snap(sy0), c.snap(sy1))

    # Gate contacts: the licon row's distance from the diffusion edge.
    li_pad = c.snap_up(max(li_ext, (r("li.6") / lic - lic) / 2 + r("grid")))
    bar_enc = r("m1.5")
    # A poly licon keeps clear of the diffusion and, beside a pfet, of its psdm.
    clear = r("licon.14")
    if dev.polarity == "p":
        clear = max(clear, r("nsd.5a") + r("licon.9"))
    above = c.snap_up(max(clear,
                          li_y[1] - W + r("li.3") + li_pad,
                          strap_y[1] - W + r("m1.2") + bar_enc))
    below = c.snap_up(max(clear,
                          0 - li_y[0] + r("li.3") + li_pad,
                          0 - strap_y[0] + r("m1.2") + bar_enc))
    # y of the gate licon's lower edge on each side
    g0 = {"top": c.snap(W + above), "bottom": c.snap(-below - lic)}

    bar_net, bar_span = {}, {}
    npc_span = {}
    for i, (f, gx) in enumerate(zip(fingers, gate_x)):
        if f.side not in g0:
            raise ValueError(f"{c.cell.name}: finger {i} side must be 'top' or 'bottom', not {f.side!r}")
        y = g0[f.side]
        end = r("poly.8")
        if f.side == "top":
            c.rect("poly", gx - l / 2, -end, gx + l / 2, y + lic + r("licon.8a"))
        else:
            c.rect("poly", gx - l / 2, y - r("licon.8a"), gx + l / 2, W + end)
        if pad_w > l:
            c.rect("poly", gx - pad_w / 2, y - r("licon.8a"), gx + pad_w / 2, y + lic + r("licon.8a"))
        c.rect("licon", gx - lic / 2, y, gx + lic / 2, y + lic)
        c.rect("li", gx - lic / 2, y - li_pad, gx + lic / 2, y + lic + li_pad)
        lo, hi = npc_span.get(f.side, (gx, gx))
        npc_span[f.side] = (min(lo, gx), max(hi, gx))
        if f.dummy:
            _tie_dummy(c, i, f, gx, y, li_pad, li_y, sd_x, sd_nets)
            continue
        if bar_net.setdefault(f.side, f.gate) != f.gate:
            raise ValueError(f"{c.cell.name}: gates {bar_net[f.side]} and {f.gate} both contacted "
                             f"on the {f.side} side; one gate net per side")
        c.rect("mcon", gx - mc / 2, y, gx + mc / 2, y + mc)
        lo, hi = bar_span.get(f.side, (gx, gx))
        bar_span[f.side] = (min(lo, gx), max(hi, gx))

    bar_y = {}
    pad_half = mc / 2 + bar_enc
    for side, (lo, hi) in bar_span.items():
        y = g0[side]
        y0, y1 = c.snap(y - bar_enc), c.snap(y + lic + bar_enc)
        bar_y[side] = (y0, y1)
        c.rect("met1", lo - pad_half, y0, hi + pad_half, y1)
    npc = r("licon.15")
    for side, (lo, hi) in npc_span.items():
        y = g0[side]
        c.rect("npc", lo - lic / 2 - npc, y - npc, hi + lic / 2 + npc, y + lic + npc)

    return Row(device=device, finger_w=W, l=l, pitch=pitch, sd_x=sd_x, gate_x=gate_x,
               strap_y=strap_y, bar_y=bar_y, bar_net=bar_net, diff=diff,
               fingers=list(fingers), sd_nets=list(sd_nets))


def _tie_dummy(c, i, f, gx, y, li_pad, li_y, sd_x, sd_nets):
    """Join a dummy's gate pad in li to the row-end source/drain beside it,
    which must carry the dummy's gate net."""
    last = len(sd_x) - 1
    if i == 0 and sd_nets[0] == f.gate:
        sx = sd_x[0]
    elif i == last - 1 and sd_nets[last] == f.gate:
        sx = sd_x[last]
    else:
        raise ValueError(f"{c.cell.name}: dummy finger {i} must sit at a row end beside "
                         f"a source/drain on its gate net {f.gate}")
    lic = c.r("licon.1")
    py0, py1 = y - li_pad, y + lic + li_pad
    if py0 > li_y[1]:
        c.rect("li", sx - lic / 2, li_y[1] - lic, sx + lic / 2, py1)
    else:
        c.rect("li", sx - lic / 2, py0, sx + lic / 2, li_y[0] + lic)
    c.rect("li", min(sx, gx) - lic / 2, py0, max(sx, gx) + lic / 2, py1)
