# ---------------------------------------------------------------------------
# test_solver.py    repeated runs after solver stops
# ---------------------------------------------------------------------------

import subprocess

import pytest

from tayra import solver

DECK = """tayra-duty test deck
.control
  tran 100n 0.7m 0 100n uic
.endc
.end
"""

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 0.000637564, timestep = 1.25e-19\ntran simulation(s) aborted\n"


def fake_ngspice(outcomes):
    """A stand-in for ngspice that writes one log text a call, in order."""
    calls = []

    def simulate(command, cwd, env, stdout, stderr, check):
        deck = (cwd / command[-1]).read_text()
        calls.append(solver.TRAN.search(deck)[2])
        text, code = outcomes[len(calls) - 1]
        stdout.write(text)
        return subprocess.CompletedProcess(command, code)

    return simulate, calls


def test_step_cap_is_set_on_the_one_transient():
    deck = solver.with_step(DECK, "90n")
    assert "tran 90n 0.7m 0 90n uic" in deck
    assert "100n" not in deck


def test_deck_without_a_transient_fails():
    with pytest.raises(solver.SolverError, match="exactly one"):
        solver.with_step("title\n.end\n", "90n")


def test_deck_with_two_transients_fails():
    with pytest.raises(solver.SolverError, match="found 2"):
        solver.with_step(DECK + "  tran 100n 1m 0 100n uic\n", "90n")


def test_first_run_that_passes_is_the_only_one(tmp_path):
    simulate, calls = fake_ngspice([("Total analysis time (seconds) = 5\n", 0)])
    attempts = solver.run(tmp_path, "point", DECK, simulate=simulate)
    assert calls == ["100n"]
    assert [attempt.stopped for attempt in attempts] == [False]
    assert solver.describe(attempts) == "ran with 100n steps"


def test_stop_is_repeated_with_the_next_cap_and_its_log_kept(tmp_path):
    simulate, calls = fake_ngspice([(STOPPED, 0), ("done\n", 0)])
    attempts = solver.run(tmp_path, "point", DECK, simulate=simulate)
    assert calls == ["100n", "90n"]
    assert attempts[0].stopped_at == pytest.approx(637.564e-6)
    assert (tmp_path / "point.stop_100n.log").read_text() == STOPPED
    assert (tmp_path / "point.log").read_text() == "done\n"
    assert "tran 90n 0.7m 0 90n uic" in (tmp_path / "point.sp").read_text()
    assert solver.describe(attempts) == "stopped at 637.56 us with 100n steps; ran with 90n steps"


def test_stop_at_every_cap_fails_and_names_each(tmp_path):
    simulate, calls = fake_ngspice([(STOPPED, 0)] * len(solver.STEP_CAPS))
    with pytest.raises(solver.SolverError, match="every step cap .*100n.*90n.*80n"):
        solver.run(tmp_path, "point", DECK, simulate=simulate)
    assert calls == list(solver.STEP_CAPS)
    assert len(list(tmp_path.glob("point.stop_*.log"))) == len(solver.STEP_CAPS)


def test_other_failure_is_not_repeated(tmp_path):
    simulate, calls = fake_ngspice([("Error: Transient op failed\n", 0), ("done\n", 0)])
    with pytest.raises(solver.SolverError, match="Transient op"):
        solver.run(tmp_path, "point", DECK, simulate=simulate)
    assert calls == ["100n"]


def test_error_in_the_control_block_fails(tmp_path):
    simulate, calls = fake_ngspice([('Error: RHS "v(nonexistent)" invalid\ndone\n', 0), ("done\n", 0)])
    with pytest.raises(solver.SolverError, match="nonexistent"):
        solver.run(tmp_path, "point", DECK, simulate=simulate)
    assert calls == ["100n"]


def test_nonzero_exit_fails(tmp_path):
    simulate, _ = fake_ngspice([("segmentation fault\n", 139)])
    with pytest.raises(solver.SolverError, match="exited 139"):
        solver.run(tmp_path, "point", DECK, simulate=simulate)


def test_stop_without_a_time_still_counts_as_a_stop(tmp_path):
    simulate, _ = fake_ngspice([("Timestep too small\n", 0), ("done\n", 0)])
    attempts = solver.run(tmp_path, "point", DECK, simulate=simulate)
    assert attempts[0].stopped and attempts[0].stopped_at is None
    assert solver.describe(attempts) == "stopped with 100n steps; ran with 90n steps"
