# ============================================================================
# routed_netlist.py  Routed gate netlist as a SPICE subcircuit
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"POWER": "vdd", "GROUND": "vss"}


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Kit views: SPICE port order, LEF pin direction and use
# ----------------------------------------------------------------------------


def read_spice_ports(path):
    """Port list of every .subckt in a SPICE file, by cell name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such SPICE file")

    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"{path}: no .subckt")
    return ports


def read_lef_pins(path):
    """Direction and use of every pin of every LEF macro: {cell: {pin: (direction, use)}}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such LEF file")

    macros = {}
    macro = pin = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.replace(";", " ").split()
        if not fields:
            continue
        if fields[0] == "MACRO" and len(fields) > 1:
            macro = macros.setdefault(fields[1], {})
        elif fields[0] == "PIN" and len(fields) > 1 and macro is not None:
            pin = fields[1]
            macro[pin] = ["INPUT", "SIGNAL"]
        elif fields[0] == "DIRECTION" and pin is not None and len(fields) > 1:
            macro[pin][0] = fields[1]
        elif fields[0] == "USE" and pin is not None and len(fields) > 1:
            macro[pin][1] = fields[1]
        elif fields[0] == "END" and len(fields) > 1:
            if pin is not None and fields[1] == pin:
                pin = None
            elif macro is not None and fields[1] in macros and macros[fields[1]] is macro:
                macro = None
    if not macros:
        raise NetlistError(f"{path}: no MACRO")
    return {name: {pin: tuple(value) for pin, value in pins.items()} for name, pins in macros.items()}


# ----------------------------------------------------------------------------
# Gate-level Verilog, as OpenROAD writes it
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|[().,;=\[\]:]|\S")


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def _is_name(token):
    # an escaped identifier keeps its backslash until it is taken as a name
    return len(token) > 1 and token.startswith("\\") or bool(re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token))


class _Reader:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.position = 0
        self.path = path

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.path}: ends early" + (f", expected {expected!r}" if expected else ""))
        if expected is not None and token != expected:
            raise NetlistError(f"{self.path}: expected {expected!r}, found {token!r}")
        self.position += 1
        return token

    def name(self):
        token = self.take()
        if not _is_name(token):
            raise NetlistError(f"{self.path}: expected a name, found {token!r}")
        return token[1:] if token.startswith("\\") else token


def read_verilog(path):
    """Module name, ports {name: direction}, instances [(cell, name, {pin: net})], aliases [(a, b)]."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such Verilog file")
    reader = _Reader(_tokens(path.read_text()), path)

    reader.take("module")
    module = reader.name()
    reader.take("(")
    port_order = [reader.name()]
    while reader.peek() == ",":
        reader.take(",")
        port_order.append(reader.name())
    reader.take(")")
    reader.take(";")

    ports, wires, instances, aliases = {}, set(), [], []
    while True:
        keyword = reader.take()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            if reader.peek() == "[":
                raise NetlistError(f"{path}: bus declarations are not supported")
            names = [reader.name()]
            while reader.peek() == ",":
                reader.take(",")
                names.append(reader.name())
            reader.take(";")
            for name in names:
                if keyword == "wire":
                    wires.add(name)
                else:
                    ports[name] = keyword
        elif keyword == "assign":
            left = reader.name()
            reader.take("=")
            right = reader.name()
            reader.take(";")
            aliases.append((left, right))
        elif _is_name(keyword):
            cell, name = keyword, reader.name()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                if pins:
                    reader.take(",")
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                if reader.peek() != ")":
                    pins[pin] = reader.name()
                else:
                    pins.setdefault(pin, None)
                reader.take(")")
            reader.take(")")
            reader.take(";")
            instances.append((cell, name, {pin: net for pin, net in pins.items() if net is not None}))
        else:
            raise NetlistError(f"{path}: unexpected {keyword!r}")
    if reader.peek() is not None:
        raise NetlistError(f"{path}: text after endmodule")

    if set(port_order) != set(ports):
        raise NetlistError(f"{path}: port list {port_order} does not match the declarations {sorted(ports)}")
    known = set(ports) | wires
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if net not in known:
                raise NetlistError(f"{path}: {name}.{pin} connects undeclared net {net!r}")
    for left, right in aliases:
        for net in (left, right):
            if net not in known:
                raise NetlistError(f"{path}: assign names undeclared net {net!r}")
    return module, ports, instances, aliases


# ----------------------------------------------------------------------------
# DEF components: every placed cell, physical ones included
# ----------------------------------------------------------------------------


def read_def_components(path):
    """[(name, cell)] of the COMPONENTS section, DEF escapes removed."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such DEF file")
    text = path.read_text()
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not match:
        raise NetlistError(f"{path}: no COMPONENTS section")
    components = []
    for entry in match.group(2).split(";"):
        fields = entry.split()
        if not fields:
            continue
        if fields[0] != "-" or len(fields) < 3:
            raise NetlistError(f"{path}: unreadable component {entry.strip()[:60]!r}")
        components.append((re.sub(r"\\(.)", r"\1", fields[1]), fields[2]))
    if len(components) != int(match.group(1)):
        raise NetlistError(f"{path}: {len(components)} components, the header says {match.group(1)}")
    return components


