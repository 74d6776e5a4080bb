# ----------------------------------------------------------------------
# pair_two_row_minimum.toml    NMOS two-row pair at the kit minimum
# ----------------------------------------------------------------------

# below 0.26 um the generator alternates gate contacts, so units are one finger each
primitive = "pair"
kit       = "sky130"
device    = "nmos"
w         = 0.42
l         = 0.15
fingers   = 8
pattern   = "two-row"
dummies   = 1
