# ---------------------------------------------------------------------------
# test_trim.py    two-point trim on known lines
# ---------------------------------------------------------------------------

import pytest

from tayra.trim import Point, TrimError, error_max, errors, fit, main, read_results

KELVIN = 273.15
SLOPE = 1.54e-3                                        # duty per kelvin


def ptat(temp_c, vdd_v=3.0, curvature=0.0):
    kelvin = temp_c + KELVIN
    return SLOPE * kelvin + curvature * (temp_c - 35.0) ** 2


GRID = [-20, 0, 27, 50, 70, 85]


# known lines

def test_straight_line_trims_to_zero():
    points = [Point(t, 3.0, ptat(t)) for t in GRID]
    assert error_max(points) == pytest.approx(0.0, abs=1e-9)


def test_known_curvature_gives_known_error():
    curvature = 1e-7                                   # duty per degC squared
    points = [Point(t, 3.0, ptat(t, curvature=curvature)) for t in GRID]
    # the line through 0 and 70 degC meets the parabola there, so the
    # largest residual is at -20 or 85 degC: c*(t-0)*(t-70)/slope
    expected = max(abs(curvature * t * (t - 70) / SLOPE) for t in GRID)
    assert error_max(points) == pytest.approx(expected, rel=1e-6)


def test_supply_offset_shows_as_error():
    points = [Point(t, 3.0, ptat(t)) for t in GRID]
    points.append(Point(27, 3.6, ptat(27) + 2 * SLOPE))   # 2 degC high
    assert error_max(points) == pytest.approx(2.0, rel=1e-6)
    assert errors(points)[-1][1] > 0


def test_trim_points_in_either_order():
    cold, hot = Point(0, 3.0, ptat(0)), Point(70, 3.0, ptat(70))
    assert fit(cold, hot) == fit(hot, cold)
    line = fit(hot, cold)
    assert line.reading(ptat(27)) == pytest.approx(27.0, abs=1e-9)


def test_swapped_slope_sign_is_caught():
    points = [Point(t, 3.0, 1.0 - ptat(t)) for t in GRID]
    with pytest.raises(TrimError, match="falls with temperature"):
        error_max(points)


def test_slope_off_by_two_is_seen():
    points = [Point(t, 3.0, ptat(t)) for t in GRID]
    doubled = [Point(p.temp_c, p.vdd_v, 2 * p.duty if p.temp_c not in (0, 70) else p.duty)
               for p in points]
    assert error_max(doubled) > 100


# results files

def write(path, text):
    path.write_text(text)
    return path


def test_results_file_round_trip(tmp_path, capsys):
    rows = "".join(f"{t},3.0,{ptat(t):.9f}\n" for t in GRID)
    path = write(tmp_path / "results.csv", "temp_c,vdd_v,duty\n" + rows)
    assert len(read_results(path)) == len(GRID)
    assert main([str(path)]) == 0
    assert "error_max_c = 0.0000" in capsys.readouterr().out


def test_missing_results_file_fails(tmp_path, capsys):
    with pytest.raises(TrimError, match="no such"):
        read_results(tmp_path / "absent.csv")
    assert main([str(tmp_path / "absent.csv")]) == 1
    assert "error_max_c" not in capsys.readouterr().out


def test_garbled_results_file_fails(tmp_path):
    path = write(tmp_path / "results.csv", "temp_c,vdd_v,duty\n0,3.0,0.42\n70,3.0,zero\n")
    with pytest.raises(TrimError, match="not a number"):
        read_results(path)


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path / "results.csv", "t,v,d\n0,3.0,0.42\n")
    with pytest.raises(TrimError, match="first line"):
        read_results(path)


def test_missing_trim_point_fails(tmp_path):
    path = write(tmp_path / "results.csv", "temp_c,vdd_v,duty\n0,3.0,0.42\n27,3.0,0.46\n")
    with pytest.raises(TrimError, match="70"):
        error_max(read_results(path))


def test_duty_out_of_range_fails(tmp_path):
    path = write(tmp_path / "results.csv", "temp_c,vdd_v,duty\n0,3.0,1.42\n")
    with pytest.raises(TrimError, match="outside"):
        read_results(path)


# largest error of either sign, in either order

def offset_points(offsets_c):
    """Points on the straight line, read high or low by the given degC."""
    points = [Point(0, 3.0, ptat(0)), Point(70, 3.0, ptat(70))]
    points += [Point(t, 3.0, ptat(t + offset)) for t, offset in offsets_c]
    return points


@pytest.mark.parametrize("offsets_c", [
    [(27, -2.0), (50, 0.5)],
    [(50, 0.5), (27, -2.0)],
    [(27, 2.0), (50, -0.5)],
    [(50, -0.5), (27, 2.0)],
])
def test_error_max_is_the_largest_of_either_sign(offsets_c):
    assert error_max(offset_points(offsets_c)) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("offsets_c", [[(27, -2.0), (50, 0.5)], [(50, 0.5), (27, -2.0)]])
def test_main_prints_the_largest_error_of_either_sign(tmp_path, capsys, offsets_c):
    rows = "".join(f"{p.temp_c:g},{p.vdd_v:g},{p.duty:.12f}\n" for p in offset_points(offsets_c))
    path = write(tmp_path / "results.csv", "temp_c,vdd_v,duty\n" + rows)
    assert main([str(path)]) == 0
    assert "error_max_c = 2.0000" in capsys.readouterr().out


# garbled results files

@pytest.mark.parametrize("row", ["nan,3.0,0.42", "27,inf,0.42", "27,3.0,nan", "-inf,3.0,0.42"])
def test_value_that_is_not_finite_fails(tmp_path, row):
    path = write(tmp_path / "results.csv", f"temp_c,vdd_v,duty\n0,3.0,0.42\n{row}\n70,3.0,0.53\n")
    with pytest.raises(TrimError, match="results.csv:3: value is not finite"):
        read_results(path)


@pytest.mark.parametrize("second", ["27,3.0,0.465", "27.0,3.00,0.46", "0,3.0,0.43"])
def test_repeated_point_fails(tmp_path, second):
    text = f"temp_c,vdd_v,duty\n0,3.0,0.42\n27,3.0,0.46\n70,3.0,0.53\n{second}\n"
    path = write(tmp_path / "results.csv", text)
    with pytest.raises(TrimError, match="results.csv:5: a second result at"):
        read_results(path)


def test_same_temperature_at_another_supply_is_kept(tmp_path):
    text = "temp_c,vdd_v,duty\n0,3.0,0.42\n27,3.0,0.46\n27,3.6,0.461\n70,3.0,0.53\n"
    assert len(read_results(write(tmp_path / "results.csv", text))) == 4


def test_repeated_trim_point_fails():
    points = [Point(t, 3.0, ptat(t)) for t in GRID] + [Point(70, 3.0, ptat(70.5))]
    with pytest.raises(TrimError, match="2 results at 70 degC and 3 V"):
        error_max(points)


@pytest.mark.parametrize("header", ["temp_c,vdd_v,duty,duty", "temp_c,temp_c,duty"])
def test_repeated_column_fails(tmp_path, header):
    path = write(tmp_path / "results.csv", f"{header}\n0,3.0,0.42,0.42\n")
    with pytest.raises(TrimError, match="first line"):
        read_results(path)
