# ---------------------------------------------------------------------------
# pex_netlist.py : klayout-pex netlist to kit device forms
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

SUBSTRATE = "sub!"
TIES = {"ptap1", "ntap1"}
HBTS = {"npn13g2", "npn13g2l", "npn13g2v"}
RESISTORS = {"rppd", "rsil", "rhigh"}
CAPACITORS = {"cap_cmim"}
PREFIX = {"hbt": "XQ", "resistor": "XR", "capacitor": "XC"}

# rhigh PCell: SalBlock over poly (Sal.c), SalBlock space (Sal.d), default
# poly space and the layout grid, in nm
RHIGH_SAL_OVER = 200
RHIGH_SAL_SPACE = 200
RHIGH_PS = 180
GRID = 5

SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


class Unusable(Exception):
    pass


# ---------------------------------------------------------------------------
# SPICE reading
# ---------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unusable("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Port list and body lines of one .subckt, found regardless of case."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise Unusable(f"two subcircuits named {cell}")
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise Unusable(f"no .subckt {cell}")
    if inside:
        raise Unusable(f".subckt {cell} has no .ends")
    return ports, body


def spice_number(word):
    text = word.lower()
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text)
    if not match:
        raise Unusable(f"not a number: {word}")
    value, unit = float(match.group(1)), match.group(2)
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return value * scale
    if unit:
        raise Unusable(f"unknown unit in {word}")
    return value


def split_instance(line):
    words = [word.replace("\\", "") for word in line.split()]
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
    if len(positional) < 2:
        raise Unusable(f"instance without nodes or model: {line}")
    return words[0], positional[:-1], positional[-1], params


def device_kind(model):
    name = model.lower()
    if name in TIES:
        return "tie"
    if name in HBTS:
        return "hbt"
    if name in RESISTORS:
        return "resistor"
    if name in CAPACITORS:
        return "capacitor"
    raise Unusable(f"device model {model} has no kit form here")


# ---------------------------------------------------------------------------
# rhigh lengths
# ---------------------------------------------------------------------------
# The kit's LVS reads a bent rhigh's l off the inner edge of an end segment,
# plus w. The PCell draws that segment longer than l when it pushes the heads
# out of the body (more than two segments at a poly space under Sal.c + Sal.d),
# and shortens every segment by resshort to keep the sum. The schematic and
# the model take the PCell's l, so lengths are converted on the way in and out.

def nanometres(value):
    return int(round(value * 1e9))


def rhigh_stretch(w, b, ps):
    """LVS length less the PCell's l, in nm, for width w and poly space ps in nm."""
    if b == 0:
        return 0
    stretch = w
    segments = b + 1
    if ps < RHIGH_SAL_OVER + RHIGH_SAL_SPACE and segments > 2:
        push = w + RHIGH_SAL_OVER
        short = (2 * push) // segments // GRID * GRID + GRID
        stretch += push - short
    return stretch


def rhigh_lengths(params):
    """(w, b, ps) in nm and bends of an rhigh instance's parameters."""
    w = nanometres(spice_number(params.get("w", "0.5u")))
    b = int(round(spice_number(params.get("b", "0"))))
    ps = nanometres(spice_number(params.get("ps", f"{RHIGH_PS}n")))
    return w, b, ps


def microns(nm):
    text = f"{nm // 1000}.{nm % 1000:03d}".rstrip("0").rstrip(".")
    return f"{text}u"


def lvs_rhigh(line):
    """An rhigh line of the schematic with l as the kit's LVS reads it."""
    _, _, _, params = split_instance(line)
    if "l" not in params:
        raise Unusable(f"rhigh without l: {line}")
    w, b, ps = rhigh_lengths(params)
    length = nanometres(spice_number(params["l"])) + rhigh_stretch(w, b, ps)
    return re.sub(r"(?i)(\sl=)\S+", lambda match: match.group(1) + microns(length), line, count=1)


