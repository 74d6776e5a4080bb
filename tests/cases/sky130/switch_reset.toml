# ----------------------------------------------------------------------
# switch_reset.toml    front-end reset switch, two fingers
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sky130"
wn        = 8
wp        = 8
l         = 0.35
fingers   = 2
dummies   = 1
guard     = "ring"
