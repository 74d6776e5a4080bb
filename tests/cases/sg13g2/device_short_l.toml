# ----------------------------------------------------------------------
# device_short_l.toml    NMOS at the least length
# ----------------------------------------------------------------------

# the SG13G2 generator keeps every gate contact on one side, so three fingers stay one unit
primitive = "device"
kit       = "sg13g2"
device    = "nmos"
w         = 0.5
l         = 0.13
fingers   = 3
units     = 1
dummies   = 1
guard     = "ring"
