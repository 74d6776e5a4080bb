# ----------------------------------------------------------------------
# pair_request.toml    NMOS pair of the command-line example
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sg13g2"
w         = 4
l         = 0.5
fingers   = 8
pattern   = "ABBA"
guard     = "ring"
