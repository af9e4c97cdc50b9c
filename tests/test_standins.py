import itertools
from dataclasses import replace

import pytest

from cases import counter_standins
from treslice import liberty
from treslice.cells import c43, fa, ha, xor2
from treslice.circuit import CircuitError

BUILDERS = {"c53": counter_standins.c53, "c73": counter_standins.c73}
def miscounts(circuit):
    """Input vectors whose X3 X2 X1 is not the count of ones, or where a gate floats or fights."""
    wrong = []
    for bits in itertools.product((0, 1), repeat=len(circuit.inputs)):
        driven = circuit.levels(dict(zip(circuit.inputs, bits)))
        ones = sum(bits)
        expected = [{ones >> 2 & 1}, {ones >> 1 & 1}, {ones & 1}]
        if (driven is None or [driven[pin] for pin in circuit.outputs] != expected
                or any(len(driven[device.gate]) != 1 for device in circuit.devices)):
            wrong.append(bits)
    return wrong


@pytest.fixture(scope="module", params=sorted(BUILDERS))
def standin(request):
    return BUILDERS[request.param]()


# circuits
def test_ports_and_check(standin):
    circuit, _ = standin
    width = len(circuit.inputs)
    assert width in (5, 7)
    assert circuit.name == f"c{width}3_standin"
    assert circuit.ports == ["X3", "X2", "X1"] + [f"I{k}" for k in range(width)] + ["VDD", "VSS"]
    assert circuit.check() is circuit


def test_transistor_counts():
    assert len(counter_standins.c53()[0].devices) == 88
    assert len(counter_standins.c73()[0].devices) == 130


@pytest.mark.parametrize("name, parts", [
    ("c53", {"ha1": ha, "fa1": fa, "ha2": ha, "fa2": fa}),
    ("c73", {"c43": c43, "fa1": fa, "ha": ha, "fa2": fa, "xor": xor2}),
])
def test_copies_keep_drawn_widths(name, parts):
    circuit, _ = BUILDERS[name]()
    copies = {prefix: {} for prefix in parts}
    for device in circuit.devices:
        prefix, original = device.name.split("_", 1)
        copies[prefix][original] = (device.kind, device.width, device.length)
    for prefix, module in parts.items():
        drawn = {device.name: (device.kind, device.width, device.length) for device in module.circuit().devices}
        assert copies[prefix] == drawn


# logic
def test_counts(standin):
    circuit, _ = standin
    assert miscounts(circuit) == []


def test_cut_net_miscounts():
    circuit, _ = counter_standins.c53()
    cut = [replace(device, gate="c3_cut") if device.name.startswith("fa2_") and device.gate == "c3" else device
           for device in circuit.devices]
    assert cut != circuit.devices
    assert miscounts(replace(circuit, devices=cut))


def test_functions(standin):
    circuit, functions = standin
    assert list(functions) == circuit.outputs
    for bits in itertools.product((0, 1), repeat=len(circuit.inputs)):
        values = dict(zip(circuit.inputs, bits))
        ones = sum(bits)
        expected = [ones >> 2 & 1, ones >> 1 & 1, ones & 1]
        assert [eval(functions[pin], {}, values) for pin in circuit.outputs] == expected
        assert [liberty.function_value(functions[pin], values) for pin in circuit.outputs] == expected


def test_copy_needs_every_pin():
    with pytest.raises(CircuitError, match=r"fa2: fa_1 has pins A, B, CI, CO, S, connected A, B, CO, S"):
        counter_standins.copy(fa.circuit(), "fa2", {"A": "c1", "B": "c2", "S": "X2", "CO": "X3"})


# netlist
def test_netlist(standin):
    circuit, _ = standin
    lines = circuit.schematic().splitlines()
    assert lines[1] == f".subckt {circuit.name} X3 X2 X1 {' '.join(circuit.inputs)} VDD VSS"
    assert lines[-1] == f".ends {circuit.name}"
    devices = [line.split() for line in lines[2:-1]]
    assert len(devices) == len(circuit.devices)
    assert {words[5] for words in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    for words, device in zip(devices, circuit.devices):
        assert words[:6] == [f"X{device.name}", device.drain, device.gate, device.source, device.bulk,
                             {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[device.kind]]
        assert words[6:8] == [f"w={device.width / 1000:g}u", f"l={device.length / 1000:g}u"]
        assert not any(word.startswith(("ad=", "as=", "pd=", "ps=")) for word in words)
