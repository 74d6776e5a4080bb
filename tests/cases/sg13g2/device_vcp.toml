# ----------------------------------------------------------------------
# device_vcp.toml    PMOS long-channel diode
# ----------------------------------------------------------------------

primitive = "device"
kit       = "sg13g2"
device    = "pmos"
w         = 1.5
l         = 3
fingers   = 1
units     = 1
dummies   = 1
guard     = "ring"