# ---------------------------------------------------------------------------
# Schematic with labelled inner nets as ports
# ---------------------------------------------------------------------------
def labelled_schematic(schematic_text, cell, labels):
    """klayout-pex turns every top-level text label into a port, and its check
    refuses ports that the schematic lacks, so the labelled nets are added.
    Its check also sums w·l of each class, so rhigh lengths are given as the
    kit's LVS reads them."""
    ports, body = subcircuit(schematic_text, cell)
    nets = {node for line in body if line[0].lower() == "x"
            for node in split_instance(line)[1]}
    for label in labels:
        if label in ports:
            raise Unusable(f"label {label} is already a port")
        if label not in nets:
            raise Unusable(f"label {label} is no net of the schematic")
    header = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    bent = sum(1 for line in body if line[0].lower() == "x" and split_instance(line)[2].lower() == "rhigh")
    lines, skipping, rewritten = [], False, 0
    for line in schematic_text.splitlines():
        if skipping and line.lstrip().startswith("+"):
            continue
        skipping = False
        if header.match(line):
            line = f".subckt {cell} {' '.join(ports + labels)}"
            skipping = True
        words = line.split()
        if words and words[0][0].lower() == "x" and "rhigh" in [word.lower() for word in words]:
            line = lvs_rhigh(line)
            rewritten += 1
        lines.append(line)
    if rewritten != bent:
        raise Unusable("an rhigh instance of the schematic spans continuation lines")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Node names
