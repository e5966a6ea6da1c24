# ---------------------------------------------------------------------------
# test_deck.py    decks run as command benches
# ---------------------------------------------------------------------------

import importlib.util
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("deck", ROOT / "benches" / "deck.py")
deck = importlib.util.module_from_spec(spec)
sys.modules["deck"] = deck
spec.loader.exec_module(deck)


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_models_and_cells_come_last_before_the_end(corner, tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("bench title\n.param vdd = 3.0\n.include $ROOT/spice/tayra_analog.spice\n.end\n")
    lines = deck.prepared(source, tmp_path / "kit").split("\n")
    assert lines[0] == "bench title"
    assert lines[1] == ".param vdd = 3.0"
    assert lines[-4] == f".include {tmp_path / 'header.spice'}"
    assert lines[-3] == f".include {tmp_path / 'cells.spice'}"
    assert lines[-2].endswith("sg13g2_stdcell.spice")
    assert lines[-1] == ".end"
    assert ".subckt tayra_analog VDDA VDDL VSS EN S1 S2 ST[2] ST[1] ST[0] KA MUX CHOP" in lines
    assert not any("$ROOT" in line for line in lines)


def test_deck_without_an_end_fails(corner, tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("bench title\nR1 a 0 1k\n")
    with pytest.raises(deck.DeckError, match="no .end"):
        deck.prepared(source, tmp_path / "kit")


def test_missing_project_include_fails(corner, tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("bench title\n.include $ROOT/spice/nofile.spice\n.end\n")
    with pytest.raises(deck.DeckError, match="nofile.spice is missing"):
        deck.prepared(source, tmp_path / "kit")


def test_deck_without_a_title_fails(corner, tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text(".include cells.spice\n.end\n")
    with pytest.raises(deck.DeckError, match="title"):
        deck.prepared(source, tmp_path)


def test_missing_deck_fails(corner, tmp_path):
    with pytest.raises(deck.DeckError, match="missing"):
        deck.prepared(tmp_path / "nodeck.sp", tmp_path)


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    source = tmp_path / "bench.sp"
    source.write_text("bench title\n.end\n")
    with pytest.raises(deck.DeckError, match="SIGNOFF_HEADER"):
        deck.prepared(source, tmp_path)


def test_figures_are_told_from_other_lines():
    assert deck.FIGURE.match("iavg_ua = 1.7312")
    assert deck.FIGURE.match("pair_us = 6.01e+02")
    assert not deck.FIGURE.match("Total analysis time (seconds) = 5")
    assert not deck.FIGURE.match("iavg_ua = nan")


def test_step_caps_are_read_in_order():
    assert deck.step_caps("100n,90n") == ("100n", "90n")
    assert deck.step_caps("100n") == ("100n",)


@pytest.mark.parametrize("text", ["", "100n,", "100u", "100", "90n,100n", "100n,100n", "1e2n"])
def test_garbled_step_caps_fail(text):
    with pytest.raises(deck.DeckError):
        deck.step_caps(text)
