# ---------------------------------------------------------------------------
# test_edges.py    edge reader on signals with known edges
# ---------------------------------------------------------------------------

import math

import pytest

from tayra.edges import EdgeError, crossings, first_after, read_table, worst


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# known answers

def test_ramp_crosses_at_known_time():
    time = [index * 1e-6 for index in range(11)]
    ramp = [10e3 * t for t in time]                   # 10 mV/us
    assert crossings(time, ramp, 0.035, "rise") == pytest.approx([3.5e-6], abs=1e-12)


def test_pulse_edges_are_told_apart():
    time = [index * 1e-9 for index in range(1000)]
    pulse = [1.2 if 200e-9 <= t < 600e-9 else 0.0 for t in time]
    rises = crossings(time, pulse, 0.6, "rise")
    falls = crossings(time, pulse, 0.6, "fall")
    assert rises == pytest.approx([199.5e-9], abs=1e-12)
    assert falls == pytest.approx([599.5e-9], abs=1e-12)
    width = falls[0] - rises[0]
    assert width == pytest.approx(400e-9, rel=1e-3)
    assert width != pytest.approx(200e-9, rel=0.1)    # a factor of 2 shows


def test_sine_period_from_rising_edges():
    frequency = 40e3
    time = [index * 1e-7 for index in range(2000)]
    signal = [math.sin(2 * math.pi * frequency * t) for t in time]
    rises = crossings(time, signal, 0.0, "rise")
    assert rises[1] - rises[0] == pytest.approx(1 / frequency, rel=1e-3)


def test_first_after_skips_earlier_edges():
    assert first_after([1.0, 2.0, 3.0], 2.0) == 3.0
    with pytest.raises(EdgeError):
        first_after([1.0, 2.0], 2.5)


# worst of unequal values, either order

def test_worst_keeps_sign_in_both_orders():
    assert worst([0.4, -1.7]) == -1.7
    assert worst([-1.7, 0.4]) == -1.7
    assert worst([2.1, -0.3]) == 2.1
    assert worst([-0.3, 2.1]) == 2.1


# bad input

def test_table_round_trip(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["time", "v(cmp)"], [[0, 0], [1e-6, 1.2], [2e-6, 1.2]])
    table = read_table(path)
    assert table.time == [0, 1e-6, 2e-6]
    assert table.column("V(CMP)") == [0, 1.2, 1.2]


def test_missing_table_fails(tmp_path):
    with pytest.raises(EdgeError, match="no such table"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("time v(cmp)\n0 0\n1e-6 1.2x\n2e-6 1.2\n", "not a number"),
    ("time v(cmp)\n0 0\n1e-6\n2e-6 1.2\n",      "fields"),
    ("0 0\n1e-6 1.2\n2e-6 1.2\n",                "names"),
    ("time v(cmp)\n0 0\n2e-6 1.2\n1e-6 1.2\n",  "backwards"),
    ("time v(cmp)\n0 0\n1e-6 1.2\ninf 1.2\n",   "not finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(EdgeError, match=message):
        read_table(path)


def test_unknown_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["time", "v(cmp)"], [[0, 0], [1e-6, 1.2], [2e-6, 1.2]])
    with pytest.raises(EdgeError, match="no column"):
        read_table(path).column("v(s1)")


def test_bad_direction_fails():
    with pytest.raises(EdgeError):
        crossings([0, 1], [0, 1], 0.5, "up")


@pytest.mark.parametrize("garbled", ["nan", "NaN", "-nan", "inf", "-inf", "Infinity"])
def test_value_that_is_not_finite_fails(tmp_path, garbled):
    path = tmp_path / "run.txt"
    path.write_text(f"time v(cmp)\n0 0\n1e-6 {garbled}\n2e-6 1.2\n")
    with pytest.raises(EdgeError, match="run.txt:3: value is not finite"):
        read_table(path)


@pytest.mark.parametrize("names", ["time v(cmp) v(cmp)", "time v(cmp) V(CMP)", "time time v(cmp)"])
def test_repeated_column_fails(tmp_path, names):
    path = tmp_path / "run.txt"
    path.write_text(f"{names}\n0 0 0\n1e-6 1.2 0\n2e-6 1.2 1.2\n")
    with pytest.raises(EdgeError, match="repeated vector names"):
        read_table(path)
