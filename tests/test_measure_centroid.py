import subprocess
import sys
from pathlib import Path

import pytest

from measure import centroid
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]


def mirrored(name, positions, area=1.0):
    # every piece and its twin through the origin
    return {name: [(x, y, area) for x, y in positions] + [(-x, -y, area) for x, y in positions]}


def test_centred_groups_give_zero():
    units = mirrored("a", [(8, 4), (16, -4)]) | mirrored("b", [(24, 12)])
    offsets = centroid.centroid_offsets(units)
    assert offsets == {"a": pytest.approx(0, abs=1e-12), "b": pytest.approx(0, abs=1e-12)}


def test_known_displacement():
    # group b moved 3 um in x and 4 um in y; the common centroid moves by its share
    units = mirrored("a", [(8, 4), (16, -4)]) | {"b": [(3 + 24, 4 + 12, 1.0), (3 - 24, 4 - 12, 1.0)]}
    offsets = centroid.centroid_offsets(units)
    assert offsets["b"] == pytest.approx(5 * 4 / 6)
    assert offsets["a"] == pytest.approx(5 * 2 / 6)


def test_area_weights_count():
    units = {"a": [(0, 0, 3.0), (4, 0, 1.0)], "b": [(1, 0, 4.0)]}
    assert centroid.centroid_offsets(units) == {"a": pytest.approx(0), "b": pytest.approx(0)}


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_two_groups_swapped_either_way(first, second):
    # one piece of each group exchanged with the other's
    units = {first: [(-8, 0, 1.0), (8, 0, 1.0)], second: [(-8, 8, 1.0), (8, -8, 1.0)]}
    units[first][0], units[second][0] = units[second][0], units[first][0]
    offsets = centroid.centroid_offsets(units)
    assert offsets[first] == pytest.approx(4.0)
    assert offsets[second] == pytest.approx(4.0)


@pytest.mark.parametrize("units", [{}, {"a": []}, {"a": [(0, 0, 0.0)]}])
def test_empty_groups_fail(units):
    with pytest.raises(DataError):
        centroid.centroid_offsets(units)


def half(number, x, y, select, read, side="p", node="n0"):
    # a 2 x 2 um half unit at (x, y) um, in .ext units of 5 nm, with its three switches
    top = f"a_{number}#"
    return (f'device csubckt cap_cmim {x * 200} {y * 200} {x * 200 + 1} {y * 200 + 1} w=400 l=400 '
            f'"None" "{top}" 1600 0 "vss" 0 1,1\n'
            f'device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=800 "vss" "ph{select}" 52 0 "{node}{side}" 800 1,1 "{top}" 800 1,1\n'
            f'device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=400 "vss" "ph{read}" 52 0 "{top}" 400 1,1 "out{side}" 400 1,1\n'
            f'device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=200 "vss" "ph18" 52 0 "vcm" 200 1,1 "{top}" 200 1,1\n')


HEADER = "tech ihp-sg13g2\nscale 1000 1 0.5\n"
DUMMY = 'device csubckt cap_cmim 0 0 1 1 w=400 l=400 "None" "vss" 1600 0 "vss" 0 1,1\n'
HOLD = 'device csubckt cap_cmim 0 0 1 1 w=4608 l=4608 "None" "outp" 1600 0 "vss" 0 1,1\n'


def write_ext(path, halves):
    path.write_text(HEADER + DUMMY + HOLD + "".join(halves))
    return path


def run_ext(path):
    return subprocess.run([sys.executable, "-m", "measure.centroid", str(path)], cwd=ROOT, capture_output=True, text=True)


def test_ext_groups_from_the_switches(tmp_path):
    # bank 1, cell 2: select ph6, read A ph13, read B ph16; halves point-symmetric about (10, 10)
    path = write_ext(tmp_path / "centred.ext", [
        half(1, 0, 0, 6, 13), half(2, 18, 18, 6, 13),
        half(3, 0, 18, 6, 16), half(4, 18, 0, 6, 16)])
    units = centroid.read_units(path)
    assert sorted(units) == ["bank1 cell2 p A", "bank1 cell2 p B"]
    assert sorted(units["bank1 cell2 p A"]) == [(1.0, 1.0, pytest.approx(4.0)), (19.0, 19.0, pytest.approx(4.0))]
    result = run_ext(path)
    assert result.returncode == 0, result.stderr
    assert "offset_um = 0\n" in result.stdout
    assert "groups = 2\n" in result.stdout
    assert "half_units = 4\n" in result.stdout


