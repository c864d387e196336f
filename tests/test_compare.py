import pytest

from afkeep.char import compare

SLEWS = (0.1, 0.5)
LOADS = (0.01, 0.05)
VALUES = ((1.0, 2.0), (3.0, 5.0))


def block(name, rows, slews, loads):
    lines = [f"        {name} (delay_2) {{",
             '          index_1 ("' + ", ".join(repr(value) for value in slews) + '");',
             '          index_2 ("' + ", ".join(repr(value) for value in loads) + '");',
             "          values ( \\"]
    texts = ['"' + ", ".join(f"{value:.6g}" if isinstance(value, float) else value for value in row) + '"'
             for row in rows]
    lines.append("            " + ", \\\n            ".join(texts) + ");")
    return lines + ["        }"]


def liberty(tables=None, cell="inv", slews=SLEWS, loads=LOADS, time="1ns", capacitance="1, pf",
            variables=("input_net_transition", "total_output_net_capacitance")):
    tables = {name: VALUES for name in compare.TABLES} if tables is None else tables
    lines = ["library (test) {", f'  time_unit : "{time}";', f"  capacitive_load_unit ({capacitance});",
             "  /* delay tables */", "  lu_table_template (delay_2) {", f"    variable_1 : {variables[0]};",
             f"    variable_2 : {variables[1]};", "  }", f"  cell ({cell}) {{", "    pin (A) {",
             "      direction : input;", "    }", "    pin (Y) {", "      direction : output;", "      timing () {",
             '        related_pin : "A";']
    for name, rows in tables.items():
        lines += block(name, rows, slews, loads)
    return "\n".join(lines + ["      }", "    }", "  }", "}"]) + "\n"


def scaled(factor, rows=VALUES):
    return tuple(tuple(value * factor for value in row) for row in rows)


def headline(differences):
    return {label: (points, size, median, worst) for label, points, size, median, worst in
            compare.summary(differences)}


def test_equal_tables_give_zero():
    found = compare.compare(liberty(), liberty(), "inv")
    assert len(found) == 16
    assert all(item.relative == 0 for item in found)
    assert compare.report(found, "inv")[-2].startswith("delay: median |d| 0.00 %, median d +0.00 % of 8 points")


def test_a_ten_percent_offset_gives_ten_percent():
    theirs = liberty({name: scaled(1.1) for name in compare.TABLES})
    figures = headline(compare.compare(liberty(), theirs, "inv"))
    for label in ("delay", "slew"):
        points, size, median, worst = figures[label]
        assert points == 8
        assert size == pytest.approx(0.1) and median == pytest.approx(0.1)
        assert worst.relative == pytest.approx(0.1)


def test_a_faster_second_file_gives_a_negative_median_of_the_same_size():
    theirs = liberty({name: scaled(0.9) for name in compare.TABLES})
    points, size, median, worst = headline(compare.compare(liberty(), theirs, "inv"))["delay"]
    assert (size, median) == (pytest.approx(0.1), pytest.approx(-0.1))


# the larger deviation sits at different points of the two tables, once in each file
BUMPED = ((1.0, 2.0), (3.6, 5.0))
OTHER = ((1.0, 2.2), (3.0, 5.0))


@pytest.mark.parametrize("ours, theirs, relative, slew, load", [
    (BUMPED, VALUES, 3.0 / 3.6 - 1, 0.5, 0.01),
    (VALUES, BUMPED, 0.2, 0.5, 0.01),
    (OTHER, VALUES, 2.0 / 2.2 - 1, 0.1, 0.05),
    (VALUES, OTHER, 0.1, 0.1, 0.05),
])
def test_the_largest_difference_is_found_in_either_file(ours, theirs, relative, slew, load):
    first = liberty({**{name: VALUES for name in compare.TABLES}, "cell_fall": ours})
    second = liberty({**{name: VALUES for name in compare.TABLES}, "cell_fall": theirs})
    points, size, median, worst = headline(compare.compare(first, second, "inv"))["delay"]
    assert (worst.table, worst.slew, worst.load) == ("cell_fall", slew, load)
    assert worst.relative == pytest.approx(relative)


def test_of_two_unequal_differences_the_larger_is_reported_both_ways():
    small, large = ((1.05, 2.0), (3.0, 5.0)), ((1.0, 2.0), (3.0, 5.5))
    for rise, fall in ((small, large), (large, small)):
        theirs = liberty({**{name: VALUES for name in compare.TABLES}, "cell_rise": rise, "cell_fall": fall})
        worst = headline(compare.compare(liberty(), theirs, "inv"))["delay"][3]
        assert worst.relative == pytest.approx(0.1)
        assert (worst.slew, worst.load) == (0.5, 0.05)
        assert worst.table == ("cell_fall" if fall is large else "cell_rise")


