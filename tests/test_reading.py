# ---------------------------------------------------------------------------
# test_reading.py    readings and shifts on known duties
# ---------------------------------------------------------------------------

import pytest

from tayra.edges import EdgeError
from tayra.reading import main, measured_duty, sensitivity_c_per_v
from tayra.scale import NOMINAL_DUTY_27C, shift_c, untrimmed_c

from test_conversion import PHASES, TRUE_DUTY, synthetic

DUTY_27C = 0.46

# the discarded pair, then the measured one with its own duty
SHIFTED = [(60e-6, 51e-6), (60.4e-6, 50.6e-6), (60e-6, 51.3e-6), (60.4e-6, 50.9e-6)]
SHIFTED_DUTY = (51.3 + 50.9) / (60 + 60.4 + 51.3 + 50.9)
AFTER_PAIRS = 570e-6


def ptat(temp_c):
    return DUTY_27C * (temp_c + 273.15) / 300.15


def test_shift_of_a_ptat_duty_is_its_temperature_change():
    assert shift_c(ptat(30.0), ptat(27.0), 27.0) == pytest.approx(3.0, rel=1e-9)
    assert shift_c(ptat(24.0), ptat(27.0), 27.0) == pytest.approx(-3.0, rel=1e-9)


def test_sensitivity_picks_the_worst_pair_in_any_order():
    # 0.2 degC between 2.2 and 3.0 V, 0.9 degC between 3.0 and 3.6 V
    duties = {2.2: ptat(27.0), 3.0: ptat(27.2), 3.6: ptat(28.1)}
    expected = 0.9 / 0.6
    assert sensitivity_c_per_v(duties, 27.0) == pytest.approx(expected, rel=1e-3)
    reordered = {3.6: ptat(28.1), 2.2: ptat(27.0), 3.0: ptat(27.2)}
    assert sensitivity_c_per_v(reordered, 27.0) == pytest.approx(expected, rel=1e-3)
    assert sensitivity_c_per_v(duties, 27.0) != pytest.approx(expected / 2, rel=0.1)


def test_untrimmed_reading_on_the_nominal_line():
    assert untrimmed_c(NOMINAL_DUTY_27C) == pytest.approx(27.0, abs=1e-9)
    assert untrimmed_c(NOMINAL_DUTY_27C * 310.15 / 300.15) == pytest.approx(37.0, rel=1e-9)


def test_one_supply_is_not_a_sensitivity():
    with pytest.raises(EdgeError):
        sensitivity_c_per_v({3.0: 0.46}, 27.0)


def test_duty_outside_zero_to_one_fails():
    with pytest.raises(EdgeError):
        shift_c(1.2, 0.46, 27.0)


def test_measured_pair_is_the_one_after_the_discarded_pair(tmp_path):
    path = synthetic(tmp_path / "run.txt", SHIFTED, SHIFTED_DUTY, AFTER_PAIRS)
    # step edges sampled every 10 ns put each edge half a step late
    assert measured_duty(path) == pytest.approx(SHIFTED_DUTY, abs=5e-5)
    assert measured_duty(path) != pytest.approx(TRUE_DUTY, abs=5e-4)


def test_word_that_disagrees_with_the_edges_fails(tmp_path):
    counts = (120.4 + 102.2) * 8
    path = synthetic(tmp_path / "run.txt", SHIFTED, SHIFTED_DUTY + 3.0 / counts, AFTER_PAIRS)
    with pytest.raises(EdgeError, match="differs from the edge"):
        measured_duty(path)
    near = synthetic(tmp_path / "near.txt", SHIFTED, SHIFTED_DUTY + 2.0 / counts, AFTER_PAIRS)
    assert measured_duty(near) == pytest.approx(SHIFTED_DUTY, abs=5e-5)


