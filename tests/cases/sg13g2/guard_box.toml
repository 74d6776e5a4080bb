# ----------------------------------------------------------------------
# guard_box.toml    p-tap guard ring around an empty box
# ----------------------------------------------------------------------

primitive = "guard"
kit       = "sg13g2"
kind      = "ptap"
width     = 0.5
box       = "20,12"
