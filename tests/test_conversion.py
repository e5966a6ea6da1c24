# ---------------------------------------------------------------------------
# test_conversion.py    pair duty and word error on a synthetic run
# ---------------------------------------------------------------------------

import pytest

from tayra.conversion import conversions, main, pairs, word_errors, words
from tayra.edges import EdgeError, read_table

STEP = 10e-9
HIGH = 3.0


def timeline(phases):
    """S1 and S2 open intervals, comparator trips and end of a run.

    phases lists (t_vbe, t_dvbe) per conversion in seconds.
    """
    s1_open, s2_open, trips = [], [], []
    start = 10e-6
    for t_vbe, t_dvbe in phases:
        s1_open.append((start, start + t_vbe + 1e-6))
        trips.append(start + t_vbe)
        c2 = start + t_vbe + 20e-6
        s2_open.append((c2, c2 + t_dvbe + 1e-6))
        trips.append(c2 + t_dvbe)
        start = c2 + t_dvbe + 10e-6
    return s1_open, s2_open, trips, start + 5e-6


def pair_ends(phases):
    trips = timeline(phases)[2]
    return trips[3::4]


def strobed(path, phases, strobes):
    """A table with S1, S2, cmp, valid and word columns.

    strobes lists (time, word) for each valid strobe; the word holds from
    its strobe to the next.
    """
    s1_open, s2_open, trips, end = timeline(phases)

    def level(windows, t):
        return any(a <= t < b for a, b in windows)

    rows = []
    t = 0.0
    while t <= end:
        s1 = 0.0 if level(s1_open, t) else HIGH
        s2 = 0.0 if level(s2_open, t) else HIGH
        cmp = 1.2 if any(trip <= t < trip + 0.5e-6 for trip in trips) else 0.0
        valid = 1.2 if any(when <= t < when + 125e-9 for when, _ in strobes) else 0.0
        word = ([value for when, value in strobes if when <= t] or [0.0])[-1]
        rows.append(f"{t:.12e} {s1} {s2} {cmp} {valid} {word:.12e}")
        t += STEP
    path.write_text("time s1 s2 cmp valid word\n" + "\n".join(rows) + "\n")
    return path


def synthetic(path, phases, word_value, valid_at):
    return strobed(path, phases, [(valid_at, word_value)])


def duty_of(pair_phases):
    t_vbe = sum(phase[0] for phase in pair_phases)
    t_dvbe = sum(phase[1] for phase in pair_phases)
    return t_dvbe / (t_vbe + t_dvbe)


PHASES = [(60e-6, 51e-6), (60.4e-6, 50.6e-6), (60e-6, 51e-6), (60.4e-6, 50.6e-6)]
TRUE_DUTY = (51 + 50.6) / (60 + 60.4 + 51 + 50.6)


def test_pair_duty_from_edges(tmp_path):
    table = read_table(synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 470e-6))
    found = pairs(conversions(table, "s1", "s2", "cmp"))
    assert len(found) == 2
    # step edges sampled every 10 ns put each edge half a step late
    assert found[0].duty == pytest.approx(TRUE_DUTY, abs=5e-5)
    assert found[0].t_vbe == pytest.approx(120.4e-6, abs=2e-8)
    assert found[0].t_dvbe == pytest.approx(101.6e-6, abs=2e-8)


def test_word_error_in_counts(tmp_path):
    total_counts = (120.4 + 101.6) * 8            # clock counts in one pair
    off_by_two = TRUE_DUTY + 2.0 / total_counts
    table = read_table(synthetic(tmp_path / "run.txt", PHASES, off_by_two, 470e-6))
    found = pairs(conversions(table, "s1", "s2", "cmp"))
    errors = word_errors(found, words(table, "valid", "word"))
    assert errors == pytest.approx([2.0], abs=0.05)


def test_swapped_switch_columns_are_caught(tmp_path):
    table = read_table(synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 470e-6))
    found = pairs(conversions(table, "s2", "s1", "cmp"))
    # each C2 phase then reads as a C1 phase and the next C1 phase as its C2,
    # which turns the duty over, and the word shows it
    assert len(found) == 1
    assert found[0].duty == pytest.approx(1 - TRUE_DUTY, abs=5e-5)
    errors = word_errors(found, words(table, "valid", "word"))
    total_counts = (120.4 + 101.6) * 8
    assert errors == pytest.approx([(2 * TRUE_DUTY - 1) * total_counts], rel=1e-3)


