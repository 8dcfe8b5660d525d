# =============================================================================
# grid.py  benches over corners, temperatures, supplies and mismatch
# =============================================================================
from __future__ import annotations

import csv
import math
import re
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

from liagm import kit as kitmod
from liagm import limits as limits_mod
from liagm.bench import plots, run
from liagm.bench.startup import _reason as reason
from liagm.bench.startup import label

CONFIG       = run.ROOT / "signoff" / "ra_cl.toml"
BENCHES      = ("ol", "loop", "noise", "step", "swing")
MC_BENCH     = "ol"
MC_POINT     = ("tt", 27.0, 1.2)
LONG_FIRST   = ("swing", "step")
KEYS         = ("bench", "corner", "temp", "vdd", "sample")
SUPPLY_ROOM  = 0.10


class GridError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    bench: str
    deck: Path
    corner: str
    temp: float
    vdd: float
    sample: int | None
    seed: int | None
    folder: Path

    def where(self) -> str:
        if self.sample is None:
            return label((self.corner, self.temp, self.vdd))
        return f"sample {self.sample}"


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
def decks(config: Path = CONFIG) -> dict:
    """Deck of each of the five benches, from the sign-off configuration's
    [[bench]] entries."""
    data = limits_mod.read_toml(config, "sign-off configuration", GridError)
    entries = {b.get("name"): b for b in data.get("bench", [])}
    found = {}
    for name in BENCHES:
        if name not in entries or "deck" not in entries[name]:
            raise GridError(f"{config} has no [[bench]] {name!r} with a deck")
        path = run.ROOT / entries[name]["deck"]
        if not path.is_file():
            raise GridError(f"{config}: the deck of bench {name!r}, {path}, is missing")
        found[name] = path
    return found


def limits_file(config: Path = CONFIG) -> Path:
    data = limits_mod.read_toml(config, "sign-off configuration", GridError)
    if "include" not in data:
        raise GridError(f"{config} includes no limits file")
    return run.ROOT / data["include"]


def _listed(value) -> list:
    return value if isinstance(value, list) else [value]


def supply_range(limits: Path) -> tuple[float, float]:
    # The kit records no rated supply for its devices, so the grid keeps
    # within the specification's own supplies, 10 % either way.
    data = limits_mod.read_toml(limits, "limits file", GridError)
    supplies = [float(c["vdd"]) for c in data.get("corner", []) if "vdd" in c]
    for row in data.get("spec", []):
        supplies += [float(v) for v in _listed(row.get("at", {}).get("vdd", []))]
    if not supplies:
        raise GridError(f"{limits} names no supply")
    return min(supplies) * (1 - SUPPLY_ROOM), max(supplies) * (1 + SUPPLY_ROOM)


def check_grid(corners, temps, vdds, limits: Path, kit: str = "sky130A") -> None:
    """A grid the kit's models and the specification's corners cover."""
    models = kitmod.get(kit)
    if not corners or not temps or not vdds:
        raise GridError("the grid has no point: give at least one corner, temperature and supply")
    for name, values in (("corner", corners), ("temperature", temps), ("supply", vdds)):
        twice = sorted({v if isinstance(v, str) else f"{v:g}" for v in values if values.count(v) > 1})
        if twice:
            raise GridError(f"{name} {', '.join(twice)} is given more than once")
    known = limits_mod.conditions(limits, GridError)["rescap"]
    for corner in corners:
        if corner not in known:
            raise GridError(f"unknown corner {corner!r}: {limits} has {', '.join(known)}")
    coldest, hottest = min(models.grid.temps_c), max(models.grid.temps_c)
    for temp in temps:
        if not coldest <= temp <= hottest:
            raise GridError(f"temperature {temp:g} C is outside the {models.name} models' range, "
                            f"{coldest:g} to {hottest:g} C")
    low, high = supply_range(limits)
    for vdd in vdds:
        if not low - 1e-9 <= vdd <= high + 1e-9:
            raise GridError(f"supply {vdd:g} V is outside {low:.3g} to {high:.3g} V, the specification's "
                            f"supplies 10 % either way")


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def _split(figure: str) -> tuple[str, str]:
    bench, _, name = figure.partition(".")
    return bench, name


