# ----------------------------------------------------------------------
# pair_none_nmos.toml    NMOS pair without a guard ring or dummies
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sky130"
device    = "nmos"
w         = 1.5
l         = 0.25
fingers   = 2
pattern   = "ABAB"
dummies   = 0
guard     = "none"
