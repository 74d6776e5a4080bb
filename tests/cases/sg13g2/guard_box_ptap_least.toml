# ----------------------------------------------------------------------
# guard_box_ptap_least.toml    p-tap ring around the narrowest box
# ----------------------------------------------------------------------

# the opening leaves the implant's hole at its least area
primitive = "guard"
kit       = "sg13g2"
kind      = "ptap"
width     = 0.5
box       = "0.86,0.86"
