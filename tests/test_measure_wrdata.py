from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import DataError, find_vector, read_table, write_table

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_transient():
    names, time, vectors = read_table(CASES / "rc_tran.txt")
    assert names == ["time", "v(in)", "v(out)"]
    assert time[0] == 0 and time[-1] == pytest.approx(1e-6)
    assert len(time) == 59
    assert not np.iscomplexobj(vectors["v(out)"])
    assert np.allclose(find_vector(vectors, "in"), np.sin(2 * np.pi * 1e6 * time), atol=1e-6)


def test_reads_ngspice_complex_pairs():
    names, frequency, vectors = read_table(CASES / "rc_zin.txt")
    assert names == ["frequency", "zin", "v(out)"]
    zin = vectors["zin"]
    assert np.iscomplexobj(zin)
    expected = 1e3 + 1 / (2j * np.pi * frequency * 1e-9)
    assert np.allclose(zin, expected, rtol=1e-6)
    pole = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    assert np.allclose(find_vector(vectors, "out"), pole, rtol=1e-6)


def test_reads_ngspice_noise():
    names, _, vectors = read_table(CASES / "rc_noise.txt")
    assert names == ["frequency", "inoise_spectrum"]
    assert np.all(vectors["inoise_spectrum"] > 0)


def test_round_trip(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, "frequency", [1.0, 2.0], {"a": [3.0, 4.0], "z": [1 + 2j, 3 - 4j]})
    names, scale, vectors = read_table(path)
    assert names == ["frequency", "a", "z"]
    assert np.allclose(vectors["z"], [1 + 2j, 3 - 4j])


GOOD = " time v(a)\n 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n"


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    " time v(a)\n 0.0 1.0\n",
    GOOD[:-1],
    GOOD.replace("2.0 3.0", "2.0"),
    GOOD.replace("2.0 3.0", "2.0 3.0 4.0"),
    GOOD.replace("2.0 3.0", "2.0 x"),
    GOOD.replace("2.0 3.0", "2.0 nan"),
    GOOD.replace("2.0 3.0", "2.0 -inf"),
    GOOD.replace("2.0 3.0", "0.5 3.0"),
    " time v(a)\n 0.0 1.0\n 0.0 2.0\n",
    GOOD.replace(" 1.0 2.0\n", " 1.0 2.0\n\n"),
    " time\n 0.0\n 1.0\n",
    " time v(a) v(a) v(a)\n 0 1 2 3\n 1 1 2 3\n",
    " time a b a\n 0 1 2 3\n 1 1 2 3\n",
    " 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n",
])
def test_garbled_tables_raise(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        read_table(path)


def test_repeated_time_keeps_last_row(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0 2.0\n 1.0 5.0\n 2.0 3.0\n")
    _, scale, vectors = read_table(path)
    assert list(scale) == [0.0, 1.0, 2.0]
    assert list(vectors["v(a)"]) == [1.0, 5.0, 3.0]


def test_missing_file_raises(tmp_path):
    with pytest.raises(DataError):
        read_table(tmp_path / "absent.txt")


def test_missing_vector_raises():
    _, _, vectors = read_table(CASES / "rc_tran.txt")
    with pytest.raises(DataError):
        find_vector(vectors, "filt_ip")
