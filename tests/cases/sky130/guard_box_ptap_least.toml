# ----------------------------------------------------------------------
# guard_box_ptap_least.toml    p-tap ring around the narrowest box
# ----------------------------------------------------------------------

# the opening leaves the implant's notch at its least spacing
primitive = "guard"
kit       = "sky130"
kind      = "ptap"
width     = 0.5
box       = "0.63,0.63"
