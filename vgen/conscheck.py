#!/usr/bin/env python3
"""Independent setup/hold bench: re-simulate one flip-flop's setup and hold at one
table point per Liberty corner and compare with the Liberty (python3 stdlib only).

Shares no code with char/: the deck is plain SPICE text written here, run by the
ngspice program (`ngspice -b`, a .spiceinit with the kit's settings beside it);
the Liberty is read with vgen/liberty.py.  Liberty meaning checked: in a
hold_rising/setup_rising group on D, rise_constraint belongs to a RISING D and
fall_constraint to a FALLING D (hold rise: D was 0 at the edge, 0 is captured,
D rises late).  Constraint = smallest offset (CLK 50 % to D 50 %; setup: D change
before the edge, hold: after it) at which clock-to-Q of the right value is at most
1.10 x its reference (D settled half a period away) and Q ends at the right rail.

usage: conscheck.py --template hd --lib L1.lib [--lib L2.lib ...] [--seed N] [--cell CELL]
                    [--point I,J] [--netdir build/hd/pex] [--rundir DIR] [--jobs N]
Per Liberty the seed picks one flip-flop, one point (I = CLK slew index, J = D slew
index) and the setup edge; --cell/--point override the pick.  Prints the seed, one
'ok'/'BAD' line per comparison and one 'sharp' self-check line per measured value;
exit 1 on a BAD comparison, a failed simulation or a failed self-check."""
import argparse
import concurrent.futures as cf
import itertools
import math
import os
import queue
import random
import re
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import liberty  # noqa: E402
from benchio import ports, run_ngspice  # noqa: E402

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
Q_LOAD, OTHER_LOAD = 0.0037, 0.0005      # pF
DEGRADE = 1.10                           # violation_delay_degrade_pct 10
RES = 0.0005                             # ns: bisection stops below this bracket width


# ---------------------------------------------------------------- pass rule
def agrees(sim, lib):
    """THE pass rule (ns): |sim-lib| <= max(10 % of |sim|, 10 ps), and the same sign
    wherever both exceed 10 ps (a hold of -0.1 is not a hold of +0.1).  The tolerance
    is a fraction of the simulated value, the reference: taken of the Liberty value, a
    table 11 % too large would pass while 9.1 % too small fails."""
    if abs(sim - lib) > max(0.10 * abs(sim), 0.010):
        return False
    if abs(sim) > 0.010 and abs(lib) > 0.010 and (sim > 0) != (lib > 0):
        return False
    return True


def sharpness(sim):
    """Planted Liberty values around a measured one and whether agrees() must pass them."""
    if abs(sim) >= 0.1:
        plants = [("x1.11", sim * 1.11, False), ("x0.89", sim * 0.89, False),
                  ("x1.09", sim * 1.09, True), ("x0.91", sim * 0.91, True)]
    else:
        plants = [("+11ps", sim + 0.011, False), ("-11ps", sim - 0.011, False),
                  ("+9ps", sim + 0.009, True), ("-9ps", sim - 0.009, True)]
    if abs(sim) > 0.010:
        plants.append(("-sim", -sim, False))
    return [(name, v, want, agrees(sim, v)) for name, v, want in plants]


