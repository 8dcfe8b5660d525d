# =============================================================================
# test_pex.py  parallel fingers of extracted netlists merged
# =============================================================================
import re
from collections import defaultdict
from pathlib import Path

import pytest

from liagm import cli, ngspice, pex

CASES    = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"

# Magic's output as `signoff extract` wrote it in the working tree of commit
# 011780d: ra_mirror and ra_pair with parasitics "c", and ra_mirror with "rc".
MIRROR    = FIXTURES / "magic_c_ra_mirror.spice"
PAIR      = FIXTURES / "magic_c_ra_pair.spice"
MIRROR_RC = FIXTURES / "magic_rc_ra_mirror.spice"
FINGERS   = CASES / "pex_fingers.spice"
PASSIVES  = CASES / "pex_passives.spice"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def joined(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def devices(text: str) -> list:
    """MOS lines as (name, drain, gate, source, bulk, model, params)."""
    found = []
    for fields in joined(text):
        if fields[0][0] in "Xx" and "fet" in fields[5]:
            params = dict(f.split("=") for f in fields[6:])
            found.append((*fields[:6], {k: float(v) for k, v in params.items()}))
    return found


def by_name(text: str) -> dict:
    return {d[0]: d for d in devices(text)}


def junctions(text: str) -> tuple:
    """Diffusion area and perimeter on each net, every finger counted but
    those whose drain and source are one net, which Magic books twice."""
    area, perim = defaultdict(float), defaultdict(float)
    for _, drain, _, source, _, _, p in devices(text):
        if drain == source:
            area[drain] += 0.0
            perim[drain] += 0.0
            continue
        m = p.get("m", 1.0)
        area[drain] += m * p["ad"]
        area[source] += m * p["as"]
        perim[drain] += m * p["pd"]
        perim[source] += m * p["ps"]
    return dict(area), dict(perim)


def fingers(text: str) -> float:
    return sum(p.get("m", 1.0) for *_, p in devices(text))


def capacitance(text: str) -> float:
    total = 0.0
    for fields in joined(text):
        if fields[0][0] in "Cc":
            value = fields[3].lower()
            total += float(value[:-1]) * SCALE[value[-1]] if value[-1] in SCALE else float(value)
    return total


def others(text: str) -> list:
    """Every physical line that is not part of a MOS device."""
    kept, in_device = [], False
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not in_device:
                kept.append(raw)
            continue
        fields = raw.split()
        in_device = len(fields) > 5 and raw[0] in "Xx" and "fet" in fields[5]
        if not in_device:
            kept.append(raw)
    return kept


def merged(path: Path) -> str:
    return pex.merge(path.read_text(), str(path), "liagm pex").text


# -----------------------------------------------------------------------------
# Merge counts
# -----------------------------------------------------------------------------
def test_mirror_twelve_fingers_in_three_instances():
    out = by_name(merged(MIRROR))
    assert {name: d[6]["m"] for name, d in out.items()} == {"X0": 2, "X1": 2, "X2": 8}
    assert all(d[6]["mult"] == d[6]["m"] for d in out.values())


def test_pair_merges_its_swapped_fingers():
    # X2, X7 and others of the pair are drawn source first
    out = by_name(merged(PAIR))
    assert {name: (d[1], d[3], d[6]["m"]) for name, d in out.items()} == {
        "X0": ("DP", "TAIL", 8), "X3": ("DN", "TAIL", 8), "X4": ("TAIL", "TAIL", 2)}


def test_fingers_case_counts():
    out = by_name(merged(FINGERS))
    assert {name: d[6].get("m", 1) for name, d in out.items()} == {
        "X0": 5, "X5": 2, "X6": 1, "X7": 1, "X8": 1, "X10": 1, "X11": 1, "X12": 1, "X13": 1,
        "X14": 2, "X16": 2, "X17": 1}
    assert fingers(merged(FINGERS)) == fingers(FINGERS.read_text()) == 19


def test_swapped_finger_gives_its_source_side_to_the_drain():
    # X1 and X3 run S to A, X1 with unequal sides
    x0 = by_name(merged(FINGERS))["X0"]
    assert (x0[1], x0[3]) == ("A", "S")
    assert x0[6]["ad"] == pytest.approx((0.3 + 0.3 + 3 * 0.28) / 5)
    assert x0[6]["as"] == pytest.approx((0.5 + 0.5 + 3 * 0.28) / 5)
    assert x0[6]["pd"] == pytest.approx((2.3 + 2.3 + 3 * 2.28) / 5)
    assert x0[6]["ps"] == pytest.approx((4.5 + 4.5 + 3 * 2.28) / 5)


@pytest.mark.parametrize("name, w, l", [("X5", 2.005, 0.5), ("X6", 1.995, 0.5),
                                        ("X7", 2.0, 0.505), ("X8", 2.0, 0.495)])
def test_unequal_w_or_l_not_merged(name, w, l):
    out = by_name(merged(FINGERS))
    assert (out[name][6]["w"], out[name][6]["l"]) == (w, l)
    assert out["X0"][6]["w"] == 2.0 and out["X0"][6]["l"] == 0.5


def test_extended_drain_merges_in_one_orientation_only():
    out = by_name(merged(FINGERS))
    assert (out["X16"][1], out["X16"][6]["m"]) == ("A", 2)
    assert out["X17"][1] == "S" and "m" not in out["X17"][6]


def test_rc_extraction_merges_nothing():
    # Every finger terminal is its own node (NET__label...), so no two
    # fingers are exactly parallel.
    text = merged(MIRROR_RC)
    assert len(devices(text)) == 12 and fingers(text) == 12
    assert others(text)[2:] == others(MIRROR_RC.read_text())


# -----------------------------------------------------------------------------
# What is kept
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("path", [MIRROR, PAIR, MIRROR_RC, FINGERS, PASSIVES], ids=lambda p: p.name)
def test_areas_held_per_net(path):
    before, after = junctions(path.read_text()), junctions(merged(path))
    for old, new in zip(before, after):
        assert new.keys() == old.keys()
        for net in old:
            assert new[net] == pytest.approx(old[net], rel=1e-9), net


@pytest.mark.parametrize("path", [MIRROR, PAIR, MIRROR_RC, FINGERS, PASSIVES], ids=lambda p: p.name)
def test_capacitance_and_other_lines_kept(path):
    text = merged(path)
    assert capacitance(text) == pytest.approx(capacitance(path.read_text()), rel=1e-12)
    assert capacitance(text) > 0
    assert others(text)[2:] == others(path.read_text())


def test_passives_pass_unchanged():
    text = merged(PASSIVES)
    for line in ("XR1 N VSS VSS sky130_fd_pr__res_high_po\n+ w=0.35 l=16.356",
                 "XC0 OUT P sky130_fd_pr__cap_mim_m3_1 w=9.784 l=9.784",
                 "Rsubstrate untied_substrate 0 1m"):
        assert line in text
    assert capacitance(text) == pytest.approx(1.2e-15 + 3.4e-15 + 5.6e-17 + 0.25e-15)


def test_first_line_names_command_and_source(tmp_path):
    out = tmp_path / "ra_mirror.pex.spice"
    assert cli.main(["pex", str(MIRROR), "--out", str(out)]) == 0
    first = out.read_text().splitlines()[0]
    assert first == f"* Generated by `liagm pex {MIRROR} --out {out}` from {MIRROR}"


def test_merged_mirror_simulates_as_the_flat_one(tmp_path, needs_ngspice):
    deck = (CASES / "pex_mirror.sp").read_text()
    flat_net, merged_net = tmp_path / "flat.spice", tmp_path / "merged.spice"
    flat_net.write_text(MIRROR.read_text())
    merged_net.write_text(merged(MIRROR))
    want = ("iout_ua", "cout_ff")
    flat = ngspice.run(ngspice.deck_with_models(deck, "tt", [flat_net]), tmp_path / "flat", want=want)
    one = ngspice.run(ngspice.deck_with_models(deck, "tt", [merged_net]), tmp_path / "merged", want=want)
    assert flat["iout_ua"] == pytest.approx(4 * 20, rel=0.05)
    for name in want:
        assert one[name] == pytest.approx(flat[name], rel=1e-6)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------
HEAD = ".subckt g A G S VSS\n"
FET  = "sky130_fd_pr__nfet_01v8_lvt"
GOOD = f"X0 A G S VSS {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5\n"

GARBLED = {
    "empty":            ("", "no netlist"),
    "comments only":    ("* ra_mirror, extracted by Magic\n\n", "no netlist"),
    "no subckt":        (GOOD, "no .subckt"),
    "no ends":          (HEAD + GOOD, "has no .ends"),
    "unknown model":    (HEAD + "X1 A G S VSS sky130_fd_pr__nfet_99v9 w=2 l=0.5\n.ends\n", ":2: X1"),
    "unknown element":  (HEAD + "M1 A G S VSS nfet w=2 l=0.5\n.ends\n", "unknown device line"),
    "source line":      (HEAD + "V1 A 0 1.2\n.ends\n", "unknown device line"),
    "unknown card":     (HEAD + ".include other.spice\n.ends\n", "card .include"),
    "leading plus":     ("+ w=2 l=0.5\n" + HEAD + ".ends\n", ":1: continuation"),
    "plus after note":  (HEAD + "* note\n+ w=2 l=0.5\n.ends\n", ":3: continuation"),
    "no w":             (HEAD + f"X1 A G S VSS {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 l=0.5\n.ends\n", "no w"),
    "no l":             (HEAD + f"X1 A G S VSS {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2\n.ends\n", "no l"),
    "no diffusion":     (HEAD + f"X1 A G S VSS {FET} w=2 l=0.5\n.ends\n", "no ad pd as ps"),
    "suffixed value":   (HEAD + f"X1 A G S VSS {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2u l=0.5\n.ends\n",
                         "w=2u is not a plain number"),
    "twice":            (HEAD + f"X1 A G S VSS {FET} ad=0.28 ad=0.3 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5\n.ends\n",
                         "ad is given twice"),
    "already m":        (HEAD + f"X1 A G S VSS {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5 m=2\n.ends\n",
                         "parameter m"),
    "three nodes":      (HEAD + f"X1 A G S {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5\n.ends\n",
                         "not 3 nodes"),
    "node after param": (HEAD + f"X1 A G S VSS {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5 B\n.ends\n",
                         "NAME=VALUE"),
    "bare equals":      (HEAD + f"X1 A G S VSS {FET} ad= pd=2.28 as=0.28 ps=2.28 w=2 l=0.5\n.ends\n",
                         "NAME=VALUE"),
    "short capacitor":  (HEAD + GOOD + "Cw0 A 1e-15\n.ends\n", ":3: Cw0"),
    "nested subckt":    (HEAD + HEAD + ".ends\n.ends\n", ".subckt inside"),
    "stray ends":       (".ends\n", ".ends with no .subckt"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_is_an_error_naming_the_line(case):
    text, says = GARBLED[case]
    with pytest.raises(pex.PexError, match=re.escape(says)):
        pex.merge(text, "garbled.spice", "liagm pex")


def test_missing_file_fails_the_command(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert cli.main(["pex", str(tmp_path / "missing.spice"), "--out", str(out)]) == 1
    assert "missing.spice: no such file" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_file_writes_nothing(tmp_path, capsys):
    source, out = tmp_path / "bad.spice", tmp_path / "out.spice"
    source.write_text(HEAD + f"X1 A G S VSS {FET} ad=0.28 pd=2.28 as=0.28 ps=2.28 l=0.5\n.ends\n")
    assert cli.main(["pex", str(source), "--out", str(out)]) == 1
    assert f"{source}:2: X1 A G S VSS" in capsys.readouterr().err
    assert not out.exists()


# -----------------------------------------------------------------------------
# Magic's scaled values
# -----------------------------------------------------------------------------
def value(text: str, key: str = "as") -> float:
    line = pex.Line(2, [f"X1 A G S VSS {FET} {key}={text}"], f"X1 A G S VSS {FET} {key}={text}")
    return pex.number(text, key, line, "scaled.spice")


@pytest.mark.parametrize("text,expected", [
    ("1.18888k", 1188.88),
    ("2.50544k", 2505.44),
    ("2meg",     2e6),
    ("2MEG",     2e6),
])
def test_k_and_meg_are_read_as_magic_writes_them(text, expected):
    assert value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["2u", "1.5m", "2n", "k", "2kk"])
def test_other_suffixes_are_refused(text):
    with pytest.raises(pex.PexError, match=re.escape(f"scaled.spice:2: X1 A G S VSS {FET} w={text}: "
                                                     f"w={text} is not a plain number")):
        value(text, "w")


def test_scaled_areas_merge_as_numbers():
    text = (HEAD + f"X1 A G S VSS {FET} ad=0.28 pd=2.28 as=1.18888k ps=9.08728k w=2 l=0.5\n"
            + f"X2 A G S VSS {FET} ad=0.28 pd=2.28 as=0.56 ps=4.56 w=2 l=0.5\n.ends\n")
    x1 = by_name(pex.merge(text, "scaled.spice", "liagm pex").text)["X1"]
    assert x1[6]["m"] == 2
    assert x1[6]["as"] == pytest.approx((1188.88 + 0.56) / 2)
    assert x1[6]["ps"] == pytest.approx((9087.28 + 4.56) / 2)


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_nan_and_inf_are_refused(text):
    with pytest.raises(pex.PexError, match="is not a plain number"):
        value(text)


# -----------------------------------------------------------------------------
# Devices with drain and source on one net
# -----------------------------------------------------------------------------
def test_a_shorted_dummy_carries_no_diffusion_and_the_others_keep_theirs():
    text = (".subckt g OUT G N8 VDD\n"
            + f"X1 N8 G N8 VDD {FET} ad=0.28 pd=2.28 as=314.16 ps=2478.08 w=2 l=1.2\n"
            + f"X2 OUT G N8 VDD {FET} ad=0.28 pd=2.28 as=0.3 ps=2.4 w=2 l=1.2\n"
            + ".ends\n")
    out = pex.merge(text, "case", "test").text
    dummy = next(line for line in out.splitlines() if line.startswith("X1 "))
    other = next(line for line in out.splitlines() if line.startswith("X2 "))
    assert "ad=0 pd=0 as=0 ps=0" in dummy
    assert "as=0.3" in other and "ad=0.28" in other


# -----------------------------------------------------------------------------
# Wiring back-annotated into a schematic
# -----------------------------------------------------------------------------
SCHEMATIC = (".subckt amp IN OUT VSS\n"
             "XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4\n"
             "R1 OUT MID 1k\n"
             ".ends amp\n")


def test_wiring_lands_before_the_ends():
    lines = pex.wiring("C0 OUT MID 2e-15\nC1 IN untied_substrate 1e-15\n", "case")
    assert lines == ["C0 OUT MID 2e-15", "C1 IN VSS 1e-15"]
    out = pex.annotate(SCHEMATIC, lines, "amp")
    assert out.index("C1 IN VSS") < out.index(".ends amp")


def test_wiring_on_a_node_the_schematic_lacks_fails():
    with pytest.raises(pex.PexError, match="does not have: NOWHERE"):
        pex.annotate(SCHEMATIC, ["C0 OUT NOWHERE 1e-15"], "amp")


def test_wiring_into_a_missing_subcircuit_fails():
    with pytest.raises(pex.PexError, match="no '.subckt other'"):
        pex.annotate(SCHEMATIC, ["C0 OUT MID 1e-15"], "other")


def test_wiring_from_a_hierarchical_extraction_fails():
    text = ".subckt a X Y\nC0 X Y 1e-15\n.ends a\n.subckt b X Y\nC0 X Y 1e-15\n.ends b\n"
    with pytest.raises(pex.PexError, match="a second .subckt"):
        pex.wiring(text, "case")
