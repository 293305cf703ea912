"""Merges the parallel fingers of an extracted cell into one device each.

Magic extracts a drawn multi-finger MOS device as one device a finger (lna_core's 58-finger
input device becomes 58 instances). With capacitance-only extraction every net is one node,
so fingers of one width that share drain, gate, source and bulk (drain and source either way
round) are exactly one device of their summed width, with ng the finger count and the junction
areas and perimeters summed terminal by terminal; the kit's model takes w as the total width and
w/ng as the finger width, and uses the given as, ad, ps, pd as they are. Everything else in
the netlist (capacitors, resistors, MIM capacitors, the subcircuit line) is copied unchanged.
What changes: the kit's RF model (rfmode=1) adds a fixed gate resistance a device, which now
counts once for the merged device instead of once a finger; and a mismatch run draws one
mismatch for the merged device instead of one a finger (the same spread, another draw).

    python3 layout/merge_fingers.py build/extracted/CELL.spice build/extracted/CELL.merged.spice [spice/CELL.spice]

With the cell's schematic as a third argument, each merged MOS device takes the name of the
schematic's device with the same model, gate, bulk, drain and source nets (either way round),
where exactly one such device exists: benches that read a device's operating point by name
(the sat bench's @n.xsq.xm1.nsg13_lv_nmos[vdss]) then find it in the extracted cell too.
Dummies (every terminal on one net) and devices without a unique match keep Magic's names.

Run by `make extracted` (which `make test` runs before the sign-off): signoff/autir.toml and
the drawn cells' configurations simulate its output; it stays in build/ (never committed).
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"merge_fingers: can't read the value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def spice(x, unit):
    return f"{x / SCALE[unit]:.6g}{unit}"


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        is_mos = (len(words) >= 6 and words[0][0] in "Xx"
                  and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"))
        if not is_mos:
            out.append(("line", line))
            continue
        d, g, s, b, model = words[1:6]
        params = dict(w.split("=", 1) for w in words[6:])
        extra = set(params) - {"w", "l", "ad", "as", "pd", "ps", "ng", "m", "pre_layout"}
        if extra or params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise ValueError(f"merge_fingers: unexpected device {line.strip()!r}")
        key = (model, g, b, params["w"], params["l"], params.get("pre_layout"), frozenset((d, s)))
        if key not in groups:
            groups[key] = {"name": words[0], "d": d, "s": s, "w": 0.0, "n": 0,
                           "area": {d: 0.0, s: 0.0}, "perim": {d: 0.0, s: 0.0}}
            order.append(key)
            out.append(("mos", key))
        grp = groups[key]
        grp["w"] += value(params["w"])
        grp["n"] += 1
        grp["area"][d] += value(params["ad"])
        grp["perim"][d] += value(params["pd"])
        grp["area"][s] += value(params["as"])
        grp["perim"][s] += value(params["ps"])
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, g, b, _, length, pre, _ = item
        grp = groups[item]
        d, s = grp["d"], grp["s"]
        if d == s:  # a shorted device (a dummy): its one net holds both terminals' sums
            ad = as_ = grp["area"][d] / 2
            pd = ps = grp["perim"][d] / 2
        else:
            ad, as_, pd, ps = grp["area"][d], grp["area"][s], grp["perim"][d], grp["perim"][s]
        fields = [grp["name"], d, g, s, b, model, f"ad={spice(ad, 'p')}", f"pd={spice(pd, 'u')}",
                  f"as={spice(as_, 'p')}", f"ps={spice(ps, 'u')}", f"w={spice(grp['w'], 'u')}",
                  f"l={length}", f"ng={grp['n']}"]
        if pre is not None:
            fields.append(f"pre_layout={pre}")
        text.append(" ".join(fields) + "\n")
    return text, sum(groups[k]["n"] for k in order), len(order)


def schematic_names(path):
    """{(model, g, b, frozenset((d, s))): name} of the schematic's MOS devices whose nets occur once."""
    seen = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if (len(words) >= 6 and words[0][0] in "Xx"
                    and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")):
                d, g, s_, b, model = words[1:6]
                seen.setdefault((model, g, b, frozenset((d, s_))), []).append(words[0])
    return {k: v[0] for k, v in seen.items() if len(v) == 1}


def rename(text, names):
    """The merged devices named after their schematic twins (see the module's text)."""
    out, used = [], set()
    for line in text:
        words = line.split()
        if (len(words) >= 6 and words[0][0] in "Xx"
                and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")):
            d, g, s_, b, model = words[1:6]
            name = names.get((model, g, b, frozenset((d, s_))))
            if name and name not in used and len({d, g, s_}) > 1:
                used.add(name)
                line = " ".join([name] + words[1:]) + "\n"
        out.append(line)
    taken = {l.split()[0] for l in out if l.split() and l.split()[0] in used}
    clash = [l.split()[0] for l in out if l.split() and l.split()[0] in taken]
    if len(clash) != len(set(clash)):
        raise ValueError("merge_fingers: a schematic name would occur twice")
    return out


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        text, fingers, devices = merge(f.readlines())
    if len(sys.argv) == 4:
        text = rename(text, schematic_names(sys.argv[3]))
    with open(sys.argv[2], "w") as f:
        f.writelines(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {sys.argv[2]}")


if __name__ == "__main__":
    main()
