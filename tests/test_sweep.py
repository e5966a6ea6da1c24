# ---------------------------------------------------------------------------
# test_sweep.py    points and stimuli of the sweep bench
# ---------------------------------------------------------------------------

import importlib.util
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("sweep", ROOT / "benches" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
sys.modules["sweep"] = sweep
spec.loader.exec_module(sweep)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_VDD", "2.2")


def test_supply_points_span_the_rail(corner):
    points = sweep.points("supply")
    assert [point.vdd for point in points] == [2.2, 3.0, 3.6]
    assert {point.temp for point in points} == {-20.0}


def test_headroom_compares_the_corner_with_a_tenth_of_a_volt_less(corner):
    reference, lower = sweep.points("headroom")
    assert reference.vdd == pytest.approx(2.2)
    assert lower.vdd == pytest.approx(2.1)


def test_trim_has_twelve_points_with_both_trim_temperatures(corner):
    points = sweep.points("trim")
    assert len(points) == 12
    assert {(0.0, 3.0), (70.0, 3.0)} <= {(point.temp, point.vdd) for point in points}


def test_ripple_is_a_square_about_the_rail(corner):
    clean, square = sweep.points("ripple")
    assert sweep.ripple_source(clean.ripple) == "0"
    assert sweep.ripple_source(square.ripple) == "PULSE(-0.05 0.05 0 1u 1u 11.5u 25u)"


def test_unknown_sweep_fails(corner):
    with pytest.raises(sweep.SweepError):
        sweep.points("nokind")


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(sweep.SweepError, match="SIGNOFF_TEMP"):
        sweep.points("supply")


def test_usage_without_a_kind(capsys):
    assert sweep.main([]) == 2
    assert "usage" in capsys.readouterr().err
