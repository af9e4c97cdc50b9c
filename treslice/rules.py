from dataclasses import dataclass
from decimal import Decimal

GRID = 5


@dataclass(frozen=True)
class Rule:
    code: str
    value: int
    about: str
    key: str = ""

    @property
    def table_key(self):
        return self.key or self.code.replace(".", "_")


RULES = {
    # activ
    "act_width": Rule("Act.a", 150, "Activ width"),
    "act_space": Rule("Act.b", 210, "Activ space"),
    "act_extension": Rule("Act.c", 230, "Activ drain/source extension beyond a gate"),

    # gate poly
    "poly_width": Rule("Gat.a", 130, "GatPoly width, the channel length"),
    "poly_space": Rule("Gat.b", 180, "GatPoly space"),
    "poly_endcap": Rule("Gat.c", 180, "GatPoly extension over Activ"),
    "poly_active_space": Rule("Gat.d", 70, "GatPoly space to Activ"),

    # contact
    "cont_size": Rule("Cnt.a", 160, "Cont width"),
    "cont_space": Rule("Cnt.b", 180, "Cont space"),
    "cont_active_enclosure": Rule("Cnt.c", 70, "Activ enclosure of Cont"),
    "cont_poly_enclosure": Rule("Cnt.d", 70, "GatPoly enclosure of Cont"),
    "poly_cont_active_space": Rule("Cnt.e", 140, "Cont on GatPoly space to Activ"),
    "diff_cont_gate_space": Rule("Cnt.f", 110, "Cont on Activ space to GatPoly"),

    # metal1
    "m1_width": Rule("M1.a", 160, "Metal1 width"),
    "m1_space": Rule("M1.b", 180, "Metal1 space"),
    "m1_wide_space": Rule("M1.e", 220, "Metal1 space beside a line wider than 0.3 um"),
    "m1_cont_endcap": Rule("M1.c1", 50, "Metal1 endcap enclosure of Cont"),
    "m1_area": Rule("M1.d", 90000, "Metal1 area in nm2"),

    # via1
    "via1_size": Rule("V1.a", 190, "Via1 width"),
    "via1_space": Rule("V1.b", 220, "Via1 space"),
    "via1_m1_enclosure": Rule("V1.c", 10, "Metal1 enclosure of Via1"),
    "via1_m1_endcap": Rule("V1.c1", 50, "Metal1 endcap enclosure of Via1"),

    # metal2
    "m2_width": Rule("M2.a", 200, "Metal2 width", key="Mn_a"),
    "m2_space": Rule("M2.b", 210, "Metal2 space", key="Mn_b"),
    "m2_via1_enclosure": Rule("M2.c", 5, "Metal2 enclosure of Via1", key="Mn_c"),
    "m2_via1_endcap": Rule("M2.c1", 50, "Metal2 endcap enclosure of Via1", key="Mn_c1"),
    "m2_area": Rule("M2.d", 144000, "Metal2 area in nm2", key="Mn_d"),

    # wells and implant
    "nwell_pmos_enclosure": Rule("NW.c", 310, "NWell enclosure of P+Activ"),
    "nwell_nmos_space": Rule("NW.d", 310, "NWell space to N+Activ"),
    "nwell_tie_enclosure": Rule("NW.e", 240, "NWell enclosure of an NWell tie"),
    "psd_pgate_enclosure": Rule("pSD.i", 300, "pSD enclosure of a PFET gate"),
    "psd_ngate_space": Rule("pSD.j", 300, "pSD space to an NFET gate"),
    "psd_nactiv_nwell_space": Rule("pSD.d1", 30, "pSD space to N+Activ in NWell"),
    "psd_pactiv_enclosure": Rule("pSD.c", 180, "pSD enclosure of P+Activ in NWell"),
    "psd_pactiv_enclosure_pwell": Rule("pSD.c1", 30, "pSD enclosure of P+Activ in PWell"),
    "psd_area": Rule("pSD.k", 250000, "pSD area in nm2"),
    "psd_cont_overlap": Rule("Cnt.g2", 90, "pSD overlap of Cont on pSD-Activ"),

    # latch-up
    "nwell_tie_distance": Rule("LU.a", 20000, "P+Activ in NWell to an NWell tie"),
    "substrate_tie_distance": Rule("LU.b", 20000, "N+Activ in PWell to a substrate tie"),
}

# area rules are in um2 in the deck and in nm2 here
AREA_RULES = {"m1_area", "m2_area", "psd_area"}

# layer: (GDS layer, datatype, name in the kit's layer map)
LAYERS = {
    "activ": (1, 0, "activ_drw"),
    "gatpoly": (5, 0, "gatpoly_drw"),
    "cont": (6, 0, "cont_drw"),
    "nsd": (7, 0, "nsd_drw"),
    "nsd_block": (7, 21, "nsd_block"),
    "metal1": (8, 0, "metal1_drw"),
    "metal1_pin": (8, 2, "metal1_pin"),
    "metal1_text": (8, 25, "metal1_text"),
    "metal2": (10, 0, "metal2_drw"),
    "metal2_pin": (10, 2, "metal2_pin"),
    "metal2_text": (10, 25, "metal2_text"),
    "psd": (14, 0, "psd_drw"),
    "via1": (19, 0, "via1_drw"),
    "salblock": (28, 0, "salblock_drw"),
    "nwell": (31, 0, "nwell_drw"),
    "pwell_block": (46, 21, "pwell_block"),
    "boundary": (189, 4, "prBoundary.boundary"),
}


def value(name):
    return RULES[name].value


def layer(name):
    number, datatype, _ = LAYERS[name]
    return number, datatype


def deck_value_nm(name, table, rule_table=None):
    """The exact value of a rule in a table of deck values in um (um2 for area rules), in the units of RULES.

    The rule is looked up by name in rule_table, or in RULES when none is given.
    """
    rule = (RULES if rule_table is None else rule_table)[name]
    if rule.table_key not in table:
        raise KeyError(f"rule {rule.code} ({name}): no entry {rule.table_key} in the value table")
    raw = table[rule.table_key]
    if isinstance(raw, bool) or not isinstance(raw, (int, float, Decimal)):
        raise ValueError(f"rule {rule.code} ({name}): value {raw!r} is not a number")

    # a float is read as the shortest decimal that gives it, so 0.18 is exactly 180 nm and 0.1801 is no whole number
    exact = Decimal(repr(raw)) if isinstance(raw, float) else Decimal(raw)
    if not exact.is_finite():
        raise ValueError(f"rule {rule.code} ({name}): value {raw!r} is not a number")
    area = name in AREA_RULES
    scaled = exact.scaleb(6 if area else 3)
    if scaled != scaled.to_integral_value():
        unit = "nm2" if area else "nm"
        raise ValueError(f"rule {rule.code} ({name}): {raw} is not a whole number of {unit}")
    return int(scaled)
