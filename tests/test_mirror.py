# =============================================================================
# test_mirror.py  mirror ratio of the rendered ra_mirror at .op
# =============================================================================
import re
from pathlib import Path

import pytest

from liagm import cells, ngspice

DECK = Path(__file__).parent / "cases" / "mirror_ratio.sp"


def _ratio(netlist: str, tmp_path: Path) -> float:
    net = tmp_path / "ra_mirror.spice"
    net.write_text(netlist)
    deck = ngspice.deck_with_models(DECK.read_text(), "tt", [net])
    return ngspice.run(deck, tmp_path / "run", want=("ratio",))["ratio"]


def test_rendered_mirror_copies_four_times(tmp_path, needs_ngspice):
    ratio = _ratio(cells.render("ra_mirror", cells.sizes("ra_mirror")), tmp_path)
    assert ratio == pytest.approx(4.0, rel=0.05)


def test_mult_alone_multiplies_nothing(tmp_path, needs_ngspice):
    # Strip m and leave mult. The models read mult for mismatch only, so
    # both devices then carry one finger's current.
    text = re.sub(r"\sm=\d+", "", cells.render("ra_mirror", cells.sizes("ra_mirror")))
    assert "mult=8" in text and " m=" not in text
    assert _ratio(text, tmp_path) == pytest.approx(1.0, rel=0.05)
