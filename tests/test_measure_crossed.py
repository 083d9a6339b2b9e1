import pytest

from measure import crossed, sim
from measure.wrdata import DataError

RUNS = {("noise", "slow_hot_low_rc"): {"nf_db": 5.1668}}
ROWS = [{"row": "lnta_nf", "status": "missed", "value": 5.16675, "unit": "dB", "limit": "at most 5",
         "label": "slow_hot_low_rc"}]


def result(corner, gain):
    return ("terms", corner, {"gain_db": gain}, [], None)


def test_extremes_in_both_orders():
    low_first = [result("a", 18.0), result("b", 23.5), result("c", 20.0)]
    assert crossed.pick_extremes(low_first, "terms.gain_db") == ("a", "b")
    assert crossed.pick_extremes(low_first[::-1], "terms.gain_db") == ("a", "b")
    failed = [("terms", "d", None, [], "crashed")]
    with pytest.raises(DataError):
        crossed.pick_extremes(failed, "terms.gain_db")


def test_table_lists_failures_and_rows():
    results = [("noise", "slow_hot_low_rc", {"nf_db": 5.1668}, ROWS, None),
               ("settle", "slow_cold_low_rc", None, [], "settle at slow_cold_low_rc: no figures printed")]
    text = crossed.render(results, ["slow_cold_low_rc", "slow_hot_low_rc"])
    assert "     - missed" in text
    assert "5.167 dB" in text
    assert "failed to run: settle at slow_cold_low_rc" in text
    terms = [result("slow_cold_low_rc", 18.25), result("slow_hot_low_rc", 23.5)]
    text = crossed.render(terms, ["slow_cold_low_rc", "slow_hot_low_rc"], "terms.gain_db")
    assert "   * - slow_cold_low_rc\n     - 18.25" in text and "     - 23.5\n" in text


def test_crossings_file_is_read(tmp_path):
    assert "slow_cold_low_rc" in crossed.crossing_names()
    empty = tmp_path / "none.toml"
    empty.write_text("")
    with pytest.raises(DataError):
        crossed.crossing_names(empty)
    empty.write_text("corner = []\n")
    with pytest.raises(DataError):
        crossed.crossing_names(empty)


def test_run_at_one_crossing(monkeypatch, tmp_path):
    monkeypatch.setattr(crossed, "BUILD", tmp_path)
    monkeypatch.setattr(sim, "simulate", lambda *args, **kwargs: (RUNS, ROWS, 0))
    bench, corner, figures, rows, error = crossed.run_crossing("c.toml", "noise", "slow_hot_low_rc")
    assert figures == {"nf_db": 5.1668} and rows == ROWS and error is None
    monkeypatch.setattr(sim, "simulate", lambda *args, **kwargs: ({}, [], 1))
    assert crossed.run_crossing("c.toml", "noise", "slow_hot_low_rc")[4] == "no figures printed"
    failed = {("noise", "slow_hot_low_rc"): "ngspice: timestep too small"}
    monkeypatch.setattr(sim, "simulate", lambda *args, **kwargs: (failed, [], 1))
    assert "timestep" in crossed.run_crossing("c.toml", "noise", "slow_hot_low_rc")[4]
