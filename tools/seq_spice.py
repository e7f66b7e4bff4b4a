#!/usr/bin/env python3
"""Write the routed sram_seq (the flow's 6_final.v and 6_final.spef) as SPICE of sg13g2 cells.

Usage: seq_spice.py VERILOG SPEF OUT [--cells KIT_SPICE]

Each instance becomes a call of the kit's stdcell subcircuit, its pins in the kit's order; cells
whose subcircuit holds no device (fill) are left out; each routed net's extracted capacitance
(the SPEF's total, coupling included) is lumped to VSS. The subcircuit's pins are those of
PORTS below, buses flattened bit 0 first, then VDD VSS.
"""
import argparse
import os
import re
import sys

TOP = "sram_seq"
PORTS = (["CLK4", "RST_N", "CS", "WE"] + [f"A{i}" for i in range(4)]
         + [f"DIN{i}" for i in range(16)] + ["PCH", "WLA", "SAE", "OUT", "WEQ"]
         + [f"AQ{i}" for i in range(4)] + [f"DINQ{i}" for i in range(16)])
SUPPLIES = ("VDD", "VSS")
# pins that a cell may leave open: its outputs
OUTPUT_PINS = {"Y", "X", "Q", "Q_N", "GCLK", "L_HI", "L_LO", "Z"}
DEVICE_PREFIXES = ("m", "x", "d", "r", "c", "q")


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Pin order and device count of each subcircuit in the kit's stdcell SPICE."""
    cells, name = {}, None
    lines = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            cells[name] = {"pins": pins, "devices": 0}
        elif key == ".ends":
            name = None
        elif name is not None and key[0] in DEVICE_PREFIXES:
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"no .subckt in {path}")
    return cells


def _tokens(text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    # escaped identifiers run to the next white space; keep them whole (without the backslash)
    tok = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)|(\d+)|(\S)")
    out = []
    for m in tok.finditer(text):
        if m.group(1) is not None:
            out.append(("id", m.group(1)))
        elif m.group(2) is not None:
            out.append(("id", m.group(2)))
        elif m.group(3) is not None:
            out.append(("const", m.group(3)))
        elif m.group(4) is not None:
            out.append(("num", m.group(4)))
        else:
            out.append(("sym", m.group(5)))
    return out


def _net(toks, i):
    """One net expression at toks[i]: NAME or NAME[bit]; returns (name, next index)."""
    kind, val = toks[i]
    if kind == "const":
        raise NetlistError(f"constant {val} in a connection (ties must be cells)")
    if kind != "id":
        raise NetlistError(f"net expected, found {val!r}")
    i += 1
    if i < len(toks) and toks[i] == ("sym", "["):
        if toks[i + 1][0] != "num" or toks[i + 2] != ("sym", "]"):
            raise NetlistError(f"unsupported select on {val}")
        val = f"{val}[{toks[i + 1][1]}]"
        i += 3
    return val, i


def read_verilog(path):
    """Ports (bit names), instances [(cell, name, {pin: net or None})] and assign aliases."""
    with open(path) as f:
        toks = _tokens(f.read())
    i, n = 0, len(toks)
    while i < n and toks[i] != ("id", "module"):
        i += 1
    if i >= n or toks[i + 1] != ("id", TOP):
        raise NetlistError(f"module {TOP} not found in {path}")
    while i < n and toks[i] != ("sym", ";"):
        i += 1
    i += 1
    ports, instances, aliases = {}, [], []
    while i < n:
        kind, val = toks[i]
        if (kind, val) == ("id", "endmodule"):
            break
        if kind == "id" and val in ("input", "output", "inout", "wire"):
            i += 1
            width = None
            if toks[i] == ("sym", "["):
                hi, lo = int(toks[i + 1][1]), int(toks[i + 3][1])
                width = (hi, lo)
                i += 5
            while toks[i] != ("sym", ";"):
                if toks[i][0] == "id" and val != "wire":
                    name = toks[i][1]
                    if width is None:
                        ports[name] = val
                    else:
                        for b in range(min(width), max(width) + 1):
                            ports[f"{name}[{b}]"] = val
                i += 1
            i += 1
        elif kind == "id" and val == "assign":
            a, i = _net(toks, i + 1)
            if toks[i] != ("sym", "="):
                raise NetlistError("malformed assign")
            b, i = _net(toks, i + 1)
            aliases.append((a, b))
            i += 1
        elif kind == "id":
            cell, name = val, toks[i + 1][1]
            i += 2
            if toks[i] != ("sym", "("):
                raise NetlistError(f"instance {name} of {cell}: '(' expected")
            i += 1
            pins = {}
            while toks[i] != ("sym", ")"):
                if toks[i] == ("sym", ","):
                    i += 1
                    continue
                if toks[i] != ("sym", ".") or toks[i + 2] != ("sym", "("):
                    raise NetlistError(f"instance {name}: connections must be by name")
                pin = toks[i + 1][1]
                i += 3
                if toks[i] == ("sym", ")"):
                    pins[pin] = None
                else:
                    pins[pin], i = _net(toks, i)
                if toks[i] != ("sym", ")"):
                    raise NetlistError(f"instance {name} pin {pin}: ')' expected")
                i += 1
            i += 1
            if toks[i] != ("sym", ";"):
                raise NetlistError(f"instance {name}: ';' expected")
            i += 1
            instances.append((cell, name, pins))
        else:
            raise NetlistError(f"unexpected {val!r} in module {TOP}")
    else:
        raise NetlistError(f"endmodule missing in {path}")
    return ports, instances, aliases


