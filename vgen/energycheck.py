#!/usr/bin/env python3
"""Independent check that a flip-flop's Liberty energy adds up: each clock event's supply
energy, simulated, against the sum a power tool forms from the Liberty (python3 stdlib only).

Shares no code with char/: the deck is plain SPICE text written here and run by `ngspice -b`
(vgen/benchio.py, vgen/conscheck.py's Liberty-side reading of the flip-flop); the Liberty is
read with vgen/liberty.py.  The tool's sum, as Liberty defines it: the clock pin's
internal_power of the group whose `when` holds in the state before the edge (the group
without `when` if none does) plus, for every output that switches, its internal_power
related to the clock at (clock slew, its load) and the switching energy C V^2 / 2 of its load.
An event counted twice (Q and Q_N both holding it, or an output holding the clock fall that
the clock pin also holds) or a clock power taken in the wrong state breaks the sum.

Events (one transient per cell and corner, D changing only in low phases, away from every
window): a rise that captures 1 over Q = 0, the fall after it, a rise that changes nothing,
the fall after it, a rise that captures 0 over Q = 1, the fall after it.

usage: energycheck.py --template hd --lib L.lib [--lib ...] [--old OLD.lib ...] [--cells "..."]
                      [--netdir build/hd/pex] [--rundir DIR] [--jobs N]
Prints one 'ok'/'BAD' line per event, one 'sharp' line per cell (the pass rule against
planted sums just past and just inside it) and, with --old, whether each known-wrong copy
disagrees somewhere; exit 1 on a BAD event, a failed simulation or an uncaught copy."""
import argparse
import concurrent.futures as cf
import os
import queue
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import liberty  # noqa: E402
from benchio import ports, run_ngspice  # noqa: E402
from conscheck import cell_info  # noqa: E402

C_Q, C_OTHER = 0.02, 0.0037      # pF: loads on the state output and on any other output
SLEW = 0.053                     # ns: clock slew (an index of the kit's tables)
HALF = 4.0                       # ns: each clock phase after its ramp (settling at 20 fF, ss)


def agrees(sim, lib):
    """THE pass rule (pJ): |lib - sim| <= max(10 % of |sim|, 1 fJ)."""
    return abs(lib - sim) <= max(0.10 * abs(sim), 0.001)


def sharpness(sim):
    d = 0.1 * abs(sim) if 0.1 * abs(sim) > 0.001 else 0.001
    plants = [("+11%", sim + 1.1 * d, False), ("-11%", sim - 1.1 * d, False),
              ("+9%", sim + 0.9 * d, True), ("-9%", sim - 0.9 * d, True)]
    return [(nm, v, want, agrees(sim, v)) for nm, v, want in plants]


def lib_sum(lg, cg, info, env, edge, switching):
    """The tool's energy (pJ) of one clock edge in state env: the clock pin's group that
    holds (else the unconditioned one) plus each switching output's (edge, load) energy."""
    vdd = float(lg.attrs["nom_voltage"])
    pins = {p.args[0]: p for p in cg.find("pin")}
    groups = pins[info["clk"]].find("internal_power")
    g = [x for x in groups if "when" in x.attrs and liberty.evaluate(x.attrs["when"], env)]
    if len(g) > 1:
        raise ValueError("%s: %d clock power groups hold in %s" % (cg.args[0], len(g), env))
    g = g or [x for x in groups if "when" not in x.attrs]
    i1, _, v = liberty.table(g[0].find(edge + "_power")[0])
    total = liberty.interp1(i1, v, SLEW)
    for o, oe in switching:
        c = C_Q if o == info["q"] else C_OTHER
        ip = [x for x in pins[o].find("internal_power") if x.attrs.get("related_pin") == info["clk"]]
        tab = liberty.table(ip[0].find(oe + "_power")[0])
        total += liberty.interp(tab, SLEW, c) + 0.5 * c * vdd * vdd
    return total


