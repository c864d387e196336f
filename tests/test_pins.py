from pathlib import Path

import pytest

from afkeep import template as t
from afkeep.views import pins

ROOT = Path(__file__).resolve().parents[1]


def macro(*rects, width=2.4):
    lines = ["MACRO cell", f"  SIZE {width} BY 5.46 ;", "  PIN A", "    USE SIGNAL ;", "    PORT",
             "      LAYER Metal1 ;"]
    lines += [f"        RECT {x0} {y0} {x1} {y1} ;" for x0, y0, x1, y1 in rects]
    lines += ["    END", "  END A", "END cell"]
    return "\n".join(lines) + "\n"


def test_committed_lef_meets_the_rule():
    assert pins.check((ROOT / "lef/afkeep.lef").read_text()) == []


def test_inner_tracks_leave_out_the_first_and_last():
    assert t.inner_tracks(2.4) == [0.72, 1.2, 1.68]


def test_two_tracks_at_the_limit_pass():
    assert pins.check(macro((0.615, 2.0, 1.305, 2.21))) == []


def test_a_landing_short_by_a_nanometre_fails():
    problems = pins.check(macro((0.615, 2.0, 1.304, 2.21)))
    assert problems == ["cell/A: reached from 1 inner tracks [0.72], needs 2"]


def test_a_bar_too_low_for_a_via_fails():
    assert pins.check(macro((0.615, 2.0, 1.305, 2.209)))


def test_first_and_last_tracks_do_not_count():
    assert pins.check(macro((0.135, 2.0, 0.345, 2.3), (2.055, 2.0, 2.265, 2.3)))


def test_rects_on_other_layers_do_not_count():
    text = macro((0.615, 2.0, 1.305, 2.21)).replace("LAYER Metal1", "LAYER Metal2")
    assert pins.check(text)


def test_supply_pins_are_not_judged():
    text = macro((0.0, -0.22, 2.4, 0.22)).replace("USE SIGNAL", "USE GROUND")
    assert pins.check(text) == []


def test_garbled_rect_names_the_line():
    with pytest.raises(pins.LefError, match="line 7"):
        pins.check(macro((0.615, 2.0, 1.305, 2.21)).replace("RECT 0.615 2.0 1.305 2.21", "RECT 0.615 2.0 1.305"))


def test_macro_without_size_fails():
    with pytest.raises(pins.LefError, match="no SIZE"):
        pins.check(macro((0.615, 2.0, 1.305, 2.21)).replace("  SIZE 2.4 BY 5.46 ;\n", ""))


def test_empty_lef_fails():
    with pytest.raises(pins.LefError, match="no MACRO"):
        pins.check("VERSION 5.7 ;\n")


def test_missing_file_fails(tmp_path, capsys):
    assert pins.main([str(tmp_path / "none.lef")]) == 2
    assert "none.lef" in capsys.readouterr().err
