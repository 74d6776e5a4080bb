# ----------------------------------------------------------------------
# switch_electrode.toml    front-end electrode switch
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sky130"
wn        = 8
wp        = 8
l         = 0.35
fingers   = 1
dummies   = 1
guard     = "ring"
