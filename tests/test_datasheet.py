"""The datasheet generator's choice of a row's worst figure (doc/datasheet.py, `worst`):
known answers in both orders for each kind of limit."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import datasheet  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_upper_limit_picks_largest(order):
    vals = [("tt", 3.3, "ns"), ("ss_cold", 1.2, "ns")][::order]
    assert datasheet.worst(vals, None, 20)[0] == "tt"


@pytest.mark.parametrize("order", [1, -1])
def test_lower_limit_picks_smallest(order):
    vals = [("ff_cold", 13.9, "mV"), ("ss_cold", 14.7, "mV")][::order]
    assert datasheet.worst(vals, 12, None)[0] == "ff_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_both_limits_pick_nearest_bound(order):
    # 66.0 lies 1.4 under the upper bound, 60.0 lies 2.6 over the lower one
    vals = [("ss_hot", 66.0, "mV"), ("ff_cold", 60.0, "mV")][::order]
    assert datasheet.worst(vals, 57.4, 67.4)[0] == "ss_hot"
    vals = [("ss_hot", 63.6, "mV"), ("ff_cold", 58.0, "mV")][::order]
    assert datasheet.worst(vals, 57.4, 67.4)[0] == "ff_cold"


def test_reported_row_without_direction_fails():
    with pytest.raises(datasheet.DataError):
        datasheet.worst([("tt", 1.0, "uA")], None, None, "no_such_row")
