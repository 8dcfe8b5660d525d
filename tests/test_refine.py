# =============================================================================
# test_refine.py  refine optimiser, rows, knobs and reproduction check
# =============================================================================
import json
import math
from pathlib import Path

import pytest

from liagm.sizing import refine, spec
from liagm.sizing.refine import RefineError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "ra_cl.toml"
LIMITS = ROOT / "signoff" / "ra_cl.limits.toml"
TABLES = ROOT / "build" / "tables"


# -----------------------------------------------------------------------------
# Optimiser on small analytic problems
# -----------------------------------------------------------------------------
def product_problem(values):
    # least x + y with x y >= 1: the optimum is x = y = 1, objective 2
    x, y = values["x"], values["y"]
    return x + y, {"product": x * y - 1.0}


def test_optimiser_finds_a_known_optimum_inside_its_bounds():
    result = refine.optimise(product_problem, {"x": 2.0, "y": 2.0}, {"x": (0.2, 3.0), "y": (0.2, 3.0)}, count=80)
    best = result["history"][result["best"]]
    assert result["feasible"]
    # x + y is flat along x y = 1 near the optimum, so x and y are held
    # looser than their sum
    assert best["values"]["x"] == pytest.approx(1.0, abs=0.1)
    assert best["values"]["y"] == pytest.approx(1.0, abs=0.1)
    assert best["objective"] == pytest.approx(2.0, abs=0.01)


def test_optimiser_stops_at_a_bound_that_is_just_active():
    def problem(values):
        return values["x"], {"none": 1.0}
    result = refine.optimise(problem, {"x": 1.5}, {"x": (0.5, 2.0)}, count=30)
    best = result["history"][result["best"]]
    assert best["values"]["x"] == pytest.approx(0.5, abs=1e-3)


def test_optimiser_reports_a_constraint_just_violated_at_its_best_point():
    # x >= 2.02 can't hold inside 0 to 2: no feasible point, and the best is
    # the least violation, at the upper bound
    def problem(values):
        return values["x"], {"floor": values["x"] - 2.02}
    result = refine.optimise(problem, {"x": 1.0}, {"x": (0.0, 2.0)}, count=30)
    best = result["history"][result["best"]]
    assert not result["feasible"]
    assert best["values"]["x"] == pytest.approx(2.0, abs=1e-3)
    assert best["slacks"]["floor"] == pytest.approx(-0.02, abs=1e-3)


def test_optimiser_keeps_to_its_count_and_repeats_itself():
    first = refine.optimise(product_problem, {"x": 2.0, "y": 2.0}, {"x": (0.2, 3.0), "y": (0.2, 3.0)}, count=7)
    second = refine.optimise(product_problem, {"x": 2.0, "y": 2.0}, {"x": (0.2, 3.0), "y": (0.2, 3.0)}, count=7)
    assert first["evaluations"] == 7
    assert first["history"] == second["history"]


@pytest.mark.parametrize("start, bounds, count, says", [
    ({"x": 3.0}, {"x": (0.0, 2.0)}, 10, "outside"),
    ({"x": 1.0}, {"x": (2.0, 2.0)}, 10, "empty"),
    ({"x": 1.0}, {"x": (0.0, 2.0)}, 1, "no step"),
])
def test_optimiser_refuses_a_bad_start_bound_or_count(start, bounds, count, says):
    with pytest.raises(RefineError, match=says):
        refine.optimise(product_problem, start, bounds, count)


# -----------------------------------------------------------------------------
# Rows, worst values and slack
# -----------------------------------------------------------------------------
def test_rows_move_each_limit_by_the_margin_towards_the_safe_side():
    defs = refine.rows(LIMITS, 0.10)
    assert defs["a0"]["aim_min"] == pytest.approx(66.0)
    assert defs["noise"]["aim_max"] == pytest.approx(10.8)
    assert defs["cm_error"]["aim_min"] == pytest.approx(-22.5)
    assert defs["cm_error"]["aim_max"] == pytest.approx(22.5)
    assert defs["idd"]["vdd"] == pytest.approx(1.2)


