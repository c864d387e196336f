import pytest

from afkeep.studies import pulsefigures

VDD = 1.2
STEP = 1e-12
END = 9e-9
A_RISE, A_FALL = 1e-9, 6e-9


def square(starts_and_widths, level=VDD):
    """A waveform of ideal pulses, each (start, width) in seconds, sampled every STEP."""
    spans = [(round(start / STEP), round((start + width) / STEP)) for start, width in starts_and_widths]

    def value(time):
        index = round(time / STEP)
        return level if any(first <= index < last for first, last in spans) else 0.0
    return value


def table(widths=None, extra=None, launch=None, after=None):
    """Columns of the bench with a pulse of the given width (ps) on each Y; extra adds later pulses on y_low,
    launch sets the z peaks, after adds (time, level) bumps to y_low after A falls."""
    widths = {"low": 300.0, "high": 200.0, "off": 5000.0} | (widths or {})
    launch = {"low": [VDD], "high": [VDD], "off": [VDD]} | (launch or {})
    count = int(round(END / STEP)) + 1
    times = [index * STEP for index in range(count)]
    columns = {"time": times, "v(vdd)": [VDD] * count, "v(a)": [square([(A_RISE, A_FALL - A_RISE)])(t) for t in times]}
    for bias, width in widths.items():
        pulses = [(A_RISE + 100e-12, width * 1e-12)] + [(start, 100e-12) for start in (extra or []) if bias == "low"]
        output = [square(pulses)(t) for t in times]
        if bias == "low":
            for time, level in after or []:
                output[int(round(time / STEP))] = level
        columns[f"v(y_{bias})"] = output
        peaks = launch[bias]
        columns[f"v(z_{bias})"] = [0.0] * count
        for index, peak in enumerate(peaks):
            columns[f"v(z_{bias})"][1000 + index] = peak
    return columns


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][index]:.6e}" for name in names)
                                  for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_widths_and_counts_of_clean_pulses():
    found = pulsefigures.figures(table())
    assert found["width_low_ps"] == pytest.approx(300, abs=1)
    assert found["width_high_ps"] == pytest.approx(200, abs=1)
    assert found["pulses_low"] == found["pulses_high"] == 1
    assert found["fall_low_fraction"] == 0
    assert found["launch_high_fraction"] == pytest.approx(1)
    assert found["follow_off_ratio"] == pytest.approx(1, abs=0.001)


@pytest.mark.parametrize("bias", ["low", "high"])
@pytest.mark.parametrize("width", [120.0, 257.0, 480.0])
def test_each_width_is_read_to_a_time_step(bias, width):
    found = pulsefigures.figures(table({bias: width}))
    assert found[f"width_{bias}_ps"] == pytest.approx(width, abs=1)


def test_a_crossing_between_two_points_is_interpolated():
    assert pulsefigures.crossings([0.0, 1.0, 2.0], [0.0, 0.3, 0.9], 0.6) == [(1.5, True)]
    assert pulsefigures.crossings([0.0, 1.0, 2.0], [0.9, 0.8, 0.0], 0.6) == [(pytest.approx(1.25), False)]


def test_a_second_pulse_is_counted():
    found = pulsefigures.figures(table(extra=[7e-9]))
    assert found["pulses_low"] == 2
    assert found["pulses_high"] == 1
    assert found["width_low_ps"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("bumps", [[(6.5e-9, 0.05 * VDD), (7.5e-9, 0.11 * VDD)],
                                   [(6.5e-9, 0.11 * VDD), (7.5e-9, 0.05 * VDD)]])
def test_the_highest_level_after_the_fall_is_taken_in_either_order(bumps):
    found = pulsefigures.figures(table(after=bumps))
    assert found["fall_low_fraction"] == pytest.approx(0.11)


@pytest.mark.parametrize("peaks", [[0.5 * VDD, 0.89 * VDD], [0.89 * VDD, 0.5 * VDD]])
def test_the_highest_launch_level_is_taken_in_either_order(peaks):
    found = pulsefigures.figures(table(launch={"high": peaks}))
    assert found["launch_high_fraction"] == pytest.approx(0.89)


def test_reads_the_file_that_wrdata_writes(tmp_path, capsys):
    path = write(tmp_path / "pulse.data", table())
    assert pulsefigures.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["width_high_ps"]) == pytest.approx(200, abs=1)
    assert set(printed) == {"width_low_ps", "pulses_low", "fall_low_fraction", "launch_low_fraction",
                            "width_high_ps", "pulses_high", "fall_high_fraction", "launch_high_fraction",
                            "follow_off_ratio"}


def test_takes_the_data_from_the_run_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path / "pulse.data", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulsefigures.main([]) == 0
    assert "width_low_ps = " in capsys.readouterr().out


def test_missing_file_names_it_and_prints_no_figure(tmp_path, capsys):
    assert pulsefigures.main([str(tmp_path / "pulse.data")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pulse.data" in captured.err


def test_missing_column_is_named(tmp_path, capsys):
    columns = table()
    del columns["v(z_high)"]
    assert pulsefigures.main([str(write(tmp_path / "pulse.data", columns))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no column v(z_high)" in captured.err


def test_garbled_line_is_named(tmp_path, capsys):
    path = write(tmp_path / "pulse.data", table())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pulsefigures.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 6: cannot read" in captured.err


def test_short_line_is_named(tmp_path):
    path = write(tmp_path / "pulse.data", table())
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulsefigures.FigureError, match="line 4: 8 values for 9 columns"):
        pulsefigures.figures(pulsefigures.read(path))


def test_a_pulse_that_never_ends_fails():
    with pytest.raises(pulsefigures.FigureError, match="v\\(y_high\\)"):
        pulsefigures.figures(table({"high": 9000.0}))


def test_a_missing_pulse_fails():
    columns = table()
    columns["v(y_low)"] = [0.0] * len(columns["time"])
    with pytest.raises(pulsefigures.FigureError, match="v\\(y_low\\) never rises"):
        pulsefigures.figures(columns)


def test_a_that_does_not_switch_fails():
    columns = table()
    columns["v(a)"] = [0.0] * len(columns["time"])
    with pytest.raises(pulsefigures.FigureError, match="v\\(a\\) does not rise and fall once"):
        pulsefigures.figures(columns)


def test_time_that_goes_back_fails(tmp_path):
    columns = table()
    columns["time"][10] = columns["time"][9]
    with pytest.raises(pulsefigures.FigureError, match="time does not increase"):
        pulsefigures.read(write(tmp_path / "pulse.data", columns))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "pulse.data"
    path.write_text("")
    with pytest.raises(pulsefigures.FigureError, match="empty"):
        pulsefigures.read(path)
