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
