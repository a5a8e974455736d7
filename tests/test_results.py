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
