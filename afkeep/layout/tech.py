"""SG13G2 layers and the design rules that the generators draw to."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}

DBU = 0.001

CONT = 0.16
CONT_SPACE = 0.18
ACTIV_ENCLOSES_CONT = 0.07
POLY_ENCLOSES_CONT = 0.07
CONT_TO_GATE = 0.11
POLY_CONT_TO_ACTIV = 0.14
GATE_LENGTH = 0.13
POLY_SPACE = 0.18
POLY_ENDCAP = 0.18
POLY_TO_ACTIV = 0.07
ACTIV_SPACE = 0.21
ACTIV_EXTENSION = 0.23

METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_ENDCAP = 0.05
METAL1_AREA = 0.09
# rules M1.e and M2.e: beside metal wider than this, over a parallel run of 1 um
METAL1_WIDE = 0.3
METAL1_WIDE_SPACE = 0.22

VIA1 = 0.19
VIA1_SPACE = 0.22
METAL1_ENCLOSES_VIA1 = 0.01
METAL1_ENDCAP_VIA1 = 0.05
METAL2_WIDTH = 0.20
METAL2_SPACE = 0.21
METAL2_ENCLOSES_VIA1 = 0.005
METAL2_ENDCAP_VIA1 = 0.05
METAL2_AREA = 0.144
METAL2_WIDE = 0.39
METAL2_WIDE_SPACE = 0.24
