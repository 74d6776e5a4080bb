# ----------------------------------------------------------------------
# sg13g2.py    SG13G2 layers, rules and device names
# ----------------------------------------------------------------------

NAME    = "sg13g2"
SIGNOFF = "ihp-sg13g2"
PDK     = "ihp-sg13g2"
SUPPLY  = 1.2
DBU     = 0.001

# --------------------------------------------------------------------
# GDS layers, with the kit's own name of each
# --------------------------------------------------------------------

# Taps and devices share Activ; the implant and the well tell them apart.
LAYERS = {
    "nwell":    (31, 0,  "NWell.drawing"),
    "diff":     (1, 0,   "Activ.drawing"),
    "tap":      (1, 0,   "Activ.drawing"),
    "poly":     (5, 0,   "GatPoly.drawing"),
    "cont":     (6, 0,   "Cont.drawing"),
    "m1":       (8, 0,   "Metal1.drawing"),
    "via1":     (19, 0,  "Via1.drawing"),
    "m2":       (10, 0,  "Metal2.drawing"),
    "via2":     (29, 0,  "Via2.drawing"),
    "m3":       (30, 0,  "Metal3.drawing"),
    "via3":     (49, 0,  "Via3.drawing"),
    "m4":       (50, 0,  "Metal4.drawing"),
    "via4":     (66, 0,  "Via4.drawing"),
    "m5":       (67, 0,  "Metal5.drawing"),
    "topvia1":  (125, 0, "TopVia1.drawing"),
    "tm1":      (126, 0, "TopMetal1.drawing"),
    "mim":      (36, 0,  "MIM.drawing"),
    "psd":      (14, 0,  "pSD.drawing"),
    "m1_label": (8, 25,  "Metal1.text"),
    "m2_label": (10, 25, "Metal2.text"),
    "m3_label": (30, 25, "Metal3.text"),
    "m4_label": (50, 25, "Metal4.text"),
}

# Gate area is poly over diffusion on these two layers.
GATE = ("poly", "diff")

# --------------------------------------------------------------------
# Drawing rules (um)
# --------------------------------------------------------------------

RULES = {
    # spacing of one layer to itself
    "space": {
        "diff": 0.21,
        "tap":  0.21,
        "poly": 0.18,
        "cont": 0.18,
        "m1":   0.18,
        "via1": 0.22,
        "m2":   0.21,
        "via2": 0.22,
        "m3":   0.21,
        "via3": 0.22,
        "m4":   0.21,
        "via4": 0.22,
        "m5":   0.21,
        "topvia1": 0.42,
        "tm1":  1.64,
    },
    "contact": {
        "cont": 0.16,
        "via1": 0.19,
        "via2": 0.19,
        "via3": 0.19,
        "via4": 0.19,
        "topvia1": 0.42,
    },
    # enclosure of a contact by the layer below and above it
    "enclosure": {
        "tap_cont":    0.07,
        "m1_cont":     0.05,
        "m1_via1":     0.05,
        "m2_via1":     0.05,
        "m2_via2":     0.05,
        "m3_via2":     0.05,
        "m3_via3":     0.05,
        "m4_via3":     0.05,
        "m4_via4":     0.05,
        "m5_via4":     0.05,
        "m5_topvia1":  0.1,
        "tm1_topvia1": 0.42,
        "nwell_tap":   0.24,
        "implant_tap": 0.18,
    },
    # contacts from a tap up to metal 1, each with the layer it lands on
    "tap_stack":          (("cont", "m1"),),
    # every diffusion within this distance of a tap (LU.a, LU.b)
    "latchup":            20.0,
    # narrowest well (NW.a)
    "well_width":         0.62,
    # well notch on one net (NW.b), and implant spacing (pSD.b)
    "well_notch":         0.62,
    "implant_space":      0.31,
    # least area enclosed by a ring of each layer (Act.e, pSD.l)
    "hole":               {"tap": 0.15, "psd": 0.25},
    # wells on different nets, as a guard ring's well and the well it encloses (NW.b1)
    "well_space":         1.8,
    # n+ diffusion and p+ tap outside a well, from that well (NW.d, NW.f)
    "well_active":        {"ndiff": 0.31, "ptap": 0.24},
    "ring_contact_pitch": 0.5,
    "track_width":        0.5,
    "track_pitch":        1.0,
    "stripe_width":       0.26,
    "clearance":          1.0,
    # least area of a metal shape (M1.d, M2.d, M3.d, M4.d)
    "min_area":           {"m1": 0.09, "m2": 0.144, "m3": 0.144, "m4": 0.144},
    # wires of a block between its primitives
    "route_width":        {"m1": 0.5, "m2": 0.5, "m3": 0.5, "m4": 0.5},
    "grid":               0.005,
}

