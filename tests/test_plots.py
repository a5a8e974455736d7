import numpy as np
import pytest

from texwur import plots
from texwur.measure import MeasurementError


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_p1db_interpolates_the_1db_drop_in_either_order(order):
    levels = np.array([-45.0, -35.0, -30.0, -27.0, -24.0])
    gains = np.array([26.3, 26.3, 26.0, 25.5, 24.8])
    # 1 dB down from 26.3 lies between -27 (0.8 dB) and -24 (1.5 dB)
    assert plots.p1db(levels[order], gains[order]) == pytest.approx(-27 + 3 * 0.2 / 0.7, abs=1e-9)


def test_p1db_without_compression_fails():
    with pytest.raises(MeasurementError):
        plots.p1db([-45, -35, -30], [26.3, 26.2, 26.0])


def test_offsets_keep_their_sign_and_sort():
    figures = {"gain_p2_db": 26.0, "gain_m3_db": 25.0, "s11_p2_db": -8.7, "gain_p20_db": 9.0, "power_mw": 20.0}
    assert plots.offsets_of(figures, "gain") == [(-3.0, 25.0), (2.0, 26.0), (20.0, 9.0)]
    with pytest.raises(MeasurementError):
        plots.offsets_of(figures, "rejection")


def test_read_figures_takes_printed_lines_and_fails_on_none(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("nf_db = 7.8\nsome note\nf_post = 0.91\n")
    assert plots.read_figures(path) == {"nf_db": 7.8, "f_post": 0.91}
    path.write_text("nf_db = nan7\n")
    with pytest.raises(MeasurementError):
        plots.read_figures(path)
    path.write_text("ngspice failed\n")
    with pytest.raises(MeasurementError):
        plots.read_figures(path)
    with pytest.raises(MeasurementError):
        plots.read_figures(tmp_path / "none.log")