def _mismatch(row: dict) -> bool:
    return "samples" in row or "mc" in row.get("at", {})


def table_rows(limits: Path) -> list:
    """Binding rows at the plain operating point whose figure one of the
    five benches prints. Stretch rows gate nothing, so their figures are
    listed with the others."""
    data = limits_mod.read_toml(limits, "limits file", GridError)
    rows = []
    for row in data.get("spec", []):
        bench, _ = _split(row.get("figure", ""))
        if bench in BENCHES and not row.get("stretch") and "vtarget" not in row.get("at", {}):
            rows.append(row)
    return rows


def needed(limits: Path) -> dict:
    """Figures each bench must print, for any row of the limits file."""
    data = limits_mod.read_toml(limits, "limits file", GridError)
    found = {b: set() for b in BENCHES}
    for row in data.get("spec", []):
        bench, name = _split(row.get("figure", ""))
        if bench in found:
            found[bench].add(name)
    return found


def applies(row: dict, record: dict) -> bool:
    """Whether a run counts for a row: samples for a mismatch row, else a
    grid run at the row's temperatures and supplies."""
    if _split(row["figure"])[0] != record["bench"]:
        return False
    if _mismatch(row):
        return record["sample"] is not None
    if record["sample"] is not None:
        return False
    at = row.get("at", {})
    for key in ("temp", "vdd"):
        if key in at and not any(math.isclose(record[key], float(v)) for v in _listed(at[key])):
            return False
    return True


def worst(row: dict, values: list) -> dict:
    """The worst of (value, where) pairs against a row: the lowest for a
    min row, the highest for a max row, both for a two-sided one."""
    if not values:
        return {}
    picked = {}
    if "min" in row:
        picked["low"] = min(values, key=lambda pair: pair[0])
    if "max" in row:
        picked["high"] = max(values, key=lambda pair: pair[0])
    return picked


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def plan(out: Path, benches: dict, corners, temps, vdds, mc: int = 0, seed: int = 0) -> list:
    jobs = []
    for name, deck in benches.items():
        for corner in corners:
            for temp in temps:
                for vdd in vdds:
                    folder = out / "runs" / f"{name}_{corner}_{temp:g}_{vdd:g}"
                    jobs.append(Job(name, deck, corner, float(temp), float(vdd), None, None, folder))
    if mc and MC_BENCH not in benches:
        raise GridError(f"mismatch samples run the {MC_BENCH} bench, which is not among {', '.join(benches)}")
    for k in range(mc):
        jobs.append(Job(MC_BENCH, benches[MC_BENCH], *MC_POINT, k, seed + k, out / "runs" / f"mc_{MC_BENCH}_{k}"))
    return jobs


def _run(job: Job, netlist: Path, limits: Path) -> dict:
    # A stale raw file from an earlier run must not stand in for this one's.
    if job.folder.exists():
        shutil.rmtree(job.folder)
    try:
        figures = run.run(job.deck, netlist, job.folder, job.corner, job.temp, job.vdd, limits=limits,
                          seed=job.seed)
        error = None
    except Exception as err:
        figures, error = {}, reason(str(err)) if str(err).strip() else type(err).__name__
    return {"figures": figures, "error": error}


def garbled(folder: Path, name: str) -> str | None:
    """A line of the run's log that sets the figure to something that is no number."""
    log = folder / "run.out"
    if not log.is_file():
        return None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=.*$", re.I | re.M)
    found = pattern.search(log.read_text(errors="replace"))
    return found.group(0).strip() if found else None


def examine(job: Job, figures: dict, needs: set) -> str | None:
    """Why a run that ended gives no usable figures, or None."""
    if not figures:
        return f"{job.deck.name} printed no figure"
    missing = sorted(needs - figures.keys())
    if not missing:
        return None
    bad = {name: garbled(job.folder, name) for name in missing}
    lines = [line for line in bad.values() if line]
    absent = [name for name, line in bad.items() if not line]
    if not lines:
        return f"{job.deck.name} printed no {', '.join(absent)}"
    also = f", and no {', '.join(absent)}" if absent else ""
    return f"{job.deck.name} printed a garbled figure: {'; '.join(lines)}{also}"


