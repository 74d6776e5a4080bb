# ----------------------------------------------------------------------
# pair_input.toml    fcota input pair M1, M2 (PMOS, ABBA)
# ----------------------------------------------------------------------

# W = 480 um as 32 fingers of 15 um per device, L = 1 um
primitive = "pair"
kit       = "sg13g2"
device    = "pmos"
w         = 15
l         = 1
fingers   = 32
pattern   = "ABBA"
dummies   = 1
guard     = "ring"
