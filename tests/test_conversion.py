# ---------------------------------------------------------------------------
# test_conversion.py    pair duty and word error on a synthetic run
# ---------------------------------------------------------------------------

import pytest

from tayra.conversion import conversions, main, pairs, word_errors, words
from tayra.edges import EdgeError, read_table

STEP = 10e-9
HIGH = 3.0


def synthetic(path, phases, word_value, valid_at):
    """A table with S1, S2, cmp, valid and word columns.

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
    end = start + 5e-6

    def level(windows, t):
        return any(a <= t < b for a, b in windows)

    rows = []
    t = 0.0
    while t <= end:
        s1 = 0.0 if level(s1_open, t) else HIGH
        s2 = 0.0 if level(s2_open, t) else HIGH
        cmp = 1.2 if any(trip <= t < trip + 0.5e-6 for trip in trips) else 0.0
        valid = 1.2 if valid_at <= t < valid_at + 125e-9 else 0.0
        word = word_value if t >= valid_at else 0.0
        rows.append(f"{t:.12e} {s1} {s2} {cmp} {valid} {word:.12e}")
        t += STEP
    path.write_text("time s1 s2 cmp valid word\n" + "\n".join(rows) + "\n")
    return path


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
    path = synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 470e-6)
    table = read_table(path)
    found = pairs(conversions(table, "s2", "s1", "cmp"))
    # with S1 and S2 swapped every C1 phase would start after its C2 phase
    assert not found or abs(found[0].duty - TRUE_DUTY) > 0.05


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

