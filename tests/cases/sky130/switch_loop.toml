# ----------------------------------------------------------------------
# switch_loop.toml    front-end switch inside the amplifier loop
# ----------------------------------------------------------------------

# the CF switch, as the front end sizes it
primitive = "switch"
kit       = "sky130"
wn        = 4
wp        = 4
l         = 0.35
fingers   = 1
dummies   = 1
guard     = "ring"
