import argparse
import sys
from pathlib import Path

from char import reader, tables

from .celldef import STATE, CellDefinitionError, edge, load, verilog_expression

# Specify delays are the typical Liberty's at this input slew (ns) and load (pF).
SPECIFY_SLEW = 0.0966
SPECIFY_LOAD = 0.0234


class ModelError(ValueError):
    pass


def delay(timing, name, second_index=SPECIFY_LOAD):
    """A table's value at the specify slew and load; a constraint takes the slew on both indexes."""
    groups = timing.children(name)
    if len(groups) != 1:
        raise reader.ReadError(f"timing of {timing.attributes.get('related_pin')} has {len(groups)} {name} tables")
    first, second, values = reader.table(groups[0])
    return tables.lookup(first, second, values, SPECIFY_SLEW, second_index)


def only_timing(cell, pin, related, kind, where):
    timings = [timing for timing in cell.child("pin", pin).children("timing")
               if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == kind]
    if len(timings) != 1:
        raise reader.ReadError(f"{where}: {len(timings)} {kind} timings from {related} to {pin}")
    return timings[0]


def flop_specify(definition, liberty):
    """CLK to Q at the specify point, and each data pin's setup and hold there, the larger of its edges.
    A clear adds its path to Q and its recovery and removal."""
    cell = liberty.child("cell", definition["cell"])
    clock, _ = edge(definition["ff"]["clocked_on"], "clocked_on")
    clear = edge(definition["ff"]["clear"], "clear")[0] if "clear" in definition["ff"] else None
    lines = []
    for output in definition["outputs"]:
        timings = [timing for timing in cell.child("pin", output).children("timing")
                   if timing.attributes.get("related_pin") == clock]
        if len(timings) != 1:
            raise reader.ReadError(f"{definition['cell']}: {len(timings)} timings from {clock} to {output}")
        lines.append(f"    ({clock} => {output}) = ({delay(timings[0], 'cell_rise'):.4f}, "
                     f"{delay(timings[0], 'cell_fall'):.4f});")
        if clear:
            # The clear only pulls Q low, so its fall delay stands for both edges of the path.
            fall = delay(only_timing(cell, output, clear, "clear", definition["cell"]), "cell_fall")
            lines.append(f"    ({clear} => {output}) = ({fall:.4f}, {fall:.4f});")
    for pin in definition["inputs"]:
        if pin in (clock, clear):
            continue
        limits = {}
        for timing in cell.child("pin", pin).children("timing"):
            kind = timing.attributes.get("timing_type")
            if kind in ("setup_rising", "hold_rising"):
                limits[kind] = max(delay(timing, "rise_constraint", SPECIFY_SLEW),
                                    delay(timing, "fall_constraint", SPECIFY_SLEW))
        missing = [kind for kind in ("setup_rising", "hold_rising") if kind not in limits]
        if missing:
            raise reader.ReadError(f"{definition['cell']}: {pin} has no {' '.join(missing)}")
        lines.append(f"    $setuphold(posedge {clock}, {pin}, {limits['setup_rising']:.4f}, "
                     f"{limits['hold_rising']:.4f});")
    if clear:
        release = [delay(only_timing(cell, clear, clock, f"{kind}_rising", definition["cell"]),
                         "rise_constraint", SPECIFY_SLEW) for kind in ("recovery", "removal")]
        lines.append(f"    $recrem(posedge {clear}, posedge {clock}, {release[0]:.4f}, {release[1]:.4f});")
    return ["  specify"] + lines + ["  endspecify", ""]


def specify(definition, liberty):
    if "ff" in definition:
        return flop_specify(definition, liberty)
    cell = liberty.child("cell", definition["cell"])
    lines = []
    for output in definition["outputs"]:
        timings = cell.child("pin", output).children("timing")
        for pin in definition["inputs"]:
            related = [timing for timing in timings if timing.attributes.get("related_pin") == pin]
            if not related:
                raise reader.ReadError(f"{definition['cell']}: no timing from {pin} to {output}")
            for timing in related:
                rise, fall = delay(timing, "cell_rise"), delay(timing, "cell_fall")
                path = f"({pin} => {output}) = ({rise:.4f}, {fall:.4f});"
                if "when" in timing.attributes:
                    lines.append(f"    if ({verilog_expression(timing.attributes['when'])}) {path}")
                else:
                    lines.append(f"    {path}")
    return ["  specify"] + lines + ["  endspecify", ""]


def flip_flop(flop):
    clock, rising = edge(flop["clocked_on"], "clocked_on")
    events = [f"{'posedge' if rising else 'negedge'} {clock}"]
    update = f"{STATE} <= {verilog_expression(flop['next_state'])};"
    body = [f"    {update}"]
    if "clear" in flop:
        pin, high = edge(flop["clear"], "clear")
        events.append(f"{'posedge' if high else 'negedge'} {pin}")
        body = [f"    if ({pin if high else '~' + pin})", f"      {STATE} <= 1'b0;", "    else", f"      {update}"]
    return [f"  reg {STATE};", "", f"  always @({' or '.join(events)})"] + body + [""]


def model(definition, source, liberty=None, liberty_source=None):
    cell = definition["cell"]
    outputs = list(definition["outputs"])
    inputs = list(definition["inputs"])
    made = f"from {source}" if liberty is None else f"from {source} and {liberty_source}"
    lines = [
        f"// Generated by python3 -m ebpcell.vlog {made}; do not edit.",
        "`timescale 1ns/1ps",
        "",
        f"module {cell} ({', '.join(outputs + inputs)});",
        f"  output {', '.join(outputs)};",
        f"  input {', '.join(inputs)};",
        "",
    ]
    if "ff" in definition:
        lines += flip_flop(definition["ff"])
    for output, function in definition["outputs"].items():
        lines.append(f"  assign {output} = {verilog_expression(function)};")
    lines.append("")
    if liberty is not None:
        lines += specify(definition, liberty)
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog model from a cell.toml, with delays from a Liberty")
    parser.add_argument("definition")
    parser.add_argument("output")
    parser.add_argument("--liberty")
    arguments = parser.parse_args(argv)
    try:
        definition = load(arguments.definition)
        liberty = reader.read(arguments.liberty) if arguments.liberty else None
        text = model(definition, arguments.definition, liberty, arguments.liberty)
    except (CellDefinitionError, ModelError, reader.ReadError, tables.TableError) as error:
        print(f"vlog: {error}", file=sys.stderr)
        return 1
    target = Path(arguments.output)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
