# =============================================================================
# test_ngspice.py  ngspice runner on good and broken decks
# =============================================================================
import pytest

from liagm import ngspice

GOOD = """* divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 1k
.control
op
let vb_v = v(b)
print vb_v
.endc
.end
"""


def test_a_good_run_gives_its_figure(tmp_path, needs_ngspice):
    assert ngspice.run(GOOD, tmp_path, want=("vb_v",))["vb_v"] == pytest.approx(0.6)


def test_a_missing_figure_fails(tmp_path, needs_ngspice):
    with pytest.raises(ngspice.NgspiceError, match="printed no ratio"):
        ngspice.run(GOOD, tmp_path, want=("ratio",))


def test_a_garbled_deck_fails(tmp_path, needs_ngspice):
    bad = GOOD.replace("R2 b 0 1k", "X2 b 0 no_such_subckt")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(bad, tmp_path, want=("vb_v",))


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run(GOOD, tmp_path, want=("vb_v",))
