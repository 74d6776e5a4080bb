# ----------------------------------------------------------------------
# mirror_cascode.toml    fcota PMOS wide-swing cascode mirror M7 to M10
# ----------------------------------------------------------------------

# M7, M8 at W = 24 um, L = 1 um and M9, M10 at W = 40 um, L = 0.5 um
primitive = "mirror"
kit       = "sg13g2"
device    = "pmos"
ratio     = "1:1"
w         = 6
l         = 1
fingers   = 4
cascode_w = 10
cascode_l = 0.5
pattern   = "ABBA"
dummies   = 1
