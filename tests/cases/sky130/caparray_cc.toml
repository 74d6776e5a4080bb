# ----------------------------------------------------------------------
# caparray_cc.toml    fcota compensation capacitor CC, 7.25 pF
# ----------------------------------------------------------------------

primitive = "caparray"
kit       = "sky130"
units     = [10]
w         = 18.85
l         = 18.85
centroid  = true
dummies   = 1
