# ----------------------------------------------------------------------
# switch_loop.toml    widest switch of the front end
# ----------------------------------------------------------------------

# the CF switch inside the amplifier loop, 18 um a device; may change once the front end is sized
primitive = "switch"
kit       = "sg13g2"
wn        = 4.5
wp        = 4.5
l         = 0.13
fingers   = 4
dummies   = 1
guard     = "ring"
