# ----------------------------------------------------------------------
# guard_ntap_pmos.toml    n-tap guard ring around a PMOS pair
# ----------------------------------------------------------------------

# the ring's well is on net moat and the pair's on b, so the two keep the spacing of wells on different nets
primitive = "guard"
kit       = "sg13g2"
kind      = "ntap"
width     = 0.5
net       = "moat"
around    = "pair_none_pmos.toml"
