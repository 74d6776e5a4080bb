# ----------------------------------------------------------------------
# switch_none.toml    switch without guard rings
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sky130"
wn        = 1
wp        = 2
l         = 0.35
fingers   = 3
dummies   = 1
guard     = "none"
