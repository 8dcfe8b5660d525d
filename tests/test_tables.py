# =============================================================================
# test_tables.py  gm/ID tables against direct ngspice runs
# =============================================================================
import math
import shutil

import numpy as np
import pytest

from liagm import kit, ngspice, tables
from liagm.tables import TableError

BOLTZMANN = 1.380649e-23

# one L and one finger width, three VSB planes, the kit's VGS and VDS axes
SMALL = kit.Grid(
    vgs_step_v   = 0.025,
    vgs_to_v     = 1.4,
    vds_v        = kit.axis(0.0, 0.025, 57),
    vsb_v        = kit.axis(0.0, 0.165, 3),
    l_um         = (0.5,),
    temps_c      = (27,),
    noise_vds_v  = (0.15, 1.0),
    noise_points = 30,
    noise_hz     = 1e6,
)


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = tmp_path_factory.mktemp("tables")
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        tables.build_one(device, "tt", 27, out, grid=SMALL, widths=(2.0,))
    return out


def direct(tmp_path, device, vgs, vds, vsb, l=0.5, w=2.0):
    """gm, id, gds, cgg and total gate capacitance at .op, and the drain
    noise at 1 MHz, of one finger driven at the given terminal voltages."""
    model = kit.get().device(device).model
    inst = f"@m.x1.m{model}"
    deck = f"""direct run of one finger
.option threads=1
.temp 27
Vg g  0  {vgs} ac 1
Vd d  0  {vds}
Vb b  0  {-vsb}
Vm d  dm 0
X1 dm g 0 b {model} l={l} w={w} nf=1
H1 out 0 Vm 1
.control
op
let gm_s = {inst}[gm]
let id_a = abs({inst}[id])
let gds_s = {inst}[gds]
let cgg_op_f = {inst}[cgg]
let vth_v = {inst}[vth]
print gm_s id_a gds_s cgg_op_f vth_v
ac lin 1 1e6 1e6
let cgg_f = abs(imag(i(vg)))/(2*pi*1e6)
print cgg_f
noise v(out) vg lin 1 1e6 1e6
setplot noise1
let sid_a2_hz = onoise_spectrum^2
print sid_a2_hz
.endc
.end
"""
    return ngspice.run(ngspice.deck_with_models(deck, "tt"), tmp_path,
                       want=("gm_s", "id_a", "gds_s", "cgg_f", "sid_a2_hz", "vth_v"))


def point(folder, device="nfet_01v8_lvt", **changes):
    args = dict(device=device, corner="tt", temp=27, L=0.5, finger_w=2.0,
                vds=0.61, vsb=0.2, gm_id=12.0, folder=folder)
    if device.startswith("pfet"):
        args.update(vds=-0.31, vsb=-0.2)
    args.update(changes)
    return tables.lookup(**args)


# -----------------------------------------------------------------------------
# Against ngspice
# -----------------------------------------------------------------------------
def test_gm_id_and_gds_agree_with_a_direct_op(folder, tmp_path):
    p = point(folder)
    op = direct(tmp_path, "nfet_01v8_lvt", p.vgs_v, 0.61, 0.2)
    print("table against op: " + ", ".join(
        f"{name} {getattr(p, name) / op[name] - 1:+.2%}" for name in ("gm_s", "id_a", "gds_s")))
    assert p.gm_s == pytest.approx(op["gm_s"], rel=0.01)
    assert p.id_a == pytest.approx(op["id_a"], rel=0.01)
    assert p.gds_s == pytest.approx(op["gds_s"], rel=0.01)


def test_ft_agrees_with_a_hand_figure_from_the_op(folder, tmp_path):
    p = point(folder)
    op = direct(tmp_path, "nfet_01v8_lvt", p.vgs_v, 0.61, 0.2)
    hand = op["gm_s"] / (2 * math.pi * op["cgg_f"])
    print(f"fT table {p.ft_hz / 1e9:.3f} GHz, hand {hand / 1e9:.3f} GHz "
          f"(model op cgg {op['cgg_op_f'] * 1e15:.3f} fF, AC cgg {op['cgg_f'] * 1e15:.3f} fF)")
    assert p.ft_hz == pytest.approx(hand, rel=0.01)
    # the model's op cgg alone leaves out the overlap: fT would read high
    assert op["gm_s"] / (2 * math.pi * op["cgg_op_f"]) > 1.1 * hand


