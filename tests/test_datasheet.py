import pytest

from kilonotch import datasheet


def _models(*sweeps):
    return {f"c{i}": {"sndr": {"sweep": [{"level_dbfs": lv, "sndr_db": s} for lv, s in sw]}}
            for i, sw in enumerate(sweeps)}


def test_input_range_interpolates_the_zero_crossing():
    sweep = [(-60, -30.0), (-40, -20.0), (-30, 20.0), (-6, 45.0), (0, 50.0)]
    low, zero, dr = datasheet.input_range(_models(sweep))
    assert low == -30
    assert zero == pytest.approx(-35.0)
    assert dr == pytest.approx(35.0)


def test_input_range_takes_the_worst_corner_in_either_order():
    good = [(-60, 5.0), (-40, 25.0), (0, 50.0)]
    bad = [(-60, -30.0), (-40, -10.0), (-30, 10.0), (0, 50.0)]
    for order in ((good, bad), (bad, good)):
        low, zero, dr = datasheet.input_range(_models(*order))
        assert low == -30
        assert zero == pytest.approx(-35.0)


def test_input_range_with_a_dip_above_the_lock():
    # a level between two positive ones that reads negative sets the range
    sweep = [(-60, 5.0), (-40, -3.0), (-30, 20.0), (0, 50.0)]
    low, zero, _ = datasheet.input_range(_models(sweep))
    assert low == -30
    assert zero == pytest.approx(-40 + 3.0 / 23.0 * 10)


def test_input_range_none_when_nothing_converts():
    assert datasheet.input_range(_models([(-6, -1.0), (0, -2.0)])) is None


def test_input_range_needs_a_sweep():
    with pytest.raises(KeyError):
        datasheet.input_range({"tt": {"figures": {}}})
