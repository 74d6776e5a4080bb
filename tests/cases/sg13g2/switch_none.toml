# ----------------------------------------------------------------------
# switch_none.toml    switch without guard rings
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sg13g2"
wn        = 1
wp        = 2
l         = 0.13
fingers   = 3
dummies   = 1
guard     = "none"
