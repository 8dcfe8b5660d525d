# =============================================================================
# test_size_messages.py  verdicts, bounds and input errors of liagm size
# =============================================================================
import math
import re
from pathlib import Path

import pytest

from liagm import cli
from liagm.sizing import circuit, first_pass, size, spec
from liagm.sizing.circuit import SizingError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "ra_cl.toml"
TABLES = ROOT / "build" / "tables"


def _row(name, value, low, high, unit):
    return {"row": name, "value": value, "unit": unit, "at": "tt/27 C/1.2 V", "aim": 0.0, "min": low, "max": high}


def _spec():
    return spec.load(SPEC, root=ROOT)


# -----------------------------------------------------------------------------
# Verdict of each predicted figure
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("value, low, high, says", [
    (60.0,    60,   None, "met"),
    (60.001,  60,   None, "met"),
    (59.999,  60,   None, "miss by 0.001 dB"),
    (12.0,    None, 12,   "met"),
    (11.999,  None, 12,   "met"),
    (12.001,  None, 12,   "miss by 0.001 dB"),
    (24.999,  -25,  25,   "met"),
    (-24.999, -25,  25,   "met"),
    (25.001,  -25,  25,   "miss by 0.001 dB"),
    (-25.001, -25,  25,   "miss by 0.001 dB"),
    (-31.0,   -25,  25,   "miss by 6 dB"),
])
def test_a_figure_is_met_inside_its_limit_and_missed_past_it(value, low, high, says):
    assert size.verdict(_row("x", value, low, high, "dB")) == says


def test_a_figure_without_a_value_is_a_miss():
    assert size.verdict(_row("a0", math.nan, 60, None, "dB")) == "miss: no figure"
    assert size.verdict(_row("a0", None, 60, None, "dB")) == "miss: no figure"


@pytest.mark.parametrize("low, high, says", [(None, None, "neither a min nor a max"),
                                             ("60", None, "'60' is not a number")])
def test_a_row_without_a_usable_limit_fails(low, high, says):
    with pytest.raises(SizingError, match=says):
        size.verdict(_row("a0", 61.0, low, high, "dB"))


def test_the_table_marks_each_row_and_the_last_line_names_the_misses():
    rec = {"predicted": {"a0":       _row("a0", 58.453, 60, None, "dB"),
                         "noise":    _row("noise", 11.9, None, 12, "nV/rtHz"),
                         "cm_error": _row("cm_error", -26.5, -25, 25, "mV")}}
    lines = size.figures_table(rec).splitlines()
    assert lines[0].split()[-1] == "predicted"
    assert lines[2].endswith("miss by 1.55 dB")
    assert lines[3].endswith("met")
    assert lines[4].endswith("miss by 1.5 mV")
    assert size.miss_line(rec) == "predicted to miss: a0, cm_error"


def test_no_miss_is_said_as_none():
    rec = {"predicted": {"pm": _row("pm", 62.3, 60, None, "deg")}}
    assert size.miss_line(rec) == "predicted to miss: none"


# -----------------------------------------------------------------------------
# Free variables at a bound
# -----------------------------------------------------------------------------
def test_a_variable_exactly_at_its_bound_is_named():
    variables = _spec().variables
    values = {"pair_ua": 450.0, "stage2_ua": 185.68, "cc_pf": 0.05, "ibias_ua": 10.0}
    bounds = size.at_bound(variables, values)
    assert bounds == {"pair_ua": {"value": 450.0, "bound": "max"}, "cc_pf": {"value": 0.05, "bound": "min"}}
    assert size.bound_line({"at_bound": bounds}) == "at a bound: pair_ua = 450 (max), cc_pf = 0.05 (min)"


def test_a_variable_just_inside_its_bound_is_not_named():
    variables = _spec().variables
    values = {"pair_ua": 449.999, "stage2_ua": 185.68, "cc_pf": 0.05001, "ibias_ua": 10.0}
    bounds = size.at_bound(variables, values)
    assert bounds == {}
    assert size.bound_line({"at_bound": bounds}) == "at a bound: none"


