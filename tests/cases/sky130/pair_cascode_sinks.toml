# ----------------------------------------------------------------------
# pair_cascode_sinks.toml    fcota NMOS sinks M3, M4 with cascodes M5, M6
# ----------------------------------------------------------------------

# M3, M4 at W = 60.04 um, L = 8 um and M5, M6 at W = 36 um, L = 1 um, as in the fcota schematic
primitive = "pair"
kit       = "sky130"
device    = "nmos"
w         = 15.01
l         = 8
fingers   = 4
cascode_w = 9
cascode_l = 1
pattern   = "ABBA"
dummies   = 1
guard     = "ring"
