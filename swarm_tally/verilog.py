"""Verilog models written from a cell's function table or flip-flop group, with specify delays from the typical Liberty
file."""
from pathlib import Path

from swarm_tally import FlowError, liberty, logic as functions
from swarm_tally import conventions as cv

# the specify point: second slew and second load of the kit's index; constraints at the least slew of both pins
SPECIFY_ROW, SPECIFY_COLUMN = 1, 1
CONSTRAINT_ROW, CONSTRAINT_COLUMN = 0, 0


def specify_delays(library_path, cell):
    """(related pin, output, rise ns, fall ns) of every timing arc of the cell, at the specify point."""
    group = liberty.read(library_path).one("cell", cell)
    found = []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise FlowError(f"{library_path}: a timing group of {cell}/{pin.args[0]} has no related_pin")
            if timing.attributes.get("timing_type", "").startswith(liberty.CONSTRAINT_TYPES):
                continue
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.all(kind)
                if tables:
                    _, _, rows = liberty.table(tables[0])
                    delays.append(rows[SPECIFY_ROW][SPECIFY_COLUMN])
                else:
                    delays.append(None)
            if delays == [None, None]:
                raise FlowError(f"{library_path}: the timing group of {cell}/{pin.args[0]} from {related} has no delay table")
            found.append((related, pin.args[0], *delays))
    if not found:
        raise FlowError(f"{library_path}: {cell} has no timing arc")
    return found


def specify_limits(library_path, cell, logic):
    """$setuphold and $width lines of a latch, or $recrem and $width lines of a flip-flop, from the constraint tables
    of the typical Liberty file."""
    if not logic.latch and not logic.flipflop:
        return []
    group = liberty.read(library_path).one("cell", cell)
    closing, opening = ("negedge", "posedge") if logic.enable_level else ("posedge", "negedge")

    def entry(pin, kind, edge):
        found = [timing for timing in group.one("pin", pin).all("timing") if timing.attributes.get("timing_type") == kind]
        if len(found) != 1 or not found[0].all(edge):
            raise FlowError(f"{library_path}: {cell}/{pin} has no {kind} {edge} table")
        _, _, rows = liberty.table(found[0].one(edge))
        return rows[CONSTRAINT_ROW][CONSTRAINT_COLUMN]

    if logic.flipflop:
        return flipflop_limits(logic, entry)

    edge_name = "falling" if logic.enable_level else "rising"
    lines = []
    for rising in (True, False):
        edge = "rise_constraint" if rising else "fall_constraint"
        setup, hold = (entry(logic.data, f"{kind}_{edge_name}", edge) for kind in ("setup", "hold"))
        lines.append(f"    $setuphold ({closing} {logic.enable}, {'posedge' if rising else 'negedge'} {logic.data}, "
                     f"{setup:.3f}, {hold:.3f});")
    width = entry(logic.enable, "min_pulse_width", "rise_constraint" if logic.enable_level else "fall_constraint")
    lines.append(f"    $width ({opening} {logic.enable}, {width:.3f});")
    return lines


def transition(rising):
    return "posedge" if rising else "negedge"


def flipflop_limits(logic, entry):
    """$recrem of each clear or preset released against the clock's storing edge, $width of either clock level, and
    $width of the active level of each clear or preset."""
    clock, level = logic.clock, logic.clock_level
    clocking = "rising" if level else "falling"
    lines = []
    for pin, (_, active) in logic.asynchronous.items():
        release = "fall_constraint" if active else "rise_constraint"
        recovery, removal = (entry(pin, f"{kind}_{clocking}", release) for kind in ("recovery", "removal"))
        lines.append(f"    $recrem ({transition(not active)} {pin}, {transition(level)} {clock}, "
                     f"{recovery:.3f}, {removal:.3f});")
    for rising in (True, False):
        width = entry(clock, "min_pulse_width", "rise_constraint" if rising else "fall_constraint")
        lines.append(f"    $width ({transition(rising)} {clock}, {width:.3f});")
    for pin, (_, active) in logic.asynchronous.items():
        width = entry(pin, "min_pulse_width", "rise_constraint" if active else "fall_constraint")
        lines.append(f"    $width ({transition(active)} {pin}, {width:.3f});")
    return lines


def flipflop_lines(logic):
    """A flip-flop's state as a register that its clock's storing edge loads and a clear or preset sets at once."""
    state = logic.state
    events = [f"{transition(logic.clock_level)} {logic.clock}"]
    branches = []
    for pin, (key, active) in logic.asynchronous.items():
        events.append(f"{transition(active)} {pin}")
        branches.append((pin if active else f"~{pin}", f"1'b{int(key == 'preset')}"))
    lines = [f"  reg {state};", f"  wire {logic.complement};", f"  assign {logic.complement} = ~{state};",
             f"  always @({' or '.join(events)})"]
    lines += [f"    {'else if' if number else 'if'} ({condition}) {state} <= {value};"
              for number, (condition, value) in enumerate(branches)]
    lines.append(f"    {'else ' if branches else ''}{state} <= {functions.verilog(logic.flipflop['next_state'])};")
    return lines


def model(cell, ports, logic, library_path):
    signals = [port for port, _ in ports if port not in cv.SUPPLIES]
    inputs = [port for port in signals if port in logic.inputs]
    outputs = [port for port in signals if port in logic.outputs]
    lines = [f"// Generated by python -m swarm_tally.views from the function table of swarm_tally/cells/{cell}.py",
             f"// and the delays of {Path(library_path).name}; edit those sources, not this file.",
             "`timescale 1ns/1ps"]
    if logic.state and not logic.flipflop:
        lines += logic.udp(f"{cell}_state").rstrip("\n").splitlines()
    lines += ["`celldefine", f"module {cell} ({', '.join(signals)});", f"  input {', '.join(inputs)};",
              f"  output {', '.join(outputs)};"]
    if logic.flipflop:
        lines += flipflop_lines(logic)
    elif logic.state:
        lines += [f"  wire {logic.state};", f"  {cell}_state memory ({logic.state}, {', '.join(logic.inputs)});"]
    for output in outputs:
        lines += [f"  wire {output}_function;", f"  assign {output}_function = {functions.verilog(logic.outputs[output])};",
                  f"  buf ({output}, {output}_function);"]
    lines.append("")
    lines.append("  specify")
    for related, output, rise, fall in specify_delays(library_path, cell):
        rise = fall if rise is None else rise
        fall = rise if fall is None else fall
        lines.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines += specify_limits(library_path, cell, logic)
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