def test_a_variable_without_a_final_value_fails():
    with pytest.raises(SizingError, match="pair_ua has no final value"):
        size.at_bound(_spec().variables, {"stage2_ua": 185.68, "cc_pf": 0.07, "ibias_ua": 10.0})


# -----------------------------------------------------------------------------
# --vdd and --cload against the specification
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_a_listed_supply_passes(vdd):
    assert size.supply(first_pass.conditions(_spec().limits), vdd) == vdd


@pytest.mark.parametrize("vdd", [1.1, 1.2001, 1.1999, 0.0, math.nan])
def test_a_supply_off_the_list_fails_and_names_the_list(vdd):
    with pytest.raises(SizingError, match=re.escape(f"--vdd {vdd:g} is not a supply")) as err:
        size.supply(first_pass.conditions(_spec().limits), vdd)
    assert "1.08, 1.2, 1.32 V" in str(err.value)


def test_a_specification_without_supplies_fails():
    with pytest.raises(SizingError, match="lists no supplies"):
        size.supply({"points": []}, 1.2)


def test_the_vdd_check_fails_before_any_sizing_work(tmp_path, monkeypatch, capsys):
    # the tables folder is empty: a listed supply gets past the check and
    # fails on the first look-up, an unlisted one never reaches it
    monkeypatch.chdir(ROOT)
    out = tmp_path / "ra_cl"
    command = ["size", str(SPEC), "--tables", str(tmp_path / "none"), "--out", str(out)]
    assert cli.main(command + ["--vdd", "1.1"]) == 1
    said = capsys.readouterr().err
    assert "--vdd 1.1 is not a supply of the specification" in said and "1.08, 1.2, 1.32 V" in said
    assert not out.exists()
    assert cli.main(command + ["--vdd", "1.2"]) == 1
    said = capsys.readouterr().err
    assert "make tables" in said and "--vdd" not in said
    assert not out.exists()


def test_the_specification_load_prints_nothing_special():
    assert size.cload_line({"cload_pf": {"used": 1.0, "specification": 1.0}}) == ""


def test_another_load_is_named_beside_the_figures():
    assert (size.cload_line({"cload_pf": {"used": 2.0, "specification": 1.0}})
            == "cload 2 pF given, the specification's is 1 pF: figures below are at 2 pF")


@pytest.mark.parametrize("cload", [1e-12, 2e-12, None])
def test_a_load_above_zero_passes(cload):
    size.check_cload({"params": {"cload": 1e-12}}, cload)


@pytest.mark.parametrize("params, cload, says", [
    ({"cload": 1e-12}, -1e-12, "must be a capacitance above zero"),
    ({"cload": 1e-12}, 0.0,    "must be a capacitance above zero"),
    ({"cload": 1e-12}, math.inf, "must be a capacitance above zero"),
    ({},               None,   "give no cload"),
    ({"cload": "1p"},  None,   "give no cload"),
])
def test_a_missing_or_garbled_load_fails(params, cload, says):
    with pytest.raises(SizingError, match=says):
        size.check_cload({"params": params}, cload)


# -----------------------------------------------------------------------------
# A density that puts a device outside the tables
# -----------------------------------------------------------------------------
def test_a_replica_below_the_table_names_its_group_and_choice():
    # the error as circuit._look raises it, for M1R's current at ff/125 C
    s = _spec()
    sizes = circuit.Sizes({"M1R": 1}, {}, 0.0, 0.0, s.groups, TABLES, s.kit)
    with pytest.raises(SizingError) as err:
        circuit._look(sizes, "M1R", "ff", 125.0, 0.475, current=1e-13)
    said = size.explain(s, str(err.value))
    assert said.startswith("M1R (group pair, replica of M1P by choice.replica_pair = 160) needs 1e-07 uA per "
                           "finger at ff/125 C, below the table's range")
    assert "lower group.pair.gm_id (now 10) for more current per finger" in said


