# =============================================================================
# limits.py  TOML reader and the specification's test conditions
# =============================================================================
from __future__ import annotations

import tomllib
from pathlib import Path


class LimitsError(ValueError):
    pass


def read_toml(path: Path, what: str, error=LimitsError) -> dict:
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise error(f"{what} {path} is not TOML: {err}") from None


def conditions(limits: Path, error=LimitsError) -> dict:
    """Corner params and the PVT points of the binding rows."""
    data = read_toml(Path(limits), "limits file", error)
    corners = data.get("corner", [])
    if not corners:
        raise error(f"{limits}: no [[corner]]")
    typical = next((c for c in corners if c.get("process") == "tt"), None)
    if typical is None or "params" not in typical:
        raise error(f"{limits}: no tt corner with params")
    rows = {r["name"]: r for r in data.get("spec", [])}
    if "a0" not in rows or "at" not in rows["a0"]:
        raise error(f"{limits}: row a0 names no temperatures and supplies")
    at = rows["a0"]["at"]
    temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
    vdds = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
    rescap = {c["process"]: (c.get("res", "nom"), c.get("cap", "nom")) for c in corners}
    points = [(c["process"], float(t), float(v)) for c in corners for t in temps for v in vdds]
    idd_at = rows.get("idd", {}).get("at", {}).get("vdd", typical["vdd"])
    return {"params": dict(typical["params"]), "points": points, "vdd_typical": float(typical["vdd"]),
            "idd_vdd": float(idd_at if not isinstance(idd_at, list) else idd_at[0]), "rescap": rescap,
            "rows": rows}
