import re
from pathlib import Path

import pytest

from afkeep.cells import pulse
from afkeep.studies import pulserange

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 1e-12
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def count(end):
    return int(round(end / STEP)) + 1


def square(points, spans, level=VDD):
    """Ideal pulses, each (start, width) in seconds; a crossing falls half a step before each edge."""
    values = [0.0] * points
    for start, width in spans:
        first, last = round(start / STEP), round((start + width) / STEP)
        values[first:last] = [level] * (last - first)
    return values


def columns(end, **waves):
    points = count(end)
    table = {"time": [index * STEP for index in range(points)], "v(vdd)": [VDD] * points}
    for name, spans in waves.items():
        table[f"v({name})"] = square(points, spans)
    return table


def write(path, *tables):
    lines = []
    for table in tables:
        names = list(table)
        lines.append(" ".join(names))
        lines += [" ".join(f"{table[name][index]:.6e}" for name in names) for index in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# pulse_range

RANGE_END = 3e-9
A_SPAN = (0.5e-9, 2e-9)


def range_table(widths):
    waves = {}
    for point, width in enumerate(widths, 1):
        waves[f"a{point}"] = [A_SPAN]
        waves[f"y{point}"] = [(0.6e-9, width * 1e-12)]
    table = columns(RANGE_END, **waves)
    for point in range(1, pulserange.POINTS + 1):
        table[f"v(vpw{point})"] = [0.6 + 0.1 * (point - 1)] * len(table["time"])
    return table


WIDTHS = [700.0, 600.0, 560.0, 540.0, 520.0, 510.0, 500.0]


def test_range_widths_ratio_and_drop():
    found = pulserange.range_figures(range_table(WIDTHS))
    assert [found[f"width_{point}_ps"] for point in range(1, 8)] == pytest.approx(WIDTHS, abs=1e-6)
    assert found["width_ratio"] == pytest.approx(1.4)
    assert found["width_drop_ps"] == pytest.approx(-10)
    assert found["vpw_1"] == pytest.approx(0.6)
    assert found["vpw_7"] == pytest.approx(1.2)


def test_a_ratio_just_below_the_row_prints_as_it_is(tmp_path, capsys):
    widths = [1399.0, 1300.0, 1200.0, 1150.0, 1100.0, 1050.0, 1000.0]
    assert pulserange.main(["pulse_range", str(write(tmp_path / "pulse_range.data", range_table(widths)))]) == 0
    assert printed(capsys)["width_ratio"] == "1.399"


def test_a_width_that_falls_by_one_picosecond_gives_a_positive_drop():
    widths = [700.0, 600.0, 560.0, 561.0, 520.0, 510.0, 500.0]
    assert pulserange.range_figures(range_table(widths))["width_drop_ps"] == pytest.approx(1)


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_the_largest_drop_is_taken_in_either_order(first, second):
    widths = [600.0, 600.0 + first, 560.0, 560.0 + second, 520.0, 510.0, 500.0]
    assert pulserange.range_figures(range_table(widths))["width_drop_ps"] == pytest.approx(7)


def test_a_pulse_that_lasts_until_a_falls_fails():
    table = range_table(WIDTHS)
    table["v(y4)"] = square(len(table["time"]), [(0.6e-9, 2.2e-9)])
    with pytest.raises(pulserange.FigureError, match="v\\(y4\\) lasts until A falls"):
        pulserange.range_figures(table)


def test_a_missing_range_pulse_fails():
    table = range_table(WIDTHS)
    table["v(y2)"] = [0.0] * len(table["time"])
    with pytest.raises(pulserange.FigureError, match="v\\(y2\\) never rises"):
        pulserange.range_figures(table)


# pulse_excess

TRAIN_STARTS = (0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9, 15.6e-9, 18.7e-9, 21.8e-9)
TRAIN_SHAPES = ((150e-12, 1.0e-9), (200e-12, 1.0e-9), (500e-12, 1.0e-9),
                (150e-12, 0.7e-9), (200e-12, 0.7e-9), (500e-12, 0.7e-9), (5e-9, 5.5e-9))
EXCESS_END = 33e-9
DELAY = 50e-12


def a_pulses():
    spans = []
    for start, (width, period), (_, rises) in zip(TRAIN_STARTS, TRAIN_SHAPES, pulserange.TRAINS):
        spans += [(start + index * period, width) for index in range(rises)]
    return spans


def excess_table(changes=None):
    """Each Y follows A by DELAY and is 10 ps shorter; changes maps (bias, pulse index) to a Y width."""
    changes = changes or {}
    waves = {"a": a_pulses()}
    for bias in pulserange.BIASES:
        waves[f"y_{bias}"] = [(start + DELAY, changes.get((bias, index), width - 10e-12))
                              for index, (start, width) in enumerate(a_pulses())]
    return columns(EXCESS_END, **waves)


def test_y_shorter_than_a_gives_a_negative_excess():
    found = pulserange.excess_figures(excess_table())
    for bias in pulserange.BIASES:
        assert found[f"excess_{bias}_ps"] == pytest.approx(-10)
        assert found[f"excess_{bias}_a5000_t5500_ps"] == pytest.approx(-10)


def test_y_one_picosecond_longer_than_a_is_reported(tmp_path, capsys):
    table = excess_table({("low", 13): 201e-12})
    assert pulserange.main(["pulse_excess", str(write(tmp_path / "pulse_excess.data", table))]) == 0
    found = printed(capsys)
    assert float(found["excess_low_ps"]) == pytest.approx(1)
    assert float(found["excess_low_a200_t700_ps"]) == pytest.approx(1)
    assert float(found["excess_low_a_width_ps"]) == pytest.approx(200)
    assert float(found["excess_low_period_ps"]) == pytest.approx(700)
    assert float(found["excess_high_ps"]) == pytest.approx(-10)


@pytest.mark.parametrize("early, late", [(3e-12, 5e-12), (5e-12, 3e-12)])
def test_the_largest_excess_and_its_train_are_taken_in_either_order(early, late):
    # pulse 1 is in the first train (150 ps every 1.0 ns), pulse 16 in the sixth (500 ps every 0.7 ns)
    found = pulserange.excess_figures(excess_table({("off", 1): 150e-12 + early, ("off", 16): 500e-12 + late}))
    assert found["excess_off_ps"] == pytest.approx(5)
    if late > early:
        assert (found["excess_off_a_width_ps"], found["excess_off_period_ps"]) == pytest.approx((500, 700))
    else:
        assert (found["excess_off_a_width_ps"], found["excess_off_period_ps"]) == pytest.approx((150, 1000))


def test_y_held_over_the_next_rise_of_a_counts_to_its_fall():
    # the second pulse of the sixth train runs on to 100 ps after the third A has fallen, so the
    # second A gives 750 ps and the third, which finds Y still high, 100 ps
    table = excess_table()
    spans = [(start + DELAY, width - 10e-12) for start, width in a_pulses()]
    spans[16] = (spans[16][0], 20.1e-9 + 500e-12 + 100e-12 - spans[16][0])
    del spans[17]
    table["v(y_high)"] = square(len(table["time"]), spans)
    found = pulserange.excess_figures(table)
    assert found["excess_high_a500_t700_ps"] == pytest.approx(750, abs=1)
    assert found["excess_high_ps"] == pytest.approx(found["excess_high_a500_t700_ps"])


def test_a_second_pulse_within_one_a_counts_from_the_first_rise_to_the_last_fall():
    table = excess_table()
    spans = [(start + DELAY, width - 10e-12) for start, width in a_pulses()]
    spans.append((9.1e-9, 40e-12))
    table["v(y_low)"] = square(len(table["time"]), spans)
    found = pulserange.excess_figures(table)
    assert found["excess_low_a500_t1000_ps"] == pytest.approx(90, abs=1)


def test_a_missing_pulse_on_y_fails():
    table = excess_table()
    spans = [(start + DELAY, width - 10e-12) for start, width in a_pulses()]
    del spans[4]
    table["v(y_off)"] = square(len(table["time"]), spans)
    with pytest.raises(pulserange.FigureError, match="no pulse on v\\(y_off\\) for rise 2 of train a200_t1000"):
        pulserange.excess_figures(table)


def test_a_last_pulse_that_never_ends_fails():
    table = excess_table({("high", 19): 7e-9})
    with pytest.raises(pulserange.FigureError, match="last pulse of v\\(y_high\\) does not end"):
        pulserange.excess_figures(table)


def test_a_missing_rise_of_a_fails():
    table = excess_table()
    table["v(a)"] = square(len(table["time"]), a_pulses()[:-1])
    with pytest.raises(pulserange.FigureError, match="v\\(a\\) does not rise and fall 20 times"):
        pulserange.excess_figures(table)


# pulse_min

MIN_END = 1.5e-9
A_START = 0.3e-9


def min_run(a_width, y_peak=VDD, z_peaks=(VDD,), y_pulses=1):
    table = columns(MIN_END, a=[(A_START, a_width)])
    points = len(table["time"])
    spans = [(A_START + DELAY + index * 400e-12, min(a_width, 300e-12)) for index in range(y_pulses)]
    table["v(y)"] = square(points, spans, y_peak)
    table["v(z)"] = [0.0] * points
    for index, level in enumerate(z_peaks):
        table["v(z)"][800 + 50 * index] = level
    return table


def search(peaks, start=50e-12):
    return [min_run(start + index * 5e-12, z_peaks=(level * VDD,)) for index, level in enumerate(peaks)]


FIRES = [0.0, 0.2, 0.6, 0.95, 1.0, 1.0]


def test_minimum_runt_and_search_figures():
    found = pulserange.minimum_figures([min_run(150e-12), min_run(105e-12, y_peak=0.7 * VDD, z_peaks=(0.0,))],
                                       search(FIRES))
    assert found["min_a_width_ps"] == pytest.approx(150)
    assert found["min_pulses"] == 1
    assert found["min_launch_fraction"] == pytest.approx(1)
    assert found["runt_a_width_ps"] == pytest.approx(105)
    assert found["runt_peak_fraction"] == pytest.approx(0.7)
    assert found["runt_launch_fraction"] == 0
    assert found["fire_a_width_ps"] == pytest.approx(65)


def test_a_launch_just_below_the_row_prints_as_it_is(tmp_path, capsys):
    runs = write(tmp_path / "pulse_min.data", min_run(150e-12, z_peaks=(0.899 * VDD,)), min_run(105e-12))
    steps = write(tmp_path / "pulse_search.data", *search(FIRES))
    assert pulserange.main(["pulse_min", str(runs), str(steps)]) == 0
    found = printed(capsys)
    assert found["min_launch_fraction"] == "0.899"
    assert found["min_pulses"] == "1"


def test_a_step_just_below_full_does_not_fire():
    assert pulserange.minimum_figures([min_run(150e-12), min_run(105e-12)],
                                      search([0.0, 0.899, 0.9, 1.0]))["fire_a_width_ps"] == pytest.approx(60)


@pytest.mark.parametrize("peaks", [(0.5 * VDD, 0.95 * VDD), (0.95 * VDD, 0.5 * VDD)])
def test_the_highest_launch_level_is_taken_in_either_order(peaks):
    found = pulserange.minimum_figures([min_run(150e-12, z_peaks=peaks), min_run(105e-12)], search(FIRES))
    assert found["min_launch_fraction"] == pytest.approx(0.95)


@pytest.mark.parametrize("peaks", [[0.0, 0.95, 0.3, 1.0, 1.0], [0.0, 0.3, 0.95, 1.0, 1.0]])
def test_the_search_takes_the_narrowest_width_above_which_every_step_fires(peaks):
    found = pulserange.minimum_figures([min_run(150e-12), min_run(105e-12)], search(peaks))
    assert found["fire_a_width_ps"] == pytest.approx(60 if peaks[2] > peaks[1] else 65)


def test_two_pulses_at_the_minimum_are_counted():
    found = pulserange.minimum_figures([min_run(150e-12, y_pulses=2), min_run(105e-12)], search(FIRES))
    assert found["min_pulses"] == 2


def test_a_search_whose_widest_step_does_not_fire_fails():
    with pytest.raises(pulserange.FigureError, match="the widest searched, does not fire"):
        pulserange.minimum_figures([min_run(150e-12), min_run(105e-12)], search([0.0, 0.5, 0.899]))


def test_a_search_whose_narrowest_step_fires_fails():
    with pytest.raises(pulserange.FigureError, match="the narrowest searched, already fires"):
        pulserange.minimum_figures([min_run(150e-12), min_run(105e-12)], search([0.95, 1.0, 1.0]))


def test_a_search_whose_width_does_not_grow_fails():
    steps = search(FIRES)
    steps[2], steps[3] = steps[3], steps[2]
    with pytest.raises(pulserange.FigureError, match="does not grow"):
        pulserange.minimum_figures([min_run(150e-12), min_run(105e-12)], steps)


def test_a_missing_run_of_the_minimum_fails(tmp_path, capsys):
    runs = write(tmp_path / "pulse_min.data", min_run(150e-12))
    steps = write(tmp_path / "pulse_search.data", *search(FIRES))
    assert pulserange.main(["pulse_min", str(runs), str(steps)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pulse_min.data: 1 runs where the deck writes two" in captured.err


def test_the_minimum_reads_both_files_from_the_run_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path / "pulse_min.data", min_run(150e-12), min_run(105e-12))
    write(tmp_path / "pulse_search.data", *search(FIRES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulserange.main(["pulse_min"]) == 0
    assert float(printed(capsys)["fire_a_width_ps"]) == pytest.approx(65)


def test_a_missing_search_file_is_named(tmp_path, capsys, monkeypatch):
    write(tmp_path / "pulse_min.data", min_run(150e-12), min_run(105e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulserange.main(["pulse_min"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pulse_search.data" in captured.err


# pulse_edges

RAMPS = (0.375e-9, 1.25e-9, 3.75e-9)
HOLD = 1e-9
EDGE_STARTS = (0.5e-9, 3.25e-9, 7.75e-9)
EDGES_END = 17.25e-9


def trapezoids(times):
    values = []
    for time in times:
        level = 0.0
        for start, ramp in zip(EDGE_STARTS, RAMPS):
            rise = min(max((time - start) / ramp, 0.0), 1.0)
            fall = min(max((time - start - ramp - HOLD) / ramp, 0.0), 1.0)
            level += VDD * (rise - fall)
        values.append(level)
    return values


def edge_table(extra=None, bumps=None):
    """One pulse on each Y half way up each rise of A; extra adds (bias, start) pulses, bumps (time, level) on y_low."""
    spans = [(start + ramp / 2, 300e-12) for start, ramp in zip(EDGE_STARTS, RAMPS)]
    waves = {f"y_{bias}": spans + [(start, 100e-12) for name, start in extra or [] if name == bias]
             for bias in pulserange.EDGE_BIASES}
    table = columns(EDGES_END, **waves)
    table["v(a)"] = trapezoids(table["time"])
    for time, level in bumps or []:
        table["v(y_low)"][round(time / STEP)] = level
    return table


def test_one_pulse_for_each_rise_and_none_on_the_falls():
    found = pulserange.edge_figures(edge_table())
    for edge in pulserange.EDGES:
        for bias in pulserange.EDGE_BIASES:
            assert found[f"pulses_rise_{edge}_{bias}"] == 1
            assert found[f"pulses_fall_{edge}_{bias}"] == 0
            assert found[f"fall_peak_{edge}_{bias}_fraction"] == 0


def test_a_pulse_on_a_slow_fall_and_a_second_on_a_rise_are_counted(tmp_path, capsys):
    # the third A rises from 7.75 ns to 11.5 ns and falls from 12.5 ns to 16.25 ns
    table = edge_table(extra=[("low", 14e-9), ("high", 10.5e-9)])
    assert pulserange.main(["pulse_edges", str(write(tmp_path / "pulse_edges.data", table))]) == 0
    found = printed(capsys)
    assert found["pulses_fall_e3000_low"] == "1"
    assert found["pulses_rise_e3000_low"] == "1"
    assert found["pulses_rise_e3000_high"] == "2"
    assert found["pulses_fall_e3000_high"] == "0"
    assert found["fall_peak_e3000_low_fraction"] == "1"


@pytest.mark.parametrize("bumps", [[(2.0e-9, 0.05 * VDD), (2.5e-9, 0.45 * VDD)],
                                   [(2.0e-9, 0.45 * VDD), (2.5e-9, 0.05 * VDD)]])
def test_the_highest_level_on_a_fall_is_taken_in_either_order(bumps):
    found = pulserange.edge_figures(edge_table(bumps=bumps))
    assert found["fall_peak_e300_low_fraction"] == pytest.approx(0.45)
    assert found["pulses_fall_e300_low"] == 0


def test_a_missing_edge_of_a_fails():
    table = edge_table()
    table["v(a)"] = [level if time < 7e-9 else 0.0 for time, level in zip(table["time"], table["v(a)"])]
    with pytest.raises(pulserange.FigureError, match="rises through 10 % 2 times"):
        pulserange.edge_figures(table)


# reading

def test_missing_file_names_it_and_prints_no_figure(tmp_path, capsys):
    assert pulserange.main(["pulse_edges", str(tmp_path / "pulse_edges.data")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pulse_edges.data" in captured.err


def test_missing_column_is_named(tmp_path, capsys):
    table = range_table(WIDTHS)
    del table["v(vpw5)"]
    assert pulserange.main(["pulse_range", str(write(tmp_path / "pulse_range.data", table))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 1: no column v(vpw5)" in captured.err


def test_garbled_line_is_named(tmp_path, capsys):
    path = write(tmp_path / "pulse_excess.data", excess_table())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pulserange.main(["pulse_excess", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 6: cannot read" in captured.err


def test_garbled_line_in_a_later_run_is_named(tmp_path):
    path = write(tmp_path / "pulse_search.data", *search(FIRES[:3]))
    lines = path.read_text().splitlines()
    number = 2 * (count(MIN_END) + 1) + 3
    lines[number - 1] = lines[number - 1] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulserange.FigureError, match=f"line {number}: 6 values for 5 columns"):
        pulserange.read(path, pulserange.MIN_COLUMNS)


def test_a_value_that_is_not_finite_fails(tmp_path):
    path = write(tmp_path / "pulse_range.data", range_table(WIDTHS))
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[2] = "nan"
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulserange.FigureError, match="line 4: a value is not finite"):
        pulserange.read(path, pulserange.RANGE_COLUMNS)


def test_values_without_column_names_fail(tmp_path):
    path = write(tmp_path / "pulse_edges.data", edge_table())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(pulserange.FigureError, match="line 1: values before the line of column names"):
        pulserange.read(path, pulserange.EDGE_COLUMNS)


def test_two_runs_where_the_deck_writes_one_fail(tmp_path):
    path = write(tmp_path / "pulse_range.data", range_table(WIDTHS), range_table(WIDTHS))
    with pytest.raises(pulserange.FigureError, match="2 runs where the deck writes one"):
        pulserange.read_one(path, pulserange.RANGE_COLUMNS)


def test_time_that_goes_back_in_a_run_fails(tmp_path):
    runs = search(FIRES[:3])
    runs[1]["time"][10] = runs[1]["time"][9]
    with pytest.raises(pulserange.FigureError, match="run 2: time does not increase"):
        pulserange.read(write(tmp_path / "pulse_search.data", *runs), pulserange.MIN_COLUMNS)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "pulse_edges.data"
    path.write_text("\n")
    with pytest.raises(pulserange.FigureError, match="empty"):
        pulserange.read(path, pulserange.EDGE_COLUMNS)


def test_an_unknown_bench_is_refused(capsys):
    assert pulserange.main(["pulse"]) == 2
    assert "usage" in capsys.readouterr().err


# the decks' copy of the minimum width of A

def deck_value(deck, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\d+(?:\.\d*)?)([fpnu]?)\s*$", deck.read_text())
    assert len(found) == 1, f"{deck.name} sets {name} {len(found)} times"
    number, prefix = found[0]
    return float(number) * PREFIXES.get(prefix, 1.0)


@pytest.mark.parametrize("deck", ["pulse_excess.sp", "pulse_min.sp"])
def test_the_deck_carries_the_stated_minimum_width_of_a(deck):
    assert deck_value(ROOT / "benches" / deck, "min_a_width") == pytest.approx(pulse.MIN_A_WIDTH, rel=1e-9)


def test_a_deck_with_another_minimum_is_caught(tmp_path):
    deck = tmp_path / "pulse_min.sp"
    deck.write_text((ROOT / "benches" / "pulse_min.sp").read_text().replace(".param min_a_width=", ".param min_a_width=1"))
    assert deck_value(deck, "min_a_width") != pytest.approx(pulse.MIN_A_WIDTH, rel=1e-9)
