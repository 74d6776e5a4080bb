# ----------------------------------------------------------------------
# caparray_cc.toml    fcota compensation capacitor CC, 7.36 pF
# ----------------------------------------------------------------------

primitive = "caparray"
kit       = "sky130"
units     = [10]
w         = 19
l         = 19
centroid  = true
dummies   = 1