def simulate(job, slots):
    lg, cg, info, net = job["lg"], job["cg"], job["info"], job["net"]
    name = cg.args[0]
    vdd = float(lg.attrs["nom_voltage"])
    sec = lg.args[0].split("__", 1)[1].split("_")[0]
    rr, rf = liberty.full_ramp(lg, SLEW, "rise"), liberty.full_ramp(lg, SLEW, "fall")
    per = rr + HALF + rf + HALF
    t = [0.5 + k * per for k in range(5)]         # clock rises start: t[0] stores 0
    dval = [0, 1, 1, 0, 0]                        # D at each rise (changes mid low phase)
    dpts = ["0 %g" % (vdd * dval[0])]
    for k in range(1, 5):
        if dval[k] != dval[k - 1]:
            tc = t[k] - HALF / 2
            dpts += ["%.6fn %g" % (tc, vdd * dval[k - 1]), "%.6fn %g" % (tc + 0.1, vdd * dval[k])]
    cpts = ["0 0"]
    for k in range(5):
        cpts += ["%.6fn 0" % t[k], "%.6fn %g" % (t[k] + rr, vdd), "%.6fn %g" % (t[k] + rr + HALF, vdd),
                 "%.6fn 0" % (t[k] + rr + HALF + rf)]
    tstop = t[4] + per
    P = ports(net, name)
    sup = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    L = ["* energycheck %s %s" % (name, lg.args[0]),
         ".lib %s %s" % (os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                      "sky130A/libs.tech/combined/sky130.lib.spice"), sec),
         ".include %s" % os.path.abspath(net),
         ".option method=gear reltol=1e-5 gmin=1e-15",
         ".temp %g" % float(lg.attrs["nom_temperature"]),
         "Xdut %s %s" % (" ".join(sup.get(p, p.lower()) for p in P), name),
         "Vvdd vdd 0 %g" % vdd,
         "V%s %s 0 PWL(%s)" % (info["clk"], info["clk"].lower(), " ".join(cpts)),
         "V%s %s 0 PWL(%s)" % (info["d"], info["d"].lower(), " ".join(dpts))]
    for p in info["ins"]:
        if p not in (info["clk"], info["d"]):
            L.append("V%s %s 0 DC %g" % (p, p.lower(), vdd * info["side"][p]))
    for o in info["outs"]:
        L.append("C%s %s 0 %gp" % (o.lower(), o.lower(), C_Q if o == info["q"] else C_OTHER))
    # windows (ns): each rise from its start to the fall's start; each fall to the D change or next rise
    wins = []
    for k in range(1, 4 + 1):
        a, b = t[k], t[k] + rr + HALF
        wins.append(("rise", k, a, b))
        end = (t[k + 1] - HALF / 2) if k < 4 and dval[k + 1] != dval[k] else (t[k + 1] if k < 4 else tstop)
        wins.append(("fall", k, b, end))
    L.append(".tran 5p %.6fn 0 5p" % tstop)
    for n, (e, k, a, b) in enumerate(wins):
        L.append(".meas tran q%d integ i(vvdd) from=%.6fn to=%.6fn" % (n, a - 0.001, b - 0.001))
        L.append(".meas tran qa%d find v(%s) at=%.6fn" % (n, info["q"].lower(), a - 0.002))
    L.append(".meas tran qend find v(%s) at=%.6fn" % (info["q"].lower(), tstop - 0.002))
    out, log = run_ngspice(slots, "%s_%s" % (lg.args[0], name), "\n".join(L) + "\n.end\n")
    vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out)}
    res = []
    for n, (e, k, a, b) in enumerate(wins):
        if "q%d" % n not in vals or "qa%d" % n not in vals:
            raise RuntimeError("%s: measurement %d missing (%s)" % (name, n, log))
        qv = vals["qa%d" % n]
        if min(qv, vdd - qv) > 0.1 * vdd:
            raise RuntimeError("%s: Q not at a rail (%.3f V) before window %d" % (name, qv, n))
        q = 1 if qv > vdd / 2 else 0
        env = dict(info["side"], **{info["d"]: dval[k]})      # D changes only later, in the low phase
        env[info["q"]] = q
        env[info["clk"]] = 0 if e == "rise" else 1
        nxt = 1 if liberty.evaluate(info["ns"], env) else 0
        sw = []
        if e == "rise" and nxt != q:      # the edge toggles the outputs
            for o in info["outs"]:
                inv = cg.find("pin", o)[0].attrs.get("function", "").strip("()").startswith(cg.find("ff")[0].args[1])
                rises = (nxt == 1) != inv
                sw.append((o, "rise" if rises else "fall"))
        res.append(dict(edge=e, k=k, env=env, sw=sw, sim=-vals["q%d" % n] * vdd * 1e12))
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--template", default="hd")
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--old", action="append", default=[])
    ap.add_argument("--cells", default="")
    ap.add_argument("--netdir")
    ap.add_argument("--rundir", default="/tmp/energycheck")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    netdir = a.netdir or os.path.join(os.path.dirname(HERE), "build", a.template, "pex")
    jobs = []
    for path in a.lib:
        lg = liberty.parse(open(path).read())
        for cg in lg.find("cell"):
            if not cg.find("ff") or (a.cells and cg.args[0].split("__", 1)[1] not in a.cells.split()):
                continue
            jobs.append(dict(lg=lg, cg=cg, info=cell_info(lg, cg), net=os.path.join(netdir, cg.args[0] + ".spice")))
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(a.rundir, "w%d" % k))      # one run folder per worker
    olds = {}
    for path in a.old:
        og = liberty.parse(open(path).read())
        olds[og.args[0].split("__", 1)[1]] = (path, og)
    bad, caught = 0, {}
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(simulate, jb, slots) for jb in jobs]
        for jb, fu in zip(jobs, futs):
            corner = jb["lg"].args[0].split("__", 1)[1]
            short = jb["cg"].args[0].split("__", 1)[1]
            try:
                res = fu.result()
            except Exception as e:  # a failed simulation is a failure, not a crash
                bad += 1
                print("BAD %s %s: simulation failed: %s" % (short, corner, e))
                continue
            worst = None
            for r in res:
                lib = lib_sum(jb["lg"], jb["cg"], jb["info"], r["env"], r["edge"], r["sw"])
                ok = agrees(r["sim"], lib)
                bad += not ok
                state = "&".join(("" if v else "!") + p for p, v in sorted(r["env"].items()) if p != jb["info"]["clk"])
                print("%s %s %s clock %s %d (%s)%s: sim=%.5f lib=%.5f pJ (%+.1f %%)" % (
                    "ok " if ok else "BAD", short, corner, r["edge"], r["k"], state,
                    " toggles " + ",".join(o for o, _ in r["sw"]) if r["sw"] else "", r["sim"], lib,
                    100 * (lib - r["sim"]) / abs(r["sim"]) if r["sim"] else 0))
                if worst is None or abs(r["sim"]) < abs(worst):
                    worst = r["sim"]
                if corner in olds:
                    opath, og = olds[corner]
                    ocg = og.find("cell", jb["cg"].args[0])[0]
                    ov = lib_sum(og, ocg, cell_info(og, ocg), r["env"], r["edge"], r["sw"])
                    if not agrees(r["sim"], ov):
                        caught.setdefault(opath, []).append("%s %s %d sim=%.5f old=%.5f" % (
                            short, r["edge"], r["k"], r["sim"], ov))
            sh = sharpness(worst)
            wrong = [s for s in sh if s[2] != s[3]]
            bad += bool(wrong)
            print("sharp %s %s %s sim=%.5f: %s" % ("ok " if not wrong else "FAILED", short, corner, worst, " ".join(
                "%s=%.5f->%s" % (nm, v, "pass" if got else "FAIL") for nm, v, want, got in sh)))
    for path in a.old:
        c = caught.get(path, [])
        bad += not c
        print("%s old %s: %s" % ("ok " if c else "BAD", os.path.basename(path),
                                 "caught %d event(s), e.g. %s" % (len(c), "; ".join(c[:2])) if c else "NOT caught"))
    print("energycheck: %d cell-corner(s), %d problem(s)" % (len(jobs), bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
