# ----------------------------------------------------------------------
# guard_ntap.toml    n-tap guard ring around the NMOS 1:4 mirror
# ----------------------------------------------------------------------

primitive = "guard"
kit       = "sg13g2"
kind      = "ntap"
width     = 0.5
net       = "moat"
around    = "mirror_nmos.toml"
