# =============================================================================
# test_run.py  what the bench runner hands to the post
# =============================================================================
import subprocess
from pathlib import Path

import pytest

from liagm.bench import run

ROOT = Path(__file__).resolve().parent.parent


class Called(Exception):
    pass


@pytest.fixture
def post_call(monkeypatch):
    """The post's command line and environment, with ngspice left out."""
    seen = {}
    monkeypatch.setattr(run.ngspice, "run", lambda text, folder, init="": {})

    def fake(args, cwd=None, env=None, capture_output=True, text=True):
        seen.update(args=list(args), env=dict(env))
        raise Called()
    monkeypatch.setattr(subprocess, "run", fake)
    return seen


def test_the_step_post_reads_the_dc_record_beside_its_own_netlist(tmp_path, post_call):
    netlist = tmp_path / "design" / "ra_cl.spice"
    netlist.parent.mkdir()
    netlist.write_text("* empty\n")
    with pytest.raises(Called):
        run.run("step", netlist, tmp_path / "runs")
    args = post_call["args"]
    assert args[args.index("--dc") + 1] == str((tmp_path / "design" / "dc.json").resolve())


def test_another_post_gets_no_dc_record(tmp_path, post_call):
    netlist = tmp_path / "ra_cl.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(Called):
        run.run("loop", netlist, tmp_path / "runs")
    assert "--dc" not in post_call["args"]


@pytest.mark.parametrize("overrides, step", [(None, "0.8"), ({"vstep_out": 0.1}, "0.1"), ({"VSTEP_OUT": 0.2}, "0.2")])
def test_an_overridden_corner_param_reaches_the_post(tmp_path, post_call, overrides, step):
    netlist = tmp_path / "ra_cl.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(Called):
        run.run("step", netlist, tmp_path / "runs", overrides=overrides)
    assert post_call["env"]["SIGNOFF_VSTEP_OUT"] == step
    assert post_call["env"]["SIGNOFF_CLOAD"] == "1e-12"
