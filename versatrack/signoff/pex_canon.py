#!/usr/bin/env python3
"""Put a parasitic netlist's capacitors in one order, whatever folder Magic ran in.

Magic 8.3 writes the same coupling capacitors (same nodes, same values) in an order that
depends on the length of the path it runs from (its hash tables), so a clone in another
folder got another netlist.  Here every capacitor line of the subcircuit gets its two
nodes in name order, the lines are sorted by (node, node, value) and numbered C0.. in
that order, and all of them stand where the first one stood.  Devices and resistors keep
Magic's order (it does not move with the path).  usage: python3 -m versatrack.signoff.pex_canon NETLIST (in place)"""
import re
import sys

CAP = re.compile(r"^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def canon(lines):
    caps, out, first = [], [], None
    for ln in lines:
        m = CAP.match(ln)
        if m:
            a, b, v = m.groups()
            caps.append((min(a, b), max(a, b), v))
            if first is None:
                first = len(out)
                out.append(None)
            continue
        out.append(ln)
    if first is None:
        return lines
    caps.sort(key=lambda c: (c[0], c[1], float(c[2].rstrip("fpnumFPNUM") or 0), c[2]))
    body = ["C%d %s %s %s\n" % (k, a, b, v) for k, (a, b, v) in enumerate(caps)]
    return out[:first] + body + out[first + 1:]


def main(path):
    with open(path) as f:
        lines = f.readlines()
    new = canon(lines)
    n_old = sum(1 for ln in lines if CAP.match(ln))
    n_new = sum(1 for ln in new if CAP.match(ln))
    if n_old != n_new:
        sys.exit("pex_canon: %s: %d capacitors read, %d written" % (path, n_old, n_new))
    with open(path, "w") as f:
        f.writelines(new)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
