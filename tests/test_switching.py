# ---------------------------------------------------------------------------
# test_switching.py    switching figures on a synthetic conversion
# ---------------------------------------------------------------------------

import pytest

from tayra.conversion import Conversion, conversions, main
from tayra.edges import EdgeError, Table, read_table
from tayra.switching import (SOURCE_DRAIN_COLUMNS, break_windows, events, figures, kick_v,
                             source_drain_min_v, stray_v, vbe2_dip_v, vbe2_settle_v)

STEP = 10e-9
HIGH = 3.0
CLOCK = 125e-9

# C1 start, C1 trip, C2 start, C2 trip of each conversion
TIMES = [(20e-6, 80e-6, 100e-6, 150e-6), (170e-6, 230e-6, 250e-6, 300e-6)]
END = 320e-6

STRAY_ENTRY = 0.08      # V, IS against V_BE1 in the break before C1
STRAY_LEAVE = 0.15      # V, in the break after the C1 trip
STRAY_OUTSIDE = 0.5     # V, away from every break, which must not count
DIP = 0.012             # V, V_BE2 below its Phi2 level after the C1 trip
SETTLE_SLOPE = 5.0      # V/s over Phi3, so 10 uV in 2 us
STARTUP_KICK = 0.1      # V on PB before the first conversion, which must not count


def inside(t, start, end):
    return start <= t < end


DROOP = 0.002           # V, a supply droop that PB and PC follow, which must not count
INJECTION = 0.001       # V on V_BE2 as S3 reaches for V_C2, which must not count
SOURCE_DRAIN = 0.45     # V across every unit source away from the C1 trips
STARTUP_SOURCE_DRAIN = 0.02  # V before the first conversion, which must not count
SOURCE_DRAIN_DIP = {"sd_i": 0.25}  # V at the end of the first C1 ramp


