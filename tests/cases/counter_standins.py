from dataclasses import replace

from treslice.circuit import SUPPLIES, Circuit, CircuitError
from treslice.cells import c43, fa, ha, xor2

# counts of ones by weight, as c43_1 gives them; & and | always inside parentheses next to ^ because
# Liberty binds ^ before & where Python and Verilog bind it after
C53_FUNCTIONS = {
    "X3": "((I2 & I3) | (I4 & (I2 | I3))) & ((I0 & I1) | ((I0 ^ I1) & (I2 ^ I3 ^ I4)))",
    "X2": "(I0 & I1) ^ ((I2 & I3) | (I4 & (I2 | I3))) ^ ((I0 ^ I1) & (I2 ^ I3 ^ I4))",
    "X1": "I0 ^ I1 ^ I2 ^ I3 ^ I4",
}

C73_WEIGHT_TWO = "((I0 & I1) ^ (I2 & I3) ^ ((I0 ^ I1) & (I2 ^ I3)))"
C73_CARRY = "((I4 & I5) | (I6 & (I4 | I5)))"
C73_HALF_CARRY = "((I0 ^ I1 ^ I2 ^ I3) & (I4 ^ I5 ^ I6))"
C73_FUNCTIONS = {
    "X3": f"(I0 & I1 & I2 & I3) ^ (({C73_WEIGHT_TWO} & {C73_CARRY}) | "
          f"({C73_HALF_CARRY} & ({C73_WEIGHT_TWO} | {C73_CARRY})))",
    "X2": f"{C73_WEIGHT_TWO} ^ {C73_CARRY} ^ {C73_HALF_CARRY}",
    "X1": "I0 ^ I1 ^ I2 ^ I3 ^ I4 ^ I5 ^ I6",
}


def copy(cell, prefix, connections):
    """The devices of a drawn cell with its pins on the given nets and every other net and device
    name under the prefix."""
    pins = set(cell.inputs) | set(cell.outputs)
    if set(connections) != pins:
        raise CircuitError(f"{prefix}: {cell.name} has pins {', '.join(sorted(pins))}, "
                           f"connected {', '.join(sorted(connections))}")

    def net(name):
        return name if name in SUPPLIES else connections.get(name, f"{prefix}_{name}")

    return [replace(device, name=f"{prefix}_{device.name}", drain=net(device.drain), gate=net(device.gate),
                    source=net(device.source)) for device in cell.devices]


def c53():
    devices = (copy(ha.circuit(), "ha1", {"A": "I0", "B": "I1", "S": "s1", "CO": "c1"})
               + copy(fa.circuit(), "fa1", {"A": "I2", "B": "I3", "CI": "I4", "S": "s2", "CO": "c2"})
               + copy(ha.circuit(), "ha2", {"A": "s1", "B": "s2", "S": "X1", "CO": "c3"})
               + copy(fa.circuit(), "fa2", {"A": "c1", "B": "c2", "CI": "c3", "S": "X2", "CO": "X3"}))
    circuit = Circuit("c53_standin", inputs=[f"I{k}" for k in range(5)], outputs=["X3", "X2", "X1"],
                      devices=devices)
    return circuit.check(), dict(C53_FUNCTIONS)


def c73():
    # seven ones give 111, so the weight-4 stage is an xor2 with no carry
    devices = (copy(c43.circuit(), "c43", {"I0": "I0", "I1": "I1", "I2": "I2", "I3": "I3",
                                           "X1": "a1", "X2": "a2", "X3": "a4"})
               + copy(fa.circuit(), "fa1", {"A": "I4", "B": "I5", "CI": "I6", "S": "s", "CO": "c"})
               + copy(ha.circuit(), "ha", {"A": "a1", "B": "s", "S": "X1", "CO": "c1"})
               + copy(fa.circuit(), "fa2", {"A": "a2", "B": "c", "CI": "c1", "S": "X2", "CO": "d"})
               + copy(xor2.circuit(), "xor", {"A": "a4", "B": "d", "X": "X3"}))
    circuit = Circuit("c73_standin", inputs=[f"I{k}" for k in range(7)], outputs=["X3", "X2", "X1"],
                      devices=devices)
    return circuit.check(), dict(C73_FUNCTIONS)
