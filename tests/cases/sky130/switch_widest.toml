# ----------------------------------------------------------------------
# switch_widest.toml    switch at the widest fingers accepted
# ----------------------------------------------------------------------

# the widest finger of each device that the latch-up reach allows at l = 0.35 um
primitive = "switch"
kit       = "sky130"
wn        = 21.86
wp        = 21.68
l         = 0.35
fingers   = 10
dummies   = 1
guard     = "ring"
