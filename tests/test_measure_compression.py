import pytest

from measure import compression
from measure.wrdata import DataError


def test_point_between_levels():
    levels = [-40, -30, -20, -10]
    gains = [21.0, 20.9, 20.5, 19.0]
    # 1 dB below 21.0 is 20.0, a third of the way from -20 to -10
    assert compression.compression_point(levels, gains) == pytest.approx(-20 + 10 / 3)
    assert compression.compression_point(levels[::-1], gains[::-1]) == pytest.approx(-20 + 10 / 3)


def test_half_a_db_is_not_compression():
    assert compression.compression_point([-40, -20], [21.0, 20.5]) is None
    assert compression.compression_point([-40, -20], [21.0, 19.0]) == pytest.approx(-30)


@pytest.mark.parametrize("levels, gains", [([-40], [21.0]), ([-40, -30], [21.0]), ([-40, -40], [21.0, 20.0]),
                                           ([-40, -30], [21.0, float("nan")])])
def test_bad_sweeps_fail(levels, gains):
    with pytest.raises(DataError):
        compression.compression_point(levels, gains)


RUNS = {("channel", "typical pin_dbm=-40.0"): {"gain_db": 21.0, "buffer_margin_v": 0.20},
        ("channel", "typical pin_dbm=-20.0"): {"gain_db": 19.0, "buffer_margin_v": 0.10},
        ("channel", "slow_cold pin_dbm=-40.0"): {"gain_db": 19.5, "buffer_margin_v": 0.15}}


def test_sweep_and_margin_at_the_point():
    levels, margins = compression.sweep_of(RUNS, "typical", "buffer_margin_v")
    assert sorted(zip(levels, margins)) == [(-40.0, 0.20), (-20.0, 0.10)]
    assert compression.value_at(levels, margins, -30) == pytest.approx(0.15)
    with pytest.raises(DataError):
        compression.value_at(levels, margins, -10)


@pytest.mark.parametrize("runs, corner", [
    (RUNS, "fast_hot"),
    ({("channel", "typical pin_dbm=-40.0"): "ngspice: timestep too small"}, "typical"),
    ({("channel", "typical pin_dbm=-40.0"): {"rejection_db": 60.0}}, "typical"),
    ({("channel", "typical"): {"gain_db": 21.0}}, "typical"),
])
def test_missing_or_failed_runs_fail(runs, corner):
    with pytest.raises(DataError):
        compression.sweep_of(runs, corner, "gain_db")


def test_table_says_when_not_reached():
    text = compression.render([("typical", [-40, -20], [21.0, 20.8], [0.2, 0.1], None),
                               ("slow_cold", [-40, -20], [21.0, 19.0], [0.2, 0.1], -30.0)])
    assert "above -20 (not reached)" in text
    assert "     - -30.0\n     - 0.150" in text
