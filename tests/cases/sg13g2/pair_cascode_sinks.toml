# ----------------------------------------------------------------------
# pair_cascode_sinks.toml    fcota NMOS sinks M3, M4 with cascodes M5, M6
# ----------------------------------------------------------------------

# M3, M4 at W = 60 um, L = 4 um and M5, M6 at W = 30 um, L = 0.5 um, the first budget's sizes
primitive = "pair"
kit       = "sg13g2"
device    = "nmos"
w         = 15
l         = 4
fingers   = 4
cascode_w = 7.5
cascode_l = 0.5
pattern   = "ABBA"
dummies   = 1
guard     = "ring"