# ---------------------------------------------------------------------------
class Nodes:
    """Joins the substrate with its ties and names each node after its net.

    klayout-pex names a node NET.PIECE.LAYER, which is written NET__N as
    signoff writes the pieces of a net. An unnamed net ($6) becomes net_6."""

    def __init__(self):
        self.parent = {}
        self.names = {}
        self.pieces = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(second)] = self.find(first)

    @staticmethod
    def net_of(node):
        if node == SUBSTRATE:
            return SUBSTRATE
        net = node.split(".", 1)[0]
        return "net_" + net[1:] if net.startswith("$") else net

    def name(self, node):
        root = self.find(node)
        if root in self.names:
            return self.names[root]
        net = self.net_of(root)
        if "." not in root:
            name = net
        else:
            self.pieces[net] = self.pieces.get(net, 0) + 1
            name = f"{net}__{self.pieces[net]}"
        self.names[root] = name
        return name


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------
def convert(pex_text, schematic_text, cell, labels, extractor, cthresh=0.0, ground=None):
    schematic_ports, schematic_body = subcircuit(schematic_text, cell)
    pex_ports, pex_body = subcircuit(pex_text, cell)
    pex_ports = [port.replace("\\", "") for port in pex_ports]

    # ports and labels
    missing = [port for port in schematic_ports if port not in pex_ports]
    if missing:
        raise Unusable(f"ports missing from the extraction: {' '.join(missing)}")
    extra = [port for port in pex_ports
             if port not in schematic_ports and port not in labels and port != SUBSTRATE]
    if extra:
        raise Unusable(f"ports that the schematic lacks: {' '.join(extra)}")
    lost = [label for label in labels if label not in pex_ports]
    if lost:
        raise Unusable(f"labelled nets missing from the extraction: {' '.join(lost)}")

    # elements
    devices, resistors, capacitors, small = [], [], [], []
    for line in pex_body:
        letter = line[0].lower()
        if letter == "x":
            devices.append(split_instance(line))
        elif letter in "rc":
            words = [word.replace("\\", "") for word in line.split()]
            if len(words) != 4:
                raise Unusable(f"element is not NAME A B VALUE: {line}")
            value = spice_number(words[3])
            if not math.isfinite(value) or value <= 0:
                raise Unusable(f"element value is not positive: {line}")
            if letter == "c" and value < cthresh:
                small.append((words[1], words[2], value))
                continue
            (resistors if letter == "r" else capacitors).append((words[1], words[2], words[3]))
        else:
            raise Unusable(f"unexpected statement in the extraction: {line}")
    if not devices:
        raise Unusable("the extraction holds no device")
    if not resistors or not (capacitors or small):
        raise Unusable("the extraction holds no wiring resistance or capacitance")

    # substrate ties are wires
    nodes = Nodes()
    tied_nets = set()
    for name, terminals, model, params in devices:
        if device_kind(model) == "tie":
            if len(terminals) != 2:
                raise Unusable(f"tie {name} has {len(terminals)} terminals")
            nodes.join(terminals[0], terminals[1])
            tied_nets.add(Nodes.net_of(terminals[0]))
    if len(tied_nets) > 1:
        raise Unusable(f"substrate or well ties join the nets {' '.join(sorted(tied_nets))}")
    if SUBSTRATE in pex_ports and not tied_nets:
        raise Unusable("the substrate has no tie")

    # device signatures of the schematic
    schematic_names = {}
    schematic_counts = {}
    for line in schematic_body:
        if line[0].lower() != "x":
            continue
        name, terminals, model, _ = split_instance(line)
        schematic_names.setdefault(signature(model, terminals), []).append(name)
        schematic_counts[model.lower()] = schematic_counts.get(model.lower(), 0) + 1

    # same devices as the schematic
    layout_counts = {}
    for _, _, model, _ in devices:
        if device_kind(model) != "tie":
            layout_counts[model.lower()] = layout_counts.get(model.lower(), 0) + 1
    if layout_counts != schematic_counts:
        differ = sorted(model for model in set(layout_counts) | set(schematic_counts)
                        if layout_counts.get(model, 0) != schematic_counts.get(model, 0))
        raise Unusable("device counts differ from the schematic: " + ", ".join(
            f"{model} {layout_counts.get(model, 0)} extracted and {schematic_counts.get(model, 0)} in the schematic"
            for model in differ))

    # kit device forms
    used = {name.lower() for names in schematic_names.values() for name in names}
    counters = {}
    device_lines = []
    for name, terminals, model, params in devices:
        kind = device_kind(model)
        if kind == "tie":
            continue
        named = [nodes.name(terminal) for terminal in terminals]
        nets = [Nodes.net_of(nodes.find(terminal)) for terminal in terminals]
        candidates = schematic_names.get(signature(model, nets), [])
        if len(candidates) == 1:
            label = candidates.pop()
        else:
            label = fresh_name(PREFIX[kind], counters, used)
        used.add(label.lower())
        device_lines.append(kit_form(label, kind, named, model, params))

    element_lines = []
    for index, (first, second, value) in enumerate(resistors, 1):
        element_lines.append(f"Rw{index} {nodes.name(first)} {nodes.name(second)} {value}")
    for index, (first, second, value) in enumerate(capacitors, 1):
        element_lines.append(f"Cw{index} {nodes.name(first)} {nodes.name(second)} {value}")

    # Capacitors below the threshold move to ground at both ends, one
    # capacitor a node, as extractors lump coupling below their threshold.
    if small:
        if ground is None and len(tied_nets) == 1:
            ground = next(iter(tied_nets))
        if ground is None:
            raise Unusable("no ground net to lump the small capacitors onto: the extraction has no tie and none was named")
        if ground not in schematic_ports:
            raise Unusable(f"ground net {ground} is not a port of {cell}")
        lumped = {}
        for first, second, value in small:
            for terminal in (first, second):
                root = nodes.find(terminal)
                if Nodes.net_of(root) != ground:
                    lumped[root] = lumped.get(root, 0.0) + value
        ground_name = nodes.name(ground)
        named = sorted((nodes.name(root), value) for root, value in lumped.items())
        for index, (name, value) in enumerate(named, 1):
            element_lines.append(f"Cg{index} {name} {ground_name} {value:.6g}")

    # node names must stay distinct once SPICE folds case
    folded = {}
    for root, name in nodes.names.items():
        other = folded.setdefault(name.lower(), root)
        if other != root:
            raise Unusable(f"nodes {other} and {root} both become {name}")

    if cthresh > 0:
        extractor = f"{extractor[:-1]}, C below {cthresh:g} F to ground)"
    total = sum(value for _, _, value in small)
    return "\n".join([
        f"* {cell}, extracted by {extractor}",
        *([f"* {len(small)} capacitors below {cthresh:g} F, {total:.4g} F in all, moved to ground at both ends"]
          if cthresh > 0 else []),
        f".subckt {cell} {' '.join(schematic_ports)}",
        *device_lines,
        *element_lines,
        f".ends {cell}",
        "",
    ])


def signature(model, nets):
    """A device's model and nets, with a resistor's two ends in either order."""
    nets = list(nets)
    if model.lower() in RESISTORS:
        nets = sorted(nets[:2]) + nets[2:]
    return model.lower(), tuple(nets)


