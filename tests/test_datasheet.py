import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


def records(*pairs):
    return [{"value": str(value), "where": where} for value, where in pairs]


# KNOWN ANSWERS
def test_upper_limit_takes_the_largest_value():
    (value, where), margin = datasheet.worst_of({"name": "ripple", "max": 0.5},
                                                records((0.27, "tt"), (0.35, "ff_cold")))
    assert (value, where) == (0.35, "ff_cold")
    assert margin == pytest.approx(0.15)


def test_lower_limit_takes_the_smallest_value_and_keeps_the_sign():
    (value, where), margin = datasheet.worst_of({"name": "atten", "min": 35},
                                                records((42.9, "tt"), (34.0, "ss_cold")))
    assert (value, where) == (34.0, "ss_cold")
    assert margin == pytest.approx(-1.0)


# WORST PICK
@pytest.mark.parametrize("order", [1, -1])
def test_window_row_picks_the_side_nearer_its_bound(order):
    pairs = [(5.70, "ss_hot"), (6.10, "ff_cold")][::order]
    row = {"name": "fc_full", "min": 5.6448, "max": 6.1152}
    (value, where), margin = datasheet.worst_of(row, records(*pairs))
    assert (value, where) == (6.10, "ff_cold")
    assert margin == pytest.approx(0.0152)


# BAD INPUT
def test_row_without_limit_fails():
    with pytest.raises(ValueError):
        datasheet.worst_of({"name": "fc_untrimmed"}, records((5.4, "tt")))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        datasheet.worst_of({"name": "ripple", "max": 0.5}, records(("abc", "tt")))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.results_table(tmp_path / "values.csv", [], tmp_path, "no run")


RECORD = """Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Value
   * - model_records
     - tt
     - thd_0p5vpp_pct
     - 0.0163
   * - model_records
     - tt
     - thd_1p0vpp_pct
     - 0.0650
"""


def test_records_read_back_in_level_order(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text(RECORD)
    curve = datasheet.series(datasheet.read_records(path), "tt", r"thd_(\d+p\d+)vpp_pct")
    assert curve.tolist() == [[0.5, 0.0163], [1.0, 0.065]]


def test_garbled_record_value_fails(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text(RECORD.replace("0.0650", "nan?"))
    with pytest.raises(ValueError):
        datasheet.read_records(path)


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text(RECORD)
    with pytest.raises(ValueError):
        datasheet.series(datasheet.read_records(path), "ss_hot", r"thd_(\d+p\d+)vpp_pct")