def test_the_swing_rows_read_runs_with_the_output_held_at_both_ends():
    defs = refine.rows(LIMITS)
    assert defs["cm_pm_swing"]["runs"] == ["loop-0.4", "loop+0.4"]
    assert defs["cm_error_swing"]["runs"] == ["ol-0.4", "ol+0.4"]
    assert defs["cm_pm"]["runs"] == ["loop"]
    assert refine.runs_of(defs)[:4] == ["loop", "noise", "ol", "step"]


@pytest.mark.parametrize("minus, plus, least, where", [
    (44.0, 50.0, 44.0, "ss/-40 C/1.32 V at -0.4 V"),
    (50.0, 44.0, 44.0, "ss/-40 C/1.32 V at +0.4 V"),
])
def test_worst_takes_the_least_over_both_ends(minus, plus, least, where):
    defs = {k: v for k, v in refine.rows(LIMITS).items() if k == "cm_pm_swing"}
    point = ("ss", -40.0, 1.32)
    runs = {("loop-0.4", point): {"cm_pm_deg": minus}, ("loop+0.4", point): {"cm_pm_deg": plus},
            ("loop", point): {"cm_pm_deg": 10.0}}
    assert refine.worst(runs, defs)["cm_pm_swing"] == {"value": least, "at": where}


def test_measure_refuses_a_run_of_no_bench():
    with pytest.raises(RefineError, match="names none of the benches"):
        refine.measure(Path("none.spice"), Path("none"), runs=("swing",))


def test_a_held_row_keeps_its_margin_inside_the_limit():
    defs = refine.rows(LIMITS)
    just_inside = refine.slacks({name: {"value": 45.2} if name.startswith("cm_pm") else {"value": 1.0}
                                 for name in defs}, defs, held=("cm_pm",))
    assert just_inside["cm_pm limit"] < 0 < refine.slack(45.2, defs["cm_pm"], limit=True)


def test_slack_is_negative_just_past_an_aim_and_positive_just_inside():
    defs = refine.rows(LIMITS, 0.10)
    assert refine.slack(65.99, defs["a0"]) < 0 < refine.slack(66.01, defs["a0"])
    assert refine.slack(10.81, defs["noise"]) < 0 < refine.slack(10.79, defs["noise"])
    assert refine.slack(-22.51, defs["cm_error"]) < 0 < refine.slack(22.49, defs["cm_error"])
    assert refine.slack(22.51, defs["cm_error"]) < 0
    assert refine.slack(math.nan, defs["a0"]) == -1.0


def test_slacks_weigh_a_missed_limit_above_a_missed_aim():
    defs = {k: v for k, v in refine.rows(LIMITS, 0.10).items() if k == "noise"}
    inside_limit = refine.slacks({"noise": {"value": 11.0}}, defs)
    past_limit = refine.slacks({"noise": {"value": 12.1}}, defs)
    assert inside_limit["noise"] < 0 < inside_limit["noise limit"]
    assert past_limit["noise limit"] == pytest.approx(-refine.LIMIT_WEIGHT * 0.1 / 12, rel=1e-6)


def test_a_held_row_weighs_its_limit_above_an_open_one():
    defs = {k: v for k, v in refine.rows(LIMITS, 0.10).items() if k in ("noise", "settle")}
    found = {"noise": {"value": 12.12}, "settle": {"value": 15.15}}
    open_rows = refine.slacks(found, defs)
    held = refine.slacks(found, defs, held=("noise",))
    assert held["settle limit"] == open_rows["settle limit"]
    assert open_rows["noise limit"] == pytest.approx(refine.LIMIT_WEIGHT * -0.12 / 12)
    assert held["noise limit"] == pytest.approx(refine.HELD_WEIGHT * -(0.12 + 0.12) / 11.88)
    assert held["noise limit"] < held["settle limit"] < 0


