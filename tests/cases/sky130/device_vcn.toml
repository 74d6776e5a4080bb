# ----------------------------------------------------------------------
# device_vcn.toml    NMOS diode MB3 that sets vcn
# ----------------------------------------------------------------------

primitive = "device"
kit       = "sky130"
device    = "nmos"
w         = 1
l         = 8
fingers   = 1
units     = 1
dummies   = 1
guard     = "ring"
