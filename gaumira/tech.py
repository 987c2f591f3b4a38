from dataclasses import dataclass

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li.pin": (67, 16),
    "li.label": (67, 5),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
}

METALS = ("li", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Rule:
    nm: int
    source: str
    names: tuple


MAGIC = "sky130A.tech"
DECK = "sky130A_mr.drc"
FULL = "sky130A.lydrc"
SOURCES = {MAGIC: "libs.tech/magic/sky130A.tech", DECK: "libs.tech/klayout/drc/sky130A_mr.drc",
           FULL: "libs.tech/klayout/drc/sky130A.lydrc"}

RULES = {
    # grid and gate
    "grid": Rule(5, DECK, ("x.1b",)),
    "mv_gate_length": Rule(500, MAGIC, ("poly.13",)),
    "mv_diff_width": Rule(290, MAGIC, ("diff/tap.14",)),

    # poly
    "poly_width": Rule(150, DECK, ("poly.1a",)),
    "poly_space": Rule(210, DECK, ("poly.2",)),
    "poly_gate_overhang": Rule(130, MAGIC, ("poly.8",)),
    "diff_gate_overhang": Rule(250, MAGIC, ("poly.7",)),
    "poly_tap_space": Rule(55, MAGIC, ("poly.5",)),

    # contacts
    "licon_size": Rule(170, DECK, ("licon.3",)),
    "licon_space": Rule(170, DECK, ("licon.2",)),
    "diff_licon_enclosure": Rule(40, MAGIC, ("licon.5a",)),
    "diff_licon_enclosure_one_way": Rule(60, MAGIC, ("licon.5c",)),
    "tap_licon_enclosure_one_way": Rule(120, MAGIC, ("licon.7",)),
    "licon_gate_space": Rule(55, MAGIC, ("licon.11",)),
    "poly_licon_enclosure": Rule(50, MAGIC, ("licon.8",)),
    "poly_licon_enclosure_one_way": Rule(80, MAGIC, ("licon.8a",)),
    "polycont_diff_space": Rule(190, MAGIC, ("licon.14",)),
    "polycont_pdiff_space": Rule(235, MAGIC, ("licon.9", "psdm.5a")),
    "npc_width": Rule(270, DECK, ("npc.1",)),
    # npc around a poly contact on every side
    "npc_licon_enclosure": Rule(100, FULL, ("licon.15",)),
    "npc_diffcont_space": Rule(90, DECK, ("licon.4",)),

    # local interconnect
    "li_width": Rule(170, DECK, ("li.1",)),
    "li_space": Rule(170, DECK, ("li.3",)),
    "li_licon_enclosure_one_way": Rule(80, DECK, ("li.5",)),
    "mcon_size": Rule(170, DECK, ("ct.1_a",)),
    "mcon_space": Rule(190, DECK, ("ct.2",)),

    # metal
    "met1_width": Rule(140, DECK, ("m1.1",)),
    "met1_space": Rule(140, DECK, ("m1.2",)),
    "met1_mcon_enclosure": Rule(30, DECK, ("791_m1.4",)),
    "met1_mcon_enclosure_adjacent": Rule(60, DECK, ("m1.5",)),
    # areas in nm2
    "met1_area": Rule(83000, DECK, ("m1.6",)),
    "via_size": Rule(150, DECK, ("via.1a_a",)),
    "via_space": Rule(170, DECK, ("via.2",)),
    "met1_via_enclosure": Rule(55, DECK, ("via.4a",)),
    "met1_via_enclosure_adjacent": Rule(85, DECK, ("via.5a",)),
    "met2_width": Rule(140, DECK, ("m2.1",)),
    "met2_space": Rule(140, DECK, ("m2.2",)),
    "met2_via_enclosure": Rule(55, DECK, ("m2.4",)),
    "met2_via_enclosure_adjacent": Rule(85, DECK, ("m2.5",)),
    "met2_area": Rule(67600, DECK, ("m2.6",)),
    "via2_size": Rule(200, DECK, ("via2.1a_a",)),
    "met2_via2_enclosure_adjacent": Rule(85, DECK, ("via2.5",)),
    "met3_via2_enclosure": Rule(65, DECK, ("m3.4",)),
    "met3_width": Rule(300, DECK, ("m3.1",)),
    "met3_space": Rule(300, DECK, ("m3.2",)),
    # spacing to metal wider than 3 um
    "met3_wide_space": Rule(400, DECK, ("m3.3cd",)),
    "via3_size": Rule(200, DECK, ("via3.1_a", "via3.1_b")),
    "via3_space": Rule(200, DECK, ("via3.2",)),
    "met3_via3_enclosure": Rule(60, DECK, ("via3.4",)),
    "met3_via3_enclosure_adjacent": Rule(90, DECK, ("via3.5",)),
    "met4_width": Rule(300, DECK, ("m4.1",)),
    "met4_space": Rule(300, DECK, ("m4.2",)),
    "met4_wide_space": Rule(400, DECK, ("m4.5ab",)),
    "met4_via3_enclosure": Rule(65, DECK, ("m4.3",)),

    # mim capacitor; magic reads met3 under capm as the bottom plate and via3 on capm as the top contact
    "capm_width": Rule(1000, DECK, ("capm.1",)),
    "capm_space": Rule(840, DECK, ("capm.2a",)),
    "met3_capm_enclosure": Rule(140, DECK, ("capm.3",)),
    "capm_via3_enclosure": Rule(140, DECK, ("capm.4",)),
    "capm_via3_space": Rule(140, DECK, ("capm.5",)),
    # magic asks more of unrelated met3 than the deck's 1.2 um from the plate (capm.2b_a)
    "capm_met3_space": Rule(1340, MAGIC, ("capm.11",)),

    # diffusion, taps and wells
    "mv_diff_tap_space": Rule(270, MAGIC, ("diff/tap.3",)),
    "tap_width": Rule(150, MAGIC, ("diff/tap.1",)),
    "nwell_mv_pdiff_enclosure": Rule(330, MAGIC, ("diff/tap.17",)),
    "nwell_mv_ntap_enclosure": Rule(330, MAGIC, ("diff/tap.19",)),
    "mv_ndiff_nwell_space": Rule(340, MAGIC, ("diff/tap.9",)),
    "nwell_width": Rule(840, DECK, ("nwell.1",)),
    "latchup_tap_reach": Rule(15000, MAGIC, ("LU.2", "LU.3")),
    "ptap_nwell_space": Rule(130, MAGIC, ("diff/tap.11",)),
    "mv_nwell_diff_ptap_space": Rule(760, MAGIC, ("diff/tap.20", "diff/tap.17", "diff/tap.19")),

    # implants and markers
    "implant_diff_enclosure": Rule(125, MAGIC, ("nsd.5a", "psd.5a")),
    "implant_width": Rule(380, DECK, ("nsdm.2", "psdm.2")),
    "implant_space": Rule(380, DECK, ("nsdm.1", "psdm.1")),
    # magic grows mv ndiff by this much when it writes hvntm
    "hvntm_diff_enclosure": Rule(185, MAGIC, ("HVNTM",)),
    "hvntm_width": Rule(700, DECK, ("hvntm.1",)),
    "hvntm_space": Rule(700, DECK, ("hvntm.2",)),
    "hvi_width": Rule(600, DECK, ("hvi.1",)),
    "hvi_space": Rule(700, DECK, ("hvi.2a",)),
}


def rule(name):
    return RULES[name].nm


def snap(value_nm):
    return GRID * round(value_nm / GRID)


def snap_up(value_nm):
    return -GRID * (-value_nm // GRID)
