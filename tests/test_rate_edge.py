"""Code of the rate bench at the guard band's edge"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rate  # noqa: E402

# r at codes 0, 114, 116 and 255, as a ring search at ss_cold gave them
POINTS = {0: -92.74, 114: 7.80, 116: 10.46, 255: 135.03}


def test_edge_without_offset_is_the_highest_code_at_the_limit():
    assert rate.edge_code(POINTS, 0.0, 10.46) == 116
    assert rate.edge_code(POINTS, 0.0, 10.45) == 115


def test_offset_moves_the_code_down():
    # 115 lies at 9.13 ps on the line between 114 and 116, so 10.43 ps with the offset
    assert rate.edge_code(POINTS, 1.30, 11.0) == 115
    assert rate.edge_code(POINTS, 3.30, 11.0) == 113


def test_negative_offset_moves_the_code_up():
    # 117 lies at 11.36 ps on the line between 116 and 255
    assert rate.edge_code(POINTS, -1.0, 11.0) == 117


def test_ring_points_from_search_figures():
    found = {"trim_low_ps": -92.74, "trim_high_ps": 135.03, "trim_first_code": 114.0,
             "resolution_first_ps": 7.80, "trim_second_code": 116.0, "resolution_second_ps": 10.46}
    assert rate.ring_points(found) == POINTS


@pytest.mark.parametrize("points", [
    {0: -90.0, 255: 130.0, 120: -95.0},
    {114: 7.8, 255: 135.0},
    {0: 5.0},
])
def test_garbled_points_fail(points):
    with pytest.raises(ValueError):
        rate.edge_code(points, 0.0, 11.0)


def test_no_code_low_enough_fails():
    with pytest.raises(ValueError, match="no code"):
        rate.edge_code(POINTS, 0.0, -100.0)
