# ----------------------------------------------------------------------
# pair_cascode_none.toml    PMOS cascode pair without a guard ring or dummies
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sg13g2"
device    = "pmos"
w         = 4
l         = 1
fingers   = 4
cascode_w = 4
cascode_l = 0.5
pattern   = "ABBA"
dummies   = 0
guard     = "none"
