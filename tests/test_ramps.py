# ---------------------------------------------------------------------------
# test_ramps.py    ramp start against the counted edge, on synthetic ramps
# ---------------------------------------------------------------------------

import pytest

from tayra.conversion import Conversion, main
from tayra.edges import EdgeError, Table, read_table
from tayra.ramps import figures, offsets, ramp_start

SLOPE = 1e4          # 100 nA into 10 pF, V/s
STEP = 50e-9


def ramp(start, edge, trip, slope=SLOPE, held=0.0, step=STEP):
    """A capacitor at held until start (or a transient before the edge),
    rising at slope from start, over edge - 2 us to trip + 2 us."""
    time, values = [], []
    t = edge - 2e-6
    while t <= trip + 2e-6:
        time.append(t)
        value = held if t < start else slope * (t - start)
        # a switching kick after the edge and the trip's jump, which the fit leaves out
        if edge <= t < edge + 1e-6:
            value += 5e-3
        if t >= trip:
            value += 0.5
        values.append(value)
        t += step
    return time, values


@pytest.mark.parametrize("offset", [35e-9, -35e-9, 120e-9, -150e-9])
def test_known_start_offset_both_signs(offset):
    edge, trip = 10e-6, 70e-6
    time, values = ramp(edge + offset, edge, trip)
    found = ramp_start(time, values, edge, trip)
    # within 0.5 ns, so a factor of 2 or a lost sign is caught
    assert found == pytest.approx(offset, abs=0.5e-9)
    assert abs(found - 2 * offset) > 10e-9
    assert abs(found + offset) > 10e-9


def test_start_against_a_level_other_than_zero():
    edge, trip = 10e-6, 60e-6
    time, values = ramp(edge - 80e-9, edge, trip)
    shifted = [value + 0.7 for value in values]
    assert ramp_start(time, shifted, edge, trip, level=0.7) == pytest.approx(-80e-9, abs=0.5e-9)


def test_too_few_points_fail():
    edge, trip = 10e-6, 11e-6
    time, values = ramp(edge, edge, trip, step=100e-9)
    with pytest.raises(EdgeError, match="points on the ramp"):
        ramp_start(time, values, edge, trip)


def test_trip_before_edge_fails():
    time, values = ramp(10e-6, 10e-6, 70e-6)
    with pytest.raises(EdgeError):
        ramp_start(time, values, 70e-6, 10e-6)


def test_falling_ramp_fails():
    time, values = ramp(10e-6, 10e-6, 70e-6)
    with pytest.raises(EdgeError, match="does not rise"):
        ramp_start(time, [-value for value in values], 10e-6, 70e-6)


def two_ramp_table(c1_offsets, c2_offsets, with_vc2=True):
    """A table with vc1, vc2 and vbe2 for conversions whose C1 and C2 ramps
    start at the given offsets from their counted edges."""
    time = [index * STEP for index in range(int(400e-6 / STEP))]
    vbe2 = [0.55 + 1e-3 * (index % 7) for index in range(len(time))]
    vc1 = [0.0] * len(time)
    vc2 = list(vbe2)
    found = []
    begin = 5e-6
    for c1_offset, c2_offset in zip(c1_offsets, c2_offsets):
        start_c1, end_c1 = begin, begin + 60e-6
        start_c2, end_c2 = end_c1 + 20e-6, end_c1 + 20e-6 + 50e-6
        found.append(Conversion(start_c1, end_c1, start_c2, end_c2))
        for index, t in enumerate(time):
            if start_c1 - 1e-6 <= t <= end_c1:
                vc1[index] = max(0.0, SLOPE * (t - start_c1 - c1_offset))
            if start_c2 - 1e-6 <= t <= end_c2:
                vc2[index] = vbe2[index] + max(0.0, 1.1e3 * (t - start_c2 - c2_offset))
        begin = end_c2 + 10e-6
    columns = {"time": time, "vc1": vc1, "vbe2": vbe2}
    names = ["time", "vc1", "vbe2"]
    if with_vc2:
        columns["vc2"] = vc2
        names.append("vc2")
    return Table(tuple(names), columns), found


def test_offsets_of_each_conversion():
    table, found = two_ramp_table([-90e-9, 40e-9], [-150e-9, 6e-9])
    measured = offsets(table, found)
    assert measured[0] == pytest.approx((-90e-9, -150e-9), abs=0.5e-9)
    assert measured[1] == pytest.approx((40e-9, 6e-9), abs=0.5e-9)


@pytest.mark.parametrize("c1, c2", [((-30e-9, 12e-9), (5e-9, -9e-9)),
                                    ((12e-9, -30e-9), (-9e-9, 5e-9))])
def test_worst_of_the_pair_in_both_orders(c1, c2):
    table, found = two_ramp_table(c1, c2)
    result = figures(table, found)
    assert result["ramp_start_c1_ns"] == pytest.approx(30.0, abs=0.5)
    assert result["ramp_start_c1_signed_ns"] == pytest.approx(-30.0, abs=0.5)
    assert result["ramp_start_c2_ns"] == pytest.approx(9.0, abs=0.5)
    assert result["ramp_start_c2_signed_ns"] == pytest.approx(-9.0, abs=0.5)
    assert result["ramp_start_c1_first_ns"] == pytest.approx(c1[0] * 1e9, abs=0.5)
    assert result["ramp_start_c2_second_ns"] == pytest.approx(c2[1] * 1e9, abs=0.5)


def test_measured_pair_is_the_last():
    table, found = two_ramp_table([-200e-9, 3e-9, 4e-9], [-200e-9, 2e-9, -5e-9])
    result = figures(table, found)
    assert result["ramp_start_c1_ns"] == pytest.approx(4.0, abs=0.5)
    assert result["ramp_start_c2_ns"] == pytest.approx(5.0, abs=0.5)


def test_missing_column_fails():
    table, found = two_ramp_table([0.0, 0.0], [0.0, 0.0], with_vc2=False)
    with pytest.raises(EdgeError, match="no column 'vc2'"):
        figures(table, found)


def test_one_conversion_is_not_a_pair():
    table, found = two_ramp_table([0.0], [0.0])
    with pytest.raises(EdgeError):
        figures(table, found)


def test_command_line_without_ramp_columns_fails(tmp_path, capsys):
    # the conversion table of test_conversion carries no vc1 or vc2
    from test_conversion import PHASES, TRUE_DUTY, synthetic
    path = synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 470e-6)
    assert main([str(path), "--ramps"]) == 1
    assert "vc1" in capsys.readouterr().err


def test_command_line_rejects_a_bad_edge_name(tmp_path, capsys):
    from test_conversion import PHASES, TRUE_DUTY, synthetic
    path = synthetic(tmp_path / "run.txt", PHASES, TRUE_DUTY, 470e-6)
    assert main([str(path), "--c2-edge", "st2:up"]) == 1
    assert "st2:up" in capsys.readouterr().err
    assert read_table(path).names[0] == "time"