def write(path, pb_kick=0.002, pc_kick=0.003, source_drain_dip=None):
    dip = SOURCE_DRAIN_DIP if source_drain_dip is None else source_drain_dip
    rows = []
    index = 0
    while index * STEP <= END:
        t = index * STEP
        index += 1
        s1 = s2 = HIGH
        st0, st1, st2 = HIGH, 0.0, 0.0
        cmp = ka = mux = chop = 0.0
        is_offset = STRAY_OUTSIDE
        vbe2 = 0.56
        supply = 3.0
        pb, pc = 2.0, 1.9
        source_drain = {name: SOURCE_DRAIN for name in SOURCE_DRAIN_COLUMNS}
        if t < 10e-6:
            source_drain = {name: STARTUP_SOURCE_DRAIN for name in SOURCE_DRAIN_COLUMNS}
        if inside(t, TIMES[0][1] - 1e-6, TIMES[0][1]):
            source_drain.update(dip)
        if inside(t, 40e-6, 45e-6):
            supply -= DROOP
            pb -= DROOP
            pc -= DROOP
        if t < 10e-6:
            pb += STARTUP_KICK
        for number, (c1, trip1, c2, trip2) in enumerate(TIMES):
            if inside(t, c1 - 2 * CLOCK, trip1 + 3 * CLOCK):
                ka = HIGH
            if inside(t, trip1 + 3 * CLOCK, trip2 + 3 * CLOCK):
                mux = HIGH
            if number % 2 and inside(t, c1 - 3 * CLOCK, trip2 + 3 * CLOCK):
                chop = HIGH
            if inside(t, c1 - 2 * CLOCK, c1 - CLOCK):
                st0 = 0.0
                is_offset = STRAY_ENTRY
            if inside(t, c1 - CLOCK, trip1 + 2 * CLOCK):
                st0, st1 = 0.0, HIGH
            if inside(t, trip1 + 2 * CLOCK, trip1 + 3 * CLOCK):
                st0 = 0.0
                is_offset = STRAY_LEAVE
            if inside(t, c2 - 2 * CLOCK, c2 - CLOCK):
                st2 = HIGH
            if inside(t, c2 - CLOCK, trip2 + 3 * CLOCK):
                st0, st2 = 0.0, HIGH
            if inside(t, c1, trip1 + 3 * CLOCK):
                s1 = 0.0
            if inside(t, c2, trip2 + 2 * CLOCK):
                s2 = 0.0
            if inside(t, trip1, trip1 + 0.5e-6) or inside(t, trip2, trip2 + 0.5e-6):
                cmp = 1.2
            if inside(t, c1, trip1):
                vbe2 = 0.52
            if inside(t, trip1, trip1 + 1e-6):
                vbe2 = 0.52 - DIP
            if inside(t, trip1 + 1e-6, c2):
                vbe2 = 0.56 + SETTLE_SLOPE * (t - trip1)
            if inside(t, c2 - 2 * CLOCK, c2):
                vbe2 += INJECTION
            if inside(t, trip1, trip1 + 5e-6):
                pb += pb_kick
            if inside(t, trip2, trip2 + 5e-6):
                pc += pc_kick
        vbe1 = 0.6
        rows.append(" ".join(f"{value:.12e}" for value in
                             (t, s1, s2, cmp, st0, st1, st2, ka, mux, chop,
                              vbe1 + is_offset, vbe1, vbe2, pb, pc, supply,
                              *(source_drain[name] for name in SOURCE_DRAIN_COLUMNS))))
    path.write_text("time s1 s2 cmp st0 st1 st2 ka mux chop is vbe1 vbe2 pb pc supply "
                    + " ".join(SOURCE_DRAIN_COLUMNS) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return read_table(write(tmp_path_factory.mktemp("switching") / "run.txt"))


def test_break_windows_are_the_clocks_with_no_target(table):
    windows = break_windows(table, ["st0", "st1", "st2"])
    assert len(windows) == 4
    for (start, end), (c1, trip1, _, _) in zip(windows[::2], TIMES):
        assert start == pytest.approx(c1 - 2 * CLOCK, abs=2 * STEP)
        assert end - start == pytest.approx(CLOCK, abs=2 * STEP)


def test_stray_is_the_worst_break_and_ignores_the_rest(table):
    windows = break_windows(table, ["st0", "st1", "st2"])
    assert stray_v(table, "is", "vbe1", windows) == pytest.approx(STRAY_LEAVE, abs=1e-9)
    assert stray_v(table, "is", "vbe1", windows[:1]) == pytest.approx(STRAY_ENTRY, abs=1e-9)


def test_stray_keeps_its_size_when_is_lies_below(table):
    windows = break_windows(table, ["st0", "st1", "st2"])
    assert stray_v(table, "vbe1", "is", windows) == pytest.approx(STRAY_LEAVE, abs=1e-9)


def test_no_break_fails(table):
    with pytest.raises(EdgeError):
        stray_v(table, "is", "vbe1", [])


def test_vbe2_dip_below_its_phi2_level(table):
    found = conversions(table, "s1", "s2", "cmp")
    assert vbe2_dip_v(table, found, "vbe2") == pytest.approx(DIP, abs=1e-9)


def test_vbe2_settle_over_the_last_two_microseconds(table):
    found = conversions(table, "s1", "s2", "cmp")
    assert vbe2_settle_v(table, found, "vbe2") == pytest.approx(SETTLE_SLOPE * 2e-6, rel=0.01)


def test_kick_after_an_edge_and_not_before_the_first_conversion(table):
    found = conversions(table, "s1", "s2", "cmp")
    edges = events(table, ["s1", "s2", "st0", "st1", "st2", "cmp"], found[0].start_c1)
    assert kick_v(table, "pb", edges, "supply") == pytest.approx(0.002, abs=1e-9)
    assert kick_v(table, "pc", edges, "supply") == pytest.approx(0.003, abs=1e-9)


def test_kick_is_taken_against_the_supply(table):
    found = conversions(table, "s1", "s2", "cmp")
    edges = [found[0].start_c1 - 1e-6, 40e-6 - 1e-6]
    assert kick_v(table, "pb", edges, "supply") == pytest.approx(0.0, abs=1e-9)
    assert kick_v(table, "pb", edges) == pytest.approx(DROOP, abs=1e-9)


def test_figures_pick_the_larger_kick_in_either_order(tmp_path):
    for pb_kick, pc_kick in ((0.002, 0.003), (0.003, 0.002)):
        table = read_table(write(tmp_path / f"run_{pb_kick}.txt", pb_kick, pc_kick))
        found = conversions(table, "s1", "s2", "cmp")
        assert figures(table, found)["bias_kick_mv"] == pytest.approx(3.0, abs=1e-6)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "run.txt")
    text = path.read_text().replace(" pc ", " pcx ", 1)
    path.write_text(text)
    table = read_table(path)
    found = conversions(table, "s1", "s2", "cmp")
    with pytest.raises(EdgeError, match="no column 'pc'"):
        figures(table, found)


