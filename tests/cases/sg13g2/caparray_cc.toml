# ----------------------------------------------------------------------
# caparray_cc.toml    fcota compensation capacitor CC, 7.66 pF
# ----------------------------------------------------------------------

primitive = "caparray"
kit       = "sg13g2"
units     = [10]
w         = 22.6
l         = 22.6
centroid  = true
dummies   = 1
