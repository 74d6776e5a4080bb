# ----------------------------------------------------------------------
# switch_hold.toml    front-end hold switch
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sky130"
wn        = 0.5
wp        = 0.5
l         = 0.35
fingers   = 1
dummies   = 1
guard     = "ring"
