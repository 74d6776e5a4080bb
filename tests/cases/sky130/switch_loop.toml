# ----------------------------------------------------------------------
# switch_loop.toml    widest switch of the front end
# ----------------------------------------------------------------------

# the CF switch inside the amplifier loop, 140 um a device; may change once the front end is sized
primitive = "switch"
kit       = "sky130"
wn        = 7
wp        = 7
l         = 0.15
fingers   = 20
dummies   = 1
guard     = "ring"
