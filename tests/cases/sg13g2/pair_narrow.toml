# ----------------------------------------------------------------------
# pair_narrow.toml    NMOS pair at the narrowest finger
# ----------------------------------------------------------------------

# below 0.24 um the source and drain pads sit close above the gate pads
primitive = "pair"
kit       = "sg13g2"
device    = "nmos"
w         = 0.15
l         = 0.3
fingers   = 4
pattern   = "ABBA"
dummies   = 1
guard     = "ring"
