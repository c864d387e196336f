from pathlib import Path

import pytest

from afkeep import template as t
from afkeep.views import pins

ROOT = Path(__file__).resolve().parents[1]

# a Metal1 bar that takes a 0.29 x 0.21 Via1 pad on tracks 0.72 and 1.2 at y 2.105,
# where the Metal2 pads reach from y 1.96 to 2.25
BAR = (0.575, 2.0, 1.345, 2.21)
OTHER_BAR = (0.575, 4.0, 1.345, 4.21)


def layer(name, rects, indent):
    if not rects:
        return []
    lines = [f"{' ' * indent}LAYER {name} ;"]
    return lines + [f"{' ' * (indent + 2)}RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;" for rect in rects]


def macro(*rects, width=2.4, own=(), other=None, obstruction=()):
    lines = ["MACRO cell", f"  SIZE {width} BY 5.46 ;", "  PIN A", "    USE SIGNAL ;", "    PORT"]
    lines += layer("Metal1", rects, 6) + layer("Metal2", own, 6) + ["    END", "  END A"]
    if other is not None:
        lines += ["  PIN B", "    USE SIGNAL ;", "    PORT"]
        lines += layer("Metal1", [OTHER_BAR], 6) + layer("Metal2", other, 6) + ["    END", "  END B"]
    if obstruction:
        lines += ["  OBS"] + layer("Metal2", obstruction, 4) + ["  END"]
    lines.append("END cell")
    return "\n".join(lines) + "\n"


def tracks(text, pin="A"):
    return pins.access(text)["cell"][pin]


def good(text, pin="A"):
    return [landing.track for landing in tracks(text, pin) if not landing.fault]


def test_committed_lef_meets_the_rule():
    assert pins.check((ROOT / "lef/afkeep.lef").read_text()) == []


def test_inner_tracks_leave_out_the_first_and_last():
    assert t.inner_tracks(2.4) == [0.72, 1.2, 1.68]


def test_two_tracks_at_the_limit_pass():
    assert pins.check(macro(BAR)) == []
    assert tracks(macro(BAR)) == [pins.Landing(0.72, 2.105, 5.46, ""), pins.Landing(1.2, 2.105, 5.46, "")]


def test_a_landing_short_by_a_nanometre_fails():
    problems = pins.check(macro((0.575, 2.0, 1.344, 2.21)))
    assert problems == ["cell/A: reached from 1 inner tracks [0.72], needs 2"]


def test_a_bar_too_low_for_a_via_fails():
    assert pins.check(macro((0.575, 2.0, 1.345, 2.209)))


@pytest.mark.parametrize("top, passes", [(2.29, True), (2.289, False)])
def test_the_metal1_pad_may_lie_along_the_track(top, passes):
    text = macro((0.615, 2.0, 0.825, top), (1.095, 2.0, 1.305, top))
    assert (pins.check(text) == []) == passes


def test_first_and_last_tracks_do_not_count():
    problems = pins.check(macro((0.135, 2.0, 0.345, 2.3), (2.055, 2.0, 2.265, 2.3)))
    assert problems == ["cell/A: reached from 0 inner tracks [], needs 2; no inner track lands a Via1 on its Metal1"]


def test_rects_on_other_layers_do_not_count():
    text = macro(BAR).replace("LAYER Metal1", "LAYER Metal2")
    assert pins.check(text)


def test_supply_pins_are_not_judged():
    text = macro((0.0, -0.22, 2.4, 0.22)).replace("USE SIGNAL", "USE GROUND")
    assert pins.check(text) == []


def test_antenna_lines_are_passed_over():
    text = macro(BAR).replace("    USE SIGNAL ;\n", "    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
                              "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.1092 LAYER Metal1 ;\n", 1)
    assert tracks(text) == tracks(macro(BAR))


def test_landings_under_an_obs_strap_fail():
    problems = pins.check(macro(BAR, obstruction=[(0.3, 2.005, 1.6, 2.205)]))
    assert problems == ["cell/A: reached from 0 inner tracks [], needs 2; "
                        "track 0.72: the Metal2 pad is not clear of other Metal2; "
                        "track 1.2: the Metal2 pad is not clear of other Metal2"]