def test_word_over_several_pairs_is_held_to_the_counts_of_one_pair(tmp_path):
    conversions = SHIFTED + SHIFTED[2:]
    counts = (120.4 + 102.2) * 8 * 2
    near = synthetic(tmp_path / "near.txt", conversions, SHIFTED_DUTY + 4.0 / counts, 849e-6)
    assert measured_duty(near, measured=2) == pytest.approx(SHIFTED_DUTY, abs=5e-5)
    far = synthetic(tmp_path / "far.txt", conversions, SHIFTED_DUTY - 6.0 / counts, 849e-6)
    with pytest.raises(EdgeError, match=r"by -2\.9\d counts a pair"):
        measured_duty(far, measured=2)


def test_word_before_the_measured_pair_is_not_taken(tmp_path):
    path = synthetic(tmp_path / "run.txt", SHIFTED, SHIFTED_DUTY, 250e-6)
    with pytest.raises(EdgeError, match="no word"):
        measured_duty(path)


def test_ripple_shift_from_tables(tmp_path, capsys):
    clean = synthetic(tmp_path / "clean.txt", PHASES, TRUE_DUTY, AFTER_PAIRS)
    rippled = synthetic(tmp_path / "rippled.txt", SHIFTED, SHIFTED_DUTY, AFTER_PAIRS)
    assert main(["shift", str(clean), str(rippled)]) == 0
    out = capsys.readouterr().out
    shift = float(out.split("shift_c = ")[1])
    assert shift == pytest.approx(300.15 * (SHIFTED_DUTY - TRUE_DUTY) / TRUE_DUTY, rel=0.01)


def test_supply_needs_one_vdd_per_table(tmp_path, capsys):
    table = synthetic(tmp_path / "a.txt", PHASES, TRUE_DUTY, AFTER_PAIRS)
    assert main(["supply", str(table), str(table), "--vdd", "2.2"]) == 1
    assert "sensitivity_c_per_v" not in capsys.readouterr().out


def test_missing_table_fails(tmp_path, capsys):
    assert main(["mismatch", str(tmp_path / "absent.txt")]) == 1
    assert "reading_c" not in capsys.readouterr().out


def test_too_few_pairs_for_a_dem_cycle_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "a.txt", PHASES, TRUE_DUTY, AFTER_PAIRS)
    text = path.read_text().replace("valid word", "valid_dem word_dem", 1)
    path.write_text(text)
    assert main(["mismatch", str(path)]) == 1
    assert "2 pairs, the discarded one and 9 measured" in capsys.readouterr().err


def test_pair_kind_prints_the_measured_duty(tmp_path, capsys):
    path = synthetic(tmp_path / "run.txt", SHIFTED, SHIFTED_DUTY, AFTER_PAIRS)
    assert main(["pair", str(path)]) == 0
    duty = float(capsys.readouterr().out.split("duty = ")[1])
    assert duty == pytest.approx(SHIFTED_DUTY, abs=5e-5)


@pytest.mark.parametrize("readings_c, expected", [
    ({2.2: 27.0, 3.0: 28.2, 3.6: 28.3}, 1.2 / 0.8),        # worst between the lowest two
    ({2.2: 27.0, 3.0: 25.8, 3.6: 25.9}, 1.2 / 0.8),        # the same, falling
    ({2.2: 27.1, 3.0: 27.0, 3.6: 26.1}, 0.9 / 0.6),        # worst between the highest two, falling
])
def test_sensitivity_is_the_largest_change_of_either_sign(readings_c, expected):
    duties = {vdd: ptat(reading) for vdd, reading in readings_c.items()}
    assert sensitivity_c_per_v(duties, 27.0) == pytest.approx(expected, rel=1e-3)


def test_supply_given_twice_fails(tmp_path, capsys):
    table = synthetic(tmp_path / "a.txt", PHASES, TRUE_DUTY, AFTER_PAIRS)
    assert main(["supply", str(table), str(table), str(table), "--vdd", "2.2", "3.0", "3.0"]) == 1
    captured = capsys.readouterr()
    assert "a supply is given twice" in captured.err
    assert "sensitivity_c_per_v" not in captured.out
