# ----------------------------------------------------------------------
# pair_cascode_short.toml    PMOS cascode pair at short lengths, ABAB
# ----------------------------------------------------------------------

# below 0.26 um in either row the units are one finger each
primitive = "pair"
kit       = "sky130"
device    = "pmos"
w         = 2
l         = 0.15
fingers   = 4
cascode_w = 3
cascode_l = 0.18
pattern   = "ABAB"
dummies   = 1
guard     = "ring"
