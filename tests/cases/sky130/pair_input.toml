# ----------------------------------------------------------------------
# pair_input.toml    fcota input pair M1, M2 (PMOS, ABBA)
# ----------------------------------------------------------------------

primitive = "pair"
kit       = "sky130"
device    = "pmos"
w         = 15
l         = 0.5
fingers   = 32
pattern   = "ABBA"
dummies   = 1
guard     = "ring"
