import pytest

from texwur import results
from texwur.measure import MeasurementError

ROWS = {"gain": {"name": "gain", "min": 18, "unit": "dB"}, "nf": {"name": "nf", "max": 9, "unit": "dB"}}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [("20.1", "19.2"), ("19.2", "20.1")])
def test_worst_is_the_least_for_a_min_row_in_either_order(tmp_path, order):
    path = write_values(tmp_path / "v.csv", [f"gain,tt flo=868e6,{order[0]},dB,schematic",
                                             f"gain,ff flo=868e6,{order[1]},dB,extracted"])
    values = results.read_values([path])
    pick = results.worst(ROWS["gain"], values)
    assert pick["value"] == 19.2
    assert pick["where"].startswith("tt" if order[0] == "19.2" else "ff")


@pytest.mark.parametrize("order", [("7.1", "8.3"), ("8.3", "7.1")])
def test_worst_is_the_greatest_for_a_max_row_in_either_order(tmp_path, order):
    path = write_values(tmp_path / "v.csv", [f"nf,tt,{order[0]},dB,schematic", f"nf,ff,{order[1]},dB,schematic"])
    assert results.worst(ROWS["nf"], results.read_values([path]))["value"] == 8.3


def test_table_names_corner_and_netlist(tmp_path):
    path = write_values(tmp_path / "v.csv", ["gain,ss flo=433e6,19.5,dB,extracted", "gain,tt,21,dB,extracted"])
    text = results.table(ROWS, results.read_values([path]))
    line = next(line for line in text.splitlines() if line.startswith("| gain"))
    assert "19.5 dB | ss flo=433e6 | 19.5 to 21 | extracted" in line
    assert "| nf | at most 9 dB | not measured" in text


@pytest.mark.parametrize("lines", [[], ["gain,tt,x,dB,schematic"]])
def test_empty_or_garbled_values_fail(tmp_path, lines):
    with pytest.raises(MeasurementError):
        results.read_values([write_values(tmp_path / "v.csv", lines)])


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        results.read_values([tmp_path / "none.csv"])


def test_a_run_with_a_drawn_cell_names_it(tmp_path):
    path = write_values(tmp_path / "v.csv", ["gain,tt,21,dB,schematic"])
    text = results.table({"texwur:gain": ROWS["gain"]}, [dict(r, row="texwur:" + r["row"])
                                                         for r in results.read_values([path])],
                         drawn={"texwur": ["lna"]})
    assert "| schematic, extracted lna |" in text


def test_drawn_cells_of_the_configuration():
    assert results.drawn_cells(results.ROOT / "signoff" / "texwur.toml")[:3] == ["lna", "mixer", "cbuf"]
    assert results.source_text("layout", []) == "extracted layout"


# SUMMARY FOR THE README AND THE DATASHEET

CORNERS = {"tt": {"name": "tt", "vdd": 1.8, "temp": 27}, "ss": {"name": "ss", "vdd": 1.7, "temp": -40},
           "ff": {"name": "ff", "vdd": 1.9, "temp": 85}}
CROSSING_CORNERS = dict(CORNERS, ss_hot={"name": "ss_hot", "vdd": 1.7, "temp": 85})
SUMMARY_ROWS = {"texwur:gain": {"name": "gain", "figure": "rx.gain_db", "min": 18, "unit": "dB",
                                "at": {"flo": [433e6, 868e6]}},
                "texwur:power": {"name": "power", "figure": "rx.power_mw", "max": 24, "unit": "mW",
                                 "corners": ["tt"], "at": {"flo": 868e6}},
                "texwur:model_gain": {"name": "model_gain", "figure": "model.model_gain_db", "min": 18, "unit": "dB",
                                      "corners": ["tt"], "at": {"flo": 868e6}}}


def record(row, where, value, run="ci"):
    return {"row": row, "where": where, "value": value, "netlist": "schematic", "run": run}


def summarise(rows, values, crossings=()):
    return results.summary(rows, values, {"texwur": ["lna"]}, {"texwur": CORNERS}, list(crossings),
                           {"texwur": CROSSING_CORNERS})


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_summary_takes_the_worst_over_the_rows_own_runs_in_either_order(order):
    runs = [record("texwur:gain", "tt flo=868e6", 24.0), record("texwur:gain", "ss flo=868e6", 22.5),
            record("texwur:gain", "ff flo=433e6", 23.1)]
    line = summarise({"texwur:gain": SUMMARY_ROWS["texwur:gain"]}, [runs[k] for k in order])[0]
    assert line["Worst"] == "22.5 dB" and line["Conditions"] == "ss, 1.7 V, -40 C, 868 MHz"
    assert line["Margin"] == "4.5 dB"
    assert line["Typical"] == "24 dB" and line["From"] == "schematic, extracted lna" and line["Run"] == "ci"


