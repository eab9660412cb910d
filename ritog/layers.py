# ==============================================================
# layers.py  Layer names and GDS numbers of the kit
# ==============================================================

# (layer, datatype) as the kit's DRC deck reads them
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "SalBlock":   (28, 0),
    "NWell":      (31, 0),
    "TEXT":       (63, 0),
    "EXTBlock":   (111, 0),
    "PolyRes":    (128, 0),
    "prBoundary": (189, 4),
}

# metals in stack order, with the cut below each
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUT_BELOW = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3"}


def gds_number(name):
    """(layer, datatype) of a kit layer name; an unknown name is an error."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"no kit layer named {name!r}") from None