def test_main_without_words_fails_before_printing(tmp_path, capsys):
    path = write(tmp_path / "run.txt")
    assert main([str(path), "--switching"]) == 1
    assert "is_stray_mv" not in capsys.readouterr().out


# worst picks on short hand-made tables, in either order

TICK = 0.1e-6


def hand_table(points, step=TICK, **columns):
    """A table of points samples a step apart, each column a function of time."""
    time = [index * step for index in range(points)]
    names = ("time",) + tuple(columns)
    values = {"time": time}
    values.update({name: [function(t) for t in time] for name, function in columns.items()})
    return Table(names, values)


def steps(levels, default=0.0):
    """A function of time from (start, end, value) intervals."""
    def level(t):
        for start, end, value in levels:
            if start - 1e-12 <= t < end - 1e-12:
                return value
        return default
    return level


@pytest.mark.parametrize("offsets, expected", [
    (((-0.15, 0.02, 0.05), (0.02, 0.08, 0.01)), 0.15),     # first break, first point, below
    (((0.02, 0.03, 0.01), (0.02, 0.05, 0.12)), 0.12),      # last break, last point
    (((0.01, 0.09, 0.02), (0.03, -0.11, 0.02)), 0.11),     # last break, middle point, below
])
def test_stray_is_the_largest_distance_of_any_break(offsets, expected):
    windows = [(0.95e-6, 1.25e-6), (2.95e-6, 3.25e-6)]
    levels = [(start + (number + 0.5) * TICK, start + (number + 1.5) * TICK, offset)
              for (start, _), window_offsets in zip(windows, offsets)
              for number, offset in enumerate(window_offsets)]
    levels.append((2e-6, 2.5e-6, 0.5))                     # outside every break
    table = hand_table(50, vbe1=lambda t: 0.6,
                       **{"is": lambda t, level=steps(levels): 0.6 + level(t)})
    assert stray_v(table, "is", "vbe1", windows) == pytest.approx(expected, abs=1e-12)


CONVERSIONS = [Conversion(1e-6, 3e-6, 8.5e-6, 10e-6), Conversion(11e-6, 13e-6, 18.5e-6, 20e-6)]


@pytest.mark.parametrize("dips", [(0.012, 0.004), (0.004, 0.012)])
def test_vbe2_dip_is_the_deepest_of_either_conversion(dips):
    # each dip is followed by a rise, which must not count
    levels = []
    for conversion, dip in zip(CONVERSIONS, dips):
        levels.append((conversion.end_c1, conversion.end_c1 + 0.5e-6, -dip))
        levels.append((conversion.end_c1 + 1e-6, conversion.end_c1 + 2e-6, 0.02))
    table = hand_table(210, vbe2=lambda t, level=steps(levels): 0.56 + level(t))
    assert vbe2_dip_v(table, CONVERSIONS, "vbe2") == pytest.approx(0.012, abs=1e-12)


@pytest.mark.parametrize("slopes", [(5.0, -2.0), (-2.0, 5.0), (-5.0, 2.0), (2.0, -5.0)])
def test_vbe2_settle_is_the_largest_change_of_either_conversion(slopes):
    def vbe2(t):
        for conversion, slope in zip(CONVERSIONS, slopes):
            if conversion.end_c1 <= t <= conversion.start_c2:
                return 0.56 + slope * (t - conversion.end_c1)
        return 0.56

    reaches = steps([(8e-6, 10e-6, HIGH), (18e-6, 20e-6, HIGH)])
    table = hand_table(210, vbe2=vbe2, st2=reaches)
    assert vbe2_settle_v(table, CONVERSIONS, "vbe2") == pytest.approx(10e-6, rel=1e-6)