# ----------------------------------------------------------------------------
# SPICE subcircuit
# ----------------------------------------------------------------------------


class _Names:
    """SPICE-safe names, unique within one namespace."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def make(self, text, prefix):
        base = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"
        base = prefix + base
        name, count = base, 1
        while name.lower() in self.used:
            count += 1
            name = f"{base}_{count}"
        self.used.add(name.lower())
        return name


def subcircuit(verilog, def_path, spice_path, lef_path, name, ports):
    """Text of `.subckt name ports... vdd vss` holding every cell of the routed block."""
    _, module_ports, instances, aliases = read_verilog(verilog)
    components = read_def_components(def_path)
    spice_ports = read_spice_ports(spice_path)
    lef_pins = read_lef_pins(lef_path)

    if set(module_ports) != set(ports):
        raise NetlistError(f"{verilog}: ports {sorted(module_ports)}, expected {sorted(ports)}")

    # nets joined by assign statements, named after a port where there is one
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a != b:
            if a in module_ports and b in module_ports:
                raise NetlistError(f"{verilog}: ports {a} and {b} are shorted")
            if a in module_ports:
                parent[b] = a
            else:
                parent[a] = b

    nodes = _Names(reserved=list(ports) + ["vdd", "vss", "0", "gnd"])
    node_of = {port: port for port in ports}

    def node(net):
        net = root(net)
        if net not in node_of:
            node_of[net] = nodes.make(net, "n_")
        return node_of[net]

    logic = {instance_name for _, instance_name, _ in instances}
    placed = {instance_name for instance_name, _ in components}
    missing = sorted(logic - placed)
    if missing:
        raise NetlistError(f"{def_path}: cells of the Verilog not placed: {missing[:5]}")

    cells = list(instances)
    for instance_name, cell in components:
        if instance_name not in logic:
            signal = [pin for pin, (_, use) in lef_pins.get(cell, {}).items() if use not in SUPPLIES]
            if cell not in lef_pins or signal:
                raise NetlistError(f"{def_path}: {instance_name} ({cell}) is not in the Verilog "
                                   f"and is not a supply-only cell")
            cells.append((cell, instance_name, {}))

    names = _Names()
    lines = []
    counts = {}
    reached = set()
    for cell, instance_name, pins in cells:
        if cell not in spice_ports:
            raise NetlistError(f"{spice_path}: no subcircuit {cell}")
        if cell not in lef_pins:
            raise NetlistError(f"{lef_path}: no macro {cell}")
        unknown = sorted(set(pins) - set(spice_ports[cell]))
        if unknown:
            raise NetlistError(f"{verilog}: {instance_name} ({cell}) has no pin {unknown}")

        nets = []
        for pin in spice_ports[cell]:
            direction, use = lef_pins[cell].get(pin, (None, None))
            if use in SUPPLIES:
                nets.append(SUPPLIES[use])
            elif pin in pins:
                nets.append(node(pins[pin]))
                reached.add(nets[-1])
            elif direction == "OUTPUT":
                nets.append(nodes.make(f"{instance_name}_{pin}", "open_"))
            else:
                raise NetlistError(f"{verilog}: input {pin} of {instance_name} ({cell}) is not connected")
        lines.append(f"{names.make(instance_name, 'X')} {' '.join(nets)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    for port in ports:
        if port not in reached:
            raise NetlistError(f"{verilog}: port {port} reaches no cell")

    header = [f".subckt {name} {' '.join(ports)} vdd vss"]
    return "\n".join(header + lines + [f".ends {name}", ""]), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed gate netlist as a SPICE subcircuit of the kit's cells")
    parser.add_argument("verilog", help="gate-level Verilog of the routed block (6_final.v)")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF (6_final.def)")
    parser.add_argument("--spice", required=True, help="kit's cell SPICE")
    parser.add_argument("--lef", required=True, help="kit's cell LEF")
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--ports", required=True, help="signal ports in subcircuit order, space separated")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        text, counts = subcircuit(args.verilog, args.def_path, args.spice, args.lef, args.name, args.ports.split())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cells = sum(counts.values())
    title = [
        f"* {Path(args.out).name}  {args.name} as the kit's standard cells (generated)",
        f"* From {args.verilog} and the placed cells of {args.def_path}, {cells} cells.",
        f".include {Path(args.spice).resolve()}",
        "",
    ]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(title) + text)
    print(f"{args.out}: {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
