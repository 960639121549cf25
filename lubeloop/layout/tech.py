"""sky130 layers and the drawing rules our generators keep (um)."""

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "capm": (89, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "prbndry": (235, 4),
}

GRID = 0.005

# Rules as drawn.  Several are kept above the kit's minimum where the KLayout
# deck and Magic's full rules read a rule differently (li.5, licon.7, m1.5).
RULES = {
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.15,          # poly.8 is 0.13
    "sd_length": 0.34,            # contacted source/drain between two gates
    "diff_space": 0.27,
    "licon": 0.17,
    "licon_space": 0.17,
    "licon_pitch": 0.34,
    "licon_diff_enc": 0.06,       # licon.5c, taken on every side
    "licon_poly_enc": 0.08,       # licon.8a along the finger
    "gate_contact_gap": 0.30,     # diff edge to poly licon, over licon.14 and licon.9
    "diff_overhang": 0.25,        # poly.7, diff past a gate
    "poly_diff_space": 0.075,     # poly.4
    "npc_enc": 0.10,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_enc": 0.08,               # li.5
    "mcon": 0.17,
    "mcon_space": 0.19,
    "mcon_pitch": 0.36,
    "met1_mcon_enc": 0.06,        # m1.5
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_area": 0.083,
    "via1": 0.15,
    "via1_space": 0.17,
    "via1_enc": 0.085,            # via.5a / m2.5, taken on every side
    "met2_width": 0.14,
    "met2_space": 0.14,
    "via2": 0.20,
    "via2_space": 0.20,
    "via2_enc_met2": 0.085,
    "via2_enc_met3": 0.085,
    "met3_width": 0.30,
    "met3_space": 0.30,
    "via3": 0.20,
    "via3_space": 0.20,
    "via3_enc": 0.09,
    "met4_width": 0.30,
    "met4_space": 0.30,
    "implant_enc": 0.125,         # nsdm/psdm over diff and tap
    "implant_width": 0.38,
    "lvtn_enc": 0.18,
    "nwell_enc_pdiff": 0.18,
    "nwell_enc_ntap": 0.18,
    "nwell_space_ndiff": 0.34,
    "nwell_space_ptap": 0.13,
    "nwell_width": 0.84,
    "tap_width": 0.41,            # licon.7 wants 0.12 of tap round a contact
}


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    steps = value / GRID
    whole = int(steps) if steps == int(steps) else int(steps) + 1
    return round(whole * GRID, 3)
