# ----------------------------------------------------------------------
# mirror_nmos.toml    NMOS 1:4 mirror
# ----------------------------------------------------------------------

primitive = "mirror"
kit       = "sg13g2"
device    = "nmos"
ratio     = "1:4"
w         = 2
l         = 1
fingers   = 1
dummies   = 1
