# ----------------------------------------------------------------------
# switch_dummies.toml    switch with two dummies at each row end
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sky130"
wn        = 1
wp        = 2
l         = 0.5
fingers   = 6
dummies   = 2
guard     = "ring"
