# ----------------------------------------------------------------------
# pair_widest.toml    widest PMOS finger within the latch-up reach
# ----------------------------------------------------------------------

# 20.685 um is refused: the middle of the diffusion would lie over 15 um from a tap
primitive = "pair"
kit       = "sky130"
device    = "pmos"
w         = 20.68
l         = 0.5
fingers   = 2
pattern   = "ABAB"
dummies   = 0
guard     = "none"
