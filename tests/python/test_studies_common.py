import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY / "studies"))
from common import StudyError, group_points, kit_cell, point_name, read_waveform, spread_points  # noqa: E402

CORNERS = [
    {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100},
    {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
]


@pytest.mark.parametrize("process, temp, vdd, expected", [
    ("tt", 25, 1.8, "tt_025C_1v80"),
    ("ff", -40, 1.95, "ff_n40C_1v95"),
    ("ss", 100, 1.6, "ss_100C_1v60"),
    ("sf", -5, 1.8, "sf_n05C_1v80"),
    ("fs", 0, 1.8, "fs_000C_1v80"),
])
def test_point_names_follow_the_kit(process, temp, vdd, expected):
    assert point_name(process, temp, vdd) == expected


def test_each_corner_at_its_own_and_the_named_temperatures():
    rows = [{"name": "width"}, {"name": "width_temp", "at": {"temp": [100, -40]}}]
    points = spread_points(CORNERS, rows)
    assert [point["name"] for point in points] == [
        "ss_n40C_1v60", "ss_100C_1v60", "tt_n40C_1v80", "tt_025C_1v80", "tt_100C_1v80"]
    rows_at = {point["name"]: point["rows"] for point in points}
    assert rows_at["ss_100C_1v60"] == ["width", "width_temp"]
    assert rows_at["tt_025C_1v80"] == ["width"]
    assert rows_at["tt_n40C_1v80"] == ["width_temp"]


@pytest.mark.parametrize("at, message", [
    ({"vdd": [1.6]}, "varies vdd"),
    ({"temp": -40}, "list of whole degrees"),
    ({"temp": []}, "list of whole degrees"),
    ({"temp": [-40.5]}, "list of whole degrees"),
])
def test_rows_the_studies_cannot_spread_are_refused(at, message):
    with pytest.raises(StudyError, match=message):
        spread_points(CORNERS, [{"name": "width_temp", "at": at}])


def test_kit_cell_is_cut_from_the_library(tmp_path):
    text = kit_cell("sky130_fd_sc_hd__inv_1", tmp_path).read_text()
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 ") and text.count(".subckt") == 1


def test_kit_cell_that_the_library_lacks_fails(tmp_path):
    with pytest.raises(StudyError, match="no subcircuit sky130_fd_sc_hd__nokit_1"):
        kit_cell("sky130_fd_sc_hd__nokit_1", tmp_path)


def test_group_points_take_only_that_bench_s_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n\n'
                      '[[spec]]\nname = "inv_runt_band"\nfigure = "inv_runt.band_mv"\nmax = 1.0\n'
                      'at = {temp = [-40]}\n\n'
                      '[[spec]]\nname = "inv_width"\nfigure = "inv_hysteresis.width_v"\nmin = 0.25\n')
    points = group_points(limits, "inv_runt")
    assert [(point["name"], point["rows"]) for point in points] == [("tt_n40C_1v80", ["inv_runt_band"])]
    with pytest.raises(StudyError, match="no buf_runt rows"):
        group_points(limits, "buf_runt")


@pytest.mark.parametrize("lines, message", [
    (["0 0", "1e-9 0.1", "1e-9 0.2", "2e-9 0.3"], None),
    (["0 0", "2e-9 0.1", "1e-9 0.2"], r"w.txt:4: time goes back from 2e-09 s to 1e-09 s"),
])
def test_waveform_time_may_repeat_but_never_go_back(tmp_path, lines, message):
    path = tmp_path / "w.txt"
    path.write_text("\n".join(["time v(a)"] + lines) + "\n")
    if message is None:
        assert len(read_waveform(path, ["time", "v(a)"])) == len(lines)
    else:
        with pytest.raises(StudyError, match=message):
            read_waveform(path, ["time", "v(a)"])
