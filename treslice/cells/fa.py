from ..circuit import Circuit, Device
from ..primitives import Column

NAME = "fa_1"
FUNCTIONS = {"CO": "(A & B) | (CI & (A | B))", "S": "A ^ B ^ CI"}

# the search starts here: none of the first eight placements routed in 22 or 23 sites
SITES = 24

# the widest that leave a gate pad room on the tracks at 1.32 and 2.00 um (Cnt.e)
INNER_NMOS = 620
INNER_PMOS = 1080


def mirror(kind, a, b, c, carry, total, first=1, inner=None):
    """One half of the mirror adder: carry = not maj(a, b, c), total = not(a xor b xor c), devices numbered
    from first and inner nets named inner1 to inner5."""
    width, rail, row = (INNER_NMOS, "VSS", "MN") if kind == "nmos" else (INNER_PMOS, "VDD", "MP")
    inner = inner or kind[0]
    name = lambda k: f"{row}{first + k}"
    return [
        # carry: cob = not(a·b + ci·(a + b))
        Device(name(0), kind, carry, a, f"{inner}1", width),
        Device(name(1), kind, f"{inner}1", b, rail, width),
        Device(name(2), kind, carry, c, f"{inner}2", width),
        Device(name(3), kind, f"{inner}2", a, rail, width),
        Device(name(4), kind, f"{inner}2", b, rail, width),
        # sum: sb = not(a·b·ci + cob·(a + b + ci)), cob nearest the output because it comes last
        Device(name(5), kind, total, a, f"{inner}3", width),
        Device(name(6), kind, f"{inner}3", b, f"{inner}4", width),
        Device(name(7), kind, f"{inner}4", c, rail, width),
        Device(name(8), kind, total, carry, f"{inner}5", width),
        Device(name(9), kind, f"{inner}5", a, rail, width),
        Device(name(10), kind, f"{inner}5", b, rail, width),
        Device(name(11), kind, f"{inner}5", c, rail, width),
    ]


def circuit():
    devices = []
    for kind, output_width, rail, prefix in (("nmos", 740, "VSS", "N"), ("pmos", 1120, "VDD", "P")):
        devices += mirror(kind, "A", "B", "CI", "cob", "sb")
        # output inverters at the _1 drive
        devices += [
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
