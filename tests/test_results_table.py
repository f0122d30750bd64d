"""Tests of the results table's run folder names."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402


def test_row_without_points():
    assert results_table.at_suffixes({"figure": "function.plateaus_ok"}) is None


def test_float_points_by_repr():
    row = {"at": {"iload": [0.0, 1e-05, 1e-4]}}
    assert results_table.at_suffixes(row) == ["_iload_0.0", "_iload_1e-05", "_iload_0.0001"]


def test_crossing_row_names_each_parameter_in_turn():
    # signoff names a run at ff_hot with iload = 1e-4 and temp = 0 ff_hot_iload_0.0001_temp_0
    row = {"at": {"iload": 1e-4, "temp": 0}}
    assert results_table.at_suffixes(row) == ["_iload_0.0001_temp_0"]