def _count(number: int, one: str, many: str) -> str:
    return f"{number} {one if number == 1 else many}"


def _span(seconds: float) -> str:
    if seconds < 60:
        return f"{seconds:.1f} s"
    return f"{int(seconds // 60)} min {seconds % 60:.0f} s"


def characterise(netlist: Path, out: Path, corners, temps, vdds, mc: int = 0, seed: int = 0,
                 jobs: int = 1, benches: dict | None = None, limits: Path = run.LIMITS,
                 command: str = "liagm bench", echo=print) -> dict:
    """Every bench at every grid point and the mismatch samples; writes
    values.csv, table.md and the plots into out, then raises naming the
    runs that gave no figures."""
    netlist, out = Path(netlist), Path(out)
    if not netlist.is_file():
        raise GridError(f"{netlist} is missing: run liagm size or render first")
    benches = decks() if benches is None else benches
    needs = needed(limits)
    work = plan(out, benches, corners, temps, vdds, mc, seed)
    points = len(corners) * len(temps) * len(vdds)
    planned = f"{_count(points, 'point', 'points')} x {_count(len(benches), 'bench', 'benches')}"
    if mc:
        planned += f" + {_count(mc, 'sample', 'samples')} x {MC_BENCH}"
    echo(f"bench: {len(work)} runs planned ({planned})")

    # runs
    start = monotonic()
    records, failed = [], []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        # the swing sweeps take ten times the others, so they start first
        # and the short runs fill in behind them
        queue = sorted(work, key=lambda job: LONG_FIRST.index(job.bench) if job.bench in LONG_FIRST
                       else len(LONG_FIRST))
        futures = {pool.submit(_run, job, netlist, limits): job for job in queue}
        for done, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            got = future.result()
            error = got["error"] or examine(job, got["figures"], needs.get(job.bench, set()))
            note = ""
            if error:
                failed.append((job, error))
                note = f", {job.folder.name} gave no figures: {error}"
            else:
                records.append({"bench": job.bench, "corner": job.corner, "temp": job.temp, "vdd": job.vdd,
                                "sample": job.sample, "figures": got["figures"], "folder": job.folder,
                                "where": job.where()})
            echo(f"bench: {done} of {len(work)} runs done{note}")
    seconds = monotonic() - start
    order = {job.folder: k for k, job in enumerate(work)}
    records.sort(key=lambda r: order[r["folder"]])
    failed.sort(key=lambda pair: order[pair[0].folder])

    # files
    out.mkdir(parents=True, exist_ok=True)
    write_csv(records, out / "values.csv", command, [f"{job.folder.name}: {error}" for job, error in failed])
    echo(f"bench: wrote {out / 'values.csv'}")
    vstep = limits_mod.conditions(limits, GridError)["params"].get("vstep_out")
    undrawn = plots.draw(records, out, command, vstep)
    for name, error in undrawn:
        echo(f"bench: {name} not drawn: {error}")
    text = table(records, failed, limits, command, len(work), undrawn)
    (out / "table.md").write_text(text)
    echo(f"bench: wrote {out / 'table.md'}")
    echo(f"bench: {len(work)} runs in {_span(seconds)}, {len(records)} with figures")

    trouble = []
    if failed:
        names = ", ".join(job.folder.name for job, _ in failed)
        trouble.append(f"{len(failed)} of {len(work)} runs gave no figures: {names}")
    if undrawn:
        trouble.append(f"{', '.join(name for name, _ in undrawn)} not drawn")
    if trouble:
        raise GridError(f"{'; '.join(trouble)} (reasons in {out / 'table.md'})")
    return {"records": records, "seconds": seconds, "runs": len(work)}


# -----------------------------------------------------------------------------
# Values file
# -----------------------------------------------------------------------------
def write_csv(records: list, path: Path, command: str, failed: list = ()) -> None:
    names = sorted({name for r in records for name in r["figures"]})
    path = Path(path)
    with path.open("w", newline="") as f:
        f.write(f"# generated by {command}\n")
        for line in failed:
            f.write(f"# no figures: {line}\n")
        writer = csv.writer(f)
        writer.writerow([*KEYS, *names])
        for r in records:
            sample = "" if r["sample"] is None else r["sample"]
            keys = [r["bench"], r["corner"], f"{r['temp']:g}", f"{r['vdd']:g}", sample]
            writer.writerow(keys + [repr(r["figures"][n]) if n in r["figures"] else "" for n in names])


