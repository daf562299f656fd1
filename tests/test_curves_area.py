# ---------------------------------------------------------------------
# test_curves_area.py  leaf outlines and the filter total
# ---------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from curves.area_table import HIERARCHY, instances, table  # noqa: E402
from measure import MeasureError  # noqa: E402

PLATES = [("XC0", 10.0, 10.0)]


def test_total_counts_leaves_not_children():
    outlines = {"gm_cell": (2, 10.0, 20.0), "trim_cap": (4, 5.0, 5.0),
                "trim_array": ("trim_cap", 4.0, 4.0)}
    text, area, _, total = table(PLATES, 4, outlines)
    assert area == pytest.approx(100)
    assert total == pytest.approx(2 * 200 + 4 * 25)
    assert "trim_array (bounding box; inside trim_cap)" in text
    assert text.splitlines()[-1] == "leaves of the filter (sum of outlines),,,,500,"


def test_leaf_placed_nowhere_fails():
    with pytest.raises(MeasureError, match="placed nowhere"):
        table(PLATES, 4, {"gm_cell": (0, 10.0, 20.0)})


def test_instances_in_the_filter():
    paths = [ROOT / path for path in HIERARCHY]
    assert instances(paths, "trim_cap") == 4
    assert instances(paths, "gm_cell") == 2
    assert instances(paths, "gm_in") == 1
    assert instances(paths, "out_buffer") == 1
    assert instances(paths, "absent_cell") == 0
