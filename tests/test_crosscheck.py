import re

import pytest

from swarm_tally import characterise, kit, spice
from swarm_tally.cells import sw_celem2_1, sw_dly_1

EPSILON_OXIDE = 3.9 * 8.854e-12
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"


def device_constants(pdk_root):
    """Oxide, overlap and junction figures of each thin-oxide device, read from the kit's nominal model cards."""
    text = (kit.kit_root(pdk_root) / PARAMETERS).read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        card = text[text.index(f".model sg13g2_lv_{kind}_psp "):]
        card = card[:card.index(".model", 10)]

        def value(name):
            return float(re.search(rf"\b{name}\s*=\s*'?\s*([-0-9.e+]+)", card).group(1))
        found[kind] = {"cox": EPSILON_OXIDE / value("toxo"), "lap": value("lap"),
                       "lov": value("lov") - 9e-9, "area": value("cjorbot"), "edge": value("cjorsti")}
    return found


def netlist(path, cell):
    text = path.read_text()
    body = text[text.index(f".subckt {cell}"):text.index(".ends")]
    devices, wires = [], []
    for line in body.splitlines()[1:]:
        words = line.split()
        if words and words[0].startswith("X"):
            sizes = {key: _si(value) for key, value in (word.split("=") for word in words[6:])}
            devices.append({"d": words[1], "g": words[2], "s": words[3], "kind": words[5][-4:], **sizes})
        elif words and words[0].startswith("C"):
            wires.append((words[1], words[2], _si(words[3])))
    return devices, wires


def _si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def gate(device, constants):
    # the channel inverts over about two thirds of a full swing, below threshold it adds only depletion charge
    c = constants[device["kind"]]
    channel = c["cox"] * device["w"] * (device["l"] - 2 * c["lap"]) * 2 / 3
    return channel + 2 * c["cox"] * device["w"] * c["lov"]


def node_capacitance(node, devices, wires, constants):
    total = sum(value for first, second, value in wires if node in (first, second))
    for device in devices:
        c = constants[device["kind"]]
        if device["g"] == node:
            total += gate(device, constants)
        for side in ("d", "s"):
            if device[side] == node:
                total += device[f"a{side}"] * c["area"] + device[f"p{side}"] * c["edge"]
    return total


def characterised(extracted, module, name, slews, loads, tmp_path, pdk_root):
    ports = [port for port, _ in module.PORTS]
    return characterise.characterise(name, ports, module.LOGIC, module.SEQUENCE, extracted / f"{name}.spice", "typ",
                                     slews, loads, tmp_path / "sim", pdk_root)


def test_delay_point_agrees_with_a_separate_bench(extracted, tmp_path, pdk_root):
    timing = characterised(extracted, sw_celem2_1, "sw_celem2_1", [0.0966], [0.0234], tmp_path, pdk_root)
    table = timing.arcs[("A", "Y", False)].delay[0][0]
    ramp = 0.0966e-9 / 0.6
    bench = spice.header("typ") + f"""
.include {extracted / "sw_celem2_1.spice"}
vdd vdd 0 {{vdd}}
vb b 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
va a 0 pulse(0 {{vdd}} 2n {ramp} {ramp} 5n 20n)
xdut a b y vdd 0 sw_celem2_1
cout y 0 23.4f
.tran 1p 6n 0 1p
.meas tran fall trig v(a) val={{vdd/2}} rise=1 targ v(y) val={{vdd/2}} fall=1
.control
set num_threads=1
run
.endc
.end
"""
    check = spice.run(bench, tmp_path / "bench", pdk_root)
    assert table == pytest.approx(check["fall"] * 1e9, rel=0.02)


def test_switching_energy_is_near_the_switched_capacitance(extracted, tmp_path, pdk_root):
    timing = characterised(extracted, sw_dly_1, "sw_dly_1", [0.0186], [0.001], tmp_path, pdk_root)
    simulated = sum(timing.arcs[("A", "Y", rising)].energy[0][0] for rising in (True, False)) * 1e-12
    devices, wires = netlist(extracted / "sw_dly_1.spice", "sw_dly_1")
    constants = device_constants(pdk_root)
    switched = sum(node_capacitance(node, devices, wires, constants) for node in ("n1", "n2", "n3", "Y"))
    estimate = switched * 1.2 ** 2
    assert 0.5 < simulated / estimate < 2, (simulated, estimate)


@pytest.mark.parametrize("name, pin", [("sw_dly_1", "A"), ("sw_celem2_1", "A"), ("sw_celem2_1", "B")])
def test_pin_capacitance_is_near_the_gate_and_wire_sum(extracted, tmp_path, pdk_root, name, pin):
    module = {"sw_dly_1": sw_dly_1, "sw_celem2_1": sw_celem2_1}[name]
    timing = characterised(extracted, module, name, [0.0186], [0.001], tmp_path, pdk_root)
    values = timing.capacitance[(pin, True)] + timing.capacitance[(pin, False)]
    simulated = sum(values) / len(values) * 1e-12
    devices, wires = netlist(extracted / f"{name}.spice", name)
    estimate = node_capacitance(pin, devices, wires, device_constants(pdk_root))
    assert simulated == pytest.approx(estimate, rel=0.25), (simulated, estimate)
