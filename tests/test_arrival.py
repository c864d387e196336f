import math
import tomllib
from pathlib import Path

import pytest

from afkeep.studies import arrival

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 5e-12
RAMP = 20e-12
PERIOD = 1e-9
HIGH = 300e-12
WIDTH = 250e-12


def row(name):
    rows = tomllib.loads((ROOT / "signoff/afkeep.toml").read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def within(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def pulse(values, start, flat, level=VDD):
    """Raises values to a trapezoid that starts at start, with RAMP edges and flat seconds at level."""
    end = start + 2 * RAMP + flat
    for index in range(max(0, int(start / STEP)), min(len(values), int(end / STEP) + 2)):
        time = index * STEP
        shape = max(0.0, min((time - start) / RAMP, 1.0, (end - time) / RAMP))
        values[index] = max(values[index], level * shape)


def lateness(name):
    """(A late, B late) in seconds for a wave name such as 01_b60."""
    late = name.split("_")[-1]
    if late[0] == "a":
        return float(late[1:]) * 1e-12, 0.0
    if late[0] == "b":
        return 0.0, float(late[1:]) * 1e-12
    return 0.0, 0.0


def table(delays=None, widths=None, bumps=None, drop=(), silent=(), extra=()):
    """Columns of the bench: delays (ps) and widths (s) of the firing output by wave, bumps on the quiet
    rail by wave (share of VDD), waves whose inputs are dropped or whose output stays low, and extra
    input rises (rail, time)."""
    count = int(round((len(arrival.WAVES) + 2) * PERIOD / STEP)) + 1
    columns = {"time": [index * STEP for index in range(count)], "v(vdd)": [VDD] * count}
    for name in (*arrival.INPUTS, *arrival.OUTPUTS):
        columns[name] = [0.0] * count
    for index, name in enumerate(arrival.WAVES):
        start = (index + 1) * PERIOD
        a_late, b_late = lateness(name)
        a_rail, b_rail = arrival.rails(name)
        if name not in drop:
            pulse(columns[a_rail], start + a_late, HIGH)
            pulse(columns[b_rail], start + b_late, HIGH)
        fires, stays = ("v(y)", "v(y_n)") if arrival.code(name) == "11" else ("v(y_n)", "v(y)")
        if name not in silent:
            delay = (delays or {}).get(name, 150.0) * 1e-12
            pulse(columns[fires], start + max(a_late, b_late) + delay, (widths or {}).get(name, WIDTH))
        if name in (bumps or {}):
            pulse(columns[stays], start + 200e-12, 0.0, bumps[name] * VDD)
    for rail, time in extra:
        pulse(columns[rail], time, HIGH)
    return columns


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][index]:.9e}" for name in names)
                                  for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_clean_waves_give_their_delays_and_lateness():
    found = arrival.figures(table())
    for name in arrival.MEASURED:
        a_late, b_late = lateness(name)
        assert found[f"delay_{name}_ps"] == pytest.approx(150, abs=1e-6)
        assert found[f"skew_{name}_ps"] == pytest.approx((a_late - b_late) * 1e12, abs=1e-6)
    assert found["spread_y_ps"] == pytest.approx(0, abs=1e-6)
    assert found["spread_yn_ps"] == pytest.approx(0, abs=1e-6)
    assert found["quiet_fraction"] == 0
    assert not any(name.startswith("delay_prime") for name in found)


@pytest.mark.parametrize("first, second", [(140.0, 190.0), (190.0, 140.0)])
def test_longest_and_shortest_y_are_taken_in_either_order(first, second):
    found = arrival.figures(table({"11_a30": first, "11_b100": second}))
    assert found["delay_max_y_ps"] == pytest.approx(190)
    assert found["delay_min_y_ps"] == pytest.approx(140)
    assert found["spread_y_ps"] == pytest.approx(50)
    assert found["spread_yn_ps"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(60.0, 180.0), (180.0, 60.0)])
def test_longest_and_shortest_y_n_are_taken_in_either_order(first, second):
    found = arrival.figures(table({"00_a100": first, "01_b60": second}))
    assert found["delay_max_yn_ps"] == pytest.approx(180)
    assert found["delay_min_yn_ps"] == pytest.approx(60)
    assert found["spread_yn_ps"] == pytest.approx(120)
    assert found["spread_y_ps"] == pytest.approx(0, abs=1e-6)


def test_an_output_ahead_of_the_later_input_gives_a_negative_delay():
    found = arrival.figures(table({"10_a100": -40.0}))
    assert found["delay_10_a100_ps"] == pytest.approx(-40)
    assert found["delay_min_yn_ps"] == pytest.approx(-40)
    assert found["spread_yn_ps"] == pytest.approx(190)


def test_priming_waves_stay_out_of_the_spread():
    found = arrival.figures(table({"prime_11": 400.0, "prime_00": 20.0}))
    assert found["spread_y_ps"] == pytest.approx(0, abs=1e-6)
    assert found["spread_yn_ps"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.11), (0.11, 0.05)])
def test_the_highest_quiet_level_is_taken_in_either_order(first, second):
    found = arrival.figures(table(bumps={"01_a30": first, "11_b60": second}))
    assert found["quiet_fraction"] == pytest.approx(0.11)


