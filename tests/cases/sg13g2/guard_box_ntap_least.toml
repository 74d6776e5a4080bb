# ----------------------------------------------------------------------
# guard_box_ntap_least.toml    n-tap ring around the narrowest box
# ----------------------------------------------------------------------

# the opening leaves the well's notch at its least spacing
primitive = "guard"
kit       = "sg13g2"
kind      = "ntap"
width     = 0.5
box       = "1.1,1.1"
