#!/usr/bin/env python3
"""Figures read from Liberty files, printed as Markdown tables (python3 stdlib only; the
reader and the max_capacitance evaluation are vgen/liberty.py and vgen/libaudit.py).

usage: libtables.py constraints OLD.lib NEW.lib [OLD.lib NEW.lib ...]
           setup/hold rise_constraint / fall_constraint of every flip-flop's constrained pins
           at the first and last index pair, before (OLD) and after (NEW), pairs by corner
       libtables.py maxcap LIB.lib [LIB.lib ...]
           every output pin's written max_capacitance and the limit each file's own tables
           give (the load at which the pin's worst transition reaches max_transition at the
           largest input slew not above the related pin's max_transition, else the tables'
           largest load): the limit of a user of that corner alone
Exit 1 when a file cannot be read or holds nothing to print."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import liberty  # noqa: E402
import libaudit  # noqa: E402


def constraint_tables(lib):
    """{(cell, pin, check): (i1, i2, rise rows, fall rows)} of setup/hold groups."""
    out = {}
    for cell in lib.find("cell"):
        if not cell.find("ff"):
            continue
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                tt = t.attrs.get("timing_type", "")
                if tt not in ("setup_rising", "hold_rising"):
                    continue
                r = liberty.table(t.find("rise_constraint")[0])
                f = liberty.table(t.find("fall_constraint")[0])
                out[(cell.args[0].split("__", 1)[1], pin.args[0], tt.split("_")[0])] = (r[0], r[1], r[2], f[2])
    return out


def hold(pairs):
    print("| cell | pin | check | corner | point (CLK/pin slew ns) | before rise / fall | after rise / fall |")
    print("|---|---|---|---|---|---|---|")
    n = 0
    for old_path, new_path in pairs:
        old, new = (liberty.parse(open(p).read()) for p in (old_path, new_path))
        corner = new.args[0].split("__", 1)[1]
        to, tn = constraint_tables(old), constraint_tables(new)
        for key in sorted(tn):
            if key not in to:
                continue
            i1, i2, nr, nf = tn[key]
            _, _, orr, of = to[key]
            for i, j in ((0, 0), (len(i1) - 1, len(i2) - 1)):
                print("| %s | %s | %s | %s | %g/%g | %.4f / %.4f | %.4f / %.4f |" % (
                    key[0], key[1], key[2], corner, i1[i], i2[j], orr[i][j], of[i][j], nr[i][j], nf[i][j]))
                n += 1
    return n


def maxcap(paths):
    print("| corner | pin | max_capacitance written (pF) | limit of this corner's tables (pF) |")
    print("|---|---|---|---|")
    n = 0
    for p in paths:
        lib = liberty.parse(open(p).read())
        corner = lib.args[0].split("__", 1)[1]
        for cell, pin, omt, lmax, lim, own, _ in libaudit._maxcap_targets(lib, []):
            c = libaudit._crossing(own, omt)
            own_lim = lmax if c is None else min(c, lmax)
            print("| %s | %s/%s | %.6f | %.6f%s |" % (corner, cell.split("__", 1)[1], pin, lim, own_lim,
                                                     " (largest load)" if c is None else ""))
            n += 1
    return n


def main(argv):
    if len(argv) < 3 or argv[1] not in ("constraints", "maxcap") or (argv[1] == "constraints" and len(argv) % 2 != 0):
        sys.stderr.write(__doc__)
        return 2
    if argv[1] == "constraints":
        n = hold(list(zip(argv[2::2], argv[3::2])))
    else:
        n = maxcap(argv[2:])
    return 0 if n else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