def read_spef(path):
    """Total capacitance of each net in farads, by its Verilog name."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, flags=re.M)
    if not m:
        raise NetlistError(f"no *C_UNIT in {path}")
    scale = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9}.get(m.group(2).upper())
    if scale is None:
        raise NetlistError(f"unknown capacitance unit {m.group(2)} in {path}")
    scale *= float(m.group(1))
    names = {}
    sec = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)",
                    text, flags=re.M | re.S)
    if sec:
        for line in sec.group(1).splitlines():
            w = line.split()
            if len(w) == 2 and w[0].startswith("*"):
                names[w[0]] = w[1]
    caps = {}
    for m in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        key, value = m.group(1), m.group(2)
        net = names.get(key, key) if key.startswith("*") else key
        if key.startswith("*") and key not in names:
            raise NetlistError(f"{key} not in the SPEF's name map")
        net = net.replace("\\", "")
        try:
            c = float(value) * scale
        except ValueError:
            raise NetlistError(f"net {net}: capacitance {value!r} is not a number")
        if not c >= 0:
            raise NetlistError(f"net {net}: capacitance {value!r}")
        caps[net] = c
    if not caps:
        raise NetlistError(f"no *D_NET in {path}")
    return caps


def node(name):
    """A SPICE node name for a Verilog net (A[0] -> A0 for ports, others with _ for symbols)."""
    m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", name)
    if m:
        return f"{m.group(1)}{m.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog, spef, cells_path):
    cells = kit_cells(cells_path)
    ports, instances, aliases = read_verilog(verilog)
    want = set(PORTS)
    got = {node(p) for p in ports}
    if got != want:
        raise NetlistError(f"ports differ from {TOP}'s: missing {sorted(want - got)}, "
                           f"extra {sorted(got - want)}")
    # assign a = b joins two names; a port name wins
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            raise NetlistError(f"ports {ra} and {rb} are joined")
        if rb in ports:
            ra, rb = rb, ra
        parent[rb] = ra

    nodes = {}

    def spice_node(net):
        net = find(net)
        name = node(net)
        if net not in ports and (name in want or name in SUPPLIES):
            name = "n_" + name
        other = nodes.setdefault(name, net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} both become node {name}")
        return name

    body, skipped, used = [], {}, {}
    insts = set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"instance {name}: cell {cell} not in the kit's SPICE")
        kit = cells[cell]
        if kit["devices"] == 0:
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        unknown = set(pins) - set(kit["pins"])
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {sorted(unknown)}")
        inst = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if inst in insts:
            raise NetlistError(f"two instances become {inst}")
        insts.add(inst)
        conns = []
        for pin in kit["pins"]:
            if pin in SUPPLIES:
                conns.append(pin)
            elif pins.get(pin) is not None:
                conns.append(spice_node(pins[pin]))
            elif pin in OUTPUT_PINS:
                conns.append(spice_node(f"nc_{inst}_{pin}"))
            else:
                raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
        body.append(f"{inst} {' '.join(conns)} {cell}")
        used[cell] = used.get(cell, 0) + 1

    caps = read_spef(spef)
    cap_lines, total = [], 0.0
    known = {find(n) for n in nodes.values()} | set(ports)
    for net in sorted(caps, key=lambda n: node(find(n))):
        c = caps[net]
        if find(net) not in known:
            raise NetlistError(f"SPEF net {net} is not in the Verilog netlist")
        if c <= 0:
            continue
        n = spice_node(net)
        cap_lines.append(f"cw_{n} {n} VSS {c * 1e15:.4g}f")
        total += c
    return body, cap_lines, used, skipped, total


def write(out, body, cap_lines, used, skipped, total):
    devices = sum(used.values())
    head = [
        f"* {TOP}: GENERATED by tools/seq_spice.py from the ORFS flow's routed netlist (6_final.v)",
        "* and its extraction (6_final.spef); do not edit by hand. Remade and compared by the flow bench.",
        f"* {devices} cells of sg13g2_stdcell, called by the kit's subcircuit names and pin order:",
    ]
    for cell in sorted(used):
        head.append(f"*   {cell} {used[cell]}")
    if skipped:
        head.append("* left out, no devices in their subcircuits: "
                    + ", ".join(f"{c} {k}" for c, k in sorted(skipped.items())))
    head.append(f"* wire capacitance: each routed net's extracted total (OpenRCX, coupling included) "
                f"lumped to VSS, {len(cap_lines)} nets, {total * 1e15:.1f} fF in all")
    lines = head + [f".subckt {TOP} {' '.join(PORTS)} {' '.join(SUPPLIES)}"]
    lines += ["* cells"] + body + ["* wire capacitance of the routed nets"] + cap_lines
    lines.append(f".ends {TOP}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog")
    ap.add_argument("spef")
    ap.add_argument("out")
    ap.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = ap.parse_args(argv)
    try:
        result = convert(args.verilog, args.spef, args.cells)
    except (NetlistError, OSError, ValueError, IndexError) as e:
        print(f"seq_spice.py: {e}", file=sys.stderr)
        return 1
    write(args.out, *result)
    print(f"cells = {sum(result[2].values())}")
    print(f"wire_cap_ff = {result[4] * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
