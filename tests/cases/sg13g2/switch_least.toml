# ----------------------------------------------------------------------
# switch_least.toml    switch at the least sizes, one finger
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sg13g2"
wn        = 0.15
wp        = 0.15
l         = 0.13
fingers   = 1
dummies   = 1
guard     = "ring"
