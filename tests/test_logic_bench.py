# ---------------------------------------------------------------------------
# test_logic_bench.py    summaries and planted faults of the logic bench
# ---------------------------------------------------------------------------

import importlib.util
import re
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
sys.modules["logic_bench"] = logic_bench
spec.loader.exec_module(logic_bench)

FOUND = """\
reset test: 2 unknown at 63.5 ns, bias_en x s1 0 s2 0 st 000 ka 0 mux 0 chop 0 sel 00000000x
reset test: 2 unknown at 126.0 ns, bias_en x s1 0 s2 0 st 000 ka 0 mux 0 chop 0 sel 00000000x
reset test: 9 pair words, 1 DEM words
reset test: checked 22659 edges, 20 unknown output bits
tb/tayra_ctrl_reset_tb.sv:175: $finish called at 1416250000 (1ps)
"""

CLEAN = """\
reset test: 9 pair words, 1 DEM words
reset test: checked 22659 edges, 0 unknown output bits
tb/tayra_ctrl_reset_tb.sv:175: $finish called at 1416250000 (1ps)
"""

# duty loses its reset, so it stays unknown until the first pair word
DUTY_RESET = re.compile(r"^\s*duty\s+<= '0;\n", re.MULTILINE)


# ---------------------------------------------------------------------------
# Summary line
# ---------------------------------------------------------------------------

def test_count_is_read_from_the_summary():
    assert logic_bench.unknown_outputs(FOUND) == 20


def test_clean_run_reads_zero():
    assert logic_bench.unknown_outputs(CLEAN) == 0


def test_missing_summary_fails():
    log = CLEAN.replace("reset test: checked 22659 edges, 0 unknown output bits\n", "")
    with pytest.raises(logic_bench.BenchError, match="no summary"):
        logic_bench.unknown_outputs(log)


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.unknown_outputs("")


@pytest.mark.parametrize("summary", [
    "reset test: checked 22659 edges, x unknown output bits",
    "reset test: checked 22659 edges, -1 unknown output bits",
    "reset test: checked 22659 edges, 0 unkn",
    "reset test: checked edges, 0 unknown output bits",
    "reset test: checked 22659 edges, 0 unknown output bits, 3",
])
def test_garbled_summary_fails(summary):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.unknown_outputs(f"reset test: 9 pair words, 1 DEM words\n{summary}\n")


def test_two_summaries_fail():
    with pytest.raises(logic_bench.BenchError, match="2 summary lines"):
        logic_bench.unknown_outputs(CLEAN + CLEAN)


def test_no_checked_edge_fails():
    with pytest.raises(logic_bench.BenchError, match="no clock edge"):
        logic_bench.unknown_outputs("reset test: checked 0 edges, 0 unknown output bits\n")


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def test_register_without_reset_is_counted(tmp_path, capsys):
    source = (ROOT / "rtl" / "tayra_ctrl.sv").read_text()
    planted, removed = DUTY_RESET.subn("", source, count=1)
    assert removed == 1
    design = tmp_path / "tayra_ctrl.sv"
    design.write_text(planted)

    assert logic_bench.main(["--rtl", str(design), "--out", str(tmp_path / "run"), "--reset-only"]) == 0
    printed = capsys.readouterr().out
    match = re.fullmatch(r"unknown_outputs = (\d+)\n", printed)
    assert match and int(match.group(1)) > 0


def test_design_that_does_not_compile_fails(tmp_path, capsys):
    design = tmp_path / "tayra_ctrl.sv"
    design.write_text((ROOT / "rtl" / "tayra_ctrl.sv").read_text().replace("endmodule", "", 1))

    assert logic_bench.main(["--rtl", str(design), "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog exited" in captured.err


# ---------------------------------------------------------------------------
# Self-checking bench summaries
# ---------------------------------------------------------------------------

CASES     = ROOT / "tests" / "cases"
ICARUS    = (CASES / "logic_icarus.log").read_text()
VERILATOR = (CASES / "logic_verilator.log").read_text()


def test_counts_are_read_from_each_summary():
    assert logic_bench.check_counts(ICARUS, "icarus") == (1231, 2)
    assert logic_bench.check_counts(VERILATOR, "verilator") == (1224, 0)


@pytest.mark.parametrize("order", [("icarus", "verilator"), ("verilator", "icarus")])
def test_failures_add_and_the_smaller_checked_count_is_kept(order):
    logs   = {"icarus": ICARUS, "verilator": VERILATOR}
    counts = {simulator: logic_bench.check_counts(logs[simulator], simulator) for simulator in order}
    assert logic_bench.combined(counts) == (1224, 2)


@pytest.mark.parametrize("smaller", ["icarus", "verilator"])
def test_smaller_checked_count_wins_whichever_simulator_has_it(smaller):
    counts = {"icarus": (500, 0), "verilator": (500, 0)}
    counts[smaller] = (120, 1)
    assert logic_bench.combined(counts) == (120, 1)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_missing_simulator_fails(simulator):
    counts = {"icarus": (1224, 0), "verilator": (1224, 0)}
    del counts[simulator]
    with pytest.raises(logic_bench.BenchError, match=f"no summary from {simulator}"):
        logic_bench.combined(counts)


def test_missing_check_summary_fails():
    log = VERILATOR.replace("logic bench: checked 1224, failures 0\n", "")
    with pytest.raises(logic_bench.BenchError, match="no summary"):
        logic_bench.check_counts(log, "verilator")


def test_empty_check_log_fails():
    with pytest.raises(logic_bench.BenchError, match="no summary"):
        logic_bench.check_counts("", "icarus")


@pytest.mark.parametrize("summary", [
    "logic bench: checked 1224, failures x",
    "logic bench: checked 1224, failures -1",
    "logic bench: checked 1224 failures 0",
    "logic bench: checked , failures 0",
    "logic bench: checked 1224, failures 0, 3",
    "logic bench: checked 1224, failures",
])
def test_garbled_check_summary_fails(summary):
    log = VERILATOR.replace("logic bench: checked 1224, failures 0", summary)
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.check_counts(log, "verilator")


def test_two_check_summaries_fail():
    with pytest.raises(logic_bench.BenchError, match="2 summary lines"):
        logic_bench.check_counts(ICARUS + VERILATOR, "icarus")


def test_no_check_made_fails():
    with pytest.raises(logic_bench.BenchError, match="no check"):
        logic_bench.check_counts("logic bench: checked 0, failures 0\n", "icarus")


def test_more_failures_than_checks_fail():
    with pytest.raises(logic_bench.BenchError, match="failed 9 of 3"):
        logic_bench.check_counts("logic bench: checked 3, failures 9\n", "icarus")


def test_simulator_that_fails_stops_the_bench(tmp_path, capsys, monkeypatch):
    def broken(run_dir, rtl):
        raise logic_bench.BenchError("verilator exited with 1")

    monkeypatch.setattr(logic_bench, "run_verilator", broken)
    monkeypatch.setattr(logic_bench, "run_icarus", lambda run_dir, rtl: (1224, 0))
    monkeypatch.setattr(logic_bench, "run", lambda run_dir, rtl: 0)

    assert logic_bench.main(["--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "verilator exited" in captured.err


def test_bench_prints_the_three_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(logic_bench, "run_verilator", lambda run_dir, rtl: (1230, 1))
    monkeypatch.setattr(logic_bench, "run_icarus", lambda run_dir, rtl: (1224, 2))
    monkeypatch.setattr(logic_bench, "run", lambda run_dir, rtl: 0)

    assert logic_bench.main(["--out", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out == "unknown_outputs = 0\nfailures = 3\nchecked = 1224\n"
