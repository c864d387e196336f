import pytest

from afkeep.studies import kitcompare

GRID = 'index_1 ("0.02, 0.06"); index_2 ("0.004, 0.025");'


def arc(related, rise, fall, energy=(0.002, 0.004)):
    def values(kind, first):
        return f'{kind} (t) {{ {GRID} values ("1, 1", "{first}, {first * 2}"); }}'
    return (f'timing () {{ related_pin : "{related}"; {values("cell_rise", rise)} {values("cell_fall", fall)} }} '
            f'internal_power () {{ related_pin : "{related}"; {values("rise_power", energy[0])} '
            f'{values("fall_power", energy[1])} }}')


def library(first, second, cell="sg13g2_and2_1", inputs=(("A", 0.002), ("B", 0.003)), output=True):
    pins = [f'pin ({name}) {{ direction : "input"; capacitance : {value}; }}' for name, value in inputs]
    if output:
        pins.insert(0, f'pin (X) {{ direction : "output"; {first} {second} }}')
    return (f'library (x) {{ cell ({cell}) {{ area : 9.07; cell_leakage_power : 0.1; '
            f'{" ".join(pins)} }} }}')


def test_slowest_arc_whichever_comes_first():
    one = kitcompare.figures(library(arc("A", 0.1, 0.3), arc("B", 0.2, 0.05)), "sg13g2_and2_1", "x.lib")
    two = kitcompare.figures(library(arc("B", 0.2, 0.05), arc("A", 0.1, 0.3)), "sg13g2_and2_1", "x.lib")
    assert one == two
    assert (one["rise_0.004"], one["fall_0.004"], one["rise_0.025"]) == (0.2, 0.3, 0.4)
    assert one["capacitance"] == 0.003


@pytest.mark.parametrize("inputs", [(("A", 0.002), ("B", 0.0035)), (("A", 0.0035), ("B", 0.002))])
def test_largest_input_capacitance_either_way_round(inputs):
    found = kitcompare.figures(library(arc("A", 0.1, 0.1), "", inputs=inputs), "sg13g2_and2_1", "x.lib")
    assert found["capacitance"] == 0.0035


def test_costliest_energy_either_way_round():
    cheap, dear = arc("A", 0.1, 0.1, (0.001, 0.001)), arc("B", 0.1, 0.1, (0.003, 0.005))
    for first, second in ((cheap, dear), (dear, cheap)):
        assert kitcompare.figures(library(first, second), "sg13g2_and2_1", "x.lib")["energy"] == pytest.approx(0.004)


def test_missing_cell_or_point_fails():
    with pytest.raises(kitcompare.CompareError, match="no cell afkeep_inv_1"):
        kitcompare.figures(library(arc("A", 0.1, 0.1), ""), "afkeep_inv_1", "x.lib")
    text = library(arc("A", 0.1, 0.1), "").replace("0.004, 0.025", "0.005, 0.025")
    with pytest.raises(kitcompare.CompareError, match="no point at 0.06 ns and 0.004 pF"):
        kitcompare.figures(text, "sg13g2_and2_1", "x.lib")


def test_missing_file_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "table.rst"
    assert kitcompare.main(["--ours", str(tmp_path / "none_{corner}.lib"), "--out", str(out)]) == 1
    assert "none_tt.lib" in capsys.readouterr().err
    assert not out.exists()


def timing_only(related):
    return arc(related, 0.1, 0.1).split(" internal_power ")[0]


def power_only(related):
    return "internal_power " + arc(related, 0.1, 0.1).split(" internal_power ")[1]


@pytest.mark.parametrize("first, second", [(power_only("A"), power_only("B")), (timing_only("A"), timing_only("B"))])
def test_cell_without_timing_or_internal_power_fails(first, second):
    with pytest.raises(kitcompare.CompareError, match="x.lib: sg13g2_and2_1 has no timing or no internal power"):
        kitcompare.figures(library(first, second), "sg13g2_and2_1", "x.lib")