@pytest.mark.parametrize("vds", [0.15, 0.6])
def test_noise_agrees_with_a_direct_noise_run(folder, tmp_path, vds):
    p = point(folder, vds=vds, vsb=0.0, gm_id=14.0)
    run = direct(tmp_path, "nfet_01v8_lvt", p.vgs_v, vds, 0.0)
    thermal_ratio = p.sid_thermal_a2_hz / (8 * BOLTZMANN * 300.15 / 3 * p.gm_s)
    print(f"vds {vds} V: sid table {p.sid_a2_hz:.4g}, direct {run['sid_a2_hz']:.4g} A2/Hz; "
          f"thermal part / (8kT gm/3) = {thermal_ratio:.2f}")
    assert p.sid_a2_hz == pytest.approx(run["sid_a2_hz"], rel=0.10)
    assert 1.5 < thermal_ratio < 4.0


def test_pfet_takes_its_own_signs(folder, tmp_path):
    p = point(folder, "pfet_01v8_lvt")
    assert p.vgs_v < 0 and p.vth_v < 0 and p.vdsat_v < 0
    assert p.id_a > 0 and p.gm_s > 0 and p.cgg_f > 0
    op = direct(tmp_path, "pfet_01v8_lvt", p.vgs_v, -0.31, -0.2)
    print(f"pfet against op: id_a {p.id_a / op['id_a'] - 1:+.2%}, gm_s {p.gm_s / op['gm_s'] - 1:+.2%}, "
          f"vgs {p.vgs_v:.4f} V, vth table {p.vth_v:.4f} V, op {op['vth_v']:.4f} V")
    assert p.id_a == pytest.approx(op["id_a"], rel=0.01)
    assert p.gm_s == pytest.approx(op["gm_s"], rel=0.01)
    # ngspice prints a pfet's threshold in the frame of an nfet
    assert op["vth_v"] > 0
    assert p.vth_v == pytest.approx(-op["vth_v"], abs=0.005)


@pytest.mark.parametrize("device,quantity,value", [
    ("pfet_01v8_lvt", "vds",  0.31),
    ("pfet_01v8_lvt", "vsb",  0.2),
    ("nfet_01v8_lvt", "vds", -0.61),
    ("nfet_01v8_lvt", "vsb", -0.2),
])
def test_a_voltage_of_the_other_sign_fails(folder, device, quantity, value):
    with pytest.raises(TableError, match=rf"{device}: {quantity} = {value:g} V has the wrong sign"):
        point(folder, device, **{quantity: value})


# -----------------------------------------------------------------------------
# Grid edges
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("changes,message", [
    (dict(vds=1.401),         r"vds = 1\.401 V is off the table's grid \(0 to 1\.4 V\)"),
    (dict(vsb=0.331),         r"vsb = 0\.331 V is off the table's grid \(0 to 0\.33 V\)"),
    (dict(vds=0.149, vsb=0.0), r"noise vds = 0\.149 V is off the table's grid \(0\.15 to 1 V\)"),
    (dict(vds=1.001, vsb=0.0), r"noise vds = 1\.001 V is off the table's grid \(0\.15 to 1 V\)"),
    (dict(L=0.51),            r"L = 0\.51 um is not on the table's grid \(0\.5 um\)"),
    (dict(L=0.15),            r"L = 0\.15 um is below the table's shortest L"),
    (dict(finger_w=1.0),      r"finger width = 1 um is not on the table's grid \(2 um\)"),
    (dict(gm_id=40.0),        r"gm/ID = 40 /V is outside the table's range"),
    (dict(gm_id=1.0),         r"gm/ID = 1 /V is outside the table's range"),
    (dict(gm_id=0.0),         r"gm/ID = 0.0 /V is not a positive number"),
])
def test_a_point_just_off_the_grid_fails(folder, changes, message):
    with pytest.raises(TableError, match=r"nfet_01v8_lvt: " + message):
        point(folder, **changes)


