# ----------------------------------------------------------------------
# device_tail.toml    PMOS tail source in eight units
# ----------------------------------------------------------------------

primitive = "device"
kit       = "sg13g2"
device    = "pmos"
w         = 13.5
l         = 1
fingers   = 4
units     = 8
dummies   = 1
guard     = "ring"
