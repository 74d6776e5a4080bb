# ----------------------------------------------------------------------
# device_none.toml    PMOS without a guard ring
# ----------------------------------------------------------------------

primitive = "device"
kit       = "sg13g2"
device    = "pmos"
w         = 2
l         = 0.5
fingers   = 2
units     = 2
dummies   = 1
guard     = "none"