def read_csv(path: Path) -> list:
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as err:
        raise GridError(f"{path} can't be read: {err}") from None
    reader = csv.reader(lines)
    head = next(reader, None)
    if head is None or tuple(head[:len(KEYS)]) != KEYS:
        raise GridError(f"{path}: the first columns are not {', '.join(KEYS)}")
    records = []
    for k, cells in enumerate(reader, start=2):
        if len(cells) != len(head):
            raise GridError(f"{path}: row {k} has {len(cells)} cells against {len(head)} columns")
        try:
            records.append({"bench": cells[0], "corner": cells[1], "temp": float(cells[2]), "vdd": float(cells[3]),
                            "sample": int(cells[4]) if cells[4] else None,
                            "figures": {n: float(v) for n, v in zip(head[len(KEYS):], cells[len(KEYS):]) if v}})
        except ValueError:
            raise GridError(f"{path}: row {k} holds a value that is not a number") from None
    return records


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def _limit(row: dict) -> str:
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"min {row['min']:g}" if "min" in row else f"max {row['max']:g}"


def _cells(pair) -> list:
    return [f"{pair[0]:.4g}", pair[1]] if pair else ["", ""]


def table(records: list, failed: list, limits: Path, command: str, runs: int, undrawn: list = ()) -> str:
    lines = [f"Generated by `{command}` and overwritten on every run.", "",
             "# ra_cl over corners, temperatures, supplies and mismatch", "",
             f"Each binding row of {limits.name} at the operating point is shown with the worst value its "
             "runs give and where it occurs, and the row's limit is set beside it for reference.", "",
             "| row | figure | unit | runs | lowest | where | highest | where | limit (for reference) |",
             "|---|---|---|---|---|---|---|---|---|"]
    unmeasured = []
    for row in table_rows(limits):
        bench, name = _split(row["figure"])
        values = [(r["figures"][name], r["where"]) for r in records
                  if applies(row, r) and name in r["figures"]]
        picked = worst(row, values)
        if not values:
            unmeasured.append(row)
        cells = [row["name"], row["figure"], row.get("unit", ""), str(len(values)),
                 *_cells(picked.get("low")), *_cells(picked.get("high")), _limit(row)]
        lines.append(f"| {' | '.join(cells)} |")
    for row in unmeasured:
        bench = _split(row["figure"])[0]
        why = (f"the mismatch samples run the {MC_BENCH} bench only" if _mismatch(row) and bench != MC_BENCH
               else "no run of this grid gave its figure")
        lines += ["", f"Row {row['name']} has no value because {why}."]

    # figures of no row
    used = {(_split(r["figure"]), _mismatch(r)) for r in table_rows(limits)}
    groups = {}
    for r in records:
        sampled = r["sample"] is not None
        for name, value in r["figures"].items():
            if ((r["bench"], name), sampled) not in used:
                groups.setdefault((r["bench"], sampled, name), []).append((value, r["where"]))
    lines += ["", "## Other figures", "",
              "Figures that no binding row reads are given over the grid points, or over the mismatch samples "
              "where marked.", "",
              "| bench | figure | runs | min | where | max | where |", "|---|---|---|---|---|---|---|"]
    for (bench, sampled, name), values in sorted(groups.items()):
        low, high = worst({"min": 0, "max": 0}, values).values()
        lines.append(f"| {bench}{', mismatch' if sampled else ''} | {name} | {len(values)} | "
                     f"{' | '.join(_cells(low))} | {' | '.join(_cells(high))} |")

    if failed or undrawn:
        lines += ["", "## Runs without figures", ""]
        lines += [f"- {job.folder.name}: {error}" for job, error in failed]
        lines += [f"- {name} not drawn: {error}" for name, error in undrawn]
    lines += ["", f"{len(records)} of {runs} runs gave figures."]
    return "\n".join(lines) + "\n"
