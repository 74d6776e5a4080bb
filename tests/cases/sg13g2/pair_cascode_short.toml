# ----------------------------------------------------------------------
# pair_cascode_short.toml    NMOS cascode pair at short lengths, ABAB
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sg13g2"
device    = "nmos"
w         = 2
l         = 0.13
fingers   = 4
cascode_w = 3
cascode_l = 0.15
pattern   = "ABAB"
dummies   = 1
guard     = "ring"