# --------------------------------------------------------------------
# Devices, generators and symbols
# --------------------------------------------------------------------

# Magic draws these devices on a 10 nm grid and rounds a finer w or l, so sizes take 10 nm
# steps. The step also keeps fingers under 0.3 um clear of the kit's trap of contactless
# devices (signoff help drawn).
DEVICES = {
    "nmos": {
        "model":     "sg13_lv_nmos",
        "generator": "sg13g2::sg13_lv_nmos",
        "symbol":    "sg13g2_pr/sg13_lv_nmos.sym",
        "symbol_model": "sg13_lv_nmos",
        "well":      None,
        "implant":   None,
        "threshold": None,
        "tap":       "ptap",
        "min_w":     0.15,
        "min_l":     0.13,
        "size_step": 0.01,
        "shared_contact_l": 0.0,
    },
    "pmos": {
        "model":     "sg13_lv_pmos",
        "generator": "sg13g2::sg13_lv_pmos",
        "symbol":    "sg13g2_pr/sg13_lv_pmos.sym",
        "symbol_model": "sg13_lv_pmos",
        "well":      "nwell",
        "implant":   "psd",
        "threshold": None,
        "tap":       "ntap",
        "min_w":     0.15,
        "min_l":     0.13,
        "size_step": 0.01,
        "shared_contact_l": 0.0,
    },
}

# the kit's only core devices
SWITCH_DEVICES = ("nmos", "pmos")

# --------------------------------------------------------------------
# MIM capacitor and the metals that reach its plates
# --------------------------------------------------------------------

# Plates on Metal5 (bottom) and TopMetal1 (top). Tracks run on Metal4 under the channels
# between unit rows, and spines on Metal3 join them. Plates wider than 10 um keep 0.6 um
# between them (M5.f), and TopMetal1 keeps 0.6 um from any MIM it does not cover (MIM.e).
# A 'guard 1' turns a cap_cmim into a cap_rfcmim, so the generator gets no guard option.
CAPACITOR = {
    "model":      "cap_cmim",
    "generator":  "sg13g2::cap_cmim",
    "options":    {},
    "symbol":     "sg13g2_pr/cap_cmim.sym",
    "attributes": "w={w}u l={l}u m=1 model=cap_cmim spiceprefix=X",
    "min":        2.0,
    "max":        30.0,
    "size_step":  0.01,
    "area_cap":   1.5,      # fF/um2, as the kit's symbol computes C
    "edge_cap":   0.04,     # fF/um of perimeter
    "bottom":     "m5",
    "top":        "tm1",
    "top_via":    "topvia1",
    "track":      "m4",
    "track_via":  "via4",
    "spine":      "m3",
    "spine_via":  "via3",
    "mim_space":  0.6,      # MIM.b
    "keepout":    0.0,      # from MIM to unrelated Metal5
    "top_keepout": 0.6,     # from MIM to unrelated TopMetal1 (MIM.e)
    "plate_space": {"m5": 0.6, "tm1": 1.64},
    "width":      {"m5": 0.5, "tm1": 1.64},
    "pad":        0.62,
}

# xschem symbol attributes: w is the total width, ng the finger count
SYMBOL_ATTRIBUTES = "l={l}u w={w}u ng={nf} m=1 model={model} spiceprefix=X"

# implant of each tap kind, and the well it sits in; Activ outside pSD is n-type
TAPS = {
    "ptap": {"implant": "psd", "well": None},
    "ntap": {"implant": None, "well": "nwell"},
}

MAGICRC  = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
XSCHEMRC = "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Generator options: gate contacts below the channel, Metal1 over every contact, no Via1
# or Metal2 inside the device (the rows route on Metal2), no port labels.
GENERATOR_OPTIONS = {"guard": 0, "botc": 1, "topc": 0, "full_metal": 1,
                     "viasrc": 0, "viadrn": 0, "viagate": 0, "doports": 0}

# --------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------

# The MOS models are PSP 103 compiled for ngspice, loaded at start-up. The MIM corner is
# typ, wcs or bcs, as the sign-off corners name it.
SIMULATION = {
    "libraries":     ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
                      "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_{cap}"],
    "init":          ["set ng_nomodcheck",
                      "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
                      "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'"],
    "table_corners": {"tt": ("tt", 27, 1.2), "ss_hot": ("ss", 125, 1.08)},
    "device_path":   "n.{instance}.n{model}",
    "current":       "ids",
    "saturation":    "vdss",
}