def kick_table(levels):
    return hand_table(6000, 10e-9, pb=steps(levels, 2.0))


def test_kick_ends_with_its_window():
    # a move 25 us after the only edge lies outside its 20 us window
    table = kick_table([(5.01e-6, 30e-6, 2.001), (30e-6, 60e-6, 2.005)])
    assert kick_v(table, "pb", [5e-6]) == pytest.approx(0.001, abs=1e-12)


def test_kick_ends_short_of_the_next_edge():
    # each edge moves PB by 2 mV from where the edge before left it, and the
    # move starts 10 ns ahead of the edge's mid-level crossing
    table = kick_table([(4.99e-6, 9.99e-6, 2.002), (9.99e-6, 60e-6, 2.004)])
    assert kick_v(table, "pb", [5e-6, 10e-6]) == pytest.approx(0.002, abs=1e-12)


@pytest.mark.parametrize("kicks", [(0.003, -0.001), (-0.001, 0.003), (-0.003, 0.001)])
def test_kick_is_the_largest_of_either_edge(kicks):
    table = kick_table([(5.01e-6, 8e-6, 2.0 + kicks[0]), (30.01e-6, 33e-6, 2.0 + kicks[1])])
    assert kick_v(table, "pb", [5e-6, 30e-6]) == pytest.approx(0.003, abs=1e-12)


# units

def test_figures_in_their_units(table):
    found = conversions(table, "s1", "s2", "cmp")
    assert figures(table, found) == pytest.approx({
        "is_stray_mv":    1e3 * STRAY_LEAVE,
        "vbe2_dip_mv":    1e3 * DIP,
        "bias_kick_mv":   3.0,
        "vbe2_settle_uv": 1e6 * SETTLE_SLOPE * 2e-6,
        "source_drain_min_v": 0.25,
    }, rel=0.01)


# headroom of the unit sources

def test_source_drain_is_the_least_over_the_pair(table):
    found = conversions(table, "s1", "s2", "cmp")
    after = found[0].start_c1
    assert source_drain_min_v(table, SOURCE_DRAIN_COLUMNS, after) == pytest.approx(0.25, abs=1e-9)
    assert source_drain_min_v(table, ["sd_q1", "sd_p2"], after) == pytest.approx(0.45, abs=1e-9)
    assert figures(table, found)["source_drain_min_v"] == pytest.approx(0.25, abs=1e-9)


def test_source_drain_before_the_first_conversion_does_not_count(table):
    assert source_drain_min_v(table, SOURCE_DRAIN_COLUMNS, 0.0) == pytest.approx(
        STARTUP_SOURCE_DRAIN, abs=1e-9)


def test_source_drain_picks_the_least_in_either_order(tmp_path):
    for first, last in ((0.31, 0.36), (0.36, 0.31)):
        path = write(tmp_path / f"run_{first}.txt", source_drain_dip={"sd_q1": first, "sd_p2": last})
        table = read_table(path)
        found = conversions(table, "s1", "s2", "cmp")
        assert figures(table, found)["source_drain_min_v"] == pytest.approx(0.31, abs=1e-9)


def test_source_drain_without_columns_fails(table):
    with pytest.raises(EdgeError):
        source_drain_min_v(table, [], 0.0)


def test_source_drain_after_the_run_fails(table):
    with pytest.raises(EdgeError):
        source_drain_min_v(table, SOURCE_DRAIN_COLUMNS, 1.0)


def test_missing_source_drain_column_fails(tmp_path):
    path = write(tmp_path / "run.txt")
    path.write_text(path.read_text().replace(" sd_p2", " sd_p3", 1))
    table = read_table(path)
    found = conversions(table, "s1", "s2", "cmp")
    with pytest.raises(EdgeError, match="no column 'sd_p2'"):
        figures(table, found)
