import re
from dataclasses import dataclass, field

WIRE_LOAD = "{0.15f*cfac*wfac}"
MODELS = {"nmos_lvt", "pmos_lvt"}
AUTO_NET = re.compile(r"^net\d+$")
MAX_OHMS = 1e6  # a leaf resistor must be under this at rfac = 1

# SPICE NUMBERS
# ngspice reads "m" as milli, so "meg" must be tried before it.
SCALES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def joined_lines(text):
    """Lines of a SPICE text with continuation lines joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subckts(text):
    """Subcircuits of a SPICE text, with continuation lines joined and comments dropped."""
    subckts, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt in {current.name}")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif key == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise ValueError(f"{current.name} has no .ends")
    return subckts


def spice_number(text):
    """A SPICE number such as 4.7k, 10meg, 1e8 or 2.2uF, as a float; letters after the
    scale are a unit and are ignored, as ngspice does."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    number, tail = float(found.group(1)), found.group(2).lower()
    for suffix, scale in SCALES:
        if tail.startswith(suffix):
            return number * scale
    return number


def resistance(value):
    """Ohms of a leaf resistor's value, {rfac* 10k } or a bare number, at rfac = 1."""
    factors = [f for f in _strip_braces(value).replace(" ", "").split("*") if f.lower() != "rfac"]
    if len(factors) != 1:
        raise ValueError(f"not a resistor value: {value!r}")
    return spice_number(factors[0])


def _value(words):
    """Element value: the rest of the line, braces kept."""
    return " ".join(words[3:])


def check_leaf(sub):
    """Rule breaks of a leaf cell: kit transistors, scaled passives and one wire load a net."""
    problems = []
    nets, loads = set(), {}
    for line in sub.lines:
        words = line.split()
        name, kind = words[0], words[0][0].upper()
        if kind == "N":
            if len(words) < 6:
                problems.append(f"{name}: short device line")
                continue
            nets.update(words[1:5])
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if words[5] not in MODELS:
                problems.append(f"{name}: model {words[5]} is not lvt")
            if params.get("l") != "20n":
                problems.append(f"{name}: gate length {params.get('l')} is not 20n")
            if not params.get("nfin", "").isdigit() or int(params["nfin"]) < 1:
                problems.append(f"{name}: nfin {params.get('nfin')} is not a positive integer")
        elif kind in "RC":
            if len(words) < 4:
                problems.append(f"{name}: short element line")
                continue
            a, b, value = words[1], words[2], _value(words)
            if kind == "C" and b == "0" and value == WIRE_LOAD:
                loads[a] = loads.get(a, 0) + 1
                nets.add(a)
                continue
            nets.update([a, b])
            factor = "rfac" if kind == "R" else "cfac"
            if factor not in value:
                problems.append(f"{name}: value {value} does not scale with {factor}")
            if kind == "R":
                try:
                    ohms = resistance(value)
                except ValueError:
                    problems.append(f"{name}: resistance {value} can't be read")
                    continue
                if ohms >= MAX_OHMS:
                    problems.append(f"{name}: {ohms:g} ohm is 1 Mohm or more, which can't be built")
        else:
            problems.append(f"{name}: element kind {kind} is not allowed in a leaf cell")
    problems += _check_loads(sub, nets, loads)
    return problems


def check_level(sub, known_cells, top=False):
    """Rule breaks of a SPICE level: instances of known subcircuits and wire loads only.

    The top of the IP loads its own pins too, supplies aside.
    """
    problems = []
    nets, loads = set(), {}
    for line in sub.lines:
        words = line.split()
        name, kind = words[0], words[0][0].upper()
        if kind == "X":
            pins = [w for w in words[1:] if "=" not in w]
            cell = pins[-1]
            if cell not in known_cells:
                problems.append(f"{name}: {cell} is not a known cell or level")
            nets.update(pins[:-1])
        elif kind == "C" and len(words) >= 4 and words[2] == "0" and _value(words) == WIRE_LOAD:
            loads[words[1]] = loads.get(words[1], 0) + 1
            nets.add(words[1])
        else:
            problems.append(f"{name}: only instances and wire loads belong in a level")
    problems += _check_loads(sub, nets, loads, top)
    return problems


SUPPLIES = {"vdd", "vss"}


