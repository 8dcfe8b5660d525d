# =============================================================================
# test_junctions.py  drawn source/drain diffusion against the netlist
# =============================================================================
import re
from pathlib import Path

import klayout.db as db
import pytest

from liagm import cells, kit, ngspice
from liagm.layout import pair
from liagm.layout.mos import diffusion, strip_geometry

# GDS layers of sky130A, written out here rather than read from the kit's map
DIFF      = (65, 20)
POLY      = (66, 20)
# licon, li, mcon, met1, via, met2: each one touches the next
STACK     = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)]
# label purpose -> the metal it names
LABELS    = {(68, 5): (68, 20), (69, 5): (69, 20)}

# source/drain nets of each cell
SD_NETS   = {
    "ra_pair":   {"DP", "DN", "TAIL"},
    "ra_mirror": {"IREF", "IOUT", "VSS"},
}


# -----------------------------------------------------------------------------
# Drawn strips and netlist per net
# -----------------------------------------------------------------------------
def drawn_strips(gds: Path, stack_layers: list = STACK, labels: dict = LABELS) -> dict:
    """Net -> (area um2, perimeter um) of the diff less poly on it, gate
    edges included, the net found through the contact and metal stack and
    named by the labels (label layer -> metal layer)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(gds_layer, name):
        return l2n.make_layer(layout.layer(*gds_layer), name)

    strips = layer(DIFF, "diff") - layer(POLY, "poly")
    l2n.register(strips, "strips")
    stack = [strips] + [layer(g, f"{g[0]}_{g[1]}") for g in stack_layers]
    for shapes in stack:
        l2n.connect(shapes)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    metal = {g: shapes for g, shapes in zip(stack_layers, stack[1:])}
    for label, named in labels.items():
        l2n.connect(metal[named], l2n.make_text_layer(layout.layer(*label), f"{label[0]}_{label[1]}"))
    l2n.extract_netlist()

    dbu = layout.dbu
    totals = {}
    for net in l2n.netlist().circuit_by_name(top.name).each_net():
        on_net = l2n.shapes_of_net(net, strips, True)
        if not on_net.is_empty():
            totals[net.expanded_name()] = (on_net.area() * dbu ** 2, on_net.perimeter() * dbu)

    # no strip left off a net
    assert sum(a for a, _ in totals.values()) == pytest.approx(strips.area() * dbu ** 2, rel=1e-9)
    return totals


def netlist_diffusion(text: str) -> dict:
    """Net -> (area um2, perimeter um): m times AD and PD on the drain net,
    m times AS and PS on the source net, over all instances."""
    totals = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        nodes = [w for w in words[1:] if "=" not in w][:-1]
        p = {k.lower(): float(v) for k, v in (w.split("=") for w in words if "=" in w)}
        assert p["nf"] == 1, line
        drain, _, source, _ = nodes
        for net, area, perimeter in ((drain, p["ad"], p["pd"]), (source, p["as"], p["ps"])):
            area_sum, perimeter_sum = totals.get(net, (0.0, 0.0))
            totals[net] = (area_sum + p["m"] * area, perimeter_sum + p["m"] * perimeter)
    return totals


@pytest.mark.parametrize("cell,sizes", [("ra_pair", {}), ("ra_pair", {"fingers_per_side": 294}),
                                        ("ra_mirror", {})])
def test_netlist_diffusion_per_net_matches_the_drawn_strips(cell, sizes, tmp_path):
    params = dict(cells.sizes(cell), **sizes)
    gds = tmp_path / f"{cell}.gds"
    cells.layout(cell, params).write_gds(str(gds))

    drawn = drawn_strips(gds)
    listed = netlist_diffusion(cells.render(cell, params))
    assert set(drawn) == SD_NETS[cell]
    assert set(listed) == SD_NETS[cell]
    for net in SD_NETS[cell]:
        assert listed[net][0] == pytest.approx(drawn[net][0], rel=0.05), f"{net} area"
        assert listed[net][1] == pytest.approx(drawn[net][1], rel=0.05), f"{net} perimeter"


def test_pair_junctions_add_up_over_its_rows():
    # Every strip is 0.28 x 2 um. A drain strip is shared by the two fingers
    # of its unit, and the TAIL strips, the dummies' included, go to the two
    # devices by finger count, so m x (AS of M1P + AS of M1N) covers them all.
    p = cells.sizes("ra_pair")
    k = kit.get()
    got = pair.junctions(k, p["finger_w"], p["l"], p["fingers_per_side"])
    tail = sum(nets.count("TAIL") for _, nets in pair.rows(p["fingers_per_side"], 4))
    for d in got.values():
        assert (d.ad_um2, d.pd_um) == pytest.approx((0.28, 2.28))
    m = p["fingers_per_side"]
    assert m * (got["M1P"].as_um2 + got["M1N"].as_um2) == pytest.approx(tail * 0.56, abs=1e-4)
    assert m * (got["M1P"].ps_um + got["M1N"].ps_um) == pytest.approx(tail * 4.56, abs=1e-4)


# -----------------------------------------------------------------------------
# Junction capacitance of one finger
# -----------------------------------------------------------------------------
NFET      = "sky130_fd_pr__nfet_01v8_lvt"
CARD      = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs",
             "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg", "tnom")
W_UM      = 2.0
L_UM      = 0.5
VR        = 0.5      # drain to body, reverse
CELSIUS   = 27.0


def included(lines: list, name: str) -> Path:
    paths = [Path(line.split(None, 1)[1]) for line in lines if line.lower().startswith(".include")]
    found = [p for p in paths if p.name == name]
    assert len(found) == 1, f"{name} is not included once by the tt model lines"
    return found[0]


def junction_scale(lines: list) -> float:
    """sw_func_nsd_pw_cj at tt: the corner's n+ junction capacitance over
    the reference the cards are written for."""
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)$", "\n".join(lines), re.M))
    assert float(params["MC_PR_SWITCH"]) == 0, "the Monte Carlo term of sw_nsd_pw_cj is on"

    fet = included(lines, "parameters_fet_tt.spice").read_text()
    nominal, shift = re.search(r"sw_nsd_pw_cj\s*=\s*\{(\S+?)\+corner_factor\*(\S+?)\}", fet).groups()
    common = included(lines, "models_global.spice").read_text()
    reference = re.search(r"sw_func_nsd_pw_cj\s*=\s*\{sw_nsd_pw_cj/(\S+?)\}", common).group(1)
    return (float(nominal) + float(params["corner_factor"]) * float(shift)) / float(reference)


def card_values(lines: list, w_um: float, l_um: float) -> dict:
    """Junction parameters of the nfet bins that cover W and L, which must
    agree where two bins meet."""
    names = {"sw_func_nsd_pw_cj": junction_scale(lines)}
    text = included(lines, "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{NFET}\s", text, re.M).start()
    body = text[start:re.compile(r"^\.ends", re.M).search(text, start).start()]
    body = re.sub(r"\n\+", " ", re.sub(r"^\*.*$", "", body, flags=re.M))

    def value(raw):
        product = 1.0
        for factor in raw.strip("{}'").split("*"):
            product *= names[factor] if factor in names else float(factor)
        return product

    covering = []
    for block in re.split(r"^\.model\s+", body, flags=re.M)[1:]:
        fields = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", block)}
        lmin, lmax, wmin, wmax = (float(fields[k]) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax"))
        if lmin - 1e-9 <= l_um <= lmax + 1e-9 and wmin - 1e-9 <= w_um <= wmax + 1e-9:
            covering.append({k: value(fields[k]) for k in CARD})
    assert covering, f"no bin of {NFET} covers W {w_um} um, L {l_um} um"
    assert all(c == covering[0] for c in covering), "the bins that meet at W, L differ in junction values"
    return covering[0]


def hand_capbd(card: dict, ad_um2: float, pd_um: float) -> float:
    """Area, field sidewall and gate-edge sidewall, each cj/(1 + V/pb)^mj.
    The model takes the gate edge off PD (perMod 1) and clamps the rest at
    zero, so pd=0 leaves the gate edge alone. It also takes W - 2 dwj for
    that edge, about 1.95 um here: the hand figure keeps W, 3 % high on it.
    The card gives source-side values only; BSIM4 uses them for the drain."""
    dt = CELSIUS - card["tnom"]
    terms = (("cjs",    "mjs",    "pbs",    "tcj",    "tpb",    ad_um2 * 1e-12),
             ("cjsws",  "mjsws",  "pbsws",  "tcjsw",  "tpbsw",  max(pd_um - W_UM, 0.0) * 1e-6),
             ("cjswgs", "mjswgs", "pbswgs", "tcjswg", "tpbswg", W_UM * 1e-6))
    total = 0.0
    for cj, mj, pb, tcj, tpb, size in terms:
        # tempmod 0: cj and pb move linearly from tnom
        c0 = card[cj] * (1 + card[tcj] * dt)
        phi = card[pb] - card[tpb] * dt
        total += c0 * size / (1 + VR / phi) ** card[mj]
    return total


@pytest.mark.parametrize("ad_um2,pd_um", [(0.56, 2.56), (0.0, 0.0)])
def test_simulated_capbd_of_one_finger_matches_the_card(ad_um2, pd_um, tmp_path, needs_ngspice):
    lines = kit.get().model_lines("tt")
    deck = "\n".join([
        "* capbd of one nfet_01v8_lvt finger",
        *lines,
        f".temp {CELSIUS}",
        f"x1 d 0 0 0 {NFET} w={W_UM} l={L_UM} nf=1 ad={ad_um2} pd={pd_um} as=0 ps=0",
        f"vd d 0 {VR}",
        ".control",
        "op",
        f"let capbd = @m.x1.m{NFET}[capbd]",
        "print capbd",
        ".endc",
        ".end",
    ]) + "\n"
    simulated = ngspice.run(deck, tmp_path / "capbd", want=("capbd",))["capbd"]

    expected = hand_capbd(card_values(lines, W_UM, L_UM), ad_um2, pd_um)
    assert simulated == pytest.approx(expected, rel=0.10)


# -----------------------------------------------------------------------------
# diffusion()
# -----------------------------------------------------------------------------
def test_strip_geometry_at_the_test_lengths():
    k = kit.get()
    # licon 0.17 and 0.055 to the gate on each side
    assert strip_geometry(k, 0.5) == pytest.approx((0.28, 0.78))
    # poly pad 0.27 wide, 0.21 from the next gate's pad
    assert strip_geometry(k, 0.15) == pytest.approx((0.33, 0.48))


def test_two_fingers_with_row_end_dummies():
    # Strips S S D S S of 0.28 x 2 um, each 0.56 um2 and 4.56 um around.
    # D: one strip over two fingers. S: half of strips 1 and 3 of its own
    # and all the dummies hold, four strips over two fingers.
    got = diffusion(kit.get(), 2.0, 0.5, [None, "M", "M", None], ["S", "S", "D", "S", "S"],
                    {"M": ("D", "S")})
    m = got["M"]
    assert (m.ad_um2, m.pd_um) == pytest.approx((0.28, 2.28))
    assert (m.as_um2, m.ps_um) == pytest.approx((1.12, 9.12))


def test_two_devices_share_a_source_strip():
    # Strips 0.33 x 1 um, each 0.33 um2 and 2.66 um around.
    got = diffusion(kit.get(), 1.0, 0.15, ["A", "B"], ["DA", "S", "DB"],
                    {"A": ("DA", "S"), "B": ("DB", "S")})
    for name in ("A", "B"):
        d = got[name]
        assert (d.ad_um2, d.pd_um) == pytest.approx((0.33, 2.66))
        assert (d.as_um2, d.ps_um) == pytest.approx((0.165, 1.33))


def test_dummy_diffusion_goes_by_finger_count():
    # Three strips' worth at the row ends, two fingers of A and four of B:
    # one strip to A, two to B, so every finger has one strip of source.
    owners = [None, "A", "A", "B", "B", "B", "B", None]
    nets = ["S", "S", "DA", "S", "DB", "S", "DB", "S", "S"]
    got = diffusion(kit.get(), 2.0, 0.5, owners, nets, {"A": ("DA", "S"), "B": ("DB", "S")})
    for name in ("A", "B"):
        assert (got[name].as_um2, got[name].ps_um) == pytest.approx((0.56, 4.56))
        assert (got[name].ad_um2, got[name].pd_um) == pytest.approx((0.28, 2.28))


@pytest.mark.parametrize("owners,nets,terminals,message", [
    (["M", "M"],       ["S", "D"],           {"M": ("D", "S")}, "2 fingers need 3 source/drain nets"),
    (["M", "M"],       ["S", "X", "S"],      {"M": ("D", "S")}, "beside a strip on X, which is neither"),
    (["M", "Q"],       ["S", "D", "S"],      {"M": ("D", "S")}, "fingers of Q but no terminals"),
    ([None, "M"],      ["X", "S", "D"],      {"M": ("D", "S")}, "dummy diffusion on X"),
    (["M", "M"],       ["S", "D", "S"],      {"M": ("D", "S"), "N": ("E", "S")}, "N has no finger"),
])
def test_garbled_rows_are_refused(owners, nets, terminals, message):
    with pytest.raises(ValueError, match=message):
        diffusion(kit.get(), 2.0, 0.5, owners, nets, terminals)
