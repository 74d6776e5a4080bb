# ----------------------------------------------------------------------
# caparray_cc.toml    fcota compensation capacitor CC, 4.5 pF
# ----------------------------------------------------------------------

primitive = "caparray"
kit       = "sg13g2"
units     = [10]
w         = 17.3
l         = 17.3
centroid  = true
dummies   = 1