# ---------------------------------------------------------------- Liberty side
def cell_info(lg, cg):
    """Pins, side values and the 3x3 constraint tables of a flip-flop cell."""
    ff = cg.find("ff")[0]
    pins = {p.args[0]: p for p in cg.find("pin")}
    clk = [n for n, p in pins.items() if p.attrs.get("clock") == "true"][0]
    d = "D" if "D" in pins else sorted(liberty.bvars(liberty.parse_bool(ff.attrs["next_state"])))[0]
    ns = ff.attrs["next_state"]
    clear, preset = ff.attrs.get("clear", "0"), ff.attrs.get("preset", "0")
    ins = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
    others = [n for n in ins if n not in (clk, d)]
    side = None
    # first side assignment (zeros first) with clear/preset inactive in which D decides next_state
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        if liberty.evaluate(clear, env) or liberty.evaluate(preset, env):
            continue
        if liberty.evaluate(ns, dict(env, **{d: 0})) != liberty.evaluate(ns, dict(env, **{d: 1})):
            side = env
            break
    if side is None:
        raise ValueError("%s: no side values make %s decide %s" % (cg.args[0], d, ns))
    iq = ff.args[0]
    outs = [n for n, p in pins.items() if p.attrs.get("direction") == "output"]
    q = [n for n in outs if pins[n].attrs.get("function", "").replace("(", "").replace(")", "").strip() == iq][0]
    tabs = {}
    for t in pins[d].find("timing"):
        tt = t.attrs.get("timing_type")
        if tt not in ("setup_rising", "hold_rising") or t.attrs.get("related_pin") != clk:
            continue
        for e in ("rise", "fall"):
            g = t.find(e + "_constraint")[0]
            i1, i2, rows = liberty.table(g)
            tpl = lg.find("lu_table_template", g.args[0])
            v1 = tpl[0].attrs.get("variable_1") if tpl else "related_pin_transition"
            if v1 == "constrained_pin_transition":      # stored the other way round: make [clk][d]
                i1, i2, rows = i2, i1, [list(r) for r in zip(*rows)]
            tabs[(tt.split("_")[0], e)] = (i1, i2, rows)
    return dict(clk=clk, d=d, ns=ns, side=side, q=q, outs=outs, ins=ins, tabs=tabs)


