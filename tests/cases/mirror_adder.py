from treslice.circuit import Circuit, Device
from treslice.primitives import Column

# the mirror adder with each output inverter in the stage of its network, which the slice router does not
# route (row router:inverters_inside_stages); fa_1 routes with both inverters in a stage of their own
NAME = "mirror_fa"

# mirror adder: both networks of each stage have the same series-parallel shape
INNER_NMOS = 550
INNER_PMOS = 840


def circuit(nmos=INNER_NMOS, pmos=INNER_PMOS):
    devices = []
    for kind, width, rail, prefix in (("nmos", nmos, "VSS", "N"), ("pmos", pmos, "VDD", "P")):
        inner = "n" if kind == "nmos" else "p"
        devices += [
            # carry: cob = !(a & b | ci & (a | b))
            Device(f"M{prefix}1", kind, "cob", "A", f"{inner}1", width),
            Device(f"M{prefix}2", kind, f"{inner}1", "B", rail, width),
            Device(f"M{prefix}3", kind, "cob", "CI", f"{inner}2", width),
            Device(f"M{prefix}4", kind, f"{inner}2", "A", rail, width),
            Device(f"M{prefix}5", kind, f"{inner}2", "B", rail, width),
            # sum: sb = !(a & b & ci | cob & (a | b | ci))
            Device(f"M{prefix}6", kind, "sb", "A", f"{inner}3", width),
            Device(f"M{prefix}7", kind, f"{inner}3", "B", f"{inner}4", width),
            Device(f"M{prefix}8", kind, f"{inner}4", "CI", rail, width),
            Device(f"M{prefix}9", kind, "sb", "cob", f"{inner}5", width),
            Device(f"M{prefix}10", kind, f"{inner}5", "A", rail, width),
            Device(f"M{prefix}11", kind, f"{inner}5", "B", rail, width),
            Device(f"M{prefix}12", kind, f"{inner}5", "CI", rail, width),
            # output inverters, the _1 drive
            Device(f"M{prefix}13", kind, "CO", "cob", rail, 740 if kind == "nmos" else 1120),
            Device(f"M{prefix}14", kind, "S", "sb", rail, 740 if kind == "nmos" else 1120),
        ]
    return Circuit(NAME, inputs=["A", "B", "CI"], outputs=["CO", "S"], devices=devices).check()


def stages(cell):
    carry = [1, 2, 3, 4, 5, 13]
    total = [6, 7, 8, 9, 10, 11, 12, 14]
    return [[Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in stage] for stage in (carry, total)]
