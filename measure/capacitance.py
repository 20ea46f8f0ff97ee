"""Wiring capacitance on named nets of an extracted netlist."""

import re

from .records import RecordError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[afpnum]?)f?$", re.IGNORECASE)


def value(text):
    """A SPICE capacitance such as 1.5f, 0.2fF, 3e-15 or 2p, in farads."""
    match = VALUE.match(text.strip().lower())
    if not match:
        raise RecordError(f"{text!r} is not a capacitance")
    number, suffix = match.groups()
    return float(number) * (1e6 if suffix == "meg" else SCALE[suffix])


def capacitors(text, subcircuit):
    """(net, net, farads) for every capacitor of one subcircuit, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, inside, seen = [], False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside, seen = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise RecordError(f"capacitor line {line!r} is cut short")
            field = next((word for word in words[3:] if "=" not in word), None)
            if field is None:
                field = next(word.split("=", 1)[1] for word in words[3:] if word.lower().startswith("c="))
            found.append((words[1], words[2], value(field)))
    if not seen:
        raise RecordError(f"the netlist has no subcircuit {subcircuit}")
    return found


def net_totals(found, nets):
    """Total capacitance on each named net to everything else, in farads. A net that no capacitor
    touches is refused, since an extraction that lost it must not read as zero."""
    totals = {}
    for net in nets:
        touching = [farads for first, second, farads in found if net in (first, second) and first != second]
        if not touching:
            raise RecordError(f"no capacitor touches net {net}")
        totals[net] = sum(touching)
    return totals