def test_summary_leaves_out_conditions_that_the_row_does_not_cover():
    values = [record("texwur:power", "tt flo=868e6", 21.1), record("texwur:power", "ff flo=868e6", 23.9),
              record("texwur:power", "tt flo=433e6", 22.0), record("texwur:power", "tt flo=868e6 temp=85", 22.5)]
    line = summarise({"texwur:power": SUMMARY_ROWS["texwur:power"]}, values)[0]
    assert line["Worst"] == "21.1 mW" and line["Typical"] == "21.1 mW" and line["Margin"] == "2.9 mW"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_crossings_have_a_column_of_their_own_in_either_order(order):
    crossed = [record("texwur:gain", "ss_hot flo=868e6 temp=85", 23.3, "crossings"),
               record("texwur:gain", "ss_hot flo=868e6", 23.75, "crossings")]
    line = summarise({"texwur:gain": SUMMARY_ROWS["texwur:gain"]}, [record("texwur:gain", "tt flo=868e6", 25.8)],
                     [crossed[k] for k in order])[0]
    assert line["Worst"] == "25.8 dB"
    assert line["Crossings"] == "23.3 dB" and line["Crossing conditions"] == "ss_hot, 1.7 V, 85 C, 868 MHz"
    assert line["Crossing run"] == "crossings"


def test_typical_is_taken_at_the_typical_conditions():
    values = [record("texwur:gain", "tt flo=868e6 temp=85", 23.0), record("texwur:gain", "tt flo=868e6 sample 3", 22.0),
              record("texwur:gain", "tt flo=868e6", 25.0), record("texwur:gain", "ss flo=868e6", 24.0)]
    rows = {"texwur:gain": dict(SUMMARY_ROWS["texwur:gain"], at={"flo": 868e6, "temp": [27, 85]}, samples=8)}
    line = summarise(rows, values)[0]
    assert line["Typical"] == "25 dB" and line["Worst"] == "22 dB"
    assert line["Conditions"] == "tt, 1.8 V, 27 C, 868 MHz, sample 3"


def test_summary_names_the_model_and_an_unmeasured_row():
    values = [record("texwur:model_gain", "tt flo=868e6", 25.1)]
    lines = summarise(SUMMARY_ROWS, values)
    assert lines[0]["Worst"] == "not measured"
    assert lines[2]["From"] == "model"


@pytest.mark.parametrize("where, words", [
    ("ss flo=868000000.0", "ss, 1.7 V, -40 C, 868 MHz"),
    ("ff temp=85 vdd=1.9", "ff, 1.9 V, 85 C"),
    ("tt flo=400000000.0 sample 6", "tt, 1.8 V, 27 C, 400 MHz, sample 6"),
    ("ss level=0.0112 flo=868e6", "ss, 1.7 V, -40 C, 868 MHz, level 0.0112")])
def test_conditions_in_words(where, words):
    assert results.describe(where, CORNERS) == words


@pytest.mark.parametrize("where", ["", "flo=868e6", "tt flo=x", "tt flo", "tt sample", "nokit flo=868e6"])
def test_garbled_or_unknown_conditions_fail(where):
    with pytest.raises(MeasurementError):
        results.describe(where, CORNERS)


def test_corners_come_from_the_included_files():
    corners = results.corners_of(results.ROOT / "crossings" / "texwur.toml")
    assert corners["ss"]["temp"] == -40 and corners["ss_hot"]["temp"] == 85


def test_summary_file_gives_the_readme_table(tmp_path):
    values = [{"row": "texwur:gain", "where": "tt flo=868e6", "value": 24.0, "netlist": "layout", "run": "ci"}]
    path = tmp_path / "results.csv"
    results.write_summary(path, results.summary({"texwur:gain": SUMMARY_ROWS["texwur:gain"]}, values, None,
                                                {"texwur": CORNERS}))
    text = results.summary_table(path)
    assert text.splitlines()[2] == ("| texwur:gain | at least 18 dB | 24 dB | 24 dB | 6 dB | tt, 1.8 V, 27 C, 868 MHz | "
                                    "extracted layout | ci |  |  |  |")


def test_garbled_summary_file_fails(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("row,value\ngain,24\n")
    with pytest.raises(MeasurementError):
        results.summary_table(path)
    with pytest.raises(MeasurementError):
        results.summary_table(tmp_path / "none.csv")


@pytest.mark.parametrize("row, value, expected", [({"min": 18}, 23.5, 5.5), ({"max": -8}, -9.25, 1.25),
                                                  ({"max": -8}, -7.5, -0.5), ({"min": 0, "max": 1}, 0.8, 0.2)])
def test_margin_is_the_distance_inside_the_limit(row, value, expected):
    assert results.margin(row, value) == pytest.approx(expected)
