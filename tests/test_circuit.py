import pytest

from afkeep import circuit

GOOD = """
ports A Y VDD VSS
MN Y A VSS nmos w=0.74
MP Y A VDD pmos w=2.2 nf=2   # two fingers of 1.1
"""


def test_reads_a_description():
    parsed = circuit.parse("cell", GOOD)
    assert parsed.ports == ("A", "Y", "VDD", "VSS")
    assert parsed.device("MP").finger_width == pytest.approx(1.1)
    assert parsed.device("MP").fingers == 2
    assert parsed.device("MN").body == "VSS"


@pytest.mark.parametrize("text,words", [
    ("MN Y A VSS nmos w=0.74", "no ports line"),
    ("ports A Y VDD\nMN Y A VDD nmos w=0.74", "VSS is not among the ports"),
    ("ports A Y VDD VSS\nMN Y A VSS nmos", "a device takes"),
    ("ports A Y VDD VSS\nMN Y A VSS nfet w=0.74", "unknown device type 'nfet'"),
    ("ports A Y VDD VSS\nMN Y A VSS nmos w=abc", "not a number"),
    ("ports A Y VDD VSS\nMN Y A VSS nmos w=0.741", "off the 0.005 um grid"),
    ("ports A Y VDD VSS\nMN Y A VSS nmos w=0.145", "outside 0.15"),
    ("ports A Y VDD VSS\nMN Y A VSS nmos w=1.115", "outside 0.15"),
    ("ports A Y VDD VSS\nMN Y A VSS nmos w=0.74 l=0.2", "'l=0.2' is not"),
    ("ports A Y VDD VSS\nMN Y A VSS nmos w=0.74\nMN Y A VSS nmos w=0.74", "named twice"),
    ("ports A Y VDD VSS\nMN Y A Q nmos w=0.74\nMP Y A VDD pmos w=1.0", "net Q reaches only one terminal"),
    ("ports A B Y VDD VSS\nMN Y A VSS nmos w=0.74", "port B is connected to no device"),
    ("ports A Y VDD VSS\nMN Y A V$S nmos w=0.74", "is not a name"),
])
def test_garbled_descriptions_fail_with_the_line(text, words):
    with pytest.raises(circuit.DescriptionError) as error:
        circuit.parse("afkeep_test_1", text)
    assert words in str(error.value)
    assert "afkeep_test_1" in str(error.value)


def test_finger_limits_are_the_templates():
    circuit.parse("cell", "ports A Y VDD VSS\nMN Y A VSS nmos w=1.10\nMP Y A VDD pmos w=1.74")
    with pytest.raises(circuit.DescriptionError):
        circuit.parse("cell", "ports A Y VDD VSS\nMN Y A VSS nmos w=1.10\nMP Y A VDD pmos w=1.745")
