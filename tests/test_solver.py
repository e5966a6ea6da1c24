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


# ---------------------------------------------------------------------------
# End of a run after its strobe
# ---------------------------------------------------------------------------

def test_strobe_wraps_the_one_transient_in_order():
    lines = solver.with_strobe(DECK, "valid").splitlines()
    at = lines.index("  tran 100n 0.7m 0 100n uic")
    assert lines[at - 1] == "  stop when v(valid) > 0.5"
    assert lines[at + 2] == "  let strobe_level = v(valid)[length(time) - 1]"
    assert "    let finish_time = strobe_time + 10u" in lines
    assert lines[-2:] == [".endc", ".end"]


def test_no_strobe_leaves_the_deck_alone():
    assert solver.with_strobe(DECK, None) == DECK


def test_strobe_deck_still_takes_each_step_cap():
    deck = solver.with_step(solver.with_strobe(DECK, "valid_dem"), "90n")
    assert "tran 90n 0.7m 0 90n uic" in deck
    assert "stop when v(valid_dem) > 0.5" in deck


@pytest.mark.parametrize("name", ["", "Valid", "v(valid)", "valid;quit", "1valid"])
def test_garbled_strobe_fails(name):
    with pytest.raises(solver.SolverError):
        solver.with_strobe(DECK, name)


def test_strobe_needs_exactly_one_transient():
    with pytest.raises(solver.SolverError):
        solver.with_strobe(DECK.replace("  tran", "  tran 1n 1u 0 1n uic\n  tran"), "valid")
    with pytest.raises(solver.SolverError):
        solver.with_strobe(".control\n.endc\n", "valid")


STROBED = """tayra-duty strobe test
VSTROBE  VALID 0 PULSE(0 1 {rise} 1n 1n 100u 1)
RLOAD    VALID 0 1k
.control
  set num_threads=1
  tran 100n 200u 0 100n uic
  let last = time[length(time) - 1]
  echo "last_us = $&last"
.endc
.end
"""


def ngspice_last_time(folder, deck):
    (folder / "strobe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "strobe.sp"], cwd=folder, capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    found = [line for line in result.stdout.splitlines() if line.startswith("last_us = ")]
    assert len(found) == 1, result.stdout
    return float(found[0].split(" = ")[1]) * 1e6


@pytest.mark.parametrize("rise_us", [30, 70])
def test_run_ends_ten_microseconds_after_the_strobe(tmp_path, rise_us):
    deck = solver.with_strobe(STROBED.format(rise=f"{rise_us}u"), "valid")
    assert ngspice_last_time(tmp_path, deck) == pytest.approx(rise_us + 10, abs=0.2)


def test_run_without_a_strobe_reaches_its_stop_time(tmp_path):
    deck = solver.with_strobe(STROBED.format(rise="500u"), "valid")
    assert ngspice_last_time(tmp_path, deck) == pytest.approx(200, abs=0.01)