# ---------------------------------------------------------------- the deck
def deck(job):
    """SPICE text of one check: a reference run, the two bracket runs and a bisection,
    all in one ngspice process (model load is 3 s; each run only alters D's PWL)."""
    lg, cg, info, net, check, edge, sc, sd = (job[k] for k in ("lg", "cg", "info", "net", "check", "edge", "sc", "sd"))
    name = cg.args[0]
    vdd = float(lg.attrs["nom_voltage"])
    temp = float(lg.attrs["nom_temperature"])
    sec = lg.args[0].split("__", 1)[1].split("_")[0]
    assert sec in SECTIONS, sec
    vh = vdd / 2
    rc = liberty.full_ramp(lg, sc, "rise")       # ns, 0-100 % of the CLK rising edge
    rcf = liberty.full_ramp(lg, sc, "fall")
    rd = liberty.full_ramp(lg, sd, edge)         # ns, the measured D edge
    rdo = liberty.full_ramp(lg, sd, "fall" if edge == "rise" else "rise")
    # time line (ns, 50 % points); the run length is the cost, so no idle stretch is longer than needed
    W = 1.5 + (rc + rd) / 2                      # search range -W..+W (the tables span -0.7..1.1)
    t1 = 0.5 + rc                                # storing CLK edge: Q takes the opposite value
    tf = t1 + rc / 2 + 3.0 + rcf / 2             # CLK falls: the slave has held the value for 3 ns
    tA = tf + rcf / 2 + rdo / 2 + 0.2            # D settles to its pre-edge level with CLK low
    t2 = tA + rdo / 2 + W + rd / 2 + 2.0         # measured edge: 2 ns clear of the earliest trial ramp
    tstop = t2 + W + rd + 3.0                    # a late D edge at +W has 3 ns to show on Q
    before, after = (0, 1) if edge == "rise" else (1, 0)
    d_lvl = {0: 0.0, 1: vdd}
    env = info["side"]
    # captured value: hold keeps the level before the late D edge, setup takes the new level
    cap = liberty.evaluate(info["ns"], dict(env, **{info["d"]: before if check == "hold" else after}))
    qt = vdd if cap else 0.0
    # Q must hold !cap before the measured edge: the storing edge sees the other D level
    A, B = d_lvl[after], d_lvl[before]
    P = ports(net, name)
    sup = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    L = ["* conscheck %s %s %s %s" % (name, lg.args[0], check, edge),
         ".lib %s %s" % (os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                      "sky130A/libs.tech/combined/sky130.lib.spice"), sec),
         ".include %s" % os.path.abspath(net),
         # notes: default accuracy misreads delays by ~10 %; explicit 5 ps max step below
         ".option method=gear reltol=1e-5",
         ".temp %g" % temp,
         "Xdut %s %s" % (" ".join(sup.get(p, p.lower()) for p in P), name),
         "Vvdd vdd 0 %g" % vdd]
    for o in info["outs"]:
        L.append("C%s %s 0 %gp" % (o.lower(), o.lower(), Q_LOAD if o == info["q"] else OTHER_LOAD))
    c = info["clk"].lower()
    L.append("V%s %s 0 PWL(0 0 %.6fn 0 %.6fn %g %.6fn %g %.6fn 0 %.6fn 0 %.6fn %g)" % (
        c, c, t1 - rc / 2, t1 + rc / 2, vdd, tf - rcf / 2, vdd, tf + rcf / 2, t2 - rc / 2, t2 + rc / 2, vdd))
    for p in info["ins"]:
        if p not in (info["clk"], info["d"]):
            L.append("V%s %s 0 DC %g" % (p.lower(), p.lower(), d_lvl[env[p]]))
    dn, qn = info["d"].lower(), info["q"].lower()
    # D's PWL; E1/E2 mark the ends of the offset-dependent ramp, filled in per run
    if check == "hold":
        pts = [0, A, (tA - rdo / 2) * 1e-9, A, (tA + rdo / 2) * 1e-9, B, "E1", B, "E2", A]
        sgn, ref_off = "+", tstop - t2 + 1.0     # D edge at t2 + off; reference: after tstop (never)
    else:
        pts = [0, B, "E1", B, "E2", A]
        sgn, ref_off = "-", t2 - tA              # D edge at t2 - off; reference: with CLK low at tA

    def pwl(e1, e2):
        return " ".join({"E1": e1, "E2": e2}.get(x, x) if isinstance(x, str) else "%.12g" % x for x in pts)
    e = t2 + (ref_off if sgn == "+" else -ref_off)
    # start with the reference wave: alter replaces the list point for point, so the count must match
    L.append("V%s %s 0 PWL(%s)" % (dn, dn, pwl("%.6fn" % (e - rd / 2), "%.6fn" % (e + rd / 2))))
    qdir = "rise" if cap else "fall"
    td = tA                                      # after Q's storing-edge transition and the CLK fall

    def run(offexpr, tag):
        # e1/e2: D ramp ends around t2 +- off (absolute times, 6 digits by $& = 0.1 ps here)
        return ["let off = %s" % offexpr,
                "let e1 = (%.6f %s off - %.6f) * 1e-9" % (t2, sgn, rd / 2),
                "let e2 = (%.6f %s off + %.6f) * 1e-9" % (t2, sgn, rd / 2),
                "alter v%s pwl = [ %s ]" % (dn, pwl("$&e1", "$&e2")),
                "tran 5p %.6fn 0 5p" % tstop,
                "let dly = 1",                   # stays 1 s (infinitely late) if Q never crosses
                "meas tran dly trig v(%s) val=%g rise=1 td=%.6fn targ v(%s) val=%g %s=last td=%.6fn"
                % (c, vh, td, qn, vh, qdir, td),
                "let qpre = -1",
                "meas tran qpre find v(%s) at=%.6fn" % (qn, t2 - rc / 2),
                "let qend = v(%s)[length(v(%s)) - 1]" % (qn, qn),
                "let ok = 0",
                "if dly le $lim",
                "if abs(qend - %g) lt %g" % (qt, 0.1 * vdd),
                "let ok = 1",
                "end",
                "end",
                "echo %s $&off $&dly $&qpre $&qend $&ok" % tag]
    n = max(1, math.ceil(math.log2(2 * W / RES)))
    C = [".control", "save v(%s) v(%s) v(%s)" % (c, dn, qn), "set lim = 1"]
    C += run("%.6f" % ref_off, "REF")
    C += ["let lim = %g * dly" % DEGRADE, "set lim = \"$&lim\"", "echo LIM $lim", "destroy all"]
    C += run("%.6f" % -W, "LO") + ["destroy all"]
    C += run("%.6f" % W, "HI") + ["destroy all"]
    C += ["set lo = \"%.6f\"" % -W, "set hi = \"%.6f\"" % W, "repeat %d" % n]
    C += run("(($lo) + ($hi)) / 2", "TRIAL")
    C += ["if ok", "set hi = \"$&off\"", "else", "set lo = \"$&off\"", "end", "destroy all", "end",
          "echo RESULT $lo $hi", ".endc"]
    meta = dict(vdd=vdd, qt=qt, qpre=vdd - qt, W=W, n=n)
    return L + C + [".end"], meta