def group(node, positions, select, read, side="p"):
    # halves on one shared group node, 2 x 2 um each, with the group's one set of switches
    top = f"{node}#"
    caps = "".join(f'device csubckt cap_cmim {x * 200} {y * 200} {x * 200 + 1} {y * 200 + 1} w=400 l=400 '
                   f'"None" "{top}" 1600 0 "vss" 0 1,1\n' for x, y in positions)
    return (caps +
            f'device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=3200 "vss" "ph{select}" 52 0 "n0{side}" 800 1,1 "{top}" 800 1,1\n'
            f'device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=1600 "vss" "ph{read}" 52 0 "{top}" 400 1,1 "out{side}" 400 1,1\n'
            f'device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=800 "vss" "ph18" 52 0 "vcm" 200 1,1 "{top}" 200 1,1\n')


def test_ext_shared_group_nodes(tmp_path):
    # bank 0, cell 2: group A of 3 units on one node, group B of 1 on another, centred on (15, 9)
    a_halves = [(0, 0), (30, 18), (10, 0), (20, 18), (20, 0), (10, 18)]
    b_halves = [(0, 18), (30, 0)]
    path = write_ext(tmp_path / "groups.ext", [group("xbank0_xc2_ap", a_halves, 2, 12),
                                               group("xbank0_xc2_bp", b_halves, 2, 15)])
    units = centroid.read_units(path)
    assert {name: len(pieces) for name, pieces in units.items()} == {"bank0 cell2 p A": 6, "bank0 cell2 p B": 2}
    result = run_ext(path)
    assert result.returncode == 0, result.stderr
    assert "offset_um = 0\n" in result.stdout
    assert "half_units = 8\n" in result.stdout

    # one A half and one B half exchanged between rows: A rises 18/6 um, B drops 18/2 um
    a_halves[0], b_halves[0] = (0, 18), (0, 0)
    path = write_ext(tmp_path / "swapped.ext", [group("xbank0_xc2_ap", a_halves, 2, 12),
                                                group("xbank0_xc2_bp", b_halves, 2, 15)])
    offsets = centroid.centroid_offsets(centroid.read_units(path))
    assert offsets["bank0 cell2 p A"] == pytest.approx(3.0)
    assert offsets["bank0 cell2 p B"] == pytest.approx(9.0)
    assert "offset_um = 9\n" in run_ext(path).stdout


def test_ext_rows_not_mirrored(tmp_path):
    # both A halves on the bottom row: A sits 9 um low, B 9 um high, 9 um off the common centroid
    path = write_ext(tmp_path / "unmirrored.ext", [
        half(1, 0, 0, 6, 13), half(2, 18, 0, 6, 13),
        half(3, 0, 18, 6, 16), half(4, 18, 18, 6, 16)])
    result = run_ext(path)
    assert result.returncode == 0, result.stderr
    assert "offset_um = 9\n" in result.stdout


@pytest.mark.parametrize("select, read", [(2, 13), (6, 12), (6, 7), (19, 13)])
def test_ext_switches_of_no_one_cell_fail(tmp_path, select, read):
    path = write_ext(tmp_path / "crossed.ext", [half(1, 0, 0, select, read)])
    result = run_ext(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_ext_half_without_read_switch_fails(tmp_path):
    text = half(1, 0, 0, 6, 13).splitlines(keepends=True)
    path = write_ext(tmp_path / "open.ext", [text[0], text[1], text[3]])
    assert run_ext(path).returncode != 0


@pytest.mark.parametrize("text", ["", "scale 1000 1 0.5\n" + DUMMY, "tech ihp-sg13g2\n" + half(1, 0, 0, 6, 13),
                                  HEADER + 'device csubckt cap_cmim 0 0 1 1 "None" "a_1#" 1 0 "vss\n'])
def test_garbled_ext_fails(tmp_path, text):
    path = tmp_path / "garbled.ext"
    path.write_text(text)
    result = run_ext(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_absent_file_fails(tmp_path):
    assert run_ext(tmp_path / "absent.ext").returncode != 0


def test_netlist_must_hold_the_same_halves(tmp_path):
    path = write_ext(tmp_path / "centred.ext", [
        half(1, 0, 0, 6, 13), half(2, 18, 18, 6, 13), half(3, 0, 18, 6, 16), half(4, 18, 0, 6, 16)])
    netlist = tmp_path / "sinc_core.spice"
    caps = "".join(f"X{n} a_{n}# vss cap_cmim l=5.72u w=5.72u\n" for n in range(1, 5))
    netlist.write_text(".subckt sinc_core vss outp\n" + caps + "X9 vss vss cap_cmim l=5.72u w=5.72u\n"
                       "X10 outp vss cap_cmim l=23.04u w=23.04u\n.ends\n")
    result = subprocess.run([sys.executable, "-m", "measure.centroid", str(path), "--netlist", str(netlist)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "half_units = 4\n" in result.stdout

    # one half more in the netlist than in the extraction, or no netlist at all
    netlist.write_text(caps + "X5 a_5# vss cap_cmim l=5.72u w=5.72u\n")
    for extra in ([str(netlist)], [str(tmp_path / "absent.spice")]):
        result = subprocess.run([sys.executable, "-m", "measure.centroid", str(path), "--netlist", *extra],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""
