# ----------------------------------------------------------------------
# sky130.py    SKY130 layers, rules and device names
# ----------------------------------------------------------------------

NAME    = "sky130"
SIGNOFF = "sky130"
PDK     = "sky130A"
SUPPLY  = 1.8
DBU     = 0.001

# --------------------------------------------------------------------
# GDS layers
# --------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "m1":     (68, 20),
    "via1":   (68, 44),
    "m2":     (69, 20),
    "via2":   (69, 44),
    "m3":     (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "li_label": (67, 5),
    "m1_label": (68, 5),
    "m2_label": (69, 5),
    "m1_pin":   (68, 16),
    "m2_pin":   (69, 16),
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
        "licon": 0.17,
        "mcon":  0.19,
        "via1":  0.17,
    },
    "width": {
        "li":   0.17,
        "m1":   0.14,
        "m2":   0.14,
        "tap":  0.15,
    },
    "min_area": {
        "m1": 0.083,
        "m2": 0.0676,
    },
    "contact": {
        "licon": 0.17,
        "mcon":  0.17,
        "via1":  0.15,
    },
    # enclosure of a contact by the layer below and above it
    "enclosure": {
        "tap_licon":  0.12,
        "li_licon":   0.08,
        "li_mcon":    0.0,
        "m1_mcon":    0.06,
        "m1_via1":    0.085,
        "m2_via1":    0.085,
        "nwell_tap":  0.18,
        "nwell_diff": 0.18,
        "implant_tap": 0.125,
    },
    # one pitch for every tap-ring contact, well above every contact's spacing
    "ring_contact_pitch": 0.5,
    "track_width":        0.5,
    "track_pitch":        1.0,
    "stripe_width":       0.23,
    "clearance":          1.0,
    "min_w":              0.42,
    "min_l":              0.15,
    "grid":               0.005,
}

# --------------------------------------------------------------------
# Devices, generators and symbols
# --------------------------------------------------------------------

DEVICES = {
    "nmos": {
        "model":     "sky130_fd_pr__nfet_01v8",
        "generator": "sky130::sky130_fd_pr__nfet_01v8",
        "symbol":    "sky130_fd_pr/nfet_01v8.sym",
        "symbol_model": "nfet_01v8",
        "well":      None,
        "implant":   "nsdm",
        "tap":       "ptap",
        "min_w":     0.42,
        "min_l":     0.15,
        "shared_contact_l": 0.26,
    },
    "pmos": {
        "model":     "sky130_fd_pr__pfet_01v8",
        "generator": "sky130::sky130_fd_pr__pfet_01v8",
        "symbol":    "sky130_fd_pr/pfet_01v8.sym",
        "symbol_model": "pfet_01v8",
        "well":      "nwell",
        "implant":   "psdm",
        "tap":       "ntap",
        "min_w":     0.42,
        "min_l":     0.15,
        "shared_contact_l": 0.26,
    },
}

# implant of each tap kind, and the well it sits in
TAPS = {
    "ptap": {"implant": "psdm", "well": None},
    "ntap": {"implant": "nsdm", "well": "nwell"},
}

MAGICRC  = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
XSCHEMRC = "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"

# Generator options: gate contacts below the channel, metal 1 over every contact. Below
# shared_contact_l the generator alternates gate contacts above and below a multi-finger
# device, so such units are drawn one finger each.
GENERATOR_OPTIONS = {"guard": 0, "botc": 1, "topc": 0, "full_metal": 1}