@pytest.mark.parametrize("gap, passes", [(0.21, True), (0.205, False)])
def test_a_strap_above_the_pads_keeps_the_space(gap, passes):
    strap = (0.3, 2.25 + gap, 1.6, 2.45 + gap)
    assert good(macro(BAR, obstruction=[strap])) == ([0.72, 1.2] if passes else [])


@pytest.mark.parametrize("gap, passes", [(0.21, True), (0.205, False)])
def test_a_strap_beside_a_pad_keeps_the_space(gap, passes):
    strap = (1.3 + gap, 0.0, 1.5 + gap, 5.46)
    assert (pins.check(macro(BAR, obstruction=[strap])) == []) == passes


@pytest.mark.parametrize("across, up, passes", [(0.15, 0.15, True), (0.14, 0.15, False)])
def test_space_to_a_corner_is_measured_straight(across, up, passes):
    corner = (1.3 + across, 2.25 + up, 1.5 + across, 2.45 + up)
    assert good(macro(BAR, obstruction=[corner])) == ([0.72, 1.2] if passes else [0.72])


@pytest.mark.parametrize("bottom, run, passes", [(2.689, 0.719, False), (2.69, 0.72, True), (2.691, 0.721, True)])
def test_a_closed_pocket_needs_the_minimum_area_run(bottom, run, passes):
    straps = [(0.3, 1.35, 1.6, 1.55), (0.3, bottom, 1.6, bottom + 0.2)]
    found = tracks(macro(BAR, obstruction=straps))
    assert [landing.run for landing in found] == [run, run]
    assert (pins.check(macro(BAR, obstruction=straps)) == []) == passes


def test_a_short_run_names_its_length():
    straps = [(0.3, 1.35, 1.6, 1.55), (0.3, 2.689, 1.6, 2.889)]
    problems = pins.check(macro(BAR, obstruction=straps))
    assert problems == ["cell/A: reached from 0 inner tracks [], needs 2; "
                        "track 0.72: Metal2 run 0.719 is shorter than 0.72; "
                        "track 1.2: Metal2 run 0.719 is shorter than 0.72"]


@pytest.mark.parametrize("straps, y, run", [
    ([(0.3, 2.0, 1.6, 2.2), (0.3, 5.0, 1.6, 5.2)], 4.105, 2.38),
    ([(0.3, 0.26, 1.6, 0.46), (0.3, 3.2, 1.6, 3.4)], 1.105, 2.32),
])
@pytest.mark.parametrize("order", [1, -1])
def test_the_longer_of_two_runs_is_reported(straps, y, run, order):
    bars = [(0.575, 1.0, 1.345, 1.21), (0.575, 4.0, 1.345, 4.21)][::order]
    found = tracks(macro(*bars, obstruction=straps[::order]))
    assert found == [pins.Landing(0.72, y, run, ""), pins.Landing(1.2, y, run, "")]


def test_the_pins_own_metal2_does_not_block_it():
    text = macro(BAR, own=[(0.3, 2.005, 1.6, 2.205)], other=[])
    assert good(text) == [0.72, 1.2]
    assert pins.check(text) == []


def test_another_pins_metal2_blocks_it():
    text = macro(BAR, other=[(0.3, 2.005, 1.6, 2.205)])
    assert good(text) == []
    assert good(text, "B") == [0.72, 1.2]
    assert [line.split(":")[0] for line in pins.check(text)] == ["cell/A"]


@pytest.mark.parametrize("height, gap, passes", [
    (0.44, 0.22, False), (0.44, 0.239, False), (0.44, 0.24, True), (0.39, 0.21, True), (0.391, 0.21, False)])
def test_wide_metal2_asks_for_more_space(height, gap, passes):
    strap = (0.3, 2.25 + gap, 1.6, 2.25 + gap + height)
    assert good(macro(BAR, obstruction=[strap])) == ([0.72, 1.2] if passes else [])


def test_the_run_stops_at_the_cell_edges():
    assert [landing.run for landing in tracks(macro((0.575, 0.3, 1.345, 0.51), obstruction=[(0.3, 1.0, 1.6, 1.2)]))] \
        == [0.79, 0.79]


def test_the_listing_names_every_track():
    text = macro(BAR, obstruction=[(1.5, 0.0, 1.7, 5.46)])
    assert pins.table(text) == ["cell A 0.72 2.105 5.46 ok",
                                "cell A 1.2 - 0 the Metal2 pad is not clear of other Metal2"]


