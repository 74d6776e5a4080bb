# ----------------------------------------------------------------------
# pair_cascode_none.toml    NMOS cascode pair without a guard ring
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sky130"
device    = "nmos"
w         = 4
l         = 1
fingers   = 4
cascode_w = 4
cascode_l = 0.5
pattern   = "ABBA"
dummies   = 1
guard     = "none"
