# ----------------------------------------------------------------------
# switch_widest.toml    switch of 40 um a device
# ----------------------------------------------------------------------

primitive = "switch"
kit       = "sg13g2"
wn        = 10
wp        = 10
l         = 0.13
fingers   = 4
dummies   = 1
guard     = "ring"
