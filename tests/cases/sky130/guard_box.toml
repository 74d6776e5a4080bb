# ----------------------------------------------------------------------
# guard_box.toml    p-tap guard ring around an empty box
# ----------------------------------------------------------------------

primitive = "guard"
kit       = "sky130"
kind      = "ptap"
width     = 0.5
box       = "20,12"
