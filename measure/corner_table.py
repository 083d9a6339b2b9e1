"""The datasheet's per-corner table, written from sign-off runs.

Each row of a configuration's specification gets one line with its value at every corner of the
run, and says where its figure comes from: a deck bench names the cells that it simulates from
their extraction (a cell with a layout in the configuration) and calls the rest schematic; a
command bench's source is given on the command line. Rows with mismatch samples and the goals
follow in tables of their own.
"""

import argparse
import re
import sys
from pathlib import Path

from .signoff_run import finite, read_config, read_values
from .wrdata import DataError

PROG = "measure.corner_table"
INCLUDE = re.compile(r"^\s*\.include\s+\S*?spice/(\w+)\.spice\s*$", re.I | re.M)
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}{unit}"
    else:
        raise DataError(f"row {spec.get('name')} has no limit")
    return text + " (stretch)" * bool(spec.get("stretch"))


def drawn_cells(config):
    """Cells that the configuration simulates from a layout."""
    library = config["library"]
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    return drawn - {cell["name"] for cell in config["cell"] if cell.get("layout") == ""}


def bench_source(bench, config, root, given):
    """Where a bench's figures come from, in words for the table."""
    if bench["name"] in given:
        return given[bench["name"]]
    if "deck" not in bench:
        raise DataError(f"bench {bench['name']} is a command: say where its figures come from with --source")
    deck = Path(root) / bench["deck"]
    try:
        text = deck.read_text()
    except OSError as error:
        raise DataError(f"{deck}: cannot read ({error.strerror or error})") from error
    cells = set(INCLUDE.findall(text)) & set(config["library"].get("cells", []))
    if not cells:
        raise DataError(f"{deck}: includes none of the configuration's cells")
    extracted = sorted(cells & drawn_cells(config))
    if not extracted:
        return "schematic"
    rest = " with the other blocks schematic" if cells - set(extracted) else ""
    return f"extracted {', '.join(extracted)}{rest}"


def number(value):
    return f"{value:.4g}"


def worst(spec, found):
    """Of several values at one corner, the one nearest failing: the least under a lower bound, the
    greatest under an upper one, the farthest from the middle of a band."""
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(found, key=lambda value: abs(value - middle))
    return min(found) if "min" in spec else max(found)


def corner_lines(config, values, sources):
    """[(row text, limit, source, {corner: value})] for the rows judged at corners, in configuration order."""
    lines = []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        found = values.get(spec["name"])
        if found is None:
            lines.append((spec.get("about") or spec["name"], limit_text(spec), "not measured in this run", {}))
            continue
        at_corners = {where: worst(spec, [value for value, _ in values]) for where, values in found.items()
                      if where in config["corners"]}
        if not at_corners:
            continue
        if unknown := [where for where in found if where not in config["corners"] and not SAMPLE.match(where)]:
            raise DataError(f"row {spec['name']}: unknown corner {unknown[0]!r}")
        lines.append((spec.get("about") or spec["name"], limit_text(spec), sources[bench], at_corners))
    return lines


def sample_lines(config, values, sources):
    """[(row text, limit, source, corner, count, least, greatest)] for rows with mismatch samples."""
    lines = []
    for spec in config["spec"]:
        by_corner = {}
        for where, found in values.get(spec["name"], {}).items():
            if match := SAMPLE.match(where):
                by_corner.setdefault(match.group(1), []).append(worst(spec, [value for value, _ in found]))
        for corner, found in by_corner.items():
            if len(found) != spec.get("samples", 0):
                raise DataError(f"row {spec['name']}: {len(found)} samples at {corner}, "
                                f"the configuration asks for {spec.get('samples', 0)}")
            bench = spec["figure"].split(".")[0]
            lines.append((spec.get("about") or spec["name"], limit_text(spec), sources[bench], corner,
                          len(found), min(found), max(found)))
    return lines


def goal_lines(config, run, report):
    lines = []
    for goal in config["goal"]:
        if goal["figure"] not in run["figures"]:
            raise DataError(f"{report}: no figure {goal['figure']}")
        value = finite(run["figures"][goal["figure"]], f"{report}: {goal['figure']}")
        lines.append((goal["figure"], goal.get("value", ""), limit_text(goal), value))
    return lines


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines


def render(sections, corners):
    lines = []
    for config_path, report, run, rows, samples, goals in sections:
        lines += [f"From the sign-off run of ``{config_path}`` whose report is ``{report}`` "
                  f"(SIGNOFF {run['verdict']}).", ""]
        lines += table(["Row", "Limit", "Simulated", *corners],
                       [[text, limit, source, *(number(at[corner]) if corner in at else "" for corner in corners)]
                        for text, limit, source, at in rows])
        lines.append("")
        if samples:
            lines += table(["Row, mismatch samples", "Limit", "Simulated", "Corner", "Samples", "Least", "Greatest"],
                           [[text, limit, source, corner, count, number(least), number(greatest)]
                            for text, limit, source, corner, count, least, greatest in samples])
            lines.append("")
        if goals:
            lines += table(["Goal", "Formula", "Limit", "Value"],
                           [[figure, f"``{formula}``" if formula else "", limit, number(value)]
                            for figure, formula, limit, value in goals])
            lines.append("")
    return lines


def main(argv=None):
    args = argparse.ArgumentParser(prog=PROG, description=__doc__.splitlines()[0])
    args.add_argument("--run", action="append", required=True, metavar="CONFIG=FOLDER",
                      help="a configuration and the folder of its sign-off run (report.json and spec/values.csv)")
    args.add_argument("--source", action="append", default=[], metavar="BENCH=WORDS",
                      help="where a command bench's figures come from")
    args.add_argument("--root", default=".", help="the project's root, for the decks")
    args.add_argument("--out", required=True, help="reStructuredText file to write")
    options = args.parse_args(argv)

    try:
        given = {}
        for entry in options.source:
            bench, _, words = entry.partition("=")
            if not bench or not words:
                raise DataError(f"--source takes BENCH=WORDS, got {entry!r}")
            given[bench] = words
        sections, corners = [], None
        for entry in options.run:
            config_path, _, folder = entry.partition("=")
            if not config_path or not folder:
                raise DataError(f"--run takes CONFIG=FOLDER, got {entry!r}")
            config = read_config(config_path)
            if corners is None:
                corners = list(config["corners"])
            elif list(config["corners"]) != corners:
                raise DataError(f"{config_path}: its corners differ from the first configuration's")
            report = Path(folder) / "report.json"
            run, values = read_values(report)
            sources = {bench["name"]: bench_source(bench, config, options.root, given) for bench in config["bench"]
                       if any(spec["figure"].startswith(bench["name"] + ".") for spec in config["spec"])}
            sections.append((config_path, report, run, corner_lines(config, values, sources),
                             sample_lines(config, values, sources), goal_lines(config, run, report)))
        text = "\n".join([f".. generated by ``python3 -m {PROG}`` (``make datasheet``); edit the generator, "
                          "not this file", "", *render(sections, corners)])
    except DataError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    print(f"{options.out}: {sum(len(section[3]) for section in sections)} rows at {len(corners)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
