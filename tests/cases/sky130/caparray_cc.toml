# ----------------------------------------------------------------------
# caparray_cc.toml    fcota compensation capacitor CC, 4.5 pF
# ----------------------------------------------------------------------

primitive = "caparray"
kit       = "sky130"
units     = [10]
w         = 14.8
l         = 14.8
centroid  = true
dummies   = 1
