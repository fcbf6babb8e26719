import re


def timing_paths(circuit):
    """(related pin, output, specify path) of every arc that the model's specify block states."""
    if circuit.sequential:
        return [(circuit.clock, output,
                 f"(posedge {circuit.clock} => ({output} : {verilog_expression(circuit.function[output])}))")
                for output in circuit.outputs]
    return [(name, output, f"({name} => {output})") for output in circuit.outputs for name in circuit.inputs]


def copy_registers(circuit):
    """For a cell of copies: each copy's register of the part's output, with its next state."""
    copies, part = circuit.copies, circuit.copies.part
    if len(copies.names) != 3 or len(part.outputs) != 1 or len(circuit.outputs) != 1:
        raise ValueError(f"{circuit.name}: a voted model needs three copies and one output of the cell and of "
                         f"{part.name}")
    registers = {}
    for name in copies.names:
        if copies.net(name, part.clock) != circuit.clock:
            raise ValueError(f"{circuit.name}: copy {name} is clocked by {copies.net(name, part.clock)}, "
                             f"not by {circuit.clock}")
        registers[f"{part.outputs[0].lower()}_{name}"] = re.sub(
            r"[A-Za-z_][A-Za-z0-9_]*", lambda match: copies.net(name, match.group(0)), part.function[part.outputs[0]])
    return registers


def majority(names):
    return " | ".join(f"{first}&{second}" for first, second in zip(names, names[1:] + names[:1]))


def verilog_module(circuit, delays=None):
    ports = circuit.outputs + circuit.inputs
    lines = []
    stated = {}
    for related, output, path in timing_paths(circuit):
        key = (circuit.name, related, output)
        if delays is not None and key not in delays:
            raise ValueError(f"{circuit.name}: no delay from {related} to {output} in the typical Liberty")
        stated[path] = (delays or {}).get(key)
    if delays is not None and None in stated.values():
        lines.append(f"// {circuit.name}: specify delays zero, as the typical Liberty does not hold the cell yet")
    lines += ["`celldefine", f"module {circuit.name} ({', '.join(ports)});"]
    for output in circuit.outputs:
        lines.append(f"  output {output};")
    for name in circuit.inputs:
        lines.append(f"  input {name};")

    # copies
    if circuit.copies is not None:
        # Write no initial value, because the copies power up in any state and Q is x until the first edge.
        registers = copy_registers(circuit)
        lines.append(f"  reg {', '.join(registers)};")
        lines.append("")
        lines.append(f"  always @(posedge {circuit.clock}) begin")
        for register, expression in registers.items():
            lines.append(f"    {register} <= {verilog_expression(expression)};")
        lines.append("  end")
        lines.append("")
        lines.append(f"  assign {circuit.outputs[0]} = {majority(list(registers))};")

    # one register or logic
    elif circuit.sequential:
        lines.append(f"  reg {', '.join(circuit.outputs)};")
        lines.append("")
        lines.append(f"  always @(posedge {circuit.clock}) begin")
        for output, expression in circuit.function.items():
            lines.append(f"    {output} <= {verilog_expression(expression)};")
        lines.append("  end")
    else:
        lines.append("")
        for output, expression in circuit.function.items():
            lines.append(f"  assign {output} = {verilog_expression(expression)};")

    lines.append("")
    lines.append("  specify")
    for path, delay in stated.items():
        rise, fall = delay or (0.0, 0.0)
        lines.append(f"    {path} = ({rise:.3f}, {fall:.3f});")
    lines.append("  endspecify")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    return "\n".join(lines)


def verilog_expression(expression):
    return expression.replace("!", "~")


def write_verilog(circuits, delays=None):
    """delays: (cell, input, output) -> (rise, fall) in ns from the typical Liberty, or None for a cell
    that it does not hold yet."""
    source = "the typical Liberty" if delays else "none yet (zero)"
    parts = ["// hitmr behavioural models, written by hitmr.views.verilog from hitmr/cells/*.toml",
             f"// specify delays: {source}", "`timescale 1ns/1ps"]
    for circuit in circuits:
        parts.append("")
        parts.append(verilog_module(circuit, delays))
    return "\n".join(parts) + "\n"
