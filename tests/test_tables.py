"""docs/tables.py's figures against hand-rounded answers, and its refusal of a garbled value."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("tables", Path(__file__).resolve().parents[1] / "docs" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)


@pytest.mark.parametrize("value, unit, text", [
    (524.47, "", "524"),
    (3.3398, "", "3.34"),
    (-9.94, "", "-9.94"),
    (0.000, "", "0"),
    (0.1899, "", "0.190"),
    (999.7, "", "1000"),
    (1245.4, "", "1250"),
    (32, "", "32"),
    (100.0, "%", "100"),
    (7.883, "%", "7.88"),
])
def test_three_significant_digits(value, unit, text):
    assert tables.number(value, unit) == text


def test_level_under_a_hundredth_of_a_percent():
    assert tables.figure(1.0732e-07, "%") == "< 0.01 %"
    assert tables.figure(0.0009489, "%") == "< 0.01 %"
    assert tables.figure(1.0732e-07, "mV") == "0.000000107 mV"
    assert tables.figure(0.0, "%") == "0 %"


def test_span_prints_one_figure_when_both_ends_agree():
    assert tables.span([4.757e-06, 4.7571e-06], "%") == "< 0.01"
    assert tables.span([2.121, 2.6251], "ns") == "2.12 to 2.63"


@pytest.mark.parametrize("garbled", ["5.2.4", "", None, float("nan"), "inf"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(ValueError):
        tables.number(garbled)
