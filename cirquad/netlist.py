import re

from cirquad.measure import MeasurementError


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_names(text):
    return [line.split()[1].lower() for line in _logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1]


def _matches(lowered, model, gate, drain):
    """Whether a kit MOS instance line has its gate on `gate` and its drain or source on `drain`."""
    if len(lowered) < 6 or not lowered[0].startswith("x"):
        return False
    terminals = lowered[1:5]
    names = [word for word in lowered[5:] if "=" not in word]
    return (bool(names) and names[0] == model.lower() and terminals[1] == gate.lower()
            and drain.lower() in (terminals[0], terminals[2]))


def devices(text, subckt, model, gate, drain):
    """Names of the `model` devices in `subckt` with their gate on `gate` and
    their drain or source on `drain` (a device drawn as fingers gives several).
    Raises when the subcircuit or every such device is missing."""
    found = False
    inside = False
    names = []
    for line in _logical_lines(text):
        lowered = line.lower().split()
        if lowered[:1] == [".subckt"] and len(lowered) > 1:
            inside = lowered[1] == subckt.lower()
            found = found or inside
        elif lowered[:1] == [".ends"]:
            inside = False
        elif inside and _matches(lowered, model, gate, drain):
            names.append(lowered[0])
    if not found:
        raise MeasurementError(f"no subcircuit '{subckt}' in the netlist")
    if not names:
        raise MeasurementError(f"no {model} in '{subckt}' with its gate on '{gate}' and drain on '{drain}'")
    return names


def cut_gate(text, subckt, model, gate, drain, node, extra):
    """Move the gate of every `model` device in `subckt` that has its gate on
    `gate` and its drain or source on `drain` to the new net `node`, and add
    the lines `extra` inside that subcircuit.

    MOS instances are kit subcircuits (X d g s b model ...). Raises when the
    subcircuit or a matching device is missing, so a renamed net never gives
    an unbroken loop.
    """
    lines = _logical_lines(text)
    inside = False
    found = False
    cut = 0
    result = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"] and len(words) > 1:
            inside = lowered[1] == subckt.lower()
            found = found or inside
        elif lowered[:1] == [".ends"] and inside:
            result.extend(extra)
            inside = False
        elif inside and _matches(lowered, model, gate, drain):
            words[2] = node
            line = " ".join(words)
            cut += 1
        result.append(line)
    if not found:
        raise MeasurementError(f"no subcircuit '{subckt}' in the netlist")
    if cut == 0:
        raise MeasurementError(f"no {model} in '{subckt}' with its gate on '{gate}' and drain on '{drain}'")
    return "\n".join(result) + "\n"