def fresh_name(prefix, counters, used):
    while True:
        counters[prefix] = counters.get(prefix, 0) + 1
        name = f"{prefix}{counters[prefix]}"
        if name.lower() not in used:
            return name


def kit_form(name, kind, nodes, model, params):
    """The forms of the kit's subcircuits, as the schematic writes them.

    npn13G2 takes only Nx (le and we are unused by the model). Resistors get
    postsim=1, as in signoff's own extraction, which takes the contact
    resistance of the heads and part of the capacitance to the substrate out
    of the model, because the extraction holds them."""
    count = {"hbt": 4, "resistor": 3, "capacitor": 2}[kind]
    if len(nodes) != count:
        raise Unusable(f"{model} {name} has {len(nodes)} terminals, not {count}")
    keep = {"hbt": ["Nx"], "resistor": ["w", "l"], "capacitor": ["w", "l"]}[kind]
    if kind == "resistor" and spice_number(params.get("b", "0")) != 0:
        keep += ["b", "ps"]
    if model.lower() == "rhigh" and "l" in params:
        w, b, ps = rhigh_lengths(params)
        length = nanometres(spice_number(params["l"])) - rhigh_stretch(w, b, ps)
        if length <= 0:
            raise Unusable(f"rhigh {name} is too short for its {b} bends")
        params = {**params, "l": microns(length)}
    words = [name, *nodes, model]
    for key in keep:
        if key not in params:
            raise Unusable(f"{model} {name} has no {key}")
        spice_number(params[key])
        words.append(f"{key}={params[key]}")
    if kind == "resistor":
        words.append("postsim=1")
    multiplier = params.get("m", "1")
    if spice_number(multiplier) != 1:
        words.append(f"m={multiplier}")
    return " ".join(words)


# ---------------------------------------------------------------------------
# Run result
# ---------------------------------------------------------------------------
def netlist_of_result(path, reduced=False):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise Unusable(f"no readable run result {path}: {error}")
    if result.get("exit_code") != 0 or result.get("stage") != "done":
        problems = result.get("check_problems") or result.get("errors") or []
        raise Unusable(f"klayout-pex stopped at stage {result.get('stage')} "
                       f"with exit code {result.get('exit_code')}: {'; '.join(problems)}")
    netlists = [entry["path"] for entry in result.get("files", [])
                if entry.get("kind") == "netlist" and entry.get("engine") == "KPEX/2.5D"
                and entry.get("format", "spice") == "spice" and bool(entry.get("reduced")) == reduced]
    kind = "reduced " if reduced else ""
    if len(netlists) != 1:
        raise Unusable(f"run result lists {len(netlists)} {kind}2.5D netlists")
    extractor = f"klayout-pex {result.get('kpex_version')} (2.5D, {result.get('mode')}"
    if reduced:
        arguments = result.get("arguments") or []
        if "--reduce-tau" not in arguments[:-1]:
            raise Unusable("run result holds a reduced netlist but no --reduce-tau")
        tau = arguments[arguments.index("--reduce-tau") + 1]
        extractor += f", TICER {tau}s"
    return netlists[0], extractor + ")"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["schematic", "netlist"])
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--labels", default="")
    parser.add_argument("--result")
    parser.add_argument("--reduced", action="store_true")
    parser.add_argument("--cthresh", default="0", help="move wiring capacitors below this value (SPICE number) to ground")
    parser.add_argument("--ground", help="port that takes them, where the extraction has no substrate tie")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    labels = args.labels.split()

    try:
        schematic_text = Path(args.schematic).read_text()
        if args.step == "schematic":
            text = labelled_schematic(schematic_text, args.cell, labels)
        else:
            if not args.result:
                raise Unusable("--result is needed")
            cthresh = spice_number(args.cthresh)
            if not math.isfinite(cthresh) or cthresh < 0:
                raise Unusable(f"--cthresh {args.cthresh} is not a capacitance of at least zero")
            netlist, extractor = netlist_of_result(args.result, args.reduced)
            text = convert(Path(netlist).read_text(), schematic_text, args.cell, labels, extractor, cthresh,
                           args.ground)
    except (Unusable, OSError) as error:
        print(f"pex_netlist: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