def test_the_merit_prefers_the_point_that_meets_a_limit():
    # two rows at once: pushing x up helps the first row and hurts the
    # second; the merit settles where neither limit is missed
    def problem(values):
        x = values["x"]
        return 0.0, {"low": x - 1.0, "low limit": 10 * (x - 0.9), "high": 2.0 - x, "high limit": 10 * (2.1 - x)}
    result = refine.optimise(problem, {"x": 0.5}, {"x": (0.0, 3.0)}, count=30)
    best = result["history"][result["best"]]
    assert 1.0 <= best["values"]["x"] <= 2.0
    assert result["feasible"]


def figures(a0_hot, a0_cold, idd_12, idd_108):
    hot, cold, hot12 = ("ff", 125.0, 1.08), ("ss", -40.0, 1.32), ("ff", 125.0, 1.2)
    return {("ol", hot): {"a0_db": a0_hot, "idd_ma": idd_108}, ("ol", cold): {"a0_db": a0_cold, "idd_ma": 9.9},
            ("ol", hot12): {"a0_db": 70.0, "idd_ma": idd_12}}


@pytest.mark.parametrize("a0_hot, a0_cold, least, where", [
    (57.0, 70.0, 57.0, "ff/125 C/1.08 V"),
    (70.0, 57.0, 57.0, "ss/-40 C/1.32 V"),
])
def test_worst_takes_the_least_of_a_min_row_in_either_order(a0_hot, a0_cold, least, where):
    defs = {k: v for k, v in refine.rows(LIMITS).items() if k in ("a0", "idd")}
    found = refine.worst(figures(a0_hot, a0_cold, 1.4, 1.3), defs)
    assert found["a0"] == {"value": least, "at": where}


@pytest.mark.parametrize("idd_12, idd_108, greatest", [(1.4, 1.6, 1.4), (1.6, 1.4, 1.6)])
def test_worst_reads_idd_at_its_own_supply_only(idd_12, idd_108, greatest):
    defs = {k: v for k, v in refine.rows(LIMITS).items() if k == "idd"}
    assert refine.worst(figures(60.0, 61.0, idd_12, idd_108), defs)["idd"]["value"] == greatest


def test_worst_fails_on_a_run_that_printed_no_figure():
    defs = {k: v for k, v in refine.rows(LIMITS).items() if k == "a0"}
    runs = figures(60.0, 61.0, 1.4, 1.3)
    del runs[("ol", ("ss", -40.0, 1.32))]["a0_db"]
    with pytest.raises(RefineError, match="printed no a0_db"):
        refine.worst(runs, defs)


# -----------------------------------------------------------------------------
# Knobs and the spec's [refine] section
# -----------------------------------------------------------------------------
def test_variant_sets_a_variable_a_choice_and_a_group_field():
    base = spec.load(SPEC)
    changed = refine.variant(base, {"variable.pair_ua": 700.0, "choice.follow_ratio": 2.6,
                                    "group.pair.gm_id": 11.0})
    assert changed.variables["pair_ua"].start == 700.0
    assert changed.variables["pair_ua"].high == 700.0
    assert changed.choice["follow_ratio"] == 3
    assert changed.groups["pair"].gm_id == 11.0
    assert base.groups["pair"].gm_id != 11.0 or base.variables["pair_ua"].start != 700.0


@pytest.mark.parametrize("name", ["variable.nothing", "choice.nothing", "group.pair.device", "pair_ua"])
def test_variant_refuses_an_unknown_knob(name):
    with pytest.raises(RefineError, match="names no variable"):
        refine.variant(spec.load(SPEC), {name: 1.0})


@pytest.mark.parametrize("section, says", [
    ("", "no \\[refine.knob\\]"),
    ('[refine.knob]\n"variable.pair_ua" = [200.0]\n', "must be \\[min, max\\]"),
    ('[refine.knob]\n"variable.pair_ua" = ["a", 3]\n', "must be \\[min, max\\]"),
    ('[refine]\ncount = 1\n[refine.knob]\n"variable.pair_ua" = [200.0, 600.0]\n', "whole count"),
    ('[refine.knob]\n"variable.nothing" = [1.0, 2.0]\n', "names no variable"),
])
def test_settings_refuse_a_missing_or_garbled_refine_section(tmp_path, section, says):
    text = SPEC.read_text()
    head = text.split("\n[refine", 1)[0]
    path = tmp_path / "ra_cl.toml"
    path.write_text(head + "\n" + section)
    with pytest.raises(RefineError, match=says):
        refine.settings(spec.load(path, root=ROOT))


