# ----------------------------------------------------------------------
# mirror_cascode.toml    fcota PMOS wide-swing cascode mirror M7 to M10
# ----------------------------------------------------------------------

# M7, M8 at W = 12 um, L = 1.5 um and M9, M10 at W = 40 um, L = 1 um, 20 uA a branch
primitive = "mirror"
kit       = "sky130"
device    = "pmos"
ratio     = "1:1"
w         = 3
l         = 1.5
fingers   = 4
cascode_w = 10
cascode_l = 1
pattern   = "ABBA"
dummies   = 1
