# ----------------------------------------------------------------------
# device_vcn.toml    NMOS long-channel diode
# ----------------------------------------------------------------------

primitive = "device"
kit       = "sg13g2"
device    = "nmos"
w         = 1
l         = 8
fingers   = 1
units     = 1
dummies   = 1
guard     = "ring"
