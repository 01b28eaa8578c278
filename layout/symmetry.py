#!/usr/bin/env python3
"""P/N balance of the extracted resonator: each differential pair's wiring capacitance to every other net."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

PAIRS = [("sump", "sumn"), ("ysump", "ysumn"), ("zxp", "zxn"), ("zyp", "zyn"), ("xp", "xn"), ("yp", "yn")]
QUIET = ["vdd", "vss", "vcm", "vc1", "vc2", "pbias", "en", "enb", "rst", "rstb"]
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
UNNAMED = re.compile(r"^net_(n?[0-9_]+?)_(n?[0-9]+_[0-9]+)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def mirror_map(nets):
    """Net to its mirror image: the pairs, the OTAs' own mirrored nodes, and unnamed nodes in pairs.

    Magic names an unnamed node after a point on it (net_X_Y, n for a minus sign). The rppd bodies of the
    two leads of an integrator are the only such nodes at one height, so two at one Y are taken as mirrors.
    """
    mirror = {}
    pairs = list(PAIRS)
    for ota in ("x1", "x2"):
        pairs += [(f"{ota}_o1p", f"{ota}_o1n"), (f"{ota}_ncp", f"{ota}_ncn")]
    heights = defaultdict(list)
    for net in nets:
        match = UNNAMED.match(net)
        if match:
            heights[match.group(2)].append(net)
    pairs += [tuple(group) for group in heights.values() if len(group) == 2]
    for p, n in pairs:
        mirror[p] = n
        mirror[n] = p
    return mirror


def read_caps(path):
    caps = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        match = VALUE.match(fields[3])
        if not match:
            continue
        value = float(match.group(1)) * SCALE.get(match.group(2).lower()[:1], 1.0)
        a, b = fields[1], fields[2]
        if a != b:
            caps[frozenset((a, b))] += value
    return caps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/resonator.spice")
    parser.add_argument("--all", action="store_true", help="list every net, not only those above 0.01 fF")
    args = parser.parse_args()
    caps = read_caps(args.netlist)
    nets = sorted({net for key in caps for net in key})
    mirror = mirror_map(nets)

    def cap(a, b):
        return caps.get(frozenset((a, b)), 0.0) * 1e15

    worst_quiet = (0.0, "", "")
    for p, n in PAIRS:
        total = sum(cap(p, k) for k in nets if k != p) + sum(cap(n, k) for k in nets if k != n)
        rows = []
        for k in nets:
            if k in (p, n):
                continue
            partner = mirror.get(k, k)
            cp, cn = cap(p, k), cap(n, partner)
            rows.append((k, partner, cp, cn, cp - cn))
        rows.sort(key=lambda row: -abs(row[4]))
        print(f"{p}/{n}: {cap(p, n):.2f} fF between them, {total / 2:.1f} fF each on average")
        print(f"  {'net (P side)':<22} {'net (N side)':<22} {'to P fF':>9} {'to N fF':>9} {'P-N fF':>9}")
        for k, partner, cp, cn, diff in rows:
            if args.all or max(cp, cn) >= 0.01:
                print(f"  {k:<22} {partner:<22} {cp:9.3f} {cn:9.3f} {diff:+9.3f}")
        largest = rows[0] if rows else ("", "", 0, 0, 0)
        print(f"  largest difference {largest[4]:+.3f} fF ({largest[0]}), "
              f"{100 * abs(largest[4]) / max(total / 2, 1e-12):.2f}% of the pair's mean total")
        for k, partner, cp, cn, diff in rows:
            if k in QUIET and abs(diff) > abs(worst_quiet[0]):
                worst_quiet = (diff, f"{p}/{n}", k)
        print()
    diff, pair, net = worst_quiet
    print(f"largest P-N difference to a supply, bias or control line: {diff:+.3f} fF ({pair} to {net})")


if __name__ == "__main__":
    sys.exit(main())
