# ----------------------------------------------------------------------
# pair_none_pmos.toml    PMOS pair without a guard ring or dummies
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sg13g2"
device    = "pmos"
w         = 8
l         = 0.13
fingers   = 6
pattern   = "ABAB"
dummies   = 0
guard     = "none"
