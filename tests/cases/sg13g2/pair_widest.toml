# ----------------------------------------------------------------------
# pair_widest.toml    widest PMOS finger within the latch-up reach
# ----------------------------------------------------------------------

# 30.825 um is refused: the middle of the diffusion would lie over 20 um from a tap
primitive = "pair"
kit       = "sg13g2"
device    = "pmos"
w         = 30.82
l         = 0.5
fingers   = 2
pattern   = "ABAB"
dummies   = 0
guard     = "none"
