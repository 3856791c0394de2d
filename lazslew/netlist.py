# ------------------------------------------------------------------------------
# netlist.py : subcircuits, and devices found by their nets
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
CORE     = "lazslew_core"

TERMINALS       = ("drain", "gate", "source", "bulk")
WIDTH_TOLERANCE = 0.01
MOST_INCLUDES   = 20
MOST_LEVELS     = 20

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}

INCLUDE = re.compile(r"(?i)^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)")


# lines of an ngspice log that void a run
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|"
                           r"timestep too small|no such command|^undefined parameter|unable to open input file|"
                           r"^too (few|many) parameters for subcircuit")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    values: dict
    index: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    start: int
    end: int = -1
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    lines: list
    subcircuits: dict


@dataclass
class Found:
    path: tuple
    subcircuit: str
    instance: Instance


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines, last = [], None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"continuation line with nothing to continue: {stripped[:60]}")
            lines[last] += " " + stripped[1:].strip()
            lines.append("")
            continue
        lines.append(line.rstrip())
        if stripped and not stripped.startswith("*"):
            last = len(lines) - 1
    return lines


def tokens(line):
    line = re.split(r";|\s\$\s", line, maxsplit=1)[0]
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{'\"]|\{[^}]*\}|'[^']*'|\"[^\"]*\")+", line)


def instance(words, index):
    values, nodes = {}, []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        elif values:
            raise NetlistError(f"line {index + 1}: node {word} of {words[0]} follows its parameters")
        elif word.lower() != "params:":
            nodes.append(word.lower())
    if len(nodes) < 2:
        raise NetlistError(f"line {index + 1}: instance {words[0]} names no subcircuit")
    return Instance(words[0], nodes[:-1], nodes[-1], values, index)


def read(text):
    lines = logical_lines(text)
    found, open_ = {}, []
    for index, line in enumerate(lines):
        words = tokens(line)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {index + 1}: .subckt without a name")
            name = words[1].lower()
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            found[name] = Subcircuit(name, ports, index)
            open_.append(found[name])
        elif keyword == ".ends":
            if not open_:
                raise NetlistError(f"line {index + 1}: .ends outside a subcircuit")
            open_.pop().end = index
        elif keyword[0] == "x" and open_:
            open_[-1].instances.append(instance(words, index))
    if open_:
        raise NetlistError(f"subcircuit {open_[-1].name} has no .ends")
    return Netlist(lines, found)


def expand(path, depth=0):
    """The file's text with every .include written out in place."""
    path = Path(path)
    if depth > MOST_INCLUDES:
        raise NetlistError(f"{path}: includes nest deeper than {MOST_INCLUDES}")
    out = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            out.append(expand(included, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def number(word):
    match = re.fullmatch(r"['\"{]?\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*\s*['\"}]?",
                         word.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALES[match[2]]


# ------------------------------------------------------------------------------
# Schematic levels
# ------------------------------------------------------------------------------

def schematic_level(name, circuits=CIRCUITS):
    path = circuits / f"{name}.spice"
    if not path.is_file():
        raise NetlistError(f"no schematic {path}")
    return "\n".join(line for line in path.read_text().splitlines() if not INCLUDE.match(line))


def completed(text, levels, circuits=CIRCUITS):
    """The text that the netlist lacks of the schematic levels, given from the lowest up.

    A level missing from the netlist is added from circuits/, but never a leaf below it, because a leaf taken
    from the schematic would pass a drawn block off as met.
    """
    present = set(read(text).subcircuits)
    added = []
    for level in levels:
        if level in present:
            continue
        part = read(schematic_level(level, circuits))
        if level not in part.subcircuits:
            raise NetlistError(f"circuits/{level}.spice defines no subcircuit {level}")
        present |= set(part.subcircuits)
        added.append(schematic_level(level, circuits))
        for subcircuit in part.subcircuits.values():
            for one in subcircuit.instances:
                if one.model.startswith("lazslew") and one.model not in present:
                    raise NetlistError(f"{level} places {one.model}, which the netlist does not define; "
                                       f"list it in the bench's cell")
    return "\n".join(added)


def schematic(circuits=CIRCUITS):
    return read(expand(circuits / f"{CORE}.spice"))


# ------------------------------------------------------------------------------
# Devices by their nets
# ------------------------------------------------------------------------------

def named(net, label):
    """True for the net with this label, also where flattening put an instance name in front (xwta_s, xwta.s)."""
    return re.fullmatch(rf"(?:x\S*?[._/])?{re.escape(label)}", net, re.I) is not None


def walk(netlist, top, path=(), depth=0):
    if top not in netlist.subcircuits:
        raise NetlistError(f"no subcircuit {top} is defined")
    if depth > MOST_LEVELS:
        raise NetlistError(f"the hierarchy below {top} is deeper than {MOST_LEVELS} levels")
    yield path, netlist.subcircuits[top]
    for one in netlist.subcircuits[top].instances:
        if one.model in netlist.subcircuits:
            yield from walk(netlist, one.model, path + (one.name.lower(),), depth + 1)


def on_nets(one, labels):
    """The terminals of a MOS on the labelled nets, as {terminal: node}, or None if it is not on all of them.

    Drain and source are taken either way round, since an extractor is free to swap them.
    """
    drain, gate, source, bulk = one.nodes
    for first, second in ((drain, source), (source, drain)):
        nodes = {"drain": first, "gate": gate, "source": second, "bulk": bulk}
        if all(named(nodes[terminal], label) for terminal, label in labels.items()):
            return nodes
    return None


def describe(model, labels):
    return f"{model} with " + ", ".join(f"{terminal} on {label}" for terminal, label in labels.items())


def find(netlist, top, model, **labels):
    for terminal in labels:
        if terminal not in TERMINALS:
            raise NetlistError(f"{terminal} is not a MOS terminal")
    found = []
    for path, subcircuit in walk(netlist, top):
        for one in subcircuit.instances:
            if one.model == model.lower() and len(one.nodes) == len(TERMINALS) and on_nets(one, labels):
                found.append(Found(path + (one.name.lower(),), subcircuit.name, one))
    return found


def nets_below(netlist, top):
    nets = set()
    for _, subcircuit in walk(netlist, top):
        nets.update(subcircuit.ports)
        for one in subcircuit.instances:
            nets.update(one.nodes)
    return nets


def width(found):
    """Total gate width in metres, each piece counted m times."""
    total = 0.0
    for piece in found:
        values = piece.instance.values
        if "w" not in values:
            raise NetlistError(f"{piece.instance.name} in {piece.subcircuit} has no w")
        size, copies = number(values["w"]), number(values.get("m", "1"))
        if size is None or copies is None:
            raise NetlistError(f"can't read w={values['w']} m={values.get('m', '1')} of {piece.instance.name} "
                               f"in {piece.subcircuit}")
        total += size * copies
    return total


def located(netlist, model, labels, reference, top=CORE):
    """The pieces of one schematic device, held to its total width within WIDTH_TOLERANCE."""
    what = describe(model, labels)
    found = find(netlist, top, model, **labels)
    if not found:
        nets = nets_below(netlist, top)
        missing = [label for label in dict.fromkeys(labels.values()) if not any(named(net, label) for net in nets)]
        if missing:
            raise NetlistError(f"no {what} below {top}, and no net there is named {' or '.join(missing)}; "
                               f"an unlabelled net is extracted under a number, so the layout must label it")
        raise NetlistError(f"no {what} below {top}")

    holders = sorted({piece.subcircuit for piece in found})
    if len(holders) > 1:
        raise NetlistError(f"{what} is found in {' and '.join(holders)}, one subcircuit expected")

    wanted = width(reference)
    drawn = width(found)
    if abs(drawn / wanted - 1) > WIDTH_TOLERANCE:
        raise NetlistError(f"{len(found)} of {what} in {holders[0]} are {drawn * 1e6:.4g} um wide in all, "
                           f"the schematic has {wanted * 1e6:.4g} um")
    return found


def schematic_reference(model, labels, circuits=CIRCUITS):
    found = find(schematic(circuits), CORE, model, **labels)
    if not found:
        raise NetlistError(f"the schematic of {CORE} has no {describe(model, labels)}")
    return found


# ------------------------------------------------------------------------------
# Editing
# ------------------------------------------------------------------------------

def renode(line, position, node):
    """The instance line with its node at position (1 for the first) replaced."""
    code, comment = re.match(r"(.*?)((?:;|\s\$\s).*)?$", line).groups()
    words = code.split(None, position + 1)
    if len(words) < position + 2:
        raise NetlistError(f"can't rewire node {position} of: {line.strip()[:80]}")
    words[position] = node
    return " ".join(words) + (comment or "")


def edited(netlist, changed, added):
    """The netlist's text with lines replaced ({index: line}) and lines added before .ends ({subcircuit: lines})."""
    before = {netlist.subcircuits[name].end: lines for name, lines in added.items()}
    out = []
    for index, line in enumerate(netlist.lines):
        out.extend(before.get(index, []))
        out.append(changed.get(index, line))
    return "\n".join(out) + "\n"