def test_the_noise_sub_grid_has_its_own_gm_id_range(folder):
    table = tables.load("nfet_01v8_lvt", "tt", 27, folder)
    top = float(table.noise["gm_id_per_v"][0, 0, 0].max())
    with pytest.raises(TableError, match=r"outside the noise sub-grid"):
        point(folder, vds=0.15, vsb=0.0, gm_id=top * 1.005)
    assert math.isnan(point(folder, vds=0.15, vsb=0.0, gm_id=top * 1.005, noise=False).sid_a2_hz)


def test_the_falling_branch_is_used_whichever_side_is_steeper():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    rising_slowly = np.array([5.0, 20.0, 25.0, 15.0, 8.0])
    rising_fast = np.array([24.0, 25.0, 20.0, 15.0, 8.0])
    assert tables._vgs_at(rising_slowly, vgs, 10.0) == pytest.approx(0.3 + 5 / 7 * 0.1)
    assert tables._vgs_at(rising_fast, vgs, 22.0) == pytest.approx(0.1 + 3 / 5 * 0.1)
    assert tables._vgs_at(rising_slowly, vgs, 26.0) is None


# -----------------------------------------------------------------------------
# Names and files
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("changes,message", [
    (dict(kit="nokit"),                  r"nfet_01v8_lvt: kit = 'nokit' is not a known kit"),
    (dict(corner="xx"),                  r"nfet_01v8_lvt: corner = 'xx' is not a corner of kit sky130A"),
    (dict(device="nfet_09v9"),           r"nfet_09v9: device = 'nfet_09v9' is not a device of kit sky130A"),
    (dict(corner="ss"),                  r"nfet_01v8_lvt: no table for corner ss at 27 C"),
    (dict(temp=125),                     r"nfet_01v8_lvt: no table for corner tt at 125 C"),
])
def test_a_wrong_name_or_a_missing_table_fails(folder, changes, message):
    with pytest.raises(TableError, match=message):
        point(folder, **changes)


def test_a_garbled_table_file_fails(folder, tmp_path):
    (tmp_path / "nfet_01v8_lvt_tt_27.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="can't be read"):
        point(tmp_path)


def test_a_table_file_without_a_quantity_fails(folder, tmp_path):
    source = tables.table_path("nfet_01v8_lvt", "tt", 27, folder)
    with np.load(source) as data:
        content = {name: data[name] for name in data.files if name != "gds_s"}
    np.savez(tmp_path / source.name, **content)
    with pytest.raises(TableError, match="has no gds_s"):
        point(tmp_path)


def test_a_truncated_table_file_fails(folder, tmp_path):
    source = tables.table_path("nfet_01v8_lvt", "tt", 27, folder)
    (tmp_path / source.name).write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    with pytest.raises(TableError, match="can't be read"):
        point(tmp_path)


def test_a_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                     b"Variables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n" + bytes(8 * 5))
    with pytest.raises(ngspice.NgspiceError, match="48"):
        ngspice.read_raw(path)