@pytest.mark.parametrize("inputs, output", [((), True), ((("A", 0.002),), False), ((), False)])
def test_cell_without_an_input_or_output_pin_fails(inputs, output):
    text = library(arc("A", 0.1, 0.1), "", inputs=inputs, output=output)
    with pytest.raises(kitcompare.CompareError, match="x.lib: sg13g2_and2_1 has no input or no output pin"):
        kitcompare.figures(text, "sg13g2_and2_1", "x.lib")


def test_input_without_capacitance_fails():
    text = library(arc("A", 0.1, 0.1), "").replace("capacitance : 0.003;", "")
    with pytest.raises(kitcompare.CompareError, match="x.lib: no capacitance"):
        kitcompare.figures(text, "sg13g2_and2_1", "x.lib")


def kit_cell(cell, rise, pins, area=9.07):
    text = library(arc("A", rise, rise / 2), "", cell=cell, inputs=pins)
    return kitcompare.figures(text.replace("area : 9.07", f"area : {area}"), cell, "x.lib")


@pytest.mark.parametrize("order", [0, 1])
def test_two_kit_cells_together_either_way_round(order):
    xor = kit_cell("sg13g2_xor2_1", 0.3, (("A", 0.004), ("B", 0.005)), area=14.5)
    and2 = kit_cell("sg13g2_and2_1", 0.1, (("A", 0.002), ("B", 0.0015)), area=9.07)
    parts = [xor, and2] if order == 0 else [and2, xor]
    found = kitcompare.together(parts)
    assert found["area"] == pytest.approx(23.57)
    assert found["leakage"] == pytest.approx(0.2)
    assert found["rise_0.004"] == pytest.approx(0.3)
    assert found["fall_0.025"] == pytest.approx(0.3)
    # A loads 4 + 2 fF and B 5 + 1.5 fF: B is the heavier pin once both cells are counted
    assert found["capacitance"] == pytest.approx(0.0065)
    assert found["energy"] == pytest.approx(0.006)


def test_one_kit_cell_together_is_itself():
    xor = kit_cell("sg13g2_xor2_1", 0.3, (("A", 0.004), ("B", 0.005)))
    assert kitcompare.together([xor]) == xor


def test_no_kit_cell_fails():
    with pytest.raises(kitcompare.CompareError, match="no kit cell"):
        kitcompare.together([])


def test_report_has_one_table_for_each_pair(tmp_path, monkeypatch):
    monkeypatch.setattr(kitcompare, "PAIRS", kitcompare.PAIRS + [
        ("afkeep_xor2dr_1", ("sg13g2_xor2_1",)), ("afkeep_pg_1", ("sg13g2_xor2_1", "sg13g2_and2_1"))])
    cells = {"afkeep_inv_1": (("A", 0.002),), "afkeep_and2dr_1": (("A", 0.002), ("B", 0.003)),
             "afkeep_xor2dr_1": (("A", 0.003), ("B", 0.004)), "afkeep_pg_1": (("A", 0.005), ("B", 0.006)),
             "sg13g2_inv_1": (("A", 0.002),), "sg13g2_and2_1": (("A", 0.002), ("B", 0.002)),
             "sg13g2_xor2_1": (("A", 0.004), ("B", 0.005))}
    def text(names):
        body = " ".join(library(arc("A", 0.1, 0.1), "", cell=name, inputs=cells[name])[len("library (x) { "):-2]
                        for name in names)
        return f"library (x) {{ {body} }}"
    for corner in ("tt", "ss"):
        (tmp_path / f"ours_{corner}.lib").write_text(text([name for name in cells if name.startswith("afkeep")]))
        (tmp_path / f"kit_{corner}.lib").write_text(text([name for name in cells if name.startswith("sg13g2")]))
    out = tmp_path / "table.rst"
    assert kitcompare.main(["--ours", str(tmp_path / "ours_{corner}.lib"), "--kit", str(tmp_path / "kit_{corner}.lib"),
                            "--out", str(out)]) == 0
    written = out.read_text()
    assert written.count(".. list-table::") == 4
    assert "``afkeep_pg_1`` beside ``sg13g2_xor2_1`` + ``sg13g2_and2_1``" in written
    # the pair's B: 5 fF in the XOR2 and 2 fF in the AND2
    pg = written.split("``afkeep_pg_1`` beside")[1]
    assert "     - 7.00" in pg.split("Input capacitance")[1].split("* -")[0]
