import pytest

from measure import sim
from measure.wrdata import DataError

OUTPUT = """noise slow_hot_low_rc: nf_db=5.1668, nf_fc_db=5.0996
row lnta_nf, missed on the schematic: 5.16675 dB (at most 5) at slow_hot_low_rc
channel typical pin_dbm=-30.0: gain_db=21.5, buffer_margin_v=0.21
channel slow_cold pin_dbm=-20.0: ngspice: timestep too small; see build/x/run.log
row conversion_gain, met on the schematic: 19.2 dB (at least 14) at slow_cold pin_dbm=-40.0; 2 values from 19.2 to 21.5
Not a sign-off. Schematic of bias, lnta; runs in build/signoff/x.sim.noise/spec
"""


def test_figures_rows_and_failed_runs():
    runs, rows = sim.parse_output(OUTPUT, ["noise", "channel"])
    assert runs[("noise", "slow_hot_low_rc")] == {"nf_db": 5.1668, "nf_fc_db": 5.0996}
    assert runs[("channel", "typical pin_dbm=-30.0")] == {"gain_db": 21.5, "buffer_margin_v": 0.21}
    assert isinstance(runs[("channel", "slow_cold pin_dbm=-20.0")], str)
    assert rows[0] == {"row": "lnta_nf", "status": "missed", "value": 5.16675, "unit": "dB",
                       "limit": "at most 5", "label": "slow_hot_low_rc"}
    assert rows[1]["label"] == "slow_cold pin_dbm=-40.0" and rows[1]["status"] == "met"


def test_other_benches_and_prose_are_ignored():
    runs, rows = sim.parse_output(OUTPUT, ["match"])
    assert runs == {} and len(rows) == 2


@pytest.mark.parametrize("pairs", ["nf_db=five", "nf_db", "=3", "nf db=3", ""])
def test_garbled_figures_fail(pairs):
    with pytest.raises(DataError):
        sim.parse_figures(pairs)


def test_row_without_number_fails():
    with pytest.raises(DataError):
        sim.parse_output("row s11, met on the schematic: n/a dB (at most -7) at typical\n", ["match"])
