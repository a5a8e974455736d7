import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("layout_plot", Path(__file__).parent.parent / "layout" / "plot.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)


def test_spread_keeps_the_order_and_the_gap():
    placed = plot.spread([5.0, 0.0, 1.0, 20.0], 2.0, -10, 30)
    assert placed == [5.0, 0.0, 2.0, 20.0]
    # labels crowded at the top end are pushed back inside it
    assert plot.spread([9.0, 9.5, 10.0], 2.0, 0, 10) == [6.0, 8.0, 10.0]
    with pytest.raises(ValueError):
        plot.spread([0.0, 0.0, 0.0], 2.0, 0, 3)


def test_nearest_edge():
    box = (0, 0, 100, 50)
    assert [plot.nearest_edge(box, x, y) for x, y in [(1, 25), (99, 25), (50, 2), (50, 49)]] == \
        ["left", "right", "bottom", "top"]


def test_blocks_are_grouped_or_numbered_from_the_west():
    instances = [{"cell": "lodrv_mixer", "box": [20, 0, 30, 10]}, {"cell": "lodrv_mixer", "box": [0, 0, 10, 10]},
                 {"cell": "other", "box": [40, 0, 50, 10]}]
    assert plot.blocks_of("lodrv", instances) == {"mixer driver 0": (0, 0, 10, 10), "mixer driver 1": (20, 0, 30, 10),
                                                  "other": (40, 0, 50, 10)}
    arms = [{"cell": "arm", "box": [0, 0, 10, 10]}, {"cell": "arm", "box": [-10, -10, 0, 0]}]
    assert plot.blocks_of("lna", arms) == {"bank: 4 switches and C_BB": (-10, -10, 10, 10)}
