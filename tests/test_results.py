import pytest

from athryx import results


def write(path, text):
    path.write_text(text)
    return path


def test_limit_text():
    assert results.limit_text({"name": "a", "min": 1.88, "max": 2.12, "unit": "MHz"}) == "1.88 to 2.12 MHz"
    assert results.limit_text({"name": "b", "max": 80, "unit": "uVrms"}) == "at most 80 uVrms"
    with pytest.raises(results.ResultsError):
        results.limit_text({"name": "c"})


def test_worst_picks_the_value_nearest_the_bound_in_either_order():
    row = {"name": "cutoff", "min": 1.88, "max": 2.12}
    low, high = ("ff_hot", 1.90, "schematic"), ("ss_hot", 2.11, "schematic")
    assert results.worst(row, [low, high]) == high
    assert results.worst(row, [high, low]) == high
    outside = ("ss_cold", 1.70, "schematic")
    assert results.worst(row, [high, outside]) == outside
    assert results.worst(row, [outside, high]) == outside


def test_worst_of_a_lone_maximum():
    row = {"name": "noise", "max": 80}
    assert results.worst(row, [("tt", 88.7, "s"), ("ss_hot", 105.2, "s")])[0] == "ss_hot"
    assert results.worst(row, [("ss_hot", 105.2, "s"), ("tt", 88.7, "s")])[0] == "ss_hot"


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")
    garbled = write(tmp_path / "garbled.csv", "row,where,value,unit,netlist\ncutoff,tt,abc,MHz,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(garbled)
    good = write(tmp_path / "good.csv", "row,where,value,unit,netlist\ncutoff,tt,2.01,MHz,schematic\n")
    assert results.read_values(good) == {"cutoff": [("tt", 2.01, "schematic")]}