def simulate(job, slots):
    lines, meta = deck(job)
    tag = "%s_%s_%s_%s" % (job["corner"], job["short"], job["check"], job["edge"])
    out, log = run_ngspice(slots, tag, "\n".join(lines) + "\n")
    return evaluate(out, meta, log)


def evaluate(out, meta, log):
    """(value ns or None, note) from the echo lines; every run is checked again here."""
    rows = {}
    trials = []
    for m in re.finditer(r"(?m)^(REF|LO|HI|TRIAL) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", out):
        v = [float(x) for x in m.groups()[1:]]
        (trials if m.group(1) == "TRIAL" else rows.setdefault(m.group(1), [])).append(v)
    res = re.search(r"(?m)^RESULT (\S+) (\S+)", out)
    if not ("REF" in rows and "LO" in rows and "HI" in rows and res) or len(trials) != meta["n"]:
        return None, "ngspice output incomplete (%s)" % log, None
    tol = 0.1 * meta["vdd"]
    for kind, v in [("REF", rows["REF"][0]), ("LO", rows["LO"][0]), ("HI", rows["HI"][0])] + \
            [("TRIAL", t) for t in trials]:
        if abs(v[2] - meta["qpre"]) > tol:     # Q did not hold the opposite value: no toggle measured
            return None, "%s offset %.4f ns: Q before the edge %.3f V, wanted %.3f (%s)" % (
                kind, v[0], v[2], meta["qpre"], log), None
    ref = rows["REF"][0]
    if ref[4] != 1 or ref[1] >= 1e-6:
        return None, "reference run did not capture (%s)" % log, None
    if rows["LO"][0][4] != 0 or rows["HI"][0][4] != 1:
        return None, "search range -%.2f..%.2f ns not bracketed (LO ok=%d, HI ok=%d; %s)" % (
            meta["W"], meta["W"], rows["LO"][0][4], rows["HI"][0][4], log), None
    lo, hi = float(res.group(1)), float(res.group(2))   # ns, like every offset in the deck
    if hi - lo > 2 * RES:
        return None, "bisection ended %.4f..%.4f ns" % (lo, hi), None
    return hi, "ref %.4f ns" % (ref[1] * 1e9), ref[1] * 1e9


