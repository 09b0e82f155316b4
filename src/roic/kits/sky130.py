"""SKY130 kit"""

NAME = "sky130A"
FAMILY = "sky130"
DBU = 0.001
GRID = 5

# GDS layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "hvi": (75, 20),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Unit labels of arrays go on a layer that no deck reads.
UNIT_TEXT = (236, 0)

MODELS = {
    "nmos": "sky130_fd_pr__nfet_g5v0d10v5",
    "pmos": "sky130_fd_pr__pfet_g5v0d10v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Metal stack, bottom up, with the cut above each layer
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# Design rules in nm, with a grid step of margin where the generators sit on a minimum
RULES = {
    "min_l": 500,
    "min_w": 420,
    "diff_width": 290,
    "diff_space": 300,
    "diff_to_ptap": 370,
    "diff_to_ntap": 270,
    "ntap_to_ptap": 760,
    "ndiff_to_nwell": 340,
    "ptap_to_nwell": 130,
    "nwell_enclose_pdiff": 330,
    "nwell_enclose_ntap": 330,
    "nwell_space": 2000,
    "implant_enclose": 125,
    "hvi_enclose": 300,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "poly_to_diff": 75,
    "sd_overhang": 250,
    "contact": 170,
    "contact_space": 170,
    "contact_to_gate": 55,
    "diff_enclose_contact": 40,
    "diff_enclose_contact_end": 60,
    "tap_enclose_contact": 120,
    "poly_enclose_contact": 50,
    "poly_enclose_contact_end": 80,
    "poly_contact_to_diff": 240,
    "li_width": 170,
    "li_space": 170,
    "li_enclose_contact_end": 80,
    "li_area": 56100,
    "mcon": 170,
    "mcon_space": 190,
    "met1_enclose_mcon": 30,
    "met1_enclose_mcon_end": 60,
    "met1_width": 140,
    "met1_space": 140,
    "met1_area": 83000,
    "via1": 150,
    "via1_space": 170,
    "met1_enclose_via1": 55,
    "met1_enclose_via1_end": 85,
    "met2_enclose_via1": 55,
    "met2_enclose_via1_end": 85,
    "met2_width": 140,
    "met2_space": 140,
    "met2_area": 67600,
    "via2": 200,
    "via2_space": 200,
    "met2_enclose_via2": 40,
    "met2_enclose_via2_end": 85,
    "met3_enclose_via2": 65,
    "met3_width": 300,
    "met3_space": 300,
    "met3_area": 240000,
    "via3": 200,
    "via3_space": 200,
    "met3_enclose_via3": 60,
    "met3_enclose_via3_end": 90,
    "met4_enclose_via3": 65,
    "met4_width": 300,
    "met4_space": 300,
    "met4_area": 240000,
    "capm_width": 1000,
    "capm_space": 840,
    "met3_enclose_capm": 140,
    "capm_enclose_via3": 140,
    "capm_to_met3": 1340,
    "bottom_plate_space": 1200,
}

# MIM density in fF/um2 and edge term in fF/um, for sizing units only
MIM_AREA_FF = 2.0
MIM_EDGE_FF = 0.19
