"""The controller's gate-level netlist as a SPICE subcircuit of the kit's standard cells.

    python3 flow/netlist_to_spice.py [--layout] NETLIST.v OUT.spice

Reads the flow's final netlist (build/flow/results/ihp-sg13g2/autir_cal/base/6_final.v,
written by OpenROAD; `make logic-spice` runs the flow and then this script) and writes
.subckt autir_cal_cells with the ports of the d_cosim controller in spice/autir_rx.spice:

    clk en cmp t5 t4 t3 t2 t1 t0 cal valid dout vdd vss

Each instance becomes a subcircuit call of its kit cell, with the pins in the order of the
cell's .subckt line in the kit's standard-cell SPICE
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice); VDD and VSS go
to vdd and vss. Net and instance names keep their letters and digits, the rest becomes '_'.
With --layout it writes the same cells as .subckt autir_cal, named as the flow's layout names
the block (6_final.gds: top cell autir_cal, pins clk en cmp trim[5] .. trim[0] cal valid dout,
supply nets VDD and VSS), in the same port order: the schematic that signoff/autir_cal.toml's
LVS holds the routed layout to (`make logic-layout` writes it into build/logic_layout/). The
committed spice/autir_cal_cells.spice, used in pd and logic_power, is written without it.
The netlist must be plain structural Verilog (one module, port and wire declarations, cell
instances with named connections): anything else - an assign, a constant, an unknown cell
or pin, an unconnected input - stops the script with an error, and no file is written.
"""
import hashlib
import os
import re
import sys
from pathlib import Path

MODULE = "autir_cal"
SUBCKT = "autir_cal_cells"
# the subcircuit's ports: the Verilog port (or bit) each one carries
PORTS = [("clk", "clk"), ("en", "en"), ("cmp", "cmp")] + \
        [(f"t{i}", f"trim[{i}]") for i in (5, 4, 3, 2, 1, 0)] + \
        [("cal", "cal"), ("valid", "valid"), ("dout", "dout")]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
# --layout: the subcircuit, its ports and its supplies named as in the flow's GDS
LAYOUT_PORTS = [(v, v) for _, v in PORTS]
LAYOUT_SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}


def kit_cells(path):
    """{cell: [pins in .subckt order]} from the kit's standard-cell SPICE."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            cells[words[1]] = words[2:]
        i += 1
    if not cells:
        raise ValueError(f"{path}: no .subckt lines")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"{IDENT}(?:\s*\[\s*\d+\s*\])?"


def norm(name):
    """A Verilog net or instance name as one string: escapes dropped, bit selects kept."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\s+", "", name)


def parse(text):
    """(ports {name: (direction, width or None)}, instances [(cell, name, {pin: net or None})])."""
    text = strip_comments(text)
    statements = [s.strip() for s in re.split(r";", text) if s.strip()]
    ports, instances, modules = {}, [], 0
    for s in statements:
        if s.startswith("module"):
            modules += 1
            m = re.match(rf"module\s+({IDENT})", s)
            if not m or norm(m.group(1)) != MODULE:
                raise ValueError(f"expected module {MODULE}, found: {s[:60]}")
            continue
        if s == "endmodule":
            continue
        if s.startswith("endmodule"):
            s = s[len("endmodule"):].strip()
            if not s:
                continue
        m = re.match(r"(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", s, re.S)
        if m:
            kind, rng, msb, lsb, names = m.groups()
            for n in [norm(x) for x in names.split(",") if x.strip()]:
                if kind != "wire":
                    width = (int(msb), int(lsb)) if rng else None
                    ports[n] = (kind, width)
            continue
        m = re.match(rf"({IDENT})\s+({IDENT})\s*\((.*)\)\s*$", s, re.S)
        if not m:
            raise ValueError(f"unrecognised statement: {s[:80]}")
        cell, name, body = norm(m.group(1)), norm(m.group(2)), m.group(3)
        conns = {}
        for pm in re.finditer(r"\.\s*(\w+)\s*\(\s*([^()]*?)\s*\)", body):
            pin, net = pm.group(1), pm.group(2)
            if net == "":
                conns[pin] = None
            elif re.fullmatch(NET, net):
                conns[pin] = norm(net)
            else:
                raise ValueError(f"{name}.{pin}: unsupported connection '{net}' (a constant or an expression)")
        rest = re.sub(r"\.\s*\w+\s*\(\s*[^()]*?\s*\)", "", body).replace(",", "").strip()
        if rest:
            raise ValueError(f"{name}: connections by position are not supported: {rest[:40]}")
        instances.append((cell, name, conns))
    if modules != 1:
        raise ValueError(f"expected one module, found {modules}")
    return ports, instances


