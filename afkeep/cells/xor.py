"""The self-resetting dual-rail XOR2."""

from . import domino

XOR2DR_SITES = 31

XOR2DR_1 = """
ports A A_N B B_N Y Y_N VDD VSS

# pulldowns: the feet on B and B_N are shared by X and X_N, and every path is an A
# rail over a foot
MNANX   X    A_N  M    nmos w=1.1
MNAXN   X_N  A    M    nmos w=1.1
MNB     M    B    VSS  nmos w=1.2 nf=2
MNAX    X    A    K    nmos w=1.1
MNANXN  X_N  A_N  K    nmos w=1.1
MNBN    K    B_N  VSS  nmos w=1.2 nf=2

# precharge of X through its lockout on B and B_N, with the restorer behind the lockout
MPLBX   UX   B    VDD  pmos w=1.74
MPLBNX  LX   B_N  UX   pmos w=1.74
MPPRE   X    R    LX   pmos w=1.74
MPRES1  RS   VSS  LX   pmos w=0.15
MPRES2  X    VSS  RS   pmos w=0.15
MPKEEP  X    X_N  VDD  pmos w=0.15

# precharge of X_N in the same way
MPLBXN  UXN  B    VDD  pmos w=1.74
MPLBNXN LXN  B_N  UXN  pmos w=1.74
MPPREN  X_N  R    LXN  pmos w=1.74
MPRESN1 RSN  VSS  LXN  pmos w=0.15
MPRESN2 X_N  VSS  RSN  pmos w=0.15
MPKEEPN X_N  X    VDD  pmos w=0.15

# output inverters
MNI     Y    X    VSS  nmos w=2.2 nf=2
MPI     Y    X    VDD  pmos w=1.1
MNIN    Y_N  X_N  VSS  nmos w=2.2 nf=2
MPIN    Y_N  X_N  VDD  pmos w=1.1

# reset NOR
MNR1    R    Y    VSS  nmos w=0.15
MNR2    R    Y_N  VSS  nmos w=0.15
MPR1    RR   Y    VDD  pmos w=0.6
MPR2    R    Y_N  RR   pmos w=0.6
"""

# P row from the left, and N row with the left edge of each chain; the third field
# lists the regions of a chain that get no contacts
XOR2DR_P = [
    ("stack", ["LX", "MPRES1", "RS", "MPRES2", "X", "MPPRE", "LX", "MPLBNX", "UX", "MPLBX", "VDD"], (2, 8)),
    ("stack_n", ["VDD", "MPLBXN", "UXN", "MPLBNXN", "LXN", "MPPREN", "X_N", "MPRESN2", "RSN", "MPRESN1", "LXN"], (2, 8)),
    ("out", ["Y", "MPI", "VDD", "MPKEEPN", "X_N"], ()),
    ("out_n", ["X", "MPKEEP", "VDD", "MPIN", "Y_N"], ()),
    ("reset", ["VDD", "MPR1", "RR", "MPR2", "R"], (2,)),
]
# the space after each P chain; the lockouts of the two stacks face each other across
# the first, which leaves room for the input wires
XOR2DR_GAPS = [1.2, 0.85, 0.85, 0.85]
XOR2DR_N = [
    ("pull", ["X", "MNANX", "M", "MNB", "VSS", "MNB", "M", "MNAXN", "X_N"], (), 1.42),
    ("pull_n", ["X_N", "MNANXN", "K", "MNBN", "VSS", "MNBN", "K", "MNAX", "X"], (), 4.52),
    ("inv", ["VSS", "MNI", "Y", "MNI", "VSS"], (), 7.98),
    ("inv_n", ["VSS", "MNIN", "Y_N", "MNIN", "VSS"], (), 10.21),
    ("nor", ["VSS", "MNR1", "R", "MNR2", "VSS"], (), 12.54),
]
# the inputs go first and R before X and X_N; other orders fill the space between the
# stacks before every net has crossed it
XOR2DR_ORDER = ("B", "B_N", "A", "X_N", "A_N", "Y_N", "M", "K", "LX", "VSS", "LXN", "R", "X", "Y", "VDD")


def draw_xor2dr(canvas, circuit):
    return domino.draw_rows(canvas, circuit, XOR2DR_P, XOR2DR_N, XOR2DR_ORDER, inputs=("A", "A_N", "B", "B_N"),
                            outputs=("Y", "Y_N"), gaps=XOR2DR_GAPS)
