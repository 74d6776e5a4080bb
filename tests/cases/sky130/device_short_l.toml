# ----------------------------------------------------------------------
# device_short_l.toml    NMOS at the least length, split
# ----------------------------------------------------------------------

# below 0.26 um the unit of three fingers is drawn as three single fingers
primitive = "device"
kit       = "sky130"
device    = "nmos"
w         = 1
l         = 0.15
fingers   = 3
units     = 1
dummies   = 1
guard     = "ring"
