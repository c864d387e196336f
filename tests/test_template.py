import numbers

import pytest

from afkeep import template as t


def values():
    for name in dir(t):
        if name.isupper():
            value = getattr(t, name)
            items = value if isinstance(value, tuple) else (value,)
            for item in items:
                if isinstance(item, numbers.Real) and not isinstance(item, bool):
                    yield name, item


@pytest.mark.parametrize("name,value", list(values()))
def test_on_manufacturing_grid(name, value):
    if name in ("TRACKS", "PIN_TRACK_MARGIN"):
        return
    steps = value / t.GRID
    assert abs(steps - round(steps)) < 1e-6, f"{name} = {value} is off the {t.GRID} um grid"


def test_height_is_whole_tracks_above_nine():
    assert t.TRACKS > 9
    assert t.HEIGHT == pytest.approx(t.TRACKS * 0.42)
    assert t.TRACK == pytest.approx(0.42)


def test_site_and_track_pitches():
    assert t.SITE_WIDTH == pytest.approx(0.48)
    assert t.VERTICAL_PITCH == pytest.approx(t.SITE_WIDTH)
    assert t.VERTICAL_OFFSET == pytest.approx(t.VERTICAL_PITCH / 2)
    assert t.HORIZONTAL_PITCH == pytest.approx(t.TRACK)
    assert t.HORIZONTAL_OFFSET == 0
    # the rails lie on the first and last horizontal track
    assert t.HEIGHT / t.HORIZONTAL_PITCH == pytest.approx(t.TRACKS)


def test_rails_and_wells_in_order():
    assert t.RAIL_WIDTH == pytest.approx(0.44)
    assert 0 < t.NMOS_ZONE[0] < t.NMOS_ZONE[1] < t.P_MIDDLE_STRIP[0] < t.P_MIDDLE_STRIP[1] < t.NWELL_EDGE
    assert t.NWELL_EDGE < t.N_MIDDLE_STRIP[0] < t.N_MIDDLE_STRIP[1] < t.PMOS_ZONE[0] < t.PMOS_ZONE[1] < t.HEIGHT
    assert t.NWELL_TOP > t.HEIGHT