def _check_loads(sub, nets, loads, top=False):
    problems = []
    unloaded = set(sub.ports) & SUPPLIES if top else set(sub.ports)
    for net in sorted(nets - {"0"}):
        if AUTO_NET.match(net):
            problems.append(f"{sub.name}: net {net} is unnamed (an unwired pin)")
        count = loads.get(net, 0)
        if net in unloaded and count:
            problems.append(f"{sub.name}: port {net} carries a wire load (the level above adds it)")
        elif net not in unloaded and count != 1:
            problems.append(f"{sub.name}: net {net} carries {count} wire loads, not one")
    for net in sorted(set(sub.ports) - nets):
        problems.append(f"{sub.name}: port {net} is connected to nothing")
    return problems


# PARALLEL MERGE
# Identical instances on identical nets carry identical currents, so the lane
# simulates each group as one instance of a scaled copy: devices get m = k,
# capacitors k times the value and resistors 1/k of it.

def _instance_key(words):
    pins = tuple(w for w in words[1:] if "=" not in w)
    params = tuple(sorted(w for w in words[1:] if "=" in w))
    return pins, params


def scaled_subckt(sub, count, new_name):
    """Copy of a subcircuit standing for count instances in parallel."""
    lines = [f".subckt {new_name} {' '.join(sub.ports)}"]
    for line in sub.lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N":
            kept = [w for w in words if not w.lower().startswith("m=")]
            multiplier = next((w.split("=", 1)[1] for w in words if w.lower().startswith("m=")), "1")
            lines.append(" ".join(kept) + f" m={{{count}*({multiplier})}}")
        elif kind == "C":
            lines.append(" ".join(words[:3]) + f" {{{count}*({_strip_braces(_value(words))})}}")
        elif kind == "R":
            lines.append(" ".join(words[:3]) + f" {{({_strip_braces(_value(words))})/{count}}}")
        elif kind == "X":
            raise ValueError(f"{sub.name}: can't scale a subcircuit with instances")
        else:
            raise ValueError(f"{sub.name}: can't scale element {words[0]}")
    lines.append(f".ends {new_name}")
    return "\n".join(lines)


def _strip_braces(value):
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        return value[1:-1]
    return value


def merge_parallel(level_text, cells, mergeable):
    """Merge identical X instances of the mergeable cells inside each level subcircuit.

    Returns the new level text and the scaled subcircuits that it needs, whose device arrays
    are merged too.
    """
    out, extra, made = [], [], set()
    groups = {}
    lines = level_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX":
            pins = [w for w in words[1:] if "=" not in w]
            if pins[-1] in mergeable:
                groups.setdefault((_instance_key(words), _scope(lines, index)), []).append(index)
    first_of = {}
    for (key, _scope_name), indices in groups.items():
        first_of[indices[0]] = len(indices)
        for i in indices[1:]:
            first_of[i] = 0
    for index, line in enumerate(lines):
        count = first_of.get(index)
        if count is None or count == 1:
            out.append(line)
            continue
        if count == 0:
            continue
        words = line.split()
        pins = [w for w in words[1:] if "=" not in w]
        cell = pins[-1]
        scaled = f"{cell}_x{count}"
        if scaled not in made:
            # the scaled copy is made of the cell with its arrays merged, one device an array
            (merged,) = read_subckts(merge_devices(cells[cell])).values()
            extra.append(scaled_subckt(merged, count, scaled))
            made.add(scaled)
        out.append(" ".join([words[0]] + pins[:-1] + [scaled]))
    return "\n".join(out) + "\n", "\n\n".join(extra) + "\n"


def _scope(lines, index):
    for line in reversed(lines[:index]):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1]
        if words and words[0].lower() == ".ends":
            return None
    return None


def merge_devices(sub):
    """Copy of a subcircuit with parallel identical devices (an array on the same nets) as one.
    A merged array takes its name less the index (N1[3] to N1), so that a probe reaches it
    by the array's name, unless another device of the cell has that name."""
    groups, order = {}, []
    for line in sub.lines:
        words = line.split()
        if words[0][0].upper() == "N" and not any(w.lower().startswith("m=") for w in words):
            key = tuple(words[1:])
            if key not in groups:
                order.append(("N", key, words[0]))
            groups.setdefault(key, []).append(words[0])
        else:
            order.append(("line", line, None))
    taken = {line.split()[0].lower() for line in sub.lines}
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}"]
    for kind, item, name in order:
        if kind == "line":
            lines.append(item)
        else:
            count = len(groups[item])
            base = re.sub(r"\[\d+\]$", "", name)
            if count > 1 and base != name and base.lower() not in taken:
                name = base
            lines.append(" ".join([name, *item]) + (f" m={count}" if count > 1 else ""))
    lines.append(f".ends {sub.name}")
    return "\n".join(lines)


# SUPPLY SPLIT
# The lane feeds each block of the slice from a source of its own. The named instances take
# the block's supply net in place of vdd, and the net is threaded up to the top of the levels
# as a new port of every subcircuit between. The split must come before merge_parallel,
# because merging keeps only the first instance of a group and identical units on the same
# block net still merge.

