# ----------------------------------------------------------------------
# guard_box_ntap_least.toml    n-tap ring around the narrowest box
# ----------------------------------------------------------------------

# the opening leaves the well's notch at its least spacing
primitive = "guard"
kit       = "sky130"
kind      = "ntap"
width     = 0.5
box       = "1.63,1.63"
