# ----------------------------------------------------------------------
# sky130.py    SKY130 layers, rules and device names
# ----------------------------------------------------------------------

NAME    = "sky130"
SIGNOFF = "sky130"
PDK     = "sky130A"
SUPPLY  = 1.8
DBU     = 0.001

# --------------------------------------------------------------------
# GDS layers, with the kit's own name of each
# --------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20, "nwell.drawing"),
    "diff":     (65, 20, "diff.drawing"),
    "tap":      (65, 44, "tap.drawing"),
    "poly":     (66, 20, "poly.drawing"),
    "licon":    (66, 44, "licon1.drawing"),
    "li":       (67, 20, "li1.drawing"),
    "mcon":     (67, 44, "mcon.drawing"),
    "m1":       (68, 20, "met1.drawing"),
    "via1":     (68, 44, "via.drawing"),
    "m2":       (69, 20, "met2.drawing"),
    "via2":     (69, 44, "via2.drawing"),
    "m3":       (70, 20, "met3.drawing"),
    "via3":     (70, 44, "via3.drawing"),
    "m4":       (71, 20, "met4.drawing"),
    "mim":      (89, 44, "capm.drawing"),
    "nsdm":     (93, 44, "nsdm.drawing"),
    "psdm":     (94, 20, "psdm.drawing"),
    "npc":      (95, 20, "npc.drawing"),
    "lvtn":     (125, 44, "lvtn.drawing"),
    "li_label": (67, 5,  "li1.label"),
    "m1_label": (68, 5,  "met1.label"),
    "m2_label": (69, 5,  "met2.label"),
    "m3_label": (70, 5,  "met3.label"),
    "m4_label": (71, 5,  "met4.label"),
}

# Gate area is poly over diffusion on these two layers.
GATE = ("poly", "diff")

# --------------------------------------------------------------------
# Drawing rules (um)
# --------------------------------------------------------------------

