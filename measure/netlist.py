"""Copies of a cell's subcircuit with one net opened at a device terminal, for loop-gain probes."""


class NetlistError(ValueError):
    """A netlist that lacks the subcircuit, device or net asked for, or cannot be read."""


def logical_lines(text):
    """Lines with continuations joined and comments (whole lines and after ;) dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """The logical lines of subcircuit cell, from its .subckt line to its .ends line."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise NetlistError(f"the netlist holds {len(starts)} definitions of subcircuit {cell}")
    body = []
    for line in lines[starts[0]:]:
        body.append(line)
        if line.split()[0].lower() == ".ends":
            return body
        if len(body) > 1 and line.split()[0].lower() == ".subckt":
            raise NetlistError(f"subcircuit {cell} holds another .subckt before its .ends")
    raise NetlistError(f"subcircuit {cell} has no .ends")


def instance_nodes(tokens):
    """Positions of the node tokens of a subcircuit instance line (x...)."""
    if not tokens[0].lower().startswith("x"):
        raise NetlistError(f"{tokens[0]} is not a subcircuit instance")
    named = [k for k, token in enumerate(tokens) if "=" in token]
    end = named[0] if named else len(tokens)
    if end < 3:
        raise NetlistError(f"instance {tokens[0]} has no nodes")
    return list(range(1, end - 1))


def open_loop(text, cell, device, terminal, net, name):
    """A subcircuit name, a copy of cell in which terminal number terminal (0 for the first node) of
    instance device is moved from net to a new net, net + '_open'. net and the new net are appended
    to the ports in that order, so a bench can join them through its probe."""
    body = subcircuit(text, cell)
    opened = f"{net}_open"
    header = body[0].split()
    ports = header[2:]
    if any(port.lower() in (net.lower(), opened.lower()) for port in ports):
        raise NetlistError(f"{net} or {opened} is already a port of {cell}")
    used = {token.lower() for line in body[1:-1] for token in line.split()[1:]}
    if opened.lower() in used:
        raise NetlistError(f"{cell} already has a net {opened}")
    if net.lower() not in used:
        raise NetlistError(f"{cell} has no net {net}")

    lines = [" ".join([".subckt", name] + ports + [net, opened])]
    found = 0
    for line in body[1:]:
        tokens = line.split()
        if tokens[0].lower() == device.lower():
            found += 1
            nodes = instance_nodes(tokens)
            if not 0 <= terminal < len(nodes):
                raise NetlistError(f"{device} has {len(nodes)} terminals, not {terminal + 1}")
            position = nodes[terminal]
            if tokens[position].lower() != net.lower():
                raise NetlistError(f"terminal {terminal} of {device} is on {tokens[position]}, not {net}")
            tokens[position] = opened
        lines.append(" ".join(tokens))
    if found != 1:
        raise NetlistError(f"{cell} holds {found} instances named {device}")
    return "\n".join(lines) + "\n"
