# ---------------------------------------------------------------------------
# test_logic_bench.py    summary and planted fault of the reset test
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