def test_bilinear_interpolation_on_an_unequal_grid():
    # a quarter of the way along both axes gives 1.25 and 3.5 on the two rows and 1.8125 between them
    table = compare.arcs(liberty(), "theirs", "inv")["A", "Y"]["cell_rise"]
    assert compare.interpolate(table, 0.2, 0.02, "theirs") == pytest.approx(1.8125)
    ours = liberty({name: ((1.45,),) for name in compare.TABLES}, slews=(0.2,), loads=(0.02,))
    found = compare.compare(ours, liberty(), "inv")
    assert [item.theirs for item in found] == [pytest.approx(1.8125)] * 4
    assert [item.relative for item in found] == [pytest.approx(0.25)] * 4


def test_grid_points_of_the_other_file_are_taken_as_they_are():
    table = compare.arcs(liberty(), "theirs", "inv")["A", "Y"]["cell_rise"]
    assert [compare.interpolate(table, slew, load, "theirs") for slew in SLEWS for load in LOADS] == \
        [1.0, 2.0, 3.0, 5.0]


@pytest.mark.parametrize("slew, load, inside", [
    (0.5000004, 0.05, True), (0.5000006, 0.05, False), (0.0999996, 0.01, True), (0.0999994, 0.01, False),
    (0.1, 0.05000004, True), (0.1, 0.05000006, False)])
def test_points_past_the_other_grid_are_not_extrapolated(slew, load, inside):
    ours = liberty({name: ((1.0,),) for name in compare.TABLES}, slews=(slew,), loads=(load,))
    if inside:
        assert len(compare.compare(ours, liberty(), "inv", "ours.lib", "theirs.lib")) == 4
    else:
        with pytest.raises(compare.LibertyError, match="theirs.lib line .*would be extrapolated"):
            compare.compare(ours, liberty(), "inv", "ours.lib", "theirs.lib")


def test_units_are_brought_to_ns_and_pf():
    theirs = liberty({name: scaled(1000.0) for name in compare.TABLES}, slews=(100, 500), loads=(10, 50),
                     time="1ps", capacitance="1, ff")
    assert all(item.relative == pytest.approx(0) for item in compare.compare(liberty(), theirs, "inv"))


def test_a_template_with_the_load_first_is_read_across():
    theirs = liberty({name: ((1.0, 3.0), (2.0, 5.0)) for name in compare.TABLES}, slews=LOADS, loads=SLEWS,
                     variables=("total_output_net_capacitance", "input_net_transition"))
    assert all(item.relative == 0 for item in compare.compare(liberty(), theirs, "inv"))


