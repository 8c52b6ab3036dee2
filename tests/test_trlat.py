import re

import pytest

from swarm_tally import spice

TAU_FAST = (50e-12, 10e-12)


def strike_deck(netlist_text, corner, node, stored, charge):
    """Hold Q at the stored value, drive D to the other level, and strike one node at 1 ns."""
    tau_a, tau_b = TAU_FAST
    vdd = "{vdd}"
    d_level = "0" if stored else vdd
    level = 1 - stored if node.endswith("NQ") else stored
    sign = 1 if level else -1
    # current out of a node at 1, into a node at 0
    amplitude = sign * charge / (tau_a - tau_b)
    return f"""* sw_trlat_1 output strike
{spice.header(corner)}
{netlist_text}
vdd VDD 0 {vdd}
vss VSS 0 0
vg GATE 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
vd D 0 pwl(0 {"{vdd}" if stored else "0"} 0.5n {"{vdd}" if stored else "0"} 0.52n {d_level})
bstrike {node} 0 i = {{time > 1n ? {amplitude:.6e} * (exp(-(time - 1n) / {tau_a:.3e}) - exp(-(time - 1n) / {tau_b:.3e})) : 0}}
xdut D GATE Q VDD VSS sw_trlat_1
cq Q 0 1f
.tran 2p 2.5n
.control
run
meas tran qlow min v(q) from=0.9n to=2.5n
meas tran qhigh max v(q) from=0.9n to=2.5n
.endc
.end
"""


def outcome(root, tmp_path, text, corner, node, stored, charge):
    output, errors = spice.simulate(strike_deck(text, corner, node, stored, charge), tmp_path)
    assert not errors, errors
    values = spice.figures(output)
    assert {"qlow", "qhigh"} <= set(values), output[-500:]
    vdd = spice.corner(corner).vdd
    return values["qlow"] < vdd / 2 if stored else values["qhigh"] > vdd / 2


@pytest.fixture(scope="module")
def schematic(root):
    return (root / "cells" / "sw_trlat_1.spice").read_text()


def kit_sized(text):
    """The same latch with inv1 at the kit inverter's width and CE1 down to one stack."""
    text = re.sub(r"w=3\.36u l=0\.13u ng=3", "w=1.12u l=0.13u ng=1", text)
    text = re.sub(r"w=2\.22u l=0\.13u ng=3", "w=0.74u l=0.13u ng=1", text)
    return re.sub(r"(?m)^XM[NP](19|20|21|22) .*\n", "", text)


@pytest.mark.parametrize("node", ["Q", "xdut.NQ"])
@pytest.mark.parametrize("stored", [0, 1])
def test_output_stage_holds_25fc_at_slow(root, tmp_path, schematic, node, stored):
    assert not outcome(root, tmp_path, schematic, "slow", node, stored, 25e-15)


def test_kit_sized_output_stage_is_upset_by_25fc_at_slow(root, tmp_path, schematic):
    upset = [outcome(root, tmp_path / f"{node}{stored}", kit_sized(schematic), "slow", node, stored, 25e-15)
             for node in ("Q", "xdut.NQ") for stored in (0, 1)]
    assert any(upset)


@pytest.mark.parametrize("node", ["Q", "xdut.NQ"])
@pytest.mark.parametrize("stored", [0, 1])
def test_bench_sees_a_large_strike(root, tmp_path, schematic, node, stored):
    assert outcome(root, tmp_path, schematic, "slow", node, stored, 1000e-15)
