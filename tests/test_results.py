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


EXTRACTED = """* mixed netlist
.subckt ccii VDD VSS Y X XS Z IBA IBB
X0 zbottom IBB zdeg VSS sky130_fd_pr__nfet_01v8 w=16.75 l=2
C0 X VSS 12.5f
Cw3 Z VSS 2f
.ends
.subckt buffer VDD VSS INP OUT FB IB
xm0 tail ib0 VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1
* a comment
.ends buffer
"""


def test_extracted_cells_are_told_from_written_ones():
    assert results.extracted_cells(EXTRACTED) == ["ccii"]
    written = EXTRACTED.replace("X0 ", "xm7 ").replace("C0 ", "cw_x ").replace("Cw3 ", "cw_z ")
    assert results.extracted_cells(written) == []


def test_a_cell_that_mixes_both_is_refused():
    with pytest.raises(results.ResultsError):
        results.extracted_cells(EXTRACTED.replace("C0 ", "cw_x "))


def test_run_source_reads_the_run_folder(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert results.run_source(tmp_path) == "ccii extracted, rest schematic"
    with pytest.raises(results.ResultsError):
        results.run_source(tmp_path / "missing")
    assert results.folder_of("tt sample 15") == "tt_sample_15"


def test_a_corner_with_two_values_shows_its_worst(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "c.toml").write_text(
        'include = []\n[[corner]]\nname = "tt"\n[[spec]]\nname = "room"\n'
        'figure = "dc.room_mv"\nmin = 50\nunit = "mV"\n')
    spec = tmp_path / "build" / "signoff" / "c" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nroom,tt,53.2,mV,layout\n"
                                     "room,tt,91.1,mV,layout\n")
    line = results.table("signoff/c.toml", "T").splitlines()[-1]
    assert line == "| room | at least 50 mV | 53.2 | 53.2 (tt) | yes | layout |"
