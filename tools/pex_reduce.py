#!/usr/bin/env python3
"""Dawlet's reduced extraction (design review R28): the extracted core with its MOS fingers merged.

Magic's extraction (`signoff extract`) writes each finger of a multi-finger MOS as a device of its
own (w of one finger, no ng): M1 and M2 alone are 240 PSP instances, and a transient's time goes with
the count. Fingers in parallel (same model, gate, bulk, the same pair of source/drain nets, equal w
and l) are one transistor drawn in strips, so this writes them back as one instance of one finger
multiplied:

    w = w_f,  ng = 1,  m = n,  as, ad, ps, pd = the means over the fingers, each finger's own
    diffusion counted on the net it touches (a finger written drain-source swapped gives its as to ad)

so that the kit's model sees each finger as Magic wrote it. Not ng = n with the sums: the kit scales
a device's outer fringe capacitance by 1/ng (cfrw = 2e-16/ng, sg13g2_moslv_parm.lib), so one device of
120 fingers has 0.33 of the gate capacitance that 120 one-finger devices have (316 against 473 fF at
2.44 GHz, 396 um at 0.55 V; design notes, reduced extraction). The kit's mismatch draw for
m copies scales with the total area m w l, as for the fingers' sum. Every other line (capacitors of the wiring, rppd, cap_cmim, the
floating-net resistors) is copied unchanged: all of Magic's capacitance is kept.

    pex_reduce.py IN.spice -o OUT.spice

Exits 2 with a message on a file it cannot read or a device line it cannot parse.
"""
import argparse
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUM = ("as", "ad", "ps", "pd")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ReduceError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not m:
        raise ReduceError(f"not a number: {text!r}")
    return float(m.group(1)) * UNIT[m.group(2)]


def parse_mos(line, num):
    words = line.split()
    if len(words) < 6:
        raise ReduceError(f"line {num}: a MOS line needs four nets and a model: {line!r}")
    name, d, g, s, b, model = words[:6]
    params = {}
    for item in words[6:]:
        k, sep, v = item.partition("=")
        if not sep:
            raise ReduceError(f"line {num}: not a name=value parameter: {item!r}")
        params[k.lower()] = v
    for k in ("w", "l") + SUM:
        if k not in params:
            raise ReduceError(f"line {num}: {name} has no {k}")
    for k in ("ng", "m"):
        if params.get(k, "1") not in ("1", "1.0"):
            raise ReduceError(f"line {num}: {name} already has {k}={params[k]}")
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "p": params}


def merge(fingers):
    first = fingers[0]
    d, s = first["d"], first["s"]
    tot = dict.fromkeys(SUM, 0.0)
    for f in fingers:
        p = {k: value(f["p"][k]) for k in SUM}
        if f["d"] != d:                      # written the other way round: swap its sides
            p["as"], p["ad"], p["ps"], p["pd"] = p["ad"], p["as"], p["pd"], p["ps"]
        for k in SUM:
            tot[k] += p[k]
    n = len(fingers)
    keep = {k: v for k, v in first["p"].items() if k not in SUM + ("w", "l", "ng", "m")}
    extra = " ".join(f"{k}={v}" for k, v in keep.items())
    return (f"{first['name']} {d} {first['g']} {s} {first['b']} {first['model']} "
            f"w={first['p']['w']} l={first['p']['l']} ng=1 m={n} "
            f"as={tot['as'] / n:.6g} ad={tot['ad'] / n:.6g} ps={tot['ps'] / n:.6g} pd={tot['pd'] / n:.6g}"
            + (f" {extra}" if extra else ""))


def reduce_text(text):
    lines = text.splitlines()
    out, groups, order, inside = [], {}, [], False
    for num, raw in enumerate(lines, 1):
        line = raw.strip()
        low = line.lower()
        if line.startswith("+"):
            raise ReduceError(f"line {num}: continuation lines are not read: {line!r}")
        words = line.split()
        if len(words) >= 6 and words[0][:1].lower() == "x" and words[5] in MOS:
            dev = parse_mos(line, num)
            key = (dev["model"], dev["g"], dev["b"], frozenset((dev["d"], dev["s"])),
                   dev["p"]["w"], dev["p"]["l"],
                   tuple(sorted((k, v) for k, v in dev["p"].items() if k not in SUM + ("w", "l"))))
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)              # placeholder, written where the first finger stood
            groups[key].append(dev)
            continue
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        out.append(raw)
    if inside:
        raise ReduceError("no .ends after .subckt")
    if not order:
        raise ReduceError("no MOS devices found: not an extracted Dawlet netlist")
    text_out = []
    for item in out:
        text_out.append(merge(groups[item]) if isinstance(item, tuple) else item)
    before = sum(len(g) for g in groups.values())
    return "\n".join(text_out) + "\n", before, len(order)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        try:
            with open(a.netlist, encoding="utf-8") as fh:
                text = fh.read()
        except (OSError, UnicodeDecodeError) as exc:
            raise ReduceError(f"cannot read {a.netlist}: {exc}")
        reduced, before, after = reduce_text(text)
    except ReduceError as exc:
        print(f"pex_reduce.py: error: {exc}", file=sys.stderr)
        return 2
    head = (f"* Reduced by tools/pex_reduce.py from {a.netlist}: {before} MOS fingers merged into "
            f"{after} multiplied devices; every capacitor kept. Generated; do not edit.\n")
    with open(a.out, "w") as fh:
        fh.write(head + reduced)
    print(f"pex_reduce.py: {before} MOS fingers -> {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
