# =============================================================================
# test_kit.py  kit lookups, size limits and model lines
# =============================================================================
import pytest

from liagm import kit
from liagm.kit import KitError


def test_unknown_kit_is_a_clear_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.get("nokit")


def test_unknown_device_is_a_clear_error():
    with pytest.raises(KitError, match="unknown device 'pfet_nosuch'"):
        kit.get().device("pfet_nosuch")


def test_width_just_below_the_minimum_fails():
    with pytest.raises(KitError, match=r"W = 0.415 um is below its minimum 0.42 um"):
        kit.get().check_size("nfet_01v8_lvt", 0.415, 0.5)


def test_pfet_length_just_below_the_project_minimum_fails_and_at_it_passes():
    k = kit.get()
    with pytest.raises(KitError, match=r"L = 0.345 um is below its minimum 0.35 um"):
        k.check_size("pfet_01v8_lvt", 2.0, 0.345)
    assert k.check_size("pfet_01v8_lvt", 2.0, 0.35).model == "sky130_fd_pr__pfet_01v8_lvt"


def test_finger_width_off_the_unit_list_fails():
    with pytest.raises(KitError, match="not a unit finger width"):
        kit.get().check_size("nfet_01v8_lvt", 3.0, 0.5)


def test_unknown_rule_and_layer_fail():
    k = kit.get()
    with pytest.raises(KitError, match="no design rule named 'm1.99'"):
        k.rule("m1.99")
    with pytest.raises(KitError, match="no layer named 'met9'"):
        k.layer("met9")


def test_model_lines_come_from_the_corner_section():
    lines = kit.get().model_lines("ss")
    includes = [l for l in lines if l.startswith(".include")]
    assert any(l.endswith("parameters_fet_ss.spice") for l in includes)
    assert not any("parameters_fet_tt" in l for l in includes)


def test_unknown_corner_and_missing_pdk_root_fail(monkeypatch):
    with pytest.raises(KitError, match="unknown corner 'xx'"):
        kit.get().model_lines("xx")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.get().model_lines("tt")


def test_resistor_geometry_takes_the_narrowest_width_at_twice_its_length():
    r = kit.get().resistor
    assert r.geometry(50e3) == (0.35, round(r.length_um(50e3, 0.35), 3))
    # 100 ohm is shorter than twice any width but the widest
    w, l = r.geometry(100.0)
    assert w == r.widths_um[-1] and l >= r.l_min_um


def test_resistor_plate_is_the_models_area_capacitance():
    # 50 kOhm at 0.35 um: about 53 um long, (0.35 - 0.001 - 0.0672*0.34) x (53 + 2.08) um2
    # of 0.106 fF/um2 = 1.9 fF, half at each end
    r = kit.get().resistor
    l = r.length_um(50e3, 0.35)
    assert r.plate_f(0.35, l) == pytest.approx(0.106e-15 * r.w_eff_um(0.35) * (l + 2.08), rel=1e-9)
    assert 1.5e-15 < r.plate_f(0.35, l) < 2.5e-15


def test_the_corner_data_match_the_corner_files():
    # the body sheets and head factors of res_high_po, the poly width shift
    # of sw_polycd (5.5e-9 m, times 2e6 in the model's rbody_dw) and the
    # MIM's area capacitance and edge that the parameter files give for
    # corner_factor 1
    k = kit.get()
    assert k.res_corners["high"] == (370.0, 1.125) and k.res_corners["low"] == (277.0, 0.875)
    assert k.poly_dw_um["ss"] == pytest.approx(5.5e-9 * 2e6) and k.poly_dw_um["ff"] == pytest.approx(-0.011)
    assert k.cap_corners["high"] == (2.23e-15, 0.245) and k.cap_corners["low"] == (1.77e-15, 0.055)
