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
        elif inside and len(words) >= 6 and lowered[0].startswith("x"):
            terminals = lowered[1:5]
            names = [word for word in lowered[5:] if "=" not in word]
            if (names and names[0] == model.lower() and terminals[1] == gate.lower()
                    and drain.lower() in (terminals[0], terminals[2])):
                words[2] = node
                line = " ".join(words)
                cut += 1
        result.append(line)
    if not found:
        raise MeasurementError(f"no subcircuit '{subckt}' in the netlist")
    if cut == 0:
        raise MeasurementError(f"no {model} in '{subckt}' with its gate on '{gate}' and drain on '{drain}'")
    return "\n".join(result) + "\n"
