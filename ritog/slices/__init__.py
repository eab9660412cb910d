# ==============================================================
# __init__.py  Slices of the library and their LEF classes
# ==============================================================

# name: (generator module, LEF class, generator options)
LIBRARY = {
    "ritog_tff2":      ("ritog.slices.tff2",   "CORE",         {}),
    "ritog_tspc2":     ("ritog.slices.tspc2",  "CORE",         {}),
    "ritog_tff2_rot":  ("ritog.synth",         "BLOCK",        {"divider": "ritog.slices.tff2"}),
    "ritog_tspc2_rot": ("ritog.synth",         "BLOCK",        {"divider": "ritog.slices.tspc2"}),
    "ritog_tap":       ("ritog.slices.tap",    "CORE WELLTAP", {}),
    "ritog_endcap":    ("ritog.slices.endcap", "ENDCAP PRE",   {}),
    "ritog_fill1":     ("ritog.slices.fill",   "CORE SPACER",  {"sites": 1}),
    "ritog_fill2":     ("ritog.slices.fill",   "CORE SPACER",  {"sites": 2}),
    "ritog_fill4":     ("ritog.slices.fill",   "CORE SPACER",  {"sites": 4}),
}

# Dividers, each with the clock edge on which its outputs toggle; these are
# characterised into Liberty
DIVIDERS = {
    "ritog_tff2":      "fall",
    "ritog_tspc2":     "rise",
    "ritog_tff2_rot":  "fall",
    "ritog_tspc2_rot": "rise",
}


def kind(name):
    """The divider's kind, by which the corner names its rate and its placements share a circuit:
    ritog_tff2_rot is a tff2."""
    return name.removeprefix("ritog_").removesuffix("_rot")
