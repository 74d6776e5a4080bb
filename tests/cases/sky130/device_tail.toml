# ----------------------------------------------------------------------
# device_tail.toml    PMOS tail source M0 of fcota
# ----------------------------------------------------------------------

primitive = "device"
kit       = "sky130"
device    = "pmos"
w         = 13.5
l         = 1
fingers   = 4
units     = 8
dummies   = 1
guard     = "ring"
