# ----------------------------------------------------------------------
# switch_widest.toml    switch of 200 um a device
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sky130"
wn        = 20
wp        = 20
l         = 0.15
fingers   = 10
dummies   = 1
guard     = "ring"