def test_a_text_file_is_not_a_raw_file(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nValues:\n 0 1.0\n")
    with pytest.raises(ngspice.NgspiceError, match="no 'Binary:' section"):
        ngspice.read_raw(path)
    with pytest.raises(ngspice.NgspiceError, match="can't be read"):
        ngspice.read_raw(tmp_path / "missing.raw")


# -----------------------------------------------------------------------------
# Look-up by drain current and by gate voltage
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_lookup_by_current_and_by_gate_voltage_return_the_gm_id_point(folder, device):
    p = point(folder, device)
    by_id = point(folder, device, gm_id=None, id_a=p.id_a)
    by_vgs = point(folder, device, gm_id=None, vgs=p.vgs_v)
    assert by_id.vgs_v == pytest.approx(p.vgs_v, abs=1e-3)
    assert by_id.gm_s == pytest.approx(p.gm_s, rel=0.01)
    assert by_vgs.id_a == pytest.approx(p.id_a, rel=0.01)
    assert by_vgs.gm_id_per_v == pytest.approx(12.0, rel=0.01)


def test_lookup_by_current_agrees_with_a_direct_op(folder, tmp_path):
    p = point(folder, gm_id=None, id_a=5e-6)
    op = direct(tmp_path, "nfet_01v8_lvt", p.vgs_v, 0.61, 0.2)
    assert op["id_a"] == pytest.approx(5e-6, rel=0.01)
    assert p.gm_s == pytest.approx(op["gm_s"], rel=0.01)


@pytest.mark.parametrize("keys", [{}, {"id_a": 1e-6, "vgs": 0.6}, {"gm_id": 12.0, "id_a": 1e-6}])
def test_lookup_needs_exactly_one_key(folder, keys):
    args = dict(device="nfet_01v8_lvt", corner="tt", temp=27, L=0.5, finger_w=2.0, vds=0.6, vsb=0.0,
                folder=folder, **keys)
    with pytest.raises(TableError, match="exactly one"):
        tables.lookup(**args)


def test_lookup_current_past_the_table_fails(folder):
    with pytest.raises(TableError, match="ID = 1 A per finger is outside"):
        point(folder, gm_id=None, id_a=1.0)


def test_lookup_gate_voltage_off_the_grid_fails(folder):
    with pytest.raises(TableError, match="vgs = 1.5"):
        point(folder, gm_id=None, vgs=1.5)


# -----------------------------------------------------------------------------
# Junction tables
# -----------------------------------------------------------------------------
def junction(folder, reverse=0.5, width=2.0, device="nfet_01v8_lvt"):
    return tables.junction(device, "tt", 27, reverse, width, folder=folder)


def test_junction_falls_with_reverse_bias_from_the_card_value(folder):
    # cjs of the card is 1.21e-3 F/m2, 1.21 fF/um2 at zero bias
    area0, _, edge0 = junction(folder, 0.0)
    area1, _, edge1 = junction(folder, 1.0)
    assert area0 == pytest.approx(1.21e-15, rel=0.05)
    assert area1 < area0 and edge1 < edge0


def test_junction_gate_edge_scales_with_the_finger_width(folder):
    narrow, wide = junction(folder, width=1.0)[2], junction(folder, width=4.0)[2]
    assert wide / narrow == pytest.approx(4.0, rel=0.1)


@pytest.mark.parametrize("reverse", [-0.001, 1.401])
def test_a_junction_bias_just_off_the_grid_fails(folder, reverse):
    with pytest.raises(TableError, match="junction reverse bias"):
        junction(folder, reverse)


def test_a_junction_finger_width_off_the_list_fails(folder):
    with pytest.raises(TableError, match="finger width = 3"):
        junction(folder, width=3.0)


def test_a_missing_junction_table_fails(folder, tmp_path):
    with pytest.raises(TableError, match="no junction table"):
        junction(tmp_path)


def test_a_garbled_junction_file_fails(folder, tmp_path):
    tables.junction_path("nfet_01v8_lvt", "tt", 27, tmp_path).write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="can't be read"):
        junction(tmp_path)


def test_a_junction_file_without_the_gate_edge_fails(folder, tmp_path):
    source = tables.junction_path("nfet_01v8_lvt", "tt", 27, folder)
    with np.load(source) as data:
        content = {name: data[name] for name in data.files if name != "gate_edge_f"}
    np.savez(tables.junction_path("nfet_01v8_lvt", "tt", 27, tmp_path), **content)
    with pytest.raises(TableError, match="has no gate_edge_f"):
        junction(tmp_path)


def test_a_junction_file_of_another_device_fails(folder, tmp_path):
    source = tables.junction_path("pfet_01v8_lvt", "tt", 27, folder)
    target = tables.junction_path("nfet_01v8_lvt", "tt", 27, tmp_path)
    target.write_bytes(source.read_bytes())
    with pytest.raises(TableError, match="holds device 'pfet_01v8_lvt'"):
        junction(tmp_path)
