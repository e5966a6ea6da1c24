# ---------------------------------------------------------------------------
# test_reading.py    readings and shifts on known duties
# ---------------------------------------------------------------------------

import pytest

from tayra.edges import EdgeError
from tayra.reading import NOMINAL_DUTY_27C, main, sensitivity_c_per_v, shift_c, untrimmed_c

from test_conversion import PHASES, synthetic

DUTY_27C = 0.46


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


def test_ripple_shift_from_tables(tmp_path, capsys):
    clean = synthetic(tmp_path / "clean.txt", PHASES[:2], 0.0, 1.0)
    rippled = synthetic(tmp_path / "rippled.txt", [(60e-6, 51.3e-6), (60.4e-6, 50.9e-6)], 0.0, 1.0)
    assert main(["ripple", str(clean), str(rippled)]) == 0
    out = capsys.readouterr().out
    shift = float(out.split("shift_c = ")[1])
    duty_clean = (51 + 50.6) / (60 + 60.4 + 51 + 50.6)
    duty_rippled = (51.3 + 50.9) / (60 + 60.4 + 51.3 + 50.9)
    assert shift == pytest.approx(300.15 * (duty_rippled - duty_clean) / duty_clean, rel=0.01)


def test_supply_needs_one_vdd_per_table(tmp_path, capsys):
    table = synthetic(tmp_path / "a.txt", PHASES[:2], 0.0, 1.0)
    assert main(["supply", str(table), str(table), "--vdd", "2.2"]) == 1
    assert "sensitivity_c_per_v" not in capsys.readouterr().out


def test_missing_table_fails(tmp_path, capsys):
    assert main(["mismatch", str(tmp_path / "absent.txt"), "--pairs", "9"]) == 1
    assert "reading_c" not in capsys.readouterr().out


def test_wrong_pair_count_fails(tmp_path, capsys):
    table = synthetic(tmp_path / "a.txt", PHASES, 0.0, 1.0)
    assert main(["mismatch", str(table), "--pairs", "9"]) == 1
    assert "2 pairs, expected 9" in capsys.readouterr().err
