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
    assert results.drawn_cells(results.ROOT / "signoff" / "texwur.toml") == ["lna"]
    assert results.source_text("layout", []) == "extracted layout"


# SUMMARY FOR THE README AND THE DATASHEET

SUMMARY_ROWS = {"texwur:gain": {"name": "gain", "figure": "rx.gain_db", "min": 18, "unit": "dB"},
                "texwur:model_gain": {"name": "model_gain", "figure": "model.model_gain_db", "min": 18, "unit": "dB"}}


@pytest.mark.parametrize("first, second", [("ci", "crossings"), ("crossings", "ci")])
def test_summary_takes_the_worst_over_every_run_in_either_order(first, second):
    runs = {"ci": [("tt flo=868e6", 24.0), ("ss flo=868e6", 22.5)], "crossings": [("ss_hot flo=868e6", 21.7)]}
    values = [{"row": "texwur:gain", "where": where, "value": value, "netlist": "schematic", "run": run}
              for run in (first, second) for where, value in runs[run]]
    line = results.summary({"texwur:gain": SUMMARY_ROWS["texwur:gain"]}, values, {"texwur": ["lna"]})[0]
    assert line["Worst"] == "21.7 dB" and line["Run"] == "crossings" and line["Where"] == "ss_hot flo=868e6"
    assert line["Typical"] == "24 dB"
    assert line["From"] == "schematic, extracted lna"


def test_summary_names_the_model_and_an_unmeasured_row():
    values = [{"row": "texwur:model_gain", "where": "tt flo=868e6", "value": 25.1, "netlist": "schematic", "run": "ci"}]
    lines = results.summary(SUMMARY_ROWS, values)
    assert lines[0]["Worst"] == "not measured"
    assert lines[1]["From"] == "model"


def test_summary_file_gives_the_readme_table(tmp_path):
    values = [{"row": "texwur:gain", "where": "tt flo=868e6", "value": 24.0, "netlist": "layout", "run": "ci"}]
    path = tmp_path / "results.csv"
    results.write_summary(path, results.summary({"texwur:gain": SUMMARY_ROWS["texwur:gain"]}, values))
    text = results.summary_table(path)
    assert text.splitlines()[2] == "| texwur:gain | at least 18 dB | 24 dB | tt flo=868e6 | 24 dB | extracted layout | ci |"


def test_garbled_summary_file_fails(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("row,value\ngain,24\n")
    with pytest.raises(MeasurementError):
        results.summary_table(path)
    with pytest.raises(MeasurementError):
        results.summary_table(tmp_path / "none.csv")