@dataclass(frozen=True)
class SupplyBlock:
    net: str
    level: str
    instances: tuple = ()   # none: every other instance on the supply in its level


def _instance_pins(words):
    pins = [w for w in words[1:] if "=" not in w]
    return pins[:-1], pins[-1]


def split_supply(text, blocks, supply="vdd"):
    """SPICE levels with each block's instances on its own supply net, threaded up as ports.

    The text comes back with continuation lines joined and comments dropped. A missing
    level, an instance that isn't found or isn't on the supply, an instance claimed twice
    and a block that finds nothing all raise ValueError.
    """
    lines = joined_lines(text)
    levels, current = {}, None
    for index, line in enumerate(lines):
        key = line.split()[0].lower()
        if key == ".subckt":
            current = line.split()[1]
            levels[current] = (index, [])
        elif key == ".ends":
            current = None
        elif current is not None:
            levels[current][1].append(index)
    nets = [block.net for block in blocks]
    if len(set(nets)) != len(nets) or supply in nets:
        raise ValueError(f"block supply nets must be distinct and not {supply}: {nets}")

    # CLAIM INSTANCES
    claimed = {}
    ordered = [b for b in blocks if b.instances] + [b for b in blocks if not b.instances]
    for block in ordered:
        if block.level not in levels:
            raise ValueError(f"{block.net}: no subcircuit {block.level}")
        body = levels[block.level][1]
        if block.instances:
            for name in block.instances:
                found = [i for i in body if lines[i].split()[0].lower() == name.lower()]
                if not found:
                    raise ValueError(f"{block.net}: no instance {name} in {block.level}")
                index = found[0]
                words = lines[index].split()
                if words[0][0] not in "xX" or supply not in _instance_pins(words)[0]:
                    raise ValueError(f"{block.net}: {name} in {block.level} is not an instance on {supply}")
                if index in claimed:
                    raise ValueError(f"{name} in {block.level} is in {claimed[index]} and {block.net}")
                claimed[index] = block.net
        else:
            rest = [i for i in body if i not in claimed and lines[i].split()[0][0] in "xX"
                    and supply in _instance_pins(lines[i].split())[0]]
            if not rest:
                raise ValueError(f"{block.net}: no other instance on {supply} in {block.level}")
            claimed.update((i, block.net) for i in rest)
    for index, net in claimed.items():
        words = lines[index].split()
        lines[index] = " ".join([words[0], *(net if w == supply else w for w in words[1:])])

    # NETS EACH LEVEL NEEDS
    needs = {name: set() for name in levels}
    for block in blocks:
        needs[block.level].add(block.net)
    changed = True
    while changed:
        changed = False
        for name, (_, body) in levels.items():
            for index in body:
                words = lines[index].split()
                if words[0][0] in "xX":
                    cell = _instance_pins(words)[1]
                    if cell in needs and not needs[cell] <= needs[name]:
                        needs[name] |= needs[cell]
                        changed = True

    # THREAD AS PORTS
    added = {}
    for name, (header, _) in levels.items():
        words = lines[header].split()
        ports = [w for w in words[2:] if "=" not in w]
        added[name] = [net for net in nets if net in needs[name] and net not in ports]
        if added[name]:
            params = [w for w in words[2:] if "=" in w]
            lines[header] = " ".join([*words[:2], *ports, *added[name], *params])
    for name, (_, body) in levels.items():
        for index in body:
            words = lines[index].split()
            if words[0][0] not in "xX":
                continue
            pins, cell = _instance_pins(words)
            if added.get(cell):
                params = [w for w in words[1:] if "=" in w]
                lines[index] = " ".join([words[0], *pins, *added[cell], cell, *params])
    return "\n".join(lines) + "\n"


def leaves_on(text, top, net):
    """Hierarchical names of the leaf instances (cells that the text doesn't define) that
    reach the given port of the top subcircuit through the levels."""
    subckts = read_subckts(text)
    if top not in subckts:
        raise ValueError(f"no subcircuit {top}")
    found = []

    def walk(name, path, local):
        for line in subckts[name].lines:
            words = line.split()
            if words[0][0] not in "xX":
                continue
            pins, cell = _instance_pins(words)
            if local not in pins:
                continue
            if cell not in subckts:
                found.append(path + words[0])
                continue
            for port, pin in zip(subckts[cell].ports, pins):
                if pin == local:
                    walk(cell, f"{path}{words[0]}.", port)

    walk(top, "", net)
    return found