@pytest.mark.parametrize("rect", ["RECT 0.575 2.000 1.345", "RECT 0.575 2.000 1.345 two",
                                  "RECT 0.575 2.000 1.345 2.2105",
                                  "POLYGON 0.575 2.000 1.345 2.000 1.345 2.210"])
def test_garbled_rect_names_the_line(rect):
    text = macro(BAR).replace("RECT 0.575 2.000 1.345 2.210", rect)
    with pytest.raises(pins.LefError, match="cells.lef line 7"):
        pins.check(text, "cells.lef")


def test_garbled_obs_rect_names_the_line():
    text = macro(BAR, obstruction=[(0.3, 2.6, 1.6, 2.8)]).replace("RECT 0.300 2.600 1.600 2.800", "RECT 0.300 2.600")
    with pytest.raises(pins.LefError, match="cells.lef line 12"):
        pins.check(text, "cells.lef")


def test_macro_without_size_fails():
    with pytest.raises(pins.LefError, match="cells.lef: MACRO cell has no SIZE"):
        pins.check(macro(BAR).replace("  SIZE 2.4 BY 5.46 ;\n", ""), "cells.lef")


def test_a_cut_off_macro_fails():
    with pytest.raises(pins.LefError, match="cells.lef: MACRO cell has no END"):
        pins.check(macro(BAR).replace("END cell\n", ""), "cells.lef")


def test_empty_lef_fails():
    with pytest.raises(pins.LefError, match="cells.lef: no MACRO"):
        pins.check("VERSION 5.7 ;\n", "cells.lef")


def test_missing_file_fails(tmp_path, capsys):
    assert pins.main([str(tmp_path / "none.lef")]) == 2
    assert "none.lef" in capsys.readouterr().err


def test_garbled_file_fails_without_a_verdict(tmp_path, capsys):
    path = tmp_path / "cells.lef"
    path.write_text(macro(BAR).replace("RECT 0.575 2.000 1.345 2.210", "RECT 0.575"))
    assert pins.main([str(path)]) == 2
    printed = capsys.readouterr()
    assert "cells.lef line 7" in printed.err
    assert printed.out == ""


def test_a_binary_file_fails(tmp_path, capsys):
    path = tmp_path / "cells.lef"
    path.write_bytes(b"MACRO \xff\xfe\n")
    assert pins.main([str(path)]) == 2
    assert "cells.lef: not a text file" in capsys.readouterr().err


def test_the_command_exits_by_verdict(tmp_path, capsys):
    path = tmp_path / "cells.lef"
    path.write_text(macro(BAR))
    assert pins.main([str(path)]) == 0
    assert capsys.readouterr().out == "pin access: pass\n"
    path.write_text(macro(BAR, obstruction=[(0.3, 2.005, 1.6, 2.205)]))
    assert pins.main([str(path)]) == 1
    assert capsys.readouterr().out.endswith("pin access: FAIL\n")


def free(text):
    tracks, whole, middle = pins.crossings(pins.read(text)["cell"])
    return tracks, whole, middle


def test_a_cell_without_metal2_is_crossed_on_every_track():
    assert free(macro(BAR)) == ([0.24, 0.72, 1.2, 1.68, 2.16], [0.24, 0.72, 1.2, 1.68, 2.16],
                                [0.24, 0.72, 1.2, 1.68, 2.16])


def test_metal2_at_the_spacing_leaves_the_track_free_and_closer_blocks_it():
    # a strap whose right edge is 0.21 from a wire on track 1.2 (its left edge at 1.1)
    clear = macro(BAR, obstruction=[(0.5, 3.5, 0.89, 3.7)])
    near = macro(BAR, obstruction=[(0.5, 3.5, 0.891, 3.7)])
    assert 1.2 in free(clear)[1] and 1.2 not in free(near)[1]
    assert 0.72 not in free(clear)[1]


def test_metal2_outside_the_pin_band_blocks_only_the_whole_height():
    text = macro(BAR, obstruction=[(1.1, 3.5, 1.3, 3.9)])
    _, whole, middle = free(text)
    assert 1.2 not in whole and 1.2 in middle


def test_a_pins_own_metal2_blocks_a_crossing_too():
    _, whole, middle = free(macro(BAR, own=[(1.1, 2.0, 1.3, 2.5)]))
    assert 1.2 not in whole and 1.2 not in middle