def test_a_group_density_off_the_table_names_the_key(tmp_path):
    text = SPEC.read_text()
    old = 'l_um        = 0.35\nfinger_w_um = 2.0\ngm_id       = 10.0'
    assert old in text
    (tmp_path / "ra_cl.toml").write_text(text.replace(old, old.replace("10.0", "40.0"), 1))
    s = spec.load(tmp_path / "ra_cl.toml", root=ROOT)
    with pytest.raises(SizingError) as err:
        first_pass._finger(s, "pair", 0.25, 0.0, TABLES)
    said = size.explain(s, str(err.value))
    assert said.startswith("group.pair.gm_id = 40 lies outside what pfet_01v8_lvt reaches at L 0.35 um")
    assert said.endswith("set it inside that range")


@pytest.mark.parametrize("message, says", [
    ("M4P at tt/27 C: nfet_01v8_lvt: ID = 2e-4 A per finger is outside the table's range "
     "(1.09e-12 to 0.000108 A) at vds = 0.15 V, vsb = 0 V",
     "M4P (group cm_sink, CM sink by choice.load_share = 0.2 and choice.bleed_share = 0.85) needs 200 uA per "
     "finger at tt/27 C, above the table's range (1.09e-06 to 108 uA at vds = 0.15 V, vsb = 0 V): raise "
     "group.cm_sink.gm_id (now 18) for less current per finger; its current per finger follows the density, "
     "not choice.load_share and choice.bleed_share, unless it has one finger"),
    ("M2P at tt/27 C: nfet_01v8_lvt: ID = 1e-15 A per finger is outside the table's range "
     "(1.09e-12 to 0.000108 A) at vds = 0.15 V, vsb = 0.2 V",
     "M2P (group sink, bleed by choice.load_share = 0.2 and choice.bleed_share = 0.85) needs 1e-09 uA per "
     "finger at tt/27 C, below the table's range (1.09e-06 to 108 uA at vds = 0.15 V, vsb = 0.2 V): lower "
     "group.sink.gm_id (now 16) for more current per finger; its current per finger follows the density, "
     "not choice.load_share and choice.bleed_share, unless it has one finger"),
    ("MBP at ff/125 C: pfet_01v8_lvt: gm/ID = 17.3476 /V is outside the noise sub-grid (1.88 to 17.2 /V) "
     "at vds = 1 V",
     "MBP (group source, bias branch by choice.branch_ua = 10) works at gm/ID 17.35 /V at ff/125 C, above the "
     "noise sub-grid (1.88 to 17.2 /V at vds = 1 V): lower group.source.gm_id (now 12)"),
    ("MB1 at ss/-40 C: nfet_01v8_lvt: vgs = 2 V is off the table's grid (0 to 1.8 V)",
     "MB1 (group bias_n, bias reference by variable.ibias_ua) at ss/-40 C: nfet_01v8_lvt: vgs = 2 V is off the "
     "table's grid (0 to 1.8 V); its density is group.bias_n.gm_id (now 19)"),
])
def test_a_device_off_the_tables_names_what_to_change(message, says):
    assert size.explain(_spec(), message) == says


@pytest.mark.parametrize("message", [
    "no finger count for M1R",
    "drawn diffusion: width 0",
    "MXX at tt/27 C: nfet_01v8_lvt: vgs = 2 V is off the table's grid (0 to 1.8 V)",
    "M0 at ss/125 C: pfet_01v8_lvt: no table for corner ss at 125 C (x.npz is missing; run make tables)",
    "group pair: pfet_01v8_lvt: no table for corner tt at 27 C (x.npz is missing; run make tables)",
    "group pair: table file x.npz: version 1, expected 2",
])
def test_an_error_of_another_form_passes_unchanged(message):
    assert size.explain(_spec(), message) == message
