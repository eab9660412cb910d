# ==============================================================
# __init__.py  Slices of the library and their LEF classes
# ==============================================================

# name: (generator module, LEF class)
LIBRARY = {
    "ritog_tff2": ("ritog.slices.tff2", "CORE"),
    "ritog_tap":  ("ritog.slices.tap",  "CORE WELLTAP"),
}
