# ----------------------------------------------------------------------
# device_vcp.toml    PMOS diode MB5 that sets vcp
# ----------------------------------------------------------------------

primitive = "device"
kit       = "sky130"
device    = "pmos"
w         = 1.5
l         = 3
fingers   = 1
units     = 1
dummies   = 1
guard     = "ring"