# ---------------------------------------------------------------- main
def main():
    t_wall = time.time()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--template", default="hd")
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--cell", help="short cell name, e.g. saffnand_x1 (overrides the pick)")
    ap.add_argument("--point", help="I,J: CLK slew index, D slew index (overrides the pick)")
    ap.add_argument("--netdir")
    ap.add_argument("--rundir", default="/tmp/conscheck")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--old", action="append", default=[],
                    help="a Liberty copy known to be wrong (same corner names): the same simulated values "
                         "must disagree with at least one of its hold entries at each corner")
    a = ap.parse_args()
    T = a.template
    netdir = a.netdir or os.path.join(REPO, "build", T, "pex")
    print("seed %d" % a.seed)
    jobs = []
    for path in a.lib:
        lg = liberty.parse(open(path).read())
        corner = lg.args[0].split("__", 1)[1]
        ffs = sorted(c.args[0] for c in lg.find("cell") if c.find("ff"))
        # one generator per corner, drawn in a fixed order, so an override leaves the other picks alone
        rng = random.Random("%d:%s" % (a.seed, corner))
        full = rng.choice(ffs)
        i, j = rng.randrange(3), rng.randrange(3)
        sedge = rng.choice(("rise", "fall"))
        if a.cell:
            full = "vtr_%s__%s" % (T, a.cell)
            if full not in ffs:
                sys.exit("no flip-flop %s in %s" % (full, path))
        if a.point:
            i, j = (int(x) for x in a.point.split(","))
        cg = lg.find("cell", full)[0]
        info = cell_info(lg, cg)
        short = full.split("__", 1)[1]
        print("pick %s %s point %d,%d setup %s" % (corner, short, i, j, sedge))
        for check, edge in (("hold", "rise"), ("hold", "fall"), ("setup", sedge)):
            i1, i2, rows = info["tabs"][(check, edge)]
            jobs.append(dict(lg=lg, cg=cg, info=info, net=os.path.join(netdir, full + ".spice"), corner=corner,
                             short=short, check=check, edge=edge, i=i, j=j, sc=i1[i], sd=i2[j], lib=rows[i][j]))
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(a.rundir, "w%d" % k))   # one run folder per worker
    bad = 0
    results = []
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(simulate, jb, slots) for jb in jobs]
        for jb, fu in zip(jobs, futs):
            try:
                sim, note, ref = fu.result()
            except Exception as e:  # a deck or parse error is a failed simulation, not a crash
                sim, note, ref = None, "error: %s" % e, None
            head = "%s %s %s %s %d,%d" % (jb["short"], jb["corner"], jb["check"], jb["edge"], jb["i"], jb["j"])
            results.append(sim)
            if sim is None:
                bad += 1
                print("BAD %s sim=FAILED lib=%.4f (%s)" % (head, jb["lib"], note))
                continue
            ok = agrees(sim, jb["lib"])
            bad += not ok
            print("%s %s sim=%.4f lib=%.4f diff=%+.4f (slews clk %g d %g ns, %s)" % (
                "ok " if ok else "BAD", head, sim, jb["lib"], sim - jb["lib"], jb["sc"], jb["sd"], note))
            sh = sharpness(sim)
            wrong = [s for s in sh if s[2] != s[3]]
            bad += bool(wrong)
            print("sharp %s %s sim=%.4f: %s" % ("ok " if not wrong else "FAILED", head, sim, " ".join(
                "%s=%.4f->%s%s" % (nm, v, "pass" if got else "FAIL", "" if got == want else "(want %s)" % (
                    "pass" if want else "FAIL")) for nm, v, want, got in sh)))
    # the known-wrong copies: compared with the values just simulated, no new simulation
    for path in a.old:
        og = liberty.parse(open(path).read())
        corner = og.args[0].split("__", 1)[1]
        mine = [(jb, r) for jb, r in zip(jobs, results) if jb["corner"] == corner and r is not None]
        if not mine:
            bad += 1
            print("BAD old %s: no simulated point at corner %s" % (path, corner))
            continue
        caught = []
        for jb, sim in mine:
            if jb["check"] != "hold":
                continue
            oi = cell_info(og, og.find("cell", jb["cg"].args[0])[0])
            ov = oi["tabs"][(jb["check"], jb["edge"])][2][jb["i"]][jb["j"]]
            if not agrees(sim, ov):
                caught.append("%s %s %d,%d sim=%.4f old=%.4f" % (jb["check"], jb["edge"], jb["i"], jb["j"], sim, ov))
        bad += not caught
        print("%s old %s %s: %s" % ("ok " if caught else "BAD", os.path.basename(path), corner,
                                    "caught: " + "; ".join(caught) if caught else "NOT caught (its hold entries agree)"))
    ru_s, ru_c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print("conscheck: %d comparison(s), %d problem(s); cpu %.1f s (ngspice %.1f s), wall %.1f s" % (
        len(jobs), bad, ru_s.ru_utime + ru_s.ru_stime + ru_c.ru_utime + ru_c.ru_stime,
        ru_c.ru_utime + ru_c.ru_stime, time.time() - t_wall))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
