#!/usr/bin/env python3
import argparse
import re
import sys

SUPPLY_PINS = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
ESCAPED = r"\\\S+"
NAME = rf"(?:{IDENTIFIER}|{ESCAPED})"

MODULE_RE = re.compile(rf"^module\s+({NAME})\s*\(([^)]*)\)\s*;$")
DECLARATION_RE = re.compile(rf"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({NAME})\s*;$")
INSTANCE_RE = re.compile(rf"^({IDENTIFIER})\s+({NAME})\s*\($")
PIN_RE = re.compile(rf"^\.({IDENTIFIER})\(\s*(.*?)\s*\),?$")
NET_RE = re.compile(rf"^({NAME})\s*(?:\[(\d+)\])?$")


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Port order of every subcircuit in a kit SPICE file."""
    ports = {}
    current = None
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if text.lower().startswith(".subckt"):
                fields = text.split()
                current = fields[1]
                ports[current] = [f for f in fields[2:] if "=" not in f]
            elif text.startswith("+") and current is not None:
                ports[current] += [f for f in text[1:].split() if "=" not in f]
            else:
                current = None
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def spice_name(name, bit=None):
    plain = name[1:] if name.startswith("\\") else name
    plain = re.sub(r"[^A-Za-z0-9_]", "_", plain)
    return plain if bit is None else f"{plain}{bit}"


def read_netlist(path):
    """Module name, port bits in declared order, and cell instances."""
    module = None
    port_order = []
    widths = {}
    directions = {}
    instances = []
    instance = None
    ended = False

    with open(path) as handle:
        lines = handle.read()
    lines = re.sub(r"/\*.*?\*/", "", lines, flags=re.S)

    for number, raw in enumerate(lines.splitlines(), 1):
        text = raw.split("//")[0].strip()
        where = f"{path}:{number}"
        if not text:
            continue
        if ended:
            raise NetlistError(f"{where}: text after endmodule")

        if instance is not None:
            if text == ");":
                instances.append(instance)
                instance = None
                continue
            match = PIN_RE.match(text)
            if not match:
                raise NetlistError(f"{where}: cannot read pin connection '{text}'")
            pin, net = match.groups()
            if pin in instance["pins"]:
                raise NetlistError(f"{where}: pin {pin} connected twice")
            instance["pins"][pin] = parse_net(net, where)
            continue

        if module is None:
            match = MODULE_RE.match(text)
            if not match:
                raise NetlistError(f"{where}: expected a module header, got '{text}'")
            module = match.group(1)
            port_order = [p.strip() for p in match.group(2).split(",") if p.strip()]
            continue

        if text == "endmodule":
            ended = True
            continue
        if text.startswith("assign"):
            raise NetlistError(f"{where}: assign statements are not cells ('{text}')")

        match = DECLARATION_RE.match(text)
        if match:
            kind, msb, lsb, name = match.groups()
            if msb is not None:
                widths[name] = (int(msb), int(lsb))
            if kind != "wire":
                directions[name] = kind
            continue

        match = INSTANCE_RE.match(text)
        if match:
            instance = {"cell": match.group(1), "name": match.group(2), "pins": {}, "where": where}
            continue

        raise NetlistError(f"{where}: cannot read '{text}'")

    if module is None or not ended or instance is not None:
        raise NetlistError(f"{path}: netlist is incomplete")

    bits = []
    for port in port_order:
        if port not in directions:
            raise NetlistError(f"{path}: port {port} has no direction")
        if port in widths:
            msb, lsb = widths[port]
            step = 1 if msb >= lsb else -1
            bits += [spice_name(port, i) for i in range(lsb, msb + step, step)]
        else:
            bits.append(spice_name(port))
    return module, bits, instances


def parse_net(text, where):
    if text == "":
        return None
    match = NET_RE.match(text)
    if not match:
        raise NetlistError(f"{where}: unsupported net expression '{text}'")
    return match.group(1), match.group(2)


def write_spice(netlist_path, kit_path, ports=None, source_note=None):
    kit = read_kit_ports(kit_path)
    module, bits, instances = read_netlist(netlist_path)

    if ports is not None:
        if sorted(ports) != sorted(bits) or len(set(ports)) != len(ports):
            raise NetlistError(f"port list {ports} does not match the netlist's {bits}")
        bits = list(ports)
    for supply in ("VPWR", "VGND"):
        if supply in bits:
            raise NetlistError(f"netlist already has a port named {supply}")

    # NET RENAMING
    renamed = {}
    def node(net):
        name, bit = net
        plain = spice_name(name, bit)
        if plain in ("VPWR", "VGND"):
            raise NetlistError(f"net {name} clashes with a supply")
        if renamed.setdefault(plain, net) != net:
            raise NetlistError(f"nets {renamed[plain]} and {net} both become {plain}")
        return plain

    # CELL LINES
    body = []
    instance_names = set()
    for instance in instances:
        cell = instance["cell"]
        if cell not in kit:
            raise NetlistError(f"{instance['where']}: unknown cell {cell}")
        name = "X" + spice_name(instance["name"])
        if name in instance_names:
            raise NetlistError(f"{instance['where']}: instance name {name} repeated")
        instance_names.add(name)

        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin not in instance["pins"]:
                raise NetlistError(f"{instance['where']}: {cell} pin {pin} missing")
            elif instance["pins"][pin] is None:
                nodes.append(f"{name}_{pin}_open")
            else:
                nodes.append(node(instance["pins"][pin]))
        extra = set(instance["pins"]) - set(kit[cell])
        if extra:
            raise NetlistError(f"{instance['where']}: {cell} has no pin {sorted(extra)}")
        body.append(f"{name} {' '.join(nodes)} {cell}")

    used = set(renamed)
    for bit in bits:
        if bit not in used:
            raise NetlistError(f"port {bit} is connected to no cell")

    lines = [f"* Generated by synth/write_spice.py from {source_note or netlist_path}. Do not edit."]
    header = bits + ["VPWR", "VGND"]
    lines.append(f".subckt {module}")
    for start in range(0, len(header), 12):
        lines.append("+ " + " ".join(header[start:start + 12]))
    lines += body
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("output")
    parser.add_argument("--ports", help="subcircuit port order, bus bits as NAME0")
    args = parser.parse_args()
    try:
        text = write_spice(args.netlist, args.kit, args.ports.split() if args.ports else None,
                           source_note=args.netlist)
    except (NetlistError, OSError) as error:
        print(f"write_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
