#!/usr/bin/env python3
"""Every point of one constraint table, in each state of the other data pins, searched with
vgen/conscheck.py's deck and compared with the Liberty by its pass rule: the figures behind
a disagreement that the check finds (python3 stdlib only).

usage: constable.py LIB.lib CELL PIN setup|hold rise|fall [--netdir build/T/pex] [--jobs N]
                    [--rundir DIR] [--maxstep PS]
Prints one line per state and table point (CLK slew index, pin slew index): simulated,
Liberty, difference (ns) and BAD where the pass rule fails; exit 1 on a BAD point or a
failed run."""
import argparse
import os
import queue
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import conscheck as C  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lib")
    ap.add_argument("cell", help="full cell name, e.g. vtr_hv__saffsym_x1")
    ap.add_argument("pin")
    ap.add_argument("check", choices=("setup", "hold"))
    ap.add_argument("edge", choices=("rise", "fall"))
    ap.add_argument("--netdir")
    ap.add_argument("--rundir")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--maxstep", type=float, default=20.0)
    a = ap.parse_args()
    _, lg, corner = C.read_lib(a.lib, "Liberty")
    T = a.cell.split("__", 1)[0].split("_")[-1]
    netdir = a.netdir or os.path.join(os.path.dirname(HERE), "build", T, "pex")
    rundir = os.path.abspath(a.rundir or os.path.join(os.path.dirname(HERE), "build", T, "constable"))
    cg = lg.find("cell", a.cell)
    if not cg:
        sys.exit("constable: no cell %s in %s" % (a.cell, a.lib))
    f = C.ff_of(cg[0])
    items = []
    for env in C.states_of(f, a.pin):
        i1, i2, rows, _ = C.tables(lg, C.state_group(f, a.pin, a.check + "_rising", env))[a.edge]
        items += [dict(lg=lg, f=f, cell=a.cell, short=a.cell.split("__", 1)[1], pin=a.pin, env=env,
                       state=C.state_label(env), corner=corner, check=a.check, edge=a.edge, i=i, j=j,
                       sc=i1[i], sd=i2[j], sdmax=max(i2), scmin=min(i1), lib=rows[i][j])
                  for i in range(len(i1)) for j in range(len(i2))]
    groups = {}
    for it in items:
        groups.setdefault(C.gkey(it), []).append(it)
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(rundir, "w%d" % k))
    sim = C.Sim(groups, {a.cell: os.path.join(netdir, a.cell + ".spice")}, slots, a.maxstep, a.jobs)
    sim.make(searches=items)
    bad = 0
    print("%s %s %s %s %s (%s)" % (a.cell, a.pin, corner, a.check, a.edge, a.lib))
    for it in items:
        s, note = sim.sims.get(C.key(it), (None, "not searched"))
        ok = s is not None and C.agrees(s, it["lib"])
        bad += not ok
        print("[%s] %d,%d clk %g pin %g ns: sim %s lib %.4f%s%s" % (
            it["state"], it["i"], it["j"], it["sc"], it["sd"], "%.4f" % s if s is not None else "FAILED (%s)" % note,
            it["lib"], " diff %+.4f" % (s - it["lib"]) if s is not None else "", "" if ok else " BAD"))
    for e in sim.errors:
        print("error: %s" % e)
    return 1 if bad or sim.errors else 0


if __name__ == "__main__":
    sys.exit(main())
