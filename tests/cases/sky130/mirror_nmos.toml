# ----------------------------------------------------------------------
# mirror_nmos.toml    NMOS 1:4 mirror of the command-line example
# ----------------------------------------------------------------------

primitive = "mirror"
kit       = "sky130"
device    = "nmos"
ratio     = "1:4"
w         = 2
l         = 1
fingers   = 1
dummies   = 1