def sanitise(name, used, prefix):
    base = prefix + re.sub(r"[^A-Za-z0-9_]", "_", name)
    out, k = base, 1
    while out in used:
        k += 1
        out = f"{base}_{k}"
    used.add(out)
    return out


def convert(verilog_path, kit_path, layout=False):
    ports_map = LAYOUT_PORTS if layout else PORTS
    supplies = LAYOUT_SUPPLIES if layout else SUPPLIES
    text = Path(verilog_path).read_text()
    ports, instances = parse(text)
    cells = kit_cells(kit_path)
    expected = {v for _, v in PORTS}
    declared = set()
    for n, (kind, width) in ports.items():
        if width is None:
            declared.add(n)
        else:
            hi, lo = width
            declared |= {f"{n}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)}
    if declared != expected:
        raise ValueError(f"ports {sorted(declared)} are not the controller's {sorted(expected)}")
    nodes = {verilog: spice for spice, verilog in ports_map}
    used = set(nodes.values()) | set(supplies.values())
    inst_names = set()
    floating = 0
    out = []
    counts = {}
    for cell, name, conns in instances:
        if cell not in cells:
            raise ValueError(f"{name}: cell {cell} is not in the kit's standard-cell SPICE")
        pins = cells[cell]
        signal_pins = [p for p in pins if p not in SUPPLIES]
        unknown = set(conns) - set(signal_pins)
        if unknown:
            raise ValueError(f"{name} ({cell}): pins {sorted(unknown)} are not the cell's")
        args = []
        for p in pins:
            if p in SUPPLIES:
                args.append(supplies[p])
                continue
            net = conns.get(p)
            if net is None:
                if re.fullmatch(r"(Q|Q_N|X|Y|Z|L_HI|L_LO|GCLK)", p):
                    floating += 1
                    args.append(f"nc_{floating}")
                    continue
                raise ValueError(f"{name} ({cell}): input pin {p} is not connected")
            if net not in nodes:
                nodes[net] = sanitise(net, used, "n_")
            args.append(nodes[net])
        iname = sanitise(name, inst_names, "X")
        out.append(f"{iname} {' '.join(args)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    return text, out, counts


def main(argv):
    layout = argv[:1] == ["--layout"]
    if layout:
        argv = argv[1:]
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    verilog, spice = argv
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("netlist_to_spice: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text, lines, counts = convert(verilog, kit, layout)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    if layout:
        name, ports, supplies = MODULE, LAYOUT_PORTS, LAYOUT_SUPPLIES
        header = [
            f"* {name}: the OpenROAD flow's final netlist as kit standard cells, named as its layout",
            "* (6_final.gds): the schematic of the routed layout's LVS in signoff/autir_cal.toml.",
            "* Generated by flow/netlist_to_spice.py --layout (`make logic-layout`) into build/,",
            f"* never committed. Netlist sha256 {digest}; {len(lines)} cells, as in",
            "* spice/autir_cal_cells.spice, with the layout's pin and supply names.",
        ]
    else:
        name, ports, supplies = SUBCKT, PORTS, SUPPLIES
        header = [
            f"* {SUBCKT}: the calibration controller (rtl/autir_cal.sv) as kit standard cells.",
            "* Generated by flow/netlist_to_spice.py from the OpenROAD flow's final netlist",
            "* (build/flow/results/ihp-sg13g2/autir_cal/base/6_final.v; `make logic-spice`): do not",
            f"* edit. Netlist sha256 {digest}; {len(lines)} cells. The cells' transistors come from the kit's",
            "* standard-cell SPICE (sg13g2_stdcell.spice), which the sign-off supplies to the decks.",
            "* Ports: in clk (clk_g), en, cmp; out t5 .. t0 (trim[5:0]), cal, valid, dout; vdd, vss.",
        ]
    items = [f"{c.replace('sg13g2_', '')} {n}" for c, n in sorted(counts.items())]
    line = "* Cells:"
    for k, item in enumerate(items):
        item += "," if k < len(items) - 1 else ""
        if len(line) + 1 + len(item) > 92:
            header.append(line)
            line = "*"
        line += " " + item
    header += [
        line,
        f".subckt {name} " + " ".join([s for s, _ in ports] + [supplies["VDD"], supplies["VSS"]]),
    ]
    Path(spice).write_text("\n".join(header + lines + [f".ends {name}", ""]))
    print(f"netlist_to_spice: {len(lines)} cells from {verilog} into {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
