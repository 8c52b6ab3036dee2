"""One-page datasheet of a cell, in Markdown, with a delay-versus-load plot."""
import itertools
from pathlib import Path

from swarm_tally import FlowError, characterise, hardening, liberty, setwidth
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


def checks(logic, timings, shown):
    """Setup, hold and least pulse of a latch at the least slew of the constraint index."""
    first = timings[shown[0]]
    if not first.constraints:
        return []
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


def hardened(cell, corners, doc):
    """Critical charge from the committed strike study and SET filter width from the committed signoff figures."""
    study = hardening.read_study(Path(doc) / "strike" / f"{cell}.rst", cell, corners)
    figures = hardening.read_figures(Path(doc) / "hardening.csv", cell, corners)
    lines = ["## Hardening", "",
             "The critical charge of a node class is the least charge, over its nodes, both stored values and every "
             "τ pair, that moves an output past VDD/2 while the cell holds, or that leaves a storage net more than "
             "10 % of VDD from its level at the end of the strike's window and of its three doublings. It is taken "
             "from the strike study "
             f"{study.path}, written by `{study.command}` on the netlist extracted at {study.run}. "
             "The SET filter width is the widest rectangular pulse on the data input that is not stored, the least "
             "over every placement and both polarities, and the mismatch row gives its 3σ low. Both widths are taken "
             f"from {figures.path}, which `make hardening-figures` copied from the report of the signoff run at {figures.run}. A width at the bench's upper end ({setwidth.LIMIT_PS} ps) "
             "means that no pulse up to that width is stored.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]

    def charge(value):
        return f"none up to {study.top} fC" if value is None else f"{value:.0f} fC"

    for kind in hardening.CLASSES:
        lines.append(f"| least critical charge, {kind} nodes | " + " | ".join(charge(study.least[name][kind]) for name in corners) + " |")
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
    if logic.state:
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
        lines += hardened(cell, corners, doc)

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
