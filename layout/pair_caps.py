#!/usr/bin/env python3
"""Each differential pair's extracted loads and the coupling between its halves.

Reads a flat extracted netlist (signoff extract: capacitors C<name> <net> <net> <value>) and prints, per
pair P/N, each half's whole capacitance (to ground and to every other net), the capacitance between the
halves, and how far the halves differ:

    python3 layout/pair_caps.py build/extracted/div45.spice Q2P/Q2N m1p/m1n ...

Between the halves capacitance counts about twice against the swing, as the halves move in opposite
directions; the halves' difference turns a common-mode kick into a differential one.
"""

import re
import sys

VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value_farad(text):
    m = VALUE.match(text)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    unit = m.group(2).lower()
    if unit.endswith("f") and unit != "f":
        unit = unit[:-1]
    if unit not in SCALE:
        raise ValueError(f"not a capacitance unit: {text!r}")
    return float(m.group(1)) * SCALE[unit]


def read_caps(lines):
    """(net_a, net_b) -> farad, nets case-folded as SPICE does; every C line must parse."""
    caps = {}
    for n, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {n}: a capacitor needs two nets and a value: {line.strip()!r}")
        a, b = fields[1].lower(), fields[2].lower()
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + value_farad(fields[3])
    if not caps:
        raise ValueError("no capacitors in the netlist")
    return caps


def pair_figures(caps, p, n):
    p, n = p.lower(), n.lower()
    total = {p: 0.0, n: 0.0}
    seen = set()
    for (a, b), c in caps.items():
        for net in (p, n):
            if net in (a, b):
                total[net] += c
                seen.add(net)
    missing = {p, n} - seen
    if missing:
        raise ValueError(f"no capacitance on {', '.join(sorted(missing))}")
    between = caps.get(tuple(sorted((p, n))), 0.0)
    heavier = max(total.values())
    lighter = min(total.values())
    return {"p_ff": total[p] * 1e15, "n_ff": total[n] * 1e15, "between_ff": between * 1e15,
            "differ_pct": 100.0 * (heavier - lighter) / lighter}


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: pair_caps.py NETLIST P/N [P/N ...]", file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        caps = read_caps(f.readlines())
    print(f"{'pair':<12} {'P fF':>7} {'N fF':>7} {'P-N fF':>7} {'halves %':>9}")
    for spec in argv[2:]:
        if spec.count("/") != 1:
            raise ValueError(f"a pair is P/N: {spec!r}")
        p, n = spec.split("/")
        fig = pair_figures(caps, p, n)
        print(f"{spec:<12} {fig['p_ff']:7.2f} {fig['n_ff']:7.2f} {fig['between_ff']:7.2f} "
              f"{fig['differ_pct']:9.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as err:
        print(f"pair_caps: {err}", file=sys.stderr)
        sys.exit(1)
