# ----------------------------------------------------------------------
# pair_none_dummies.toml    PMOS pair without a ring, with dummies
# ----------------------------------------------------------------------

# a random draw found this set open in DRC and LVS before the strips were drawn
primitive = "pair"
kit       = "sky130"
device    = "pmos"
w         = 8
l         = 0.15
fingers   = 6
pattern   = "ABAB"
dummies   = 1
guard     = "none"