def test_a_missing_table_fails():
    theirs = liberty({name: VALUES for name in compare.TABLES if name != "fall_transition"})
    with pytest.raises(compare.LibertyError, match="theirs.lib: cell inv has no fall_transition for A to Y"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")
    with pytest.raises(compare.LibertyError, match="theirs.lib: cell inv has no fall_transition for A to Y"):
        compare.compare(theirs, liberty(), "inv", "theirs.lib", "ours.lib")


@pytest.mark.parametrize("rows, message", [
    (((1.0, 2.0), (3.0,)), "2 rows of 2, 1 values, not 2 rows of 2"),
    (((1.0, 2.0), (3.0, 5.0, 6.0)), "2 rows of 2, 3 values, not 2 rows of 2"),
    (((1.0, 2.0),), "1 rows of 2 values, not 2 rows of 2"),
])
def test_a_wrong_value_count_fails(rows, message):
    theirs = liberty({**{name: VALUES for name in compare.TABLES}, "cell_rise": rows})
    with pytest.raises(compare.LibertyError, match=f"theirs.lib line 20: cell_rise has {message}"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")


@pytest.mark.parametrize("word", ["fast", "0.2ns", "1e", "nan", ""])
def test_text_in_place_of_a_number_fails(word):
    theirs = liberty({**{name: VALUES for name in compare.TABLES}, "rise_transition": ((1.0, 2.0), (3.0, word))})
    with pytest.raises(compare.LibertyError, match=f"theirs.lib line .*values: '{word}' is not a number"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")


def test_text_in_an_index_fails():
    theirs = liberty().replace('index_2 ("0.01, 0.05")', 'index_2 ("0.01, five")', 1)
    with pytest.raises(compare.LibertyError, match="theirs.lib line 19: index_2: 'five' is not a number"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")


def test_an_index_that_does_not_rise_fails():
    theirs = liberty(slews=(0.5, 0.1))
    with pytest.raises(compare.LibertyError, match="index_1 does not rise steadily"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")


def test_a_missing_cell_fails():
    with pytest.raises(compare.LibertyError, match="theirs.lib: no cell inv"):
        compare.compare(liberty(), liberty(cell="buf"), "inv", "ours.lib", "theirs.lib")


def test_an_arc_in_one_file_only_fails():
    theirs = liberty().replace('related_pin : "A"', 'related_pin : "B"')
    with pytest.raises(compare.LibertyError, match="theirs.lib: cell inv has no timing from A to Y"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")


def test_a_missing_template_fails():
    theirs = liberty().replace("lu_table_template (delay_2)", "lu_table_template (delay_3)")
    with pytest.raises(compare.LibertyError, match="no lu_table_template 'delay_2'"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")


def test_missing_units_fail():
    theirs = liberty().replace('  time_unit : "1ns";\n', "")
    with pytest.raises(compare.LibertyError, match="theirs.lib: the library has no time_unit"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")
    theirs = liberty(capacitance="1, furlong")
    with pytest.raises(compare.LibertyError, match="theirs.lib line 3: cannot read the capacitive_load_unit"):
        compare.compare(liberty(), theirs, "inv", "ours.lib", "theirs.lib")


def test_a_zero_in_our_table_fails():
    ours = liberty({**{name: VALUES for name in compare.TABLES}, "cell_rise": ((0.0, 2.0), (3.0, 5.0))})
    with pytest.raises(compare.LibertyError, match="ours.lib line 17: cell_rise for A to Y is 0 at slew 0.1 ns"):
        compare.compare(ours, liberty(), "inv", "ours.lib", "theirs.lib")


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:text.rindex("}")], "the file ends inside library"),
    (lambda text: text.replace("/* delay tables */", "/* delay tables"), "line 4: a comment has no end"),
    (lambda text: text.replace('related_pin : "A";', 'related_pin : "A;'), "line 16: cannot read"),
    (lambda text: text.replace("values (", "values : (", 1), "line 20: cannot read the attribute values"),
    (lambda text: text.replace('related_pin : "A";', 'related_pin ("A");'), "line 16: related_pin : value expected"),
    (lambda text: text.replace('index_1 ("0.1, 0.5");', 'index_1 : "0.1, 0.5";', 1),
     "line 18: index_1: a list in parentheses expected"),
    (lambda text: text.replace("variable_1 :", "variable_1"), "line 6: '\\(' expected, found 'input_net_transition'"),
])
def test_a_garbled_file_fails(cut, message):
    with pytest.raises(compare.LibertyError, match=f"theirs.lib.*{message}"):
        compare.compare(liberty(), cut(liberty()), "inv", "ours.lib", "theirs.lib")


def test_the_command_prints_the_figures(tmp_path, capsys):
    (tmp_path / "ours.lib").write_text(liberty())
    (tmp_path / "theirs.lib").write_text(liberty({name: scaled(1.1) for name in compare.TABLES}))
    assert compare.main([str(tmp_path / "ours.lib"), str(tmp_path / "theirs.lib"), "--cell", "inv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["cell_rise", "A", "to", "Y", "4", "10.00", "%", "+10.00", "%", "+10.00", "%",
                                "0.1", "ns,", "0.01", "pF"]
    assert lines[-1] == ("slew: median |d| 10.00 %, median d +10.00 % of 8 points, largest +10.00 % at "
                         "rise_transition A to Y, slew 0.1 ns, load 0.01 pF (ours 1 ns, theirs 1.1 ns)")


@pytest.mark.parametrize("name, content, message", [
    ("none.lib", None, "none.lib"),
    ("binary.lib", b"library (\xff\xfe) {\n", "binary.lib: not a text file"),
    ("garbled.lib", b"library (x) {\n  time_unit : \"1ns\";\n", "garbled.lib: the file ends inside library"),
])
def test_a_bad_file_fails_without_figures(tmp_path, capsys, name, content, message):
    (tmp_path / "ours.lib").write_text(liberty())
    if content is not None:
        (tmp_path / name).write_bytes(content)
    assert compare.main([str(tmp_path / "ours.lib"), str(tmp_path / name), "--cell", "inv"]) == 2
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""
