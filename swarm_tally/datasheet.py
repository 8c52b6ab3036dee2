"""One-page datasheet of a cell, in Markdown, with a delay-versus-load plot."""
import itertools
from pathlib import Path

from swarm_tally import FlowError, characterise, hardening, keeper, liberty, pulse, setwidth, spice, strike
from swarm_tally import conventions as cv
from swarm_tally.verilog import SPECIFY_COLUMN, SPECIFY_ROW

RUN = "python -m swarm_tally.views {cell} --corners {corners}"


def _main_arc(timing):
    """The arc whose slower edge is the slowest at the specify point."""
    return max(sorted(timing.arcs.values(), key=lambda arc: (arc.pin, arc.output, arc.rising)),
               key=lambda arc: arc.delay[SPECIFY_ROW][SPECIFY_COLUMN])


def plot(timings, arc_key, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.8, 3.0), dpi=100)
    for name, timing in timings.items():
        arc = timing.arcs[arc_key]
        axes.plot([load * 1000 for load in timing.loads], [value * 1000 for value in arc.delay[SPECIFY_ROW]],
                  marker="o", markersize=3, label=name)
    pin, output, rising = arc_key
    axes.set_xlabel("load (fF)")
    axes.set_ylabel("delay (ps)")
    axes.set_title(f"{pin} to {output} {'rising' if rising else 'falling'}, input slew "
                   f"{next(iter(timings.values())).slews[SPECIFY_ROW] * 1000:.1f} ps", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def flipflop_checks(logic, timings, shown):
    """Recovery, removal and least pulses of a flip-flop at the least slew of the constraint index."""
    first = timings[shown[0]]
    constrained, related, _ = first.constraint_index
    clock, edge = logic.clock, "rising" if logic.clock_level else "falling"
    controls = logic.asynchronous
    releases = " and ".join(f"{pin} {'falling' if active else 'rising'}" for pin, (_, active) in controls.items())
    pulses = " and ".join(f"the least {'high' if active else 'low'} pulse on {pin} that forces "
                          f"{'a stored 1 to 0' if key == 'clear' else 'a stored 0 to 1'}" for pin, (key, active) in controls.items())
    lines = ["## Timing checks", ""]
    text = (f"The least high and low pulse on {clock} that stores, at an edge of {constrained[0] * 1000:.1f} ps. "
            if not controls else
            f"Recovery and removal of {releases} against {clock} {edge}, the least high and low pulse on {clock} that "
            f"stores, and {pulses}, at an edge of {constrained[0] * 1000:.1f} ps on {' and '.join(controls)} and "
            f"{related[0] * 1000:.1f} ps on {clock}. A negative removal lets the release come before the {clock} edge "
            "that it must still block. ")
    lines += [text + f"Each is found by bisection to {characterise.RESOLUTION_NS * 1000:g} ps on the sampled outputs "
              "and storage nets.", "", "| Check | " + " | ".join(f"{name} (ps)" for name in shown) + " |",
              "|---|" + "---|" * len(shown)]
    rows = []
    for pin, (_, active) in controls.items():
        rows += [(f"{kind}, {pin} {'falling' if active else 'rising'}", (kind, pin, clock, not active))
                 for kind in ("recovery", "removal")]
    rows += [(f"least {'high' if rising else 'low'} pulse on {clock}", ("pulse", clock, clock, rising))
             for rising in (True, False)]
    rows += [(f"least {'high' if active else 'low'} pulse on {pin}", ("pulse", pin, pin, bool(active)))
             for pin, (_, active) in controls.items()]
    for label, key in rows:
        lines.append(f"| {label} | " + " | ".join(f"{timings[name].constraints[key][0][0] * 1000:.0f}" for name in shown) + " |")
    return lines + [""]


def checks(logic, timings, shown):
    """Setup, hold and least pulse of a latch, or a flip-flop's checks, at the least slew of the constraint index."""
    first = timings[shown[0]]
    if not first.constraints:
        return []
    if logic.flipflop:
        return flipflop_checks(logic, timings, shown)
    constrained, related, _ = first.constraint_index
    closing = "falling" if logic.enable_level else "rising"
    lines = ["## Timing checks", "",
             f"Setup and hold of {logic.data} against {logic.enable} {closing}, and the least "
             f"{'high' if logic.enable_level else 'low'} pulse on {logic.enable} that stores a changed {logic.data}, "
             f"at an edge of {constrained[0] * 1000:.1f} ps on {logic.data} and {related[0] * 1000:.1f} ps on {logic.enable}. "
             f"Each is found by bisection to {characterise.RESOLUTION_NS * 1000:g} ps on the sampled output and storage nets. "
             "A negative hold lets the data change before the closing edge.", "",
             "| Check | " + " | ".join(f"{name} (ps)" for name in shown) + " |", "|---|" + "---|" * len(shown)]
    for kind, rising in itertools.product(("setup", "hold"), (True, False)):
        key = (kind, logic.data, logic.enable, rising)
        cells = [f"{timings[name].constraints[key][0][0] * 1000:.0f}" for name in shown]
        lines.append(f"| {kind}, {logic.data} {'rising' if rising else 'falling'} | " + " | ".join(cells) + " |")
    key = ("pulse", logic.enable, logic.enable, bool(logic.enable_level))
    cells = [f"{timings[name].constraints[key][0][0] * 1000:.0f}" for name in shown]
    lines += [f"| least {'high' if logic.enable_level else 'low'} pulse on {logic.enable} | " + " | ".join(cells) + " |", ""]
    return lines


# label and value format of each row not built yet
LATER = {"reset_filter": ("reset filter width", "{:.0f} ps"),
         "reset_spacing": ("least spacing of the two reset branches", "{:.2f} µm")}
UNITS = {"um": "µm"}


def _limit(spec):
    unit = UNITS.get(spec.unit, spec.unit)
    words = [f"at least {spec.low:g} {unit}" if spec.low is not None else "",
             f"at most {spec.high:g} {unit}" if spec.high is not None else ""]
    return " and ".join(word for word in words if word)


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def flipflop_hardened(cell, corners, doc, logic):
    """Critical charge at each clock level from the committed strike study, and the screen, keeper, clock pulse and
    reset rows from the committed signoff figures. A reset row that is missing or short of its limit gets no value."""
    families = hardening.kind(cell)
    holds = getattr(strike.cell_module(cell), "HOLDS", None) or {}
    if set(holds) != set(families.holds):
        raise FlowError(f"{cell}: its HOLDS ({', '.join(holds) or 'none'}) are not the holds of its hardening rows "
                        f"({', '.join(families.holds)})")
    levels = {hold: f"{logic.clock} {'high' if holds[hold].get(logic.clock) else 'low'}" for hold in families.holds}
    # a new cell's first views come before its first study and signoff run, and its study before its first rows;
    # rows without a study are an error
    study_path, rows_path = Path(doc) / "strike" / f"{cell}.rst", Path(doc) / "hardening.csv"
    rows_found = rows_path.is_file() and any(line.startswith(f"{cell}_") for line in rows_path.read_text().splitlines())
    if not study_path.is_file() and not rows_found:
        return ["## Hardening", "",
                f"The hardening figures of {cell} are not measured yet. `make strike-study` writes its strike study "
                f"to {study_path}, and `make hardening-figures` copies its rows from a signoff run into {rows_path}.", ""]
    study = hardening.read_study(study_path, cell, corners, families.holds)

    lines = ["## Hardening", "",
             "The critical charge of a node class is the least charge, over its nodes, both stored values and every "
             "τ pair, that moves an output past VDD/2 while the cell holds, or that leaves a storage net more than "
             "10 % of VDD from its level at the end of the strike's window and of its three doublings. The cell is "
             f"struck in hold at either clock level, and each level has rows of its own. It is taken from the strike "
             f"study {study.path}, written by `{study.command}` on the netlist extracted at {study.run}.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]

    def charge(value):
        return f"none up to {study.top} fC" if value is None else f"{value:.0f} fC"

    for kind in hardening.CLASSES:
        for hold in families.holds:
            lines.append(f"| least critical charge, {kind} nodes, {levels[hold]} | "
                         + " | ".join(charge(study.charge(name, kind, hold)) for name in corners) + " |")
    if not rows_found:
        return lines + ["", f"The strike screen, keeper hold and clock pulse figures of {cell} are not copied from a "
                        f"signoff run yet. `make hardening-figures` copies them into {rows_path}.", ""]
    measured = hardening.read_measured(rows_path, cell)
    values = {name.removeprefix(f"{cell}_"): found for name, found in measured.values.items()}

    def half(value):
        if value >= pulse.TOP_PS:
            return f"at least {value:.0f} ps"
        return f"at most {value:.0f} ps" if value <= pulse.BOTTOM_PS else f"{value:.0f} ps"

    met = {name for name, state in measured.later.items() if state == "met"}
    rows = [(f"strikes of {strike.SCREEN_FC} fC that upset, of those made at {_listed(list(levels.values()))}",
             {corner: f"{count:.0f} of " + " and ".join(f"{values[f'strike_cases_{hold}'][corner]:.0f}"
                                                       for hold in families.holds)
              for corner, count in values["strike"].items()}),
            (f"strikes of {strike.INTERNAL_FC} fC on internal nodes that upset",
             {corner: f"{count:.0f}" for corner, count in values["strike_internal"].items()}),
            ("largest move of Q in hold", {corner: f"{move:.2g} % of VDD" for corner, move in values["keeper_hold"].items()}),
            (f"least half period of {logic.clock} that toggles",
             {corner: half(value) for corner, value in values["clock_pulse"].items()})]
    rows += [(LATER[name][0], {corner: LATER[name][1].format(value) for corner, value in values[name].items()})
             for name in families.later if name in met]
    measured_at = [name for name in spice.corners() if any(name in found for _, found in rows)]

    text = (f"The other figures are taken from {measured.path}, which `make hardening-figures` copied from the "
            f"report of the signoff run at {measured.run}. The screen strikes every node with {strike.SCREEN_FC} fC "
            f"and every internal node with {strike.INTERNAL_FC} fC, with both stored values and every τ pair. The "
            f"move of Q is the largest in hold while X1 is held opposite to X5 and {keeper.CURRENT_NA} nA is drawn "
            f"from nq against its level for {keeper.WINDOW_NS / 1000:g} µs. The least half period is the shortest "
            f"time for which {logic.clock} is high and then low at which the bit toggles on every rising edge, "
            f"searched from {pulse.BOTTOM_PS} to {pulse.TOP_PS} ps.")
    waiting = [f"the {LATER[name][0]}" for name, state in measured.later.items() if state == "not measured yet"]
    if waiting:
        text += f" T{_listed(waiting)[1:]} {'is' if len(waiting) == 1 else 'are'} not measured yet."
    for name, state in measured.later.items():
        if state == "not met":
            spec = measured.specs[f"{cell}_{name}"]
            text += (f" The {LATER[name][0]} does not meet its limit ({_limit(spec)} at {_listed(list(spec.corners))}) "
                     "in that run, so no value is given.")
    lines += ["", text, "", "| Figure | " + " | ".join(measured_at) + " |", "|---|" + "---|" * len(measured_at)]
    lines += [f"| {label} | " + " | ".join(found.get(name, "") for name in measured_at) + " |" for label, found in rows]
    return lines + [""]


def hardened(cell, corners, doc, logic=None):
    """Critical charge from the committed strike study and SET filter width from the committed signoff figures, or a
    flip-flop's own figures."""
    if logic is not None and logic.flipflop:
        return flipflop_hardened(cell, corners, doc, logic)
    study = hardening.read_study(Path(doc) / "strike" / f"{cell}.rst", cell, corners)
    figures = hardening.read_figures(Path(doc) / "hardening.csv", cell, corners)
    lines = ["## Hardening", "",
             "The critical charge of a node class is the least charge, over its nodes, both stored values and every "
             "τ pair, that moves an output past VDD/2 while the cell holds, or that leaves a storage net more than "
             "10 % of VDD from its level at the end of the strike's window and of its three doublings. It is taken "
             "from the strike study "
             f"{study.path}, written by `{study.command}` on the netlist extracted at {study.run}. "
             "The SET filter width is the widest rectangular pulse on the data input after which Q still holds its "
             "old value 2 ns after GATE closes, the least over the placements of doc/trlat.rst and both polarities. A "
             "narrower pulse that ends shortly before the closing edge can still be stored, and Q then changes in hold "
             "several nanoseconds after the close. The mismatch row gives the width's 3σ low. Both widths are taken "
             f"from {figures.path}, which `make hardening-figures` copied from the report of the signoff run at {figures.run}. A width at the bench's upper end ({setwidth.LIMIT_PS} ps) "
             "means that Q held its old value 2 ns after the close for every pulse up to that width.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]

    def charge(value):
        return f"none up to {study.top} fC" if value is None else f"{value:.0f} fC"

    for kind in hardening.CLASSES:
        lines.append(f"| least critical charge, {kind} nodes | " + " | ".join(charge(study.charge(name, kind)) for name in corners) + " |")
    def width(value):
        return f"at least {value:.0f} ps" if value >= setwidth.LIMIT_PS else f"{value:.0f} ps"

    lines.append("| SET filter width | " + " | ".join(width(figures.widths[name]) for name in corners) + " |")
    sampled = {figures.mismatch[name][1] for name in corners if name in figures.mismatch}
    if len(sampled) > 1:
        raise FlowError(f"{figures.path}: the mismatch rows of {cell} differ in their sample counts")
    if sampled:
        cells = [width(figures.mismatch[name][0]) if name in figures.mismatch else "" for name in corners]
        lines.append(f"| SET filter width, 3σ low of {sampled.pop()} mismatch samples | " + " | ".join(cells) + " |")
    return lines + [""]


def flipflop_table(logic):
    """A flip-flop's function as a table of its clock, clear and preset."""
    clock, controls = logic.clock, logic.asynchronous
    idle = {pin: str(1 - active) for pin, (_, active) in controls.items()}
    rows = []
    for pin, (key, active) in controls.items():
        rows.append(({**idle, pin: str(active)}, str(int(key == "preset"))))
    rows.append(({**idle, clock: "rising" if logic.clock_level else "falling"}, logic.flipflop["next_state"]))
    rows.append(({**idle, clock: "other"}, "holds"))
    lines = ["| " + " | ".join(logic.inputs) + f" | {logic.state} next |", "|" + "---|" * (len(logic.inputs) + 1)]
    lines += ["| " + " | ".join(levels.get(pin, "any") for pin in logic.inputs) + f" | {after} |" for levels, after in rows]
    lines += ["", f"{logic.complement} is the complement of {logic.state}. "
              + ", ".join(f"{output} = {expression}" for output, expression in logic.outputs.items()) + "."]
    return lines


def write(cell, summary, ports, logic, area, sites, timings, folder, storage=None, doc="doc"):
    """build/views/CELL/CELL.md and CELL.png from the corners just characterised. A storage cell also gets the
    hardening figures committed under doc, and fails without them."""
    folder = Path(folder)
    corners = list(timings)
    run = RUN.format(cell=cell, corners=",".join(corners))
    shown = [name for name in ("typ", "slow") if name in timings] or corners[:1]
    first = timings[shown[0]]
    slew, load = first.slews[SPECIFY_ROW], first.loads[SPECIFY_COLUMN]
    lines = [f"# {cell}", "", f"{summary}", ""]

    lines += ["## Function", ""]
    if logic.flipflop:
        lines += flipflop_table(logic)
    elif logic.state:
        lines += ["| " + " | ".join(logic.inputs) + f" | {logic.state} next |",
                  "|" + "---|" * (len(logic.inputs) + 1)]
        spell = {"H": "1", "L": "0", "-": "any", "N": "holds"}
        for inputs, _, after in logic.rows:
            lines.append("| " + " | ".join(spell[level] for level in inputs) + f" | {spell[after]} |")
        lines += ["", ", ".join(f"{output} = {expression}" for output, expression in logic.outputs.items()) + "."]
    else:
        lines.append(", ".join(f"{output} = {expression}" for output, expression in logic.outputs.items()) + ".")

    lines += ["", "## Ports", "", f"| Port | Direction | Capacitance at {shown[0]} (fF) |", "|---|---|---|"]
    for port, direction in ports:
        values = first.capacitance.get((port, True), []) + first.capacitance.get((port, False), [])
        capacitance = f"{sum(values) / len(values) * 1000:.2f}" if values else ""
        lines.append(f"| {port} | {direction} | {capacitance} |")

    lines += ["", "## Area", "", f"{area:.2f} µm², {sites} sites of {cv.SITE_WIDTH / 1000:g} µm in a {cv.ROW_HEIGHT / 1000:g} µm row.", ""]

    lines += ["## Delay", "", f"At an input slew of {slew * 1000:.1f} ps and a load of {load * 1000:.1f} fF "
              "(the Verilog model's specify point), 50 % to 50 %.", ""]
    lines += ["| Arc | " + " | ".join(f"{name} (ps)" for name in shown) + " |", "|---|" + "---|" * len(shown)]
    for key in first.arcs:
        pin, output, rising = key
        cells = [f"{timings[name].arcs[key].delay[SPECIFY_ROW][SPECIFY_COLUMN] * 1000:.1f}" for name in shown]
        lines.append(f"| {pin} to {output} {'rising' if rising else 'falling'} | " + " | ".join(cells) + " |")
    lines += ["", f"At the least slew and load of the index ({first.slews[0] * 1000:.1f} ps, {first.loads[0] * 1000:.0f} fF), "
              "at every corner characterised.", "",
              "| Arc | " + " | ".join(f"{name} (ps)" for name in corners) + " |", "|---|" + "---|" * len(corners)]
    for key in first.arcs:
        pin, output, rising = key
        cells = [f"{timings[name].arcs[key].delay[0][0] * 1000:.1f}" for name in corners]
        lines.append(f"| {pin} to {output} {'rising' if rising else 'falling'} | " + " | ".join(cells) + " |")
    lines += ["", f"The largest load on an output is the one at which no output slew passes the greatest input slew "
              f"of the index ({first.slews[-1] * 1000:.0f} ps), the Liberty's max_capacitance.", "",
              "| Output | " + " | ".join(f"{name} (fF)" for name in corners) + " |", "|---|" + "---|" * len(corners)]
    for output in logic.outputs:
        cells = [f"{liberty.max_capacitance(timings[name], output) * 1000:.0f}" for name in corners]
        lines.append(f"| {output} | " + " | ".join(cells) + " |")
    lines += ["", f"![delay against load](./{cell}.png)", ""]
    lines += checks(logic, timings, shown)

    lines += ["## Energy and leakage", "",
              "Internal energy per output transition at the specify point, less the load's CV², and leakage "
              "averaged over the input states, with the least and greatest state.", "",
              "| Figure | " + " | ".join(shown) + " |", "|---|" + "---|" * len(shown)]
    for key in first.arcs:
        pin, output, rising = key
        cells = [f"{timings[name].arcs[key].energy[SPECIFY_ROW][SPECIFY_COLUMN] * 1000:.2f}" for name in shown]
        lines.append(f"| energy, {pin} to {output} {'rising' if rising else 'falling'} (fJ) | " + " | ".join(cells) + " |")
    cells = []
    for name in shown:
        values = list(timings[name].leakage.values())
        cells.append(f"{sum(values) / len(values):.0f} ({min(values):.0f} to {max(values):.0f})")
    lines += ["| leakage (pW) | " + " | ".join(cells) + " |", ""]
    if storage is not None:
        lines += hardened(cell, corners, doc, logic)

    lines += ["## Source of the figures", "",
              f"Every figure on this page{' outside Hardening' if storage is not None else ''} comes from `{run}`, "
              "which simulates the netlist that `signoff extract` "
              f"writes (build/extracted/{cell}.spice) in ngspice with the kit's models at each corner. "
              f"Corners: " + "; ".join(f"{name} ({timing.corner.process}, {timing.corner.vdd:g} V, "
                                        f"{timing.corner.temp:g} °C)" for name, timing in timings.items()) + "."]
    folder.mkdir(parents=True, exist_ok=True)
    header = "<!-- Generated by " + run + "; edit the generator, not this file. -->\n"
    (folder / f"{cell}.md").write_text(header + "\n".join(lines) + "\n")
    main = _main_arc(first)
    plot({name: timings[name] for name in shown}, (main.pin, main.output, main.rising), folder / f"{cell}.png")
