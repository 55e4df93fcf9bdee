#!/usr/bin/env python3
"""The drawn array's extracted netlist with each switch's unit fingers merged back into one device.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice

The sign-off tool's extraction of att_array (`signoff extract signoff/att_array.toml att_array`)
gives every 0.15/0.13 um unit finger as its own transistor, about 1500 in all with the dummies,
which makes the whole driver's transients about six times slower than with the schematic's 31
switch instances. The fingers of one element share all four nets (the array node, the element's
gate line, its source node, gnd), so they are one device in parallel: this script writes each
such group as one finger of the drawn width with m = the number of fingers, its drain and source
areas and perimeters the group's means (oriented so that the group's drain is the side that most
of its fingers call drain). The device then draws exactly the sum of its fingers' currents and
charges (the junction terms are linear in area and perimeter; a test deck of ten fingers read
the same admittance to ten digits, on and off), and the kit scales its mismatch with m as with
the total area (delvto's sigma over sqrt(m w l)). A merge into one device of ng fingers would not
do: PSP spreads the given junctions over its own finger layout, which read 17 % less off
capacitance. Dummies, whose four terminals are all on one net, carry no current and no charge to
any other net, and are left out. Every other line (the parasitic capacitances, the resistors,
Catt) is kept as extracted; the array holds no other transistor (its lines are driven from the
decoder's output cells outside it).

It stops with a message on an instance line it cannot read, and on fingers of one group that
differ in width, length or model.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        m = MOS.match(line)
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = dict(PARAM.findall(rest))
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in p:
                raise ValueError(f"{name}: no {key}= in {line.strip()!r}")
        if p.get("ng", "1") not in ("1",) or p.get("m", "1") not in ("1",):
            raise ValueError(f"{name}: already a multi-finger device: {line.strip()!r}")
        if d == g == s == b:
            continue                                    # a dummy: every terminal on one net
        key = (model.lower(), g, b, frozenset((d, s)), p["l"], p["w"])
        grp = groups.setdefault(key, {"first": len(out), "fingers": []})
        grp["fingers"].append((d, s, p))
        if len(grp["fingers"]) == 1:
            out.append(None)                            # the merged device goes here
    for (model, g, b, pair, length, width), grp in groups.items():
        fingers = grp["fingers"]
        # the drain is the net that most fingers call drain (the array node for a switch)
        calls = {}
        for d, s, _ in fingers:
            calls[d] = calls.get(d, 0) + 1
        drain = max(sorted(pair), key=lambda n: calls.get(n, 0))
        source = next(iter(pair - {drain})) if len(pair) == 2 else drain
        tot = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for d, s, p in fingers:
            flip = d != drain
            tot["ad"] += value(p["as"] if flip else p["ad"])
            tot["as"] += value(p["ad"] if flip else p["as"])
            tot["pd"] += value(p["ps"] if flip else p["pd"])
            tot["ps"] += value(p["pd"] if flip else p["ps"])
        n = len(fingers)
        out[grp["first"]] = (
            f"XM{grp['first']} {drain} {g} {source} {b} {model} w={width} l={length} m={n} "
            f"ad={tot['ad'] / n:.6g} as={tot['as'] / n:.6g} pd={tot['pd'] / n:.6g} "
            f"ps={tot['ps'] / n:.6g} pre_layout=0")
    return out


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice\n")
        return 2
    try:
        lines = open(argv[1]).read().split("\n")
        out = merge(lines)
    except (OSError, ValueError) as exc:
        sys.stderr.write(f"merge_fingers: {exc}\n")
        return 1
    with open(argv[2], "w") as fh:
        fh.write("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
