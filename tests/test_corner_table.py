import json
import subprocess
import sys
from pathlib import Path

import pytest

from measure import corner_table
from measure.signoff_run import read_config
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]

LIMITS = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "gain"
figure = "channel.gain_db"
min = 14
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "gain_mismatch"
figure = "channel.gain_db"
min = 14
unit = "dB"
samples = 2
about = "Conversion gain with mismatch"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5
unit = "dB"

[[spec]]
name = "spread_rank"
figure = "channel.gain_db"
max = 40
stretch = true

[[spec]]
name = "agreement"
figure = "model.error_db"
max = 1
unit = "dB"

[[goal]]
figure = "gain_spread_db"
value = "spec.spread_rank - spec.gain"
max = 4
"""

CONFIG = """
include = "{limits}"

[library]
cells = ["lnta", "sinc_core"]
schematic = "spice/{{cell}}.spice"

[[cell]]
name = "sinc_core"
layout = "build/layout/{{cell}}.mag"

[[bench]]
name = "channel"
deck = "channel.sp"

[[bench]]
name = "noise"
deck = "noise.sp"

[[bench]]
name = "model"
command = "true"
"""

VALUES = {
    "gain": {"typical": 21.04, "slow_hot": 19.32},
    "gain_mismatch": {"typical sample 1": 20.8, "typical sample 2": 21.02},
    "nf": {"typical": 3.53, "slow_hot": 4.51},
    "spread_rank": {"typical": 21.04, "slow_hot": 19.32},
    "agreement": {"typical": 0.2, "slow_hot": 0.7},
}


def write_project(folder, values=VALUES, worst=None, spread=1.72):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(CONFIG.format(limits=folder / "limits.toml"))
    (folder / "channel.sp").write_text("channel\n.include spice/lnta.spice\n.include spice/sinc_core.spice\n.end\n")
    (folder / "noise.sp").write_text("noise\n.include spice/lnta.spice\n.end\n")
    run = folder / "run"
    (run / "spec").mkdir(parents=True, exist_ok=True)
    if worst is None:
        worst = {"spec.gain": 19.32, "spec.gain_mismatch": 20.8, "spec.nf": 4.51, "spec.spread_rank": 21.04,
                 "spec.agreement": 0.7}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {**worst, "gain_spread_db": spread}}))
    lines = ["row,where,value,unit,netlist"]
    for row, by_corner in values.items():
        lines += [f"{row},{where},{value},dB,schematic" for where, value in by_corner.items()]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def cli(folder, *extra):
    out = folder / "table.rst"
    result = subprocess.run([sys.executable, "-m", "measure.corner_table", "--root", str(folder),
                             "--run", f"{folder / 'config.toml'}={folder / 'run'}", "--out", str(out), *extra],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out


def rows_of(text):
    """{first cell: [cells]} of the list-tables in text."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0]] = current
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return rows


def test_values_land_in_their_corners(tmp_path):
    folder = write_project(tmp_path)
    result, out = cli(folder, "--source", "model=model")
    assert result.returncode == 0, result.stderr
    rows = rows_of(out.read_text())
    assert rows["Row"] == ["Row", "Limit", "Simulated", "typical", "slow_hot"]
    assert rows["Conversion gain"] == ["Conversion gain", "at least 14 dB",
                                       "extracted sinc_core with the other blocks schematic", "21.04", "19.32"]
    assert rows["nf"] == ["nf", "at most 5 dB", "schematic", "3.53", "4.51"]
    assert rows["agreement"][2:] == ["model", "0.2", "0.7"]
    assert rows["spread_rank"][1] == "at most 40 (stretch)"
    assert rows["Conversion gain with mismatch"][3:] == ["typical", "2", "20.8", "21.02"]
    assert rows["gain_spread_db"][2:] == ["at most 4", "1.72"]
    assert "SIGNOFF OPEN" in out.read_text()


def test_swapped_corners_stay_swapped(tmp_path):
    values = dict(VALUES, nf={"typical": 4.51, "slow_hot": 3.53})
    folder = write_project(tmp_path, values)
    result, out = cli(folder, "--source", "model=model")
    assert result.returncode == 0, result.stderr
    assert rows_of(out.read_text())["nf"][3:] == ["4.51", "3.53"]


