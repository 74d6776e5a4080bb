# ----------------------------------------------------------------------
# guard_ptap_nmos.toml    p-tap guard ring around an NMOS pair
# ----------------------------------------------------------------------

# the ring and the pair's body share the substrate, so the ring carries b
primitive = "guard"
kit       = "sg13g2"
kind      = "ptap"
width     = 0.5
net       = "b"
around    = "pair_none_nmos.toml"