def test_main_prints_figures(tmp_path, capsys):
    path = synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 470e-6)
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["word_error_counts"]) < 0.05
    assert float(figures["duty"]) == pytest.approx(TRUE_DUTY, abs=5e-5)


def test_no_word_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 10.0)
    assert main([str(path)]) == 1
    assert "word_error_counts" not in capsys.readouterr().out


def test_missing_table_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "no such table" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 470e-6)
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "#", 1)
    path.write_text("\n".join(text) + "\n")
    assert main([str(path)]) == 1
    assert "word_error_counts" not in capsys.readouterr().out


def test_too_few_pairs_fails(tmp_path):
    table = read_table(synthetic(tmp_path / "run.txt", PHASES[:2], TRUE_DUTY, 250e-6))
    found = pairs(conversions(table, "s1", "s2", "cmp"))
    assert len(found) == 1
    with pytest.raises(EdgeError):
        word_errors(found, [])


# unequal pairs, several words

UNEQUAL = PHASES[:2] + [(61e-6, 51.3e-6), (61.4e-6, 50.9e-6)]
THIRD = [(59e-6, 52e-6), (59.4e-6, 51.6e-6)]


def test_main_prints_pair_times_in_microseconds(tmp_path, capsys):
    ends = pair_ends(UNEQUAL)
    path = strobed(tmp_path / "run.txt", UNEQUAL, [(ends[1] + 10e-6, duty_of(UNEQUAL[2:]))])
    assert main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the times are those of one conversion, the mean of the pair's two
    expected = {
        "pair1_t_vbe_us":  60.2,
        "pair1_t_dvbe_us": 50.8,
        "pair1_duty":      TRUE_DUTY,
        "pair2_t_vbe_us":  61.2,
        "pair2_t_dvbe_us": 51.1,
        "pair2_duty":      duty_of(UNEQUAL[2:]),
        "pair_step":       duty_of(UNEQUAL[2:]) - TRUE_DUTY,
        "duty":            duty_of(UNEQUAL[2:]),
    }
    for name, value in expected.items():
        tolerance = 0.01 if name.endswith("_us") else 1e-4
        assert float(figures[name]) == pytest.approx(value, abs=tolerance), name
    assert float(figures["word_error_counts"]) < 0.1


def test_each_word_is_checked_against_the_last_pair_before_it(tmp_path):
    phases = UNEQUAL + THIRD
    duties = [duty_of(phases[index:index + 2]) for index in (0, 2, 4)]
    strobes = [(end + 10e-6, duty) for end, duty in zip(pair_ends(phases), duties)]
    table = read_table(strobed(tmp_path / "run.txt", phases, strobes))
    found = pairs(conversions(table, "s1", "s2", "cmp"))
    assert [pair.duty for pair in found] == pytest.approx(duties, abs=5e-5)
    assert word_errors(found, words(table, "valid", "word")) == pytest.approx([0, 0, 0], abs=0.1)


@pytest.mark.parametrize("errors", [(-2.0, 1.0), (1.0, -2.0)])
def test_main_word_error_is_the_largest_in_either_order(tmp_path, capsys, errors):
    strobes = []
    for index, (end, error) in enumerate(zip(pair_ends(UNEQUAL), errors)):
        pair = UNEQUAL[2 * index:2 * index + 2]
        counts = sum(sum(phase) for phase in pair) * 8e6
        strobes.append((end + 10e-6, duty_of(pair) + error / counts))
    assert main([str(strobed(tmp_path / "run.txt", UNEQUAL, strobes))]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["word_error_counts"]) == pytest.approx(2.0, abs=0.1)


def test_single_pair_fails_in_main(tmp_path, capsys):
    path = synthetic(tmp_path / "run.txt", PHASES[:2], TRUE_DUTY, pair_ends(PHASES[:2])[0] + 10e-6)
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "at least two are needed" in captured.err
    assert captured.out == ""
