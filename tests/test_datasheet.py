import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet  # noqa: E402

TRIM = {"name": "vout_trimmed", "figure": "trim.error_pct", "max": 1.5}
PSRR = {"name": "psrr_dc", "figure": "psrr.psrr_dc_db", "min": 50}


def test_coordinate_reads_as_bench_corner_and_load():
    assert datasheet.where_text(PSRR, "fast_hot iload=0.0001") == "psrr bench, fast_hot, load 0.1 mA"
    assert datasheet.where_text(PSRR, "tt iload=0.01") == "psrr bench, tt, load 10 mA"


def test_coordinate_with_reference_and_sample():
    assert (datasheet.where_text(TRIM, "slow_cold vref=0.582 sample 7")
            == "trim bench, slow_cold, VREF 0.582 V, mismatch sample 7")


def test_unknown_or_garbled_coordinate_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.where_text(PSRR, "tt cload=1p")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.where_text(PSRR, "tt iload=ten")


def test_worst_takes_the_lower_figure_of_a_minimum_row_in_either_order():
    values = [(54.5, "fast_hot"), (71.0, "tt")]
    assert datasheet.worst(PSRR, values) == (54.5, "fast_hot")
    assert datasheet.worst(PSRR, values[::-1]) == (54.5, "fast_hot")
    assert datasheet.worst(TRIM, [(0.2, "tt"), (0.34, "slow_cold")]) == (0.34, "slow_cold")
    assert datasheet.worst(TRIM, [(0.34, "slow_cold"), (0.2, "tt")]) == (0.34, "slow_cold")
