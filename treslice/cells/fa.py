from ..circuit import Circuit, Device
from ..primitives import Column

NAME = "fa_1"
FUNCTIONS = {"CO": "(A & B) | (CI & (A | B))", "S": "A ^ B ^ CI"}

# the search starts here: none of the first eight placements routed in 22 or 23 sites
SITES = 24

# the widest that leave a gate pad room on the tracks at 1.32 and 2.00 um (Cnt.e)
INNER_NMOS = 620
INNER_PMOS = 1080


def circuit():
    devices = []
    for kind, width, output_width, rail, prefix in (("nmos", INNER_NMOS, 740, "VSS", "N"),
                                                     ("pmos", INNER_PMOS, 1120, "VDD", "P")):
        inner = "n" if kind == "nmos" else "p"
        devices += [
            # carry: cob = not(a·b + ci·(a + b))
            Device(f"M{prefix}1", kind, "cob", "A", f"{inner}1", width),
            Device(f"M{prefix}2", kind, f"{inner}1", "B", rail, width),
            Device(f"M{prefix}3", kind, "cob", "CI", f"{inner}2", width),
            Device(f"M{prefix}4", kind, f"{inner}2", "A", rail, width),
            Device(f"M{prefix}5", kind, f"{inner}2", "B", rail, width),
            # sum: sb = not(a·b·ci + cob·(a + b + ci)), cob nearest the output because it comes last
            Device(f"M{prefix}6", kind, "sb", "A", f"{inner}3", width),
            Device(f"M{prefix}7", kind, f"{inner}3", "B", f"{inner}4", width),
            Device(f"M{prefix}8", kind, f"{inner}4", "CI", rail, width),
            Device(f"M{prefix}9", kind, "sb", "cob", f"{inner}5", width),
            Device(f"M{prefix}10", kind, f"{inner}5", "A", rail, width),
            Device(f"M{prefix}11", kind, f"{inner}5", "B", rail, width),
            Device(f"M{prefix}12", kind, f"{inner}5", "CI", rail, width),
            # output inverters at the _1 drive
            Device(f"M{prefix}13", kind, "CO", "cob", rail, output_width),
            Device(f"M{prefix}14", kind, "S", "sb", rail, output_width),
        ]
    return Circuit(NAME, inputs=["A", "B", "CI"], outputs=["CO", "S"], devices=devices).check()


def stages(cell):
    # both inverters at the right end: between the networks they sat under every input wire
    groups = ([1, 2, 3, 4, 5], [6, 7, 8, 9, 10, 11, 12], [13, 14])
    return [[Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in group] for group in groups]


# chosen by `python -m treslice.build --search fa_1`; search again after any change to the circuit or its stages
PLACEMENT = {
    "sites": 24,
    "stages": (
        ("MN5", "MN4", "MN3", "MN1", "MN2"),
        ("MN6", "MN7", "MN8", "MN10", "MN11", "MN12", "MN9"),
        ("MN13", "MN14"),
    ),
    "tracks": {"CO": 7200, "S": 11040},
    "rank": (0, 24, 0, 76, 0),
}
