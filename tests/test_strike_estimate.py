import math
import re
import resource
from dataclasses import dataclass

import pytest

from swarm_tally import spice, strike

CELL = "sw_trlat_1"
NODE = "Q"
CORNER = "typ"
TAUS = ((50, 10), (250, 50))
FACTOR = 1.5

# C is read where Im(Y)/ω is flat, well below the node's own pole
FREQUENCIES = (1e6, 1e7, 1e8, 1e9)
READ_AT = 1e8
FLATNESS = 0.01

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
AC_LINE = re.compile(r"(?m)^estimate_ac (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
DC_LINE = re.compile(r"(?m)^estimate_dc (\S+) (\S+) (\S+)\s*$")


@dataclass
class Latch:
    vdd: float
    wires: float
    admittance: dict
    current: dict
    nq: dict
    critical: dict

    def capacitance(self, stored):
        return self.admittance[stored][READ_AT][0]


# netlist

def farads(text):
    return float(text[:-1]) * SCALE[text[-1].lower()] if text[-1].lower() in SCALE else float(text)


def cell_lines(netlist):
    return re.sub(r"\n\+", " ", netlist.read_text()).splitlines()


def wire_capacitance(netlist, node):
    """Sum of the extracted capacitors with one end on the node."""
    total = 0.0
    for line in cell_lines(netlist):
        words = line.split()
        if words and words[0][0] in "cC" and node in words[1:3]:
            total += farads(words[3])
    return total


def bare_copy(netlist, folder):
    """The extracted cell without its capacitors, under a name of its own."""
    lines = [line for line in cell_lines(netlist) if line[:1] not in ("c", "C")]
    text = "\n".join(lines) + "\n"
    assert f".subckt {CELL} " in text, f"{netlist}: no .subckt {CELL}"
    path = folder / f"{CELL}_bare.spice"
    text = text.replace(f".subckt {CELL} ", f".subckt {CELL}_bare ").replace(f".ends {CELL}", f".ends {CELL}_bare")
    path.write_text(text)
    return path


# bench

def hold_deck(runner, bare):
    """The held latch of the strike bench, with Q on a source, and beside it the same latch without wires."""
    subject, vdd = runner.subject, runner.setting.vdd
    lines = strike.bench(subject, subject.holds[0], [], {}, follow=False)
    instance = next(line for line in lines if line.startswith("xdut "))
    twin = instance.replace("xdut ", "xbare ", 1).replace(f" {NODE.lower()} ", " qbare ").replace(CELL, f"{CELL}_bare")
    lines += [f".include {bare}", twin, *[line.replace("xdut.", "xbare.") for line in lines if line.startswith(".nodeset")],
              ".param level=0", f"vforce {NODE.lower()} 0 dc {{level}} ac 1", "vbare qbare 0 dc {level} ac 1"]

    control = []
    for stored in (0, 1):
        control += [f"alterparam stored={stored}", f"alterparam level={stored * vdd:g}", "reset",
                    f"ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
                    "let full = -imag(i(vforce)) / (2 * pi * frequency)",
                    "let bare = -imag(i(vbare)) / (2 * pi * frequency)",
                    "let conductance = -real(i(vforce))", "let hertz = real(frequency)"]
        for index in range(len(FREQUENCIES)):
            control += [f"let point = hertz[{index}]", f"let c1 = full[{index}]", f"let c2 = bare[{index}]",
                        f"let g = conductance[{index}]",
                        f'echo "estimate_ac {stored} {index} $&point $&c1 $&c2 $&g"']
        control += ["destroy all", f"alterparam level={vdd / 2:g}", "reset", "op",
                    "let restore = i(vforce)", "let nq = v(xdut.nq)",
                    f'echo "estimate_dc {stored} $&restore $&nq"', "destroy all"]
    return spice.deck(f"strike estimate of {CELL}", runner.setting.header, subject.netlist, lines, control)


def read_hold(output):
    admittance, current, nq = {0: {}, 1: {}}, {}, {}
    for stored, index, hertz, full, bare, conductance in AC_LINE.findall(output):
        frequency = FREQUENCIES[int(index)]
        assert math.isclose(float(hertz), frequency, rel_tol=1e-3), f"AC point {index} at {hertz} Hz"
        admittance[int(stored)][frequency] = (float(full), float(bare), float(conductance))
    for stored, restore, level in DC_LINE.findall(output):
        # vforce takes the current that inv1 drives into Q, so its sign follows the stored value
        stored = int(stored)
        current[stored] = float(restore) if stored else -float(restore)
        nq[stored] = float(level)
    for stored in (0, 1):
        assert len(admittance[stored]) == len(FREQUENCIES), f"AC results with {stored} stored: {admittance[stored]}"
        assert stored in current, f"no operating point with Q at VDD/2 and {stored} stored"
    return admittance, current, nq


# estimate

def delivered(t, alpha, beta):
    """Share of the pulse's charge that has arrived by time t."""
    return 1 - (alpha * math.exp(-t / alpha) - beta * math.exp(-t / beta)) / (alpha - beta)


def lead(charge, current, alpha, beta):
    """Most charge by which the pulse gets ahead of a steady restoring current, on a τβ/50 grid over 10 τα."""
    step = beta / 50
    return max(charge * delivered(k * step, alpha, beta) - current * k * step
               for k in range(1, round(10 * alpha / step) + 1))


def estimate(capacitance, current, vdd, tau):
    """Least charge whose pulse, less what the restoring current has returned, delivers C·VDD/2 at some
    time, bisected in coulombs."""
    alpha, beta = (value * 1e-12 for value in tau)
    needed = capacitance * vdd / 2
    low, high = 0.0, strike.TOP_FC * 1e-15
    assert lead(high, current, alpha, beta) >= needed, f"the estimate finds no upset below {strike.TOP_FC} fC"
    for _ in range(40):
        middle = (low + high) / 2
        if lead(middle, current, alpha, beta) >= needed:
            high = middle
        else:
            low = middle
    return high


# runs

def ngspice_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


@pytest.fixture(scope="module")
def latch(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("strike_estimate")
    netlist = extracted / f"{CELL}.spice"
    before = ngspice_seconds()

    runner = strike.prepare(CELL, netlist, CORNER, folder=folder / "strike", nodes=[NODE])
    output, errors = spice.simulate(hold_deck(runner, bare_copy(netlist, folder)), folder / "hold")
    assert not errors, f"{folder}/hold/run.sp: {errors[0]}"
    admittance, current, nq = read_hold(output)

    found = strike.study(runner, TAUS)
    critical = {(case.stored, case.tau): value for case, value in found.items()}
    seconds = ngspice_seconds() - before

    wires = wire_capacitance(netlist, NODE)
    for stored in (0, 1):
        full, bare, conductance = admittance[stored][READ_AT]
        print(f"\n{CELL} {NODE} at {CORNER}, {stored} stored: C {full * 1e15:.2f} fF "
              f"(devices {bare * 1e15:.2f} fF, wires {wires * 1e15:.2f} fF), "
              f"C/G {full / conductance * 1e12:.1f} ps, I at VDD/2 {current[stored] * 1e3:.3f} mA")
    print(f"{seconds:.1f} s of ngspice")
    return Latch(runner.setting.vdd, wires, admittance, current, nq, critical)


@pytest.mark.parametrize("stored", [0, 1])
def test_capacitance_of_q_holds_the_extracted_wires(latch, stored):
    # the whole C of Q is measured on the extracted cell, and the same cell without its capacitors
    # shows that the wires on Q are part of it
    full, bare, _ = latch.admittance[stored][READ_AT]
    for frequency, (value, _, _) in latch.admittance[stored].items():
        assert abs(value / full - 1) < FLATNESS, f"C of {NODE} is {value * 1e15:.3f} fF at {frequency:g} Hz"
    assert full - bare == pytest.approx(latch.wires, rel=0.02)


@pytest.mark.parametrize("stored", [0, 1])
def test_inv1_restores_q_at_half_supply(latch, stored):
    held = (1 - stored) * latch.vdd
    assert latch.current[stored] > 0, f"{latch.current[stored]:.3e} A into {NODE}"
    assert abs(latch.nq[stored] - held) < 0.05 * latch.vdd, f"nq at {latch.nq[stored]:.3f} V"


@pytest.mark.parametrize("tau", TAUS, ids=lambda tau: f"{tau[0]}/{tau[1]}")
@pytest.mark.parametrize("stored", [0, 1])
def test_critical_charge_is_near_the_hand_estimate(latch, stored, tau):
    # I is taken with Q held at VDD/2. C/G of Q is a few ps, short beside the pulse, so Q follows the
    # balance of pulse and restoring current, and it crosses VDD/2 only when the pulse beats inv1's
    # current at VDD/2 itself. That current is also the most inv1 gives on the way down, so the
    # estimate leans high.
    capacitance, current = latch.capacitance(stored), latch.current[stored]
    guess = estimate(capacitance, current, latch.vdd, tau) * 1e15
    critical = latch.critical[(stored, tau)]
    assert critical.charge is not None, f"no upset up to {strike.TOP_FC} fC"

    ratio = guess / critical.charge
    print(f"\n{stored} stored, τ {tau[0]}/{tau[1]} ps: C {capacitance * 1e15:.2f} fF, I {current * 1e3:.3f} mA, "
          f"estimate {guess:.1f} fC, simulated {critical.charge:.1f} fC"
          f"{'' if critical.monotonic else ' (not monotonic)'}, ratio {ratio:.2f}")
    assert 1 / FACTOR <= ratio <= FACTOR
