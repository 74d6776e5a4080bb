# ----------------------------------------------------------------------
# switch_least.toml    switch at the least sizes, one finger
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sky130"
wn        = 0.42
wp        = 0.42
l         = 0.35
fingers   = 1
dummies   = 1
guard     = "ring"
