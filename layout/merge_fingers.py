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

    python3 layout/merge_fingers.py build/extracted/CELL.spice build/extracted/CELL.merged.spice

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


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        text, fingers, devices = merge(f.readlines())
    with open(sys.argv[2], "w") as f:
        f.writelines(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {sys.argv[2]}")


if __name__ == "__main__":
    main()
