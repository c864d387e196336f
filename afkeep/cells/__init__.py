"""The Afkeep cells: circuit description, function, size and layout of each."""

import dataclasses

from . import domino, pulse, ring, static


@dataclasses.dataclass(frozen=True)
class CellDef:
    name: str
    module: object
    description: str
    sites: int
    draw: object
    outputs: dict  # output pin: Verilog expression of the inputs
    inputs: tuple = ()
    kind: str = "static"  # static, domino, pulse, ring
    route: str = "klayout.db"
    pmos: bool = True
    bars: bool = True
    legal: str = ""
    timed: bool = True  # the Verilog view takes specify delays from the typical Liberty
    width: float = 0.0  # a one-shot: the width of the pulse in its Verilog model, in seconds; 0 for other cells

    @property
    def source(self):
        return self.module.__name__


DUAL_RAIL = "(A ^ A_N) & (B ^ B_N)"

CELLS = {cell.name: cell for cell in (
    CellDef("afkeep_inv_1", static, static.INV_1, 5, static.draw_inv, {"Y": "~A"}, ("A",)),
    CellDef("afkeep_and2dr_1", domino, domino.AND2DR_1, domino.AND2DR_SITES, domino.draw_and2dr,
            {"Y": "A & B", "Y_N": "A_N | B_N"}, ("A", "A_N", "B", "B_N"), kind="domino", legal=DUAL_RAIL),
    CellDef("afkeep_pulse_1", pulse, pulse.PULSE_1, pulse.PULSE_SITES, pulse.draw_pulse,
            {"Y": "A"}, ("A", "VPW"), kind="pulse", width=pulse.VERILOG_WIDTH),
    CellDef("afkeep_tap_1", ring, ring.EMPTY, 3, ring.draw_tap, {}, kind="ring", pmos=False),
    CellDef("afkeep_fill_1", ring, ring.EMPTY, 1, ring.draw_fill, {}, kind="ring", pmos=False, bars=False),
    CellDef("afkeep_fill_2", ring, ring.EMPTY, 2, ring.draw_fill, {}, kind="ring", pmos=False),
    CellDef("afkeep_fill_4", ring, ring.EMPTY, 4, ring.draw_fill, {}, kind="ring", pmos=False),
)}


class UnknownCell(KeyError):
    def __str__(self):
        return self.args[0]


def get(name):
    if name not in CELLS:
        raise UnknownCell(f"unknown cell {name!r}; the library has {', '.join(sorted(CELLS))}")
    return CELLS[name]
