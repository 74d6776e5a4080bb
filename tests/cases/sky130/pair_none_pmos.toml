# ----------------------------------------------------------------------
# pair_none_pmos.toml    PMOS pair without a guard ring or dummies
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sky130"
device    = "pmos"
w         = 8
l         = 0.15
fingers   = 6
pattern   = "ABAB"
dummies   = 0
guard     = "none"