def test_row_missing_from_the_run_is_said_so(tmp_path):
    values = {name: found for name, found in VALUES.items() if name != "agreement"}
    worst = {"spec.gain": 19.32, "spec.gain_mismatch": 20.8, "spec.nf": 4.51, "spec.spread_rank": 21.04}
    folder = write_project(tmp_path, values, worst)
    result, out = cli(folder, "--source", "model=model")
    assert result.returncode == 0, result.stderr
    assert rows_of(out.read_text())["agreement"] == ["agreement", "at most 1 dB", "not measured in this run", "", ""]


def test_several_values_at_a_corner_show_the_worst():
    lower, upper, band = {"min": 0}, {"max": 1}, {"min": -0.05, "max": 0.05}
    for found in ([0.27, 0.39, 0.31], [0.39, 0.31, 0.27]):
        assert corner_table.worst(lower, found) == 0.27
        assert corner_table.worst(upper, found) == 0.39
    for found in ([-0.03, 0.02], [0.02, -0.03]):
        assert corner_table.worst(band, found) == -0.03


def test_several_values_of_a_row_in_the_table(tmp_path):
    values = dict(VALUES, agreement={"typical": 0.2, "slow_hot": 0.7})
    folder = write_project(tmp_path, values)
    table = folder / "run" / "spec" / "values.csv"
    table.write_text(table.read_text() + "agreement,typical,0.45,dB,schematic\n")
    result, out = cli(folder, "--source", "model=model")
    assert result.returncode == 0, result.stderr
    assert rows_of(out.read_text())["agreement"][3:] == ["0.45", "0.7"]


def test_limit_text():
    assert corner_table.limit_text({"min": -0.05, "max": 0.05, "unit": "V"}) == "-0.05 to 0.05 V"
    assert corner_table.limit_text({"max": 0}) == "at most 0"
    with pytest.raises(DataError):
        corner_table.limit_text({"name": "bare"})


def test_drawn_cells_from_library_and_cell(tmp_path):
    folder = write_project(tmp_path)
    assert corner_table.drawn_cells(read_config(folder / "config.toml")) == {"sinc_core"}
    config = {"library": {"cells": ["a", "b"], "layout": "x/{cell}.mag"}, "cell": [{"name": "b", "layout": ""}]}
    assert corner_table.drawn_cells(config) == {"a"}


def broken(folder):
    cases = {}
    cases["command bench without a source"] = (write_project(folder / "nosource"), [])

    case = write_project(folder / "garbled")
    table = case / "run" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("3.53", "3.5x"))
    cases["garbled value"] = (case, ["--source", "model=model"])

    case = write_project(folder / "noreport")
    (case / "run" / "report.json").unlink()
    cases["no report"] = (case, ["--source", "model=model"])

    case = write_project(folder / "other", worst={"spec.gain": 18.0, "spec.gain_mismatch": 20.8, "spec.nf": 4.51,
                                                  "spec.spread_rank": 21.04, "spec.agreement": 0.7})
    cases["table of another run"] = (case, ["--source", "model=model"])

    values = dict(VALUES, gain_mismatch={"typical sample 1": 20.8})
    case = write_project(folder / "samples", values)
    cases["a sample missing"] = (case, ["--source", "model=model"])

    values = dict(VALUES, nf={"typical": 3.53, "nowhere": 4.51})
    case = write_project(folder / "corner", values)
    cases["unknown corner"] = (case, ["--source", "model=model"])

    case = write_project(folder / "nogoal", spread=None)
    report = case / "run" / "report.json"
    report.write_text(report.read_text().replace('"gain_spread_db": null', '"other": 1'))
    cases["goal missing"] = (case, ["--source", "model=model"])

    case = write_project(folder / "nodeck")
    (case / "noise.sp").unlink()
    cases["deck missing"] = (case, ["--source", "model=model"])

    cases["bad source"] = (write_project(folder / "badsource"), ["--source", "model"])
    return cases


def test_broken_inputs_fail(tmp_path):
    for name, (folder, extra) in broken(tmp_path).items():
        result, out = cli(folder, *extra)
        assert result.returncode != 0, name
        assert "error" in result.stderr, name
        assert not out.exists(), name
