"""Runs of `signoff sim` for the make targets outside sign-off, and what they print."""

import re
import subprocess
from pathlib import Path

from .wrdata import DataError

FIGURE_LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<label>[^:]+): (?P<pairs>.*)$")
ROW_LINE = re.compile(
    r"^row (?P<row>[A-Za-z0-9_]+), (?P<status>[a-z ]+?) on the (?P<netlist>[a-z ]+): "
    r"(?P<value>\S+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\) at (?P<label>[^;]+?)(;.*)?$")


def parse_figures(pairs):
    """{name: value} from 'a=1, b=2', or DataError for anything else (an error text, say)."""
    figures = {}
    for pair in pairs.split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise DataError(f"unreadable figure '{pair}'")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise DataError(f"unreadable figure '{pair}'") from error
    return figures


def parse_output(text, benches):
    """(runs, rows) of what `signoff sim` printed.

    runs maps (bench, label) to a dict of figures, or to an error string where the run
    printed something other than figures; label is the corner, with any swept setting.
    rows lists the judged rows as dicts with row, status, value, unit, limit and label.
    """
    runs = {}
    rows = []
    for line in text.splitlines():
        line = line.strip()
        match = ROW_LINE.match(line)
        if match:
            try:
                value = float(match["value"])
            except ValueError as error:
                raise DataError(f"row {match['row']} has no number: {line}") from error
            rows.append({"row": match["row"], "status": match["status"], "value": value,
                         "unit": match["unit"], "limit": match["limit"], "label": match["label"]})
            continue
        match = FIGURE_LINE.match(line)
        if match and match["bench"] in benches:
            key = (match["bench"], match["label"])
            try:
                runs[key] = parse_figures(match["pairs"])
            except DataError as error:
                runs[key] = f"{match['pairs']} ({error})"
    return runs, rows


def simulate(config, benches, corners, out, jobs=1, at=None, signoff="signoff"):
    """Run signoff sim, keep its output in OUT.log, and return (runs, rows, exit code)."""
    command = [signoff, "sim", str(config), *benches, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out), "--samples", "0"]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(f"{out}.log").write_text(result.stdout + result.stderr)
    runs, rows = parse_output(result.stdout, benches)
    return runs, rows, result.returncode
