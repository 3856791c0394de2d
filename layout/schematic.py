# ------------------------------------------------------------------------------
# schematic.py : device sizes read from the circuit decks
# ------------------------------------------------------------------------------

import os

UNITS = {"u": 1.0, "n": 0.001}


def read_subcircuits(path, found):
    """Instance lines of every subcircuit in a deck and the decks it includes."""
    lines = []
    with open(path) as deck:
        for line in deck:
            line = line.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)

    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(os.path.join(os.path.dirname(path), words[1].strip("\"'")), found)
        elif keyword == ".subckt":
            current = found.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.append((path, words))
    return found


def read_devices(path, circuit):
    """Model, parameters and deck of every device under a circuit, by name without its X."""
    subcircuits = read_subcircuits(path, {})
    devices = {}

    def walk(name):
        for deck, words in subcircuits[name]:
            model = [word for word in words if "=" not in word][-1]
            if model in subcircuits:
                walk(model)
                continue
            device = words[0][1:].upper()
            if device in devices:
                raise RuntimeError(f"X{device} appears twice under {circuit}, in {devices[device][2]} and {deck}")
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            devices[device] = (model, params, deck)

    walk(circuit)
    return devices


def in_um(text):
    if text[-1:] not in UNITS:
        raise ValueError(f"{text} has no unit of u or n")
    return float(text[:-1]) * UNITS[text[-1]]