RULES = {
    # spacing of one layer to itself
    "space": {
        "diff":  0.27,
        "tap":   0.27,
        "poly":  0.21,
        "li":    0.17,
        "m1":    0.14,
        "m2":    0.14,
        "npc":   0.27,
        "lvtn":  0.38,
        "licon": 0.17,
        "mcon":  0.19,
        "via1":  0.17,
        "via2":  0.2,
        "m3":    0.3,
        "via3":  0.2,
        "m4":    0.3,
    },
    "contact": {
        "licon": 0.17,
        "mcon":  0.17,
        "via1":  0.15,
        "via2":  0.2,
        "via3":  0.2,
    },
    # enclosure of a contact by the layer below and above it
    "enclosure": {
        "tap_licon":   0.12,
        "li_licon":    0.08,
        "li_mcon":     0.0,
        "m1_mcon":     0.06,
        "m1_via1":     0.085,
        "m2_via1":     0.085,
        "m2_via2":     0.085,
        "m3_via2":     0.065,
        "m3_via3":     0.09,
        "m4_via3":     0.065,
        "nwell_tap":   0.18,
        "implant_tap": 0.125,
    },
    # contacts from a tap up to metal 1, each with the layer it lands on
    "tap_stack":          (("licon", "li"), ("mcon", "m1")),
    # every diffusion within this distance of a tap contact (LU.2, LU.3)
    "latchup":            15.0,
    # narrowest well (nwell.1)
    "well_width":         0.84,
    # well notch on one net (nwell.2a), and implant spacing (nsd.2, psd.2)
    "well_notch":         1.27,
    "implant_space":      0.38,
    # least area enclosed by a ring of each layer, where the kit sets one
    "hole":               {},
    # wells on different nets, as a guard ring's well and the well it encloses (nwell.2a)
    "well_space":         1.27,
    # n+ diffusion and p+ tap outside a well, from that well (difftap.9, difftap.11)
    "well_active":        {"ndiff": 0.34, "ptap": 0.13},
    # one pitch for every tap-ring contact, well above every contact's spacing
    "ring_contact_pitch": 0.5,
    "track_width":        0.5,
    "track_pitch":        1.0,
    "stripe_width":       0.23,
    "clearance":          1.0,
    # least area of a metal shape (m1.6, m2.6, m3.6, m4.4a)
    "min_area":           {"m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24},
    # wires of a block between its primitives
    "route_width":        {"m1": 0.5, "m2": 0.5, "m3": 0.5, "m4": 0.5},
    "grid":               0.005,
}

# --------------------------------------------------------------------
# Devices, generators and symbols
# --------------------------------------------------------------------

# Magic draws these devices on a 10 nm grid and rounds a finer w or l, so sizes take 10 nm steps.
DEVICES = {
    "nmos": {
        "model":     "sky130_fd_pr__nfet_01v8",
        "generator": "sky130::sky130_fd_pr__nfet_01v8",
        "symbol":    "sky130_fd_pr/nfet_01v8.sym",
        "symbol_model": "nfet_01v8",
        "well":      None,
        "implant":   "nsdm",
        "threshold": None,
        "tap":       "ptap",
        "min_w":     0.42,
        "min_l":     0.15,
        "size_step": 0.01,
        "shared_contact_l": 0.26,
    },
    "pmos": {
        "model":     "sky130_fd_pr__pfet_01v8",
        "generator": "sky130::sky130_fd_pr__pfet_01v8",
        "symbol":    "sky130_fd_pr/pfet_01v8.sym",
        "symbol_model": "pfet_01v8",
        "well":      "nwell",
        "implant":   "psdm",
        "threshold": None,
        "tap":       "ntap",
        "min_w":     0.42,
        "min_l":     0.15,
        "size_step": 0.01,
        "shared_contact_l": 0.26,
    },
    "nmos_lvt": {
        "model":     "sky130_fd_pr__nfet_01v8_lvt",
        "generator": "sky130::sky130_fd_pr__nfet_01v8_lvt",
        "symbol":    "sky130_fd_pr/nfet_01v8_lvt.sym",
        "symbol_model": "nfet_01v8_lvt",
        "well":      None,
        "implant":   "nsdm",
        "threshold": "lvtn",
        "tap":       "ptap",
        "min_w":     0.42,
        "min_l":     0.15,
        "size_step": 0.01,
        "shared_contact_l": 0.26,
    },
    # the kit has no pfet_01v8_lvt model below l = 0.35 um
    "pmos_lvt": {
        "model":     "sky130_fd_pr__pfet_01v8_lvt",
        "generator": "sky130::sky130_fd_pr__pfet_01v8_lvt",
        "symbol":    "sky130_fd_pr/pfet_01v8_lvt.sym",
        "symbol_model": "pfet_01v8_lvt",
        "well":      "nwell",
        "implant":   "psdm",
        "threshold": "lvtn",
        "tap":       "ntap",
        "min_w":     0.42,
        "min_l":     0.35,
        "size_step": 0.01,
        "shared_contact_l": 0.26,
    },
}

# The switch is drawn with the low-threshold devices, because a gate of the standard devices
# leaves a dead band near mid-supply at ss_cold.
SWITCH_DEVICES = ("nmos_lvt", "pmos_lvt")

# --------------------------------------------------------------------
# MIM capacitor and the metals that reach its plates
# --------------------------------------------------------------------

# Plates on metal 3 (bottom) and metal 4 (top). Tracks run on metal 2 in the channels
# between unit rows, and spines on metal 1 join them. Magic keeps every metal 3 shape that
# is not the capm's own bottom plate 1.34 um from the capm (capm.11), the neighbouring
# units' plates too, and metal wider than 3 um keeps 0.4 um (m3.3cd, m4.5b).
CAPACITOR = {
    "model":      "sky130_fd_pr__cap_mim_m3_1",
    "generator":  "sky130::sky130_fd_pr__cap_mim_m3_1",
    "options":    {},
    "symbol":     "sky130_fd_pr/cap_mim_m3_1.sym",
    "attributes": "W={w} L={l} MF=1 model=cap_mim_m3_1 spiceprefix=X",
    "min":        2.0,
    "max":        30.0,
    "size_step":  0.01,
    "area_cap":   2.0,      # fF/um2, as the kit's symbol computes C
    "edge_cap":   0.19,     # fF/um of perimeter
    "bottom":     "m3",
    "top":        "m4",
    "top_via":    "via3",
    "track":      "m2",
    "track_via":  "via2",
    "spine":      "m1",
    "spine_via":  "via1",
    "mim_space":  1.48,     # between the capm of two units (capm.2b)
    "keepout":    1.34,     # from capm to unrelated metal 3 (capm.11)
    "top_keepout": 0.0,     # from capm to unrelated metal 4
    "plate_space": {"m3": 0.4, "m4": 0.4},
    "width":      {"m3": 0.5, "m4": 0.5},
    "pad":        0.6,
}

# xschem symbol attributes: W is the total width
SYMBOL_ATTRIBUTES = "L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X"

# implant of each tap kind, and the well it sits in
TAPS = {
    "ptap": {"implant": "psdm", "well": None},
    "ntap": {"implant": "nsdm", "well": "nwell"},
}

MAGICRC  = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
XSCHEMRC = "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Generator options: gate contacts below the channel, metal 1 over every contact. Below
# shared_contact_l the generator alternates gate contacts above and below a multi-finger
# device, so such units are drawn one finger each.
GENERATOR_OPTIONS = {"guard": 0, "botc": 1, "topc": 0, "full_metal": 1}

# --------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------

# Model sections by process corner; the device tables sweep at the corners of table_corners
# (process, temperature in C, supply in V). A MOS device of a subcircuit instance is reached
# in ngspice by the path, with its drain current and saturation voltage under these names.
SIMULATION = {
    "libraries":     ["$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice {process}"],
    "init":          ["set ngbehavior=hsa", "set ng_nomodcheck"],
    "table_corners": {"tt": ("tt", 27, 1.8), "ss_hot": ("ss", 125, 1.62)},
    "device_path":   "m.{instance}.m{model}",
    "current":       "id",
    "saturation":    "vdsat",
}
