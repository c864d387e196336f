import pytest

from afkeep import circuit
from afkeep import template as t
from afkeep.cells import pulse


@pytest.fixture(scope="module")
def canvas(library):
    return library["gds/afkeep_pulse_1.gds"]


def bias_track(canvas):
    return t.inner_tracks(canvas.width)[pulse.PULSE_BIAS_TRACK]


def test_min_a_width_is_whole_picoseconds_in_steps_of_five():
    steps = pulse.MIN_A_WIDTH / 5e-12
    assert pulse.MIN_A_WIDTH > 0
    assert steps == pytest.approx(round(steps), abs=1e-6)


def test_bias_pin_is_one_metal2_shape_on_its_track(canvas):
    shapes = canvas.pins["VPW"]["shapes"]
    assert len(shapes) == 1
    layer, left, bottom, right, top = shapes[0]
    assert layer == "Metal2"
    assert (left + right) / 2 == pytest.approx(bias_track(canvas))
    assert top == pytest.approx(t.PIN_BAND[1])


def test_no_other_metal2_beside_the_bias_pin(canvas):
    _, left, bottom, right, top = canvas.pins["VPW"]["shapes"][0]
    reach = t.VERTICAL_PITCH / 2
    others = [box for box in canvas.metal if box[1] == "Metal2" and box[0] != "VPW"
              and box[2] < right + reach and box[4] > left - reach and box[3] < top and box[5] > bottom]
    assert not others


def test_bias_gates_lie_on_the_track(canvas):
    devices = circuit.parse("afkeep_pulse_1", pulse.PULSE_1).devices
    bias = [device.name for device in devices if device.gate == "VPW"]
    assert bias == ["MNW"]
    chain = next(items for _, items, _, _ in pulse.PULSE_N if "MNW" in items)
    assert chain.count("MNW") == next(device.fingers for device in devices if device.name == "MNW")
