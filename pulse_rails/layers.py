"""GDS layer and datatype numbers of the kit's layer map."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)

BOUNDARY = (189, 4)

# LEF layer name: drawing, pin and label layers
ROUTING = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_LABEL),
    "Metal2": (METAL2, METAL2_PIN, METAL2_LABEL),
    "Metal3": (METAL3, METAL3_PIN, METAL3_LABEL),
}

KNOWN = {
    ACTIV, GATPOLY, CONT, PSD, NWELL,
    METAL1, METAL1_PIN, METAL1_LABEL, VIA1,
    METAL2, METAL2_PIN, METAL2_LABEL, VIA2,
    METAL3, METAL3_PIN, METAL3_LABEL,
    BOUNDARY,
}
