"""Readers of a sign-off run's report and tables, and of the configuration that made it."""

import csv
import json
import math
import tomllib
from pathlib import Path

from .wrdata import DataError


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DataError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: not a finite number: {text!r}")
    return value


def read_report(report):
    """report.json of a run, refused unless it holds a verdict and its figures."""
    report = Path(report)
    try:
        run = json.loads(report.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DataError(f"{report}: cannot read the report ({error})") from error
    if not isinstance(run, dict) or not isinstance(run.get("figures"), dict) or "verdict" not in run:
        raise DataError(f"{report}: not a signoff report (no verdict or figures)")
    return run


def worst_figure(run, row, report):
    """The report's worst value of a row, on the layout or the schematic."""
    names = [f"spec.{row}", f"spec.{row}.schematic"]
    found = [run["figures"][name] for name in names if name in run["figures"]]
    if not found:
        raise DataError(f"{report}: no figure {names[0]}; the run did not measure row {row}")
    return finite(found[0], f"{report}: {names[0]}")


def read_values(report, rows=None):
    """{row: {where: [(value, netlist), ...]}} from spec/values.csv beside report.json, for the given rows
    or all. A bench may print several values of a row at one corner.

    Each row must hold the report's worst value, so a table left from another run is refused.
    """
    report = Path(report)
    run = read_report(report)
    table = report.parent / "spec" / "values.csv"
    try:
        with open(table, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise DataError(f"{table}: cannot read ({error.strerror or error})") from error

    values = {row: {} for row in rows} if rows else {}
    for index, line in enumerate(lines, start=2):
        row = line.get("row")
        if not row or rows and row not in values:
            continue
        where = f"{table}:{index}"
        if not line.get("where"):
            raise DataError(f"{where}: no corner")
        values.setdefault(row, {}).setdefault(line["where"], []).append(
            (finite(line.get("value"), where), line.get("netlist") or ""))

    if not values:
        raise DataError(f"{table}: no values")
    for row, by_corner in values.items():
        if not by_corner:
            raise DataError(f"{table}: no values of row {row}")
        worst = worst_figure(run, row, report)
        if not any(math.isclose(value, worst, rel_tol=1e-6) for found in by_corner.values() for value, _ in found):
            raise DataError(f"{table}: row {row} does not hold the report's worst, {worst:g}")
    return run, values


def read_config(config):
    """The configuration with the files it includes, as one table, an included file's entries first.

    corners is {name: table} in the order given; spec, bench, cell and goal are lists; library is a table.
    """
    merged = {"corners": {}, "spec": [], "bench": [], "cell": [], "goal": [], "library": {}}

    def load(path, seen):
        if path in seen:
            raise DataError(f"{path}: includes itself")
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DataError(f"{path}: cannot read ({error})") from error
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(Path(name), seen | {path})
        for corner in table.get("corner", []):
            if "name" not in corner or not isinstance(corner.get("temp"), (int, float)):
                raise DataError(f"{path}: a [[corner]] without a name or a temperature")
            merged["corners"][corner["name"]] = corner
        for key in ("spec", "bench", "cell", "goal"):
            merged[key] += table.get(key, [])
        merged["library"] |= table.get("library", {})

    load(Path(config), frozenset())
    if not merged["corners"]:
        raise DataError(f"{config}: no [[corner]] entries")
    return merged