def test_the_project_spec_names_its_knobs_inside_their_bounds():
    conf = refine.settings(spec.load(SPEC))
    assert conf["knobs"]
    for name, (low, high) in conf["knobs"].items():
        assert low <= conf["start"][name] <= high, name


# -----------------------------------------------------------------------------
# Refined point: reading and the reproduction check
# -----------------------------------------------------------------------------
def test_read_fails_on_a_missing_or_garbled_point(tmp_path):
    with pytest.raises(RefineError, match="can't be read"):
        refine.read(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{values")
    with pytest.raises(RefineError, match="not JSON"):
        refine.read(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"values": {}}))
    with pytest.raises(RefineError, match="has no worst"):
        refine.read(tmp_path / "short.json")


def checked(tmp_path, monkeypatch, a0_now, fingers_now=10):
    defs = {k: v for k, v in refine.rows(LIMITS).items() if not k.endswith("_swing")}
    point = ("ff", 125.0, 1.08)
    recorded = {name: {"value": 1.0, "at": "ff/125 C/1.08 V"} for name in defs}
    recorded["a0"]["value"] = 60.0
    record = {"values": {}, "worst": recorded, "fingers": {"M1P": 10}, "points": [list(point)],
              "runs": ["ol", "loop", "noise", "step"], "margin": 0.1}
    (tmp_path / "point.json").write_text(json.dumps(record))
    build = tmp_path / "build"
    build.mkdir()
    (build / "sizing.json").write_text(json.dumps({"block": "ra_cl", "kit": "sky130A", "resistors": [],
                                                   "capacitors": [], "devices": [{"name": "M1P",
                                                                                  "fingers": fingers_now}]}))
    now = {("ol", point): {"a0_db": a0_now, "idd_ma": 1.0, "vocm_err_mv": 1.0},
           ("loop", point): {"ugf_mhz": 1.0, "pm_deg": 1.0, "cm_pm_deg": 1.0},
           ("noise", point): {"vn_nv": 1.0}, ("step", point): {"tsettle_ns": 1.0}}
    defs_point = dict(defs, idd=dict(defs["idd"], vdd=None))
    monkeypatch.setattr(refine, "rows", lambda limits, margin=0.1: defs_point)
    monkeypatch.setattr(refine, "measure", lambda *args, **kwargs: now)
    return refine.check(tmp_path / "point.json", build, LIMITS)


def test_check_passes_a_figure_inside_its_agreement(tmp_path, monkeypatch):
    result = checked(tmp_path, monkeypatch, 60.11)
    assert result["passed"], result["misses"]


def test_check_fails_a_figure_just_past_its_agreement(tmp_path, monkeypatch):
    result = checked(tmp_path, monkeypatch, 60.13)
    assert not result["passed"]
    assert any("row a0" in m for m in result["misses"])


def test_check_fails_a_build_with_other_fingers(tmp_path, monkeypatch):
    result = checked(tmp_path, monkeypatch, 60.0, fingers_now=12)
    assert not result["passed"]
    assert any("M1P: 12 fingers built, 10 recorded" in m for m in result["misses"])


# -----------------------------------------------------------------------------
# One design, twice
# -----------------------------------------------------------------------------
def test_the_same_knobs_give_the_same_sizing(tmp_path):
    assert (TABLES / ".done").is_file(), "build/tables is missing: run make tables"
    base = spec.load(SPEC)
    values = refine.settings(base)["start"]
    records = []
    for name in ("one", "two"):
        refine.design(refine.variant(base, values), tmp_path / name, TABLES, 1.2, "test", jobs=2)
        records.append((tmp_path / name / "sizing.json").read_text())
    assert records[0] == records[1]
