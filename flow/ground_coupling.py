"""The controller's extracted layout with each coupling capacitance moved to ground.

    python3 flow/ground_coupling.py build/extracted/autir_cal.spice build/extracted/autir_cal.grounded.spice

Magic's capacitance extraction of the routed controller (signoff extract, 6_final.gds) holds
some 12,000 capacitors between two signal nets beside some 2,400 to a supply. Each coupling
capacitor ties two nets in the simulator's matrix: ngspice's operating point of the
logic_layout bench took 35 min on that netlist (signoff run signoff/autir_cal.toml, typ,
2026-12-21) against 2.5 min with every coupling capacitor grounded, and the schematic's 2 min
(notes/logic-layout-coupling-runtime.md). This script writes the second form: a capacitor C
between signal nets a and b becomes C from a to the subcircuit's ground port and C from b to
it, the coupling taken as grounded (what a static timer does with a coupling factor of one),
so that each net keeps its whole capacitance and the switching power counts every
capacitor's charge; what it drops is the Miller effect of two nets switching together or
apart. Capacitors to a supply port, the devices, the floating nets' resistors and every other
line are copied unchanged.

Supplies: the subcircuit's ports named in SUPPLIES (the flow's VDD and VSS); the ground is
VSS. Any capacitor line that does not read as NAME NODE NODE VALUE, a subcircuit other than
one, or a missing supply port stops the script with an error, and no file is written.

Run by `make logic-layout` (which `make test` runs after the sign-off of signoff/autir.toml):
signoff/autir_cal.toml simulates its output; it stays in build/ (never committed).
"""
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
GROUND = "VSS"
VALUE = re.compile(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?[fpnumk]?")


def ground(lines):
    """(lines out, coupling capacitors moved, capacitors kept)."""
    subckts = [l for l in lines if l.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise ValueError(f"ground_coupling: expected one .subckt, found {len(subckts)}")
    ports = subckts[0].split()[2:]
    missing = [p for p in SUPPLIES if p not in ports]
    if missing:
        raise ValueError(f"ground_coupling: the subcircuit has no port {', '.join(missing)}")
    supplies = set(SUPPLIES) | {"0"}
    out, moved, kept = [], 0, 0
    names = {l.split()[0] for l in lines if l.strip() and l[0] in "Cc"}
    for line in lines:
        if not line or line[0] not in "Cc":
            if line.startswith("+"):
                raise ValueError(f"ground_coupling: a continuation line: {line[:60]!r}")
            out.append(line)
            continue
        words = line.split()
        if len(words) != 4 or not VALUE.fullmatch(words[3]):
            raise ValueError(f"ground_coupling: can't read the capacitor {line.strip()!r}")
        name, a, b, value = words
        if a in supplies or b in supplies:
            out.append(line)
            kept += 1
            continue
        na, nb = f"{name}a", f"{name}b"
        if na in names or nb in names:
            raise ValueError(f"ground_coupling: {na} or {nb} is taken")
        out.append(f"{na} {a} {GROUND} {value}")
        out.append(f"{nb} {b} {GROUND} {value}")
        moved += 1
    return out, moved, kept


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    src, dst = argv
    lines = Path(src).read_text().splitlines()
    out, moved, kept = ground(lines)
    if moved + kept == 0:
        raise ValueError(f"ground_coupling: {src} has no capacitor")
    Path(dst).write_text("\n".join(out) + "\n")
    print(f"ground_coupling: {moved} coupling capacitors grounded, {kept} to a supply kept, into {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