def test_a_quiet_level_just_past_the_row_is_printed_as_it_is(tmp_path, capsys):
    spec = row("arrival_quiet")
    assert spec["figure"] == "arrival.quiet_fraction"
    inside = arrival.figures(table(bumps={"10_b30": spec["max"] - 0.001}))["quiet_fraction"]
    assert within(spec, inside)
    path = write(tmp_path / "arrival.data", table(bumps={"10_b30": spec["max"] + 0.001}))
    assert arrival.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["quiet_fraction"]) == pytest.approx(spec["max"] + 0.001)
    assert not within(spec, float(printed["quiet_fraction"]))


@pytest.mark.parametrize("output", ["y", "yn"])
def test_spread_rows_apply_no_limit(output):
    for suffix in ("spread", "delay_max", "delay_min"):
        spec = row(f"arrival_{suffix}_{output}")
        assert spec["figure"] == f"arrival.{suffix}_{output}_ps"
        assert spec["stretch"] is True
        assert "min" not in spec and "max" not in spec


@pytest.mark.parametrize("first, second", [(250e-12, 600e-12), (600e-12, 250e-12)])
def test_the_shortest_gap_before_the_next_wave_is_taken_in_either_order(first, second):
    found = arrival.figures(table(widths={"00_together": first, "01_together": second}))
    assert found["gap_min_ps"] == pytest.approx((PERIOD - 150e-12 - RAMP - 600e-12) * 1e12)


def test_reads_the_file_that_wrdata_writes(tmp_path, capsys):
    path = write(tmp_path / "arrival.data", table({"11_a60": 170.0}))
    assert arrival.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_11_a60_ps"]) == pytest.approx(170, abs=0.01)
    summary = {f"{figure}_{output}_ps" for figure in ("delay_max", "delay_min", "spread") for output in ("y", "yn")}
    per_wave = {f"{kind}_{name}_ps" for kind in ("delay", "skew") for name in arrival.MEASURED}
    assert set(printed) == summary | per_wave | {"quiet_fraction", "gap_min_ps"}


def test_takes_the_data_from_the_run_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path / "arrival.data", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert arrival.main([]) == 0
    assert "spread_yn_ps = " in capsys.readouterr().out


def test_missing_file_names_it_and_prints_no_figure(tmp_path, capsys):
    assert arrival.main([str(tmp_path / "arrival.data")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "arrival.data" in captured.err


def test_missing_column_is_named(tmp_path, capsys):
    columns = table()
    del columns["v(b_n)"]
    assert arrival.main([str(write(tmp_path / "arrival.data", columns))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no column v(b_n)" in captured.err


def test_garbled_line_is_named(tmp_path, capsys):
    path = write(tmp_path / "arrival.data", table())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert arrival.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 6: cannot read" in captured.err


def test_a_value_that_is_not_a_number_is_named(tmp_path):
    path = write(tmp_path / "arrival.data", table())
    lines = path.read_text().splitlines()
    words = lines[7].split()
    words[-1] = "nan"
    lines[7] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(arrival.FigureError, match="line 8: a value is not finite"):
        arrival.read(path)


def test_short_line_is_named(tmp_path):
    path = write(tmp_path / "arrival.data", table())
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(arrival.FigureError, match="line 4: 7 values for 8 columns"):
        arrival.read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "arrival.data"
    path.write_text("")
    with pytest.raises(arrival.FigureError, match="empty"):
        arrival.read(path)


def test_time_that_goes_back_fails(tmp_path):
    columns = table()
    columns["time"][10] = columns["time"][9]
    with pytest.raises(arrival.FigureError, match="time does not increase"):
        arrival.read(write(tmp_path / "arrival.data", columns))


def test_a_missing_wave_fails():
    with pytest.raises(arrival.FigureError, match="58 input rises through VDD/2 where the 30 waves need 60"):
        arrival.figures(table(drop={"01_together"}))


def test_a_missing_last_wave_fails():
    with pytest.raises(arrival.FigureError, match="58 input rises"):
        arrival.figures(table(drop={"11_b100"}))


def test_an_input_rise_after_the_last_wave_fails():
    late = (len(arrival.WAVES) + 1) * PERIOD + 500e-12
    with pytest.raises(arrival.FigureError, match="61 input rises"):
        arrival.figures(table(extra=[("v(a)", late)]))


def test_a_wave_on_the_wrong_rail_is_named():
    columns = table(drop={"01_a60"})
    start = (arrival.WAVES.index("01_a60") + 1) * PERIOD
    pulse(columns["v(a)"], start + 60e-12, HIGH)
    pulse(columns["v(b)"], start, HIGH)
    with pytest.raises(arrival.FigureError, match=r"wave 12 \(01_a60\) needs rises of v\(a_n\) and v\(b\), "
                                                  r"found v\(b\) and v\(a\)"):
        arrival.figures(columns)


def test_an_output_that_never_fires_is_named():
    with pytest.raises(arrival.FigureError, match=r"wave 17 \(10_together\): v\(y_n\) never rises"):
        arrival.figures(table(silent={"10_together"}))


def test_an_output_that_fires_twice_fails():
    columns = table()
    start = (arrival.WAVES.index("11_a60") + 1) * PERIOD
    pulse(columns["v(y)"], start + 700e-12, 50e-12)
    with pytest.raises(arrival.FigureError, match=r"\(11_a60\): v\(y\) rises 2 times"):
        arrival.figures(columns)


def test_an_output_still_high_at_the_next_wave_fails():
    with pytest.raises(arrival.FigureError, match=r"\(00_a60\): v\(y_n\) does not fall before the next wave"):
        arrival.figures(table(widths={"00_a60": 900e-12}))
