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

Pass rule: |lib - sim| <= max(10 % of |sim|, FLOOR = 0.2 fJ).  The floor covers the
numerical noise of integrating the supply current where an event's energy is near zero:
halving the transient's maximum step (5 ps to 2.5 ps, --maxstep) moved the simulated events
by at most 0.046 fJ on hd (a 6.4 fJ event, ss) and 0.19 fJ on hv (a 26.7 fJ event, ss).
It is under 10 % of the smallest event of the views (3.07 fJ, hd ss), so the relative rule
decides at every event; an event line says so where the floor decides instead.

Simulated once per cell and corner; the comparison (compare()) then runs on the Liberty
file itself and on planted copies of it: per flip-flop and corner, one clock event picked
with the printed seed gets its clock-pin group's rise_power/fall_power entry at the clock
slew (one entry of one `when` group) rewritten in a copy, so that the event's sum is the
simulated energy x1.11 and x0.89 (must fail at that event) or x1.09 and x0.91 (must pass
there); no event outside that group may move.  With --old, the known-wrong copy must
disagree at every event at which two outputs (Q and Q_N) switch, the event both of them
held, and must look the clock power up without `when`.

usage: energycheck.py --template hd --lib L.lib [--lib ...] [--old OLD.lib ...] [--cells "..."]
                      [--netdir build/hd/pex] [--rundir DIR] [--jobs N] [--seed N] [--maxstep PS]
Prints one 'ok'/'BAD' line per event, per plant and per --old copy, and a closing line
'energycheck: N passed, N failed'; exit 1 on a BAD line, 2 on unreadable or missing input."""
import argparse
import concurrent.futures as cf
import os
import queue
import random
import re
import resource
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import liberty  # noqa: E402
from benchio import ports, run_ngspice  # noqa: E402
from conscheck import cell_info  # noqa: E402

C_Q, C_OTHER = 0.02, 0.0037      # pF: loads on the state output and on any other output
SLEW = 0.053                     # ns: clock slew (an index of the kit's tables)
HALF = 4.0                       # ns: each clock phase after its ramp (settling at 20 fF, ss)
REL = 0.10                       # the relative limit
FLOOR = 0.0002                   # pJ: see the docstring
PLANTS = ((1.11, False), (0.89, False), (1.09, True), (0.91, True))   # (sum / sim, must pass)


class InputError(Exception):
    """Missing, unreadable or empty input: an error of the check, not a verdict."""


def agrees(sim, lib):
    """THE pass rule (pJ): |lib - sim| <= max(10 % of |sim|, FLOOR)."""
    return abs(lib - sim) <= max(REL * abs(sim), FLOOR)


def read_lib(path):
    try:
        text = open(path).read()
    except OSError as e:
        raise InputError("cannot read %s: %s" % (path, e.strerror or e))
    try:
        lg = liberty.parse(text)
    except Exception as e:  # the reader's own errors: not a Liberty file
        raise InputError("%s holds no readable library group (%s: %s)" % (path, type(e).__name__, e))
    if lg.kind != "library" or not lg.args:
        raise InputError("%s: the first group is %s, not a library" % (path, lg))
    return lg


def corner_of(lg):
    return lg.args[0].split("__", 1)[-1]


def clock_group(cg, info, env):
    """The clock pin's internal_power group a power tool takes in state env."""
    pin = cg.find("pin", info["clk"])[0]
    groups = pin.find("internal_power")
    g = [x for x in groups if "when" in x.attrs and liberty.evaluate(x.attrs["when"], env)]
    if len(g) > 1:
        raise ValueError("%d clock power groups hold in %s" % (len(g), env))
    g = g or [x for x in groups if "when" not in x.attrs]
    if not g:
        raise ValueError("no clock power group holds in %s" % env)
    return g[0]


def lib_sum(lg, cg, info, env, edge, switching):
    """The tool's energy (pJ) of one clock edge in state env: the clock pin's group that
    holds (else the unconditioned one) plus each switching output's (edge, load) energy.
    Returns (sum, `when` of the clock group or None, its index_1, its values)."""
    vdd = float(lg.attrs["nom_voltage"])
    pins = {p.args[0]: p for p in cg.find("pin")}
    g = clock_group(cg, info, env)
    i1, i2, v = liberty.table(g.find(edge + "_power")[0])
    if i2 is not None:
        raise ValueError("clock %s_power is not a 1-D table" % edge)
    total = liberty.interp1(i1, v, SLEW)
    for o, oe in switching:
        c = C_Q if o == info["q"] else C_OTHER
        ip = [x for x in pins[o].find("internal_power") if x.attrs.get("related_pin") == info["clk"]]
        tab = liberty.table(ip[0].find(oe + "_power")[0])
        total += liberty.interp(tab, SLEW, c) + 0.5 * c * vdd * vdd
    return total, g.attrs.get("when"), i1, v


def key(ev):
    return (ev["lib"], ev["cell"], ev["edge"], ev["k"])


def compare(lib_path, events):
    """THE comparison: read lib_path, form the tool's sum of every event of its library
    (same library name) and judge it.  One result per such event, in order."""
    lg = read_lib(lib_path)
    out, cells = [], {}
    for ev in events:
        if ev["lib"] != lg.args[0]:
            continue
        r = dict(ev=ev, lib=None, ok=False, why="", when=None)
        try:
            if ev["cell"] not in cells:
                cg = lg.find("cell", ev["cell"])
                if not cg:
                    raise ValueError("no cell %s in %s" % (ev["cell"], lib_path))
                cells[ev["cell"]] = (cg[0], cell_info(lg, cg[0]))
            cg, info = cells[ev["cell"]]
            r["lib"], r["when"], r["i1"], r["vals"] = lib_sum(lg, cg, info, ev["env"], ev["edge"], ev["sw"])
            r["ok"] = agrees(ev["sim"], r["lib"])
        except (ValueError, KeyError, IndexError) as e:
            r["why"] = "Liberty lookup failed: %s" % e
        out.append(r)
    return out


def describe(ev):
    state = "&".join(("" if v else "!") + p for p, v in sorted(ev["env"].items()) if p != ev["clk"])
    return "%s %s clock %s %d (%s)%s" % (ev["short"], ev["corner"], ev["edge"], ev["k"], state,
                                         " toggles " + ",".join(o for o, _ in ev["sw"]) if ev["sw"] else "")


def err(r):
    s = r["ev"]["sim"]
    return 100 * (r["lib"] - s) / abs(s) if s else 0.0


# ---------------------------------------------------------------- planted copies
def _close(text, i):
    """Index of the '}' closing the '{' at text[i] (quoted strings and comments skipped)."""
    depth = 0
    for m in re.finditer(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', text[i:], re.S):
        if m.group() == "{":
            depth += 1
        elif m.group() == "}":
            depth -= 1
            if depth == 0:
                return i + m.start()
    raise ValueError("unbalanced braces")


def _groups(text, a, b, kind, name=None):
    """(body start, body end) of every group `kind (name) {` directly or deeper in text[a:b]."""
    pat = re.compile(r'\b%s\s*\(\s*%s\s*\)\s*\{' % (kind, '"?%s"?' % re.escape(name) if name else r'[^)]*'))
    spans, i = [], a
    while True:
        m = pat.search(text, i, b)
        if not m:
            return spans
        e = _close(text, m.end() - 1)
        spans.append((m.end(), e))
        i = e


def plant_text(text, cell, pin, when, edge, j, value):
    """TEXT with entry j of one clock-pin internal_power group's EDGE_power values (the
    group whose `when` is WHEN, None: the group without one) replaced by VALUE."""
    c = _groups(text, 0, len(text), "cell", cell)
    if len(c) != 1:
        raise ValueError("cell %s found %d times" % (cell, len(c)))
    p = _groups(text, c[0][0], c[0][1], "pin", pin)
    if len(p) != 1:
        raise ValueError("pin %s of %s found %d times" % (pin, cell, len(p)))
    hits = []
    for a, b in _groups(text, p[0][0], p[0][1], "internal_power"):
        m = re.search(r'\bwhen\s*:\s*(?:"([^"]*)"|([^;"]*?)\s*;)', text[a:b])
        w = None if m is None else m.group(1) if m.group(1) is not None else m.group(2)
        if w == when:
            hits.append((a, b))
    if len(hits) != 1:
        raise ValueError("%d clock groups with when %r" % (len(hits), when))
    t = _groups(text, hits[0][0], hits[0][1], edge + "_power")
    if len(t) != 1:
        raise ValueError("%d %s_power tables" % (len(t), edge))
    m = re.compile(r'\bvalues\s*\(\s*"([^"]*)"\s*\)').search(text, t[0][0], t[0][1])
    vals = m.group(1).split(",") if m else []
    if not 0 <= j < len(vals):
        raise ValueError("no entry %d in the %s_power values" % (j, edge))
    lead = vals[j][:len(vals[j]) - len(vals[j].lstrip())]
    vals[j] = lead + "%.9g" % value
    return text[:m.start(1)] + ",".join(vals) + text[m.end(1):]


def plants(lib_path, base, ev, seed, folder):
    """Planted copies for one event: each returns (ok, line)."""
    r = base[key(ev)]
    lines = []
    idx = [j for j, x in enumerate(r["i1"]) if abs(x - SLEW) < 1e-9]
    if r["lib"] is None or not idx:
        return [(False, "plant %s (seed %d): the clock group has no entry at the slew %g ns" % (describe(ev), seed, SLEW))]
    j = idx[0]
    share = {k for k, x in base.items() if x["ev"]["cell"] == ev["cell"] and x["ev"]["edge"] == ev["edge"]
             and x["when"] == r["when"]}
    os.makedirs(folder, exist_ok=True)
    text = open(lib_path).read()
    for f, must_pass in PLANTS:
        new = r["vals"][j] + f * ev["sim"] - r["lib"]
        what = "%s_power[%g ns] of group when %s %.6g -> %.6g" % (
            ev["edge"], SLEW, '"%s"' % r["when"] if r["when"] else "(none)", r["vals"][j], new)
        path = os.path.join(folder, "%s_%s_%s%d_x%.2f.lib" % (ev["corner"], ev["short"], ev["edge"], ev["k"], f))
        try:
            with open(path, "w") as fh:
                fh.write(plant_text(text, ev["cell"], ev["clk"], r["when"], ev["edge"], j, new))
        except ValueError as e:
            lines.append((False, "plant %s x%.2f (seed %d): cannot plant %s: %s" % (describe(ev), f, seed, what, e)))
            continue
        try:
            res = {key(x["ev"]): x for x in compare(path, [b["ev"] for b in base.values()])}
        except InputError as e:
            lines.append((False, "plant %s x%.2f (seed %d): the copy does not read: %s" % (describe(ev), f, seed, e)))
            continue
        got = res.get(key(ev))
        moved = sorted(k for k, x in res.items() if x["lib"] != base[k]["lib"])
        stray = [k for k in moved if k not in share]
        probs = []
        if got is None or got["lib"] is None:
            probs.append("the copy gives no sum for the event")
        else:
            if abs(got["lib"] - f * ev["sim"]) > 1e-6 * abs(ev["sim"]):
                probs.append("the copy sums %.4f fJ, not %.4f" % (1e3 * got["lib"], 1e3 * f * ev["sim"]))
            if got["ok"] != must_pass:
                probs.append("the comparison %s it" % ("failed" if must_pass else "passed"))
        if stray:
            probs.append("events outside the group moved: %s" % ", ".join("%s %d" % (k[2], k[3]) for k in stray))
        fails = sum(not x["ok"] for x in res.values())
        lines.append((not probs, "plant %s, sum = sim x%.2f (seed %d; %s): %s; %d of %d events fail, %d moved (%s)" % (
            describe(ev), f, seed, what,
            "; ".join(probs) if probs else ("passes as required" if must_pass else "fails at this event as required"),
            fails, len(res), len(moved), ", ".join("%s %d" % (k[2], k[3]) for k in moved))))
        if not probs:
            os.remove(path)
    return lines


# ---------------------------------------------------------------- simulation
def simulate(job, slots, maxstep):
    lg, cg, info, net = job["lg"], job["cg"], job["info"], job["net"]
    name = cg.args[0]
    vdd = float(lg.attrs["nom_voltage"])
    sec = corner_of(lg).split("_")[0]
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
         ".lib %s %s" % (job["models"], sec),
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
    L.append(".tran %gp %.6fn 0 %gp" % (maxstep, tstop, maxstep))
    for n, (e, k, a, b) in enumerate(wins):
        L.append(".meas tran q%d integ i(vvdd) from=%.6fn to=%.6fn" % (n, a - 0.001, b - 0.001))
        L.append(".meas tran qa%d find v(%s) at=%.6fn" % (n, info["q"].lower(), a - 0.002))
    L.append(".meas tran qend find v(%s) at=%.6fn" % (info["q"].lower(), tstop - 0.002))
    out, log = run_ngspice(slots, "%s_%s" % (lg.args[0], name), "\n".join(L) + "\n.end\n")
    vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out)}
    res = []
    short = name.split("__", 1)[-1]
    for n, (e, k, a, b) in enumerate(wins):
        if "q%d" % n not in vals or "qa%d" % n not in vals:
            raise RuntimeError("measurement %d missing (%s)" % (n, log))
        qv = vals["qa%d" % n]
        if min(qv, vdd - qv) > 0.1 * vdd:
            raise RuntimeError("Q not at a rail (%.3f V) before window %d" % (qv, n))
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
        res.append(dict(lib=lg.args[0], cell=name, short=short, corner=corner_of(lg), clk=info["clk"],
                        edge=e, k=k, env=env, sw=sw, sim=-vals["q%d" % n] * vdd * 1e12))
    return res


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--template", default="hd")
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--old", action="append", default=[])
    ap.add_argument("--cells", default="")
    ap.add_argument("--netdir")
    ap.add_argument("--rundir", help="default: build/<template>/energycheck in the repository")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--seed", type=int, default=1, help="picks the planted event of each flip-flop and corner")
    ap.add_argument("--maxstep", type=float, default=5.0, help="transient maximum step (ps)")
    a = ap.parse_args()
    counts = {"ok": 0, "BAD": 0}

    def say(ok, text):
        counts["ok" if ok else "BAD"] += 1
        print("%s %s" % ("ok " if ok else "BAD", text), flush=True)

    def close(rc):
        own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        print("energycheck: CPU %.1f s in this process (reading, comparing, planting), %.1f s in child processes (ngspice)" % (
            own.ru_utime + own.ru_stime, kids.ru_utime + kids.ru_stime))
        print("energycheck: %d passed, %d failed" % (counts["ok"], counts["BAD"]))
        return rc

    netdir = a.netdir or os.path.join(REPO, "build", a.template, "pex")
    rundir = os.path.abspath(a.rundir or os.path.join(REPO, "build", a.template, "energycheck"))
    # ---- input: every file readable, a kit, something to check
    try:
        if not os.environ.get("PDK_ROOT"):
            raise InputError("$PDK_ROOT is not set (the kit's models are read from it)")
        models = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
        if not os.path.isfile(models):
            raise InputError("no model library %s" % models)
        libs = [(p, read_lib(p)) for p in a.lib]
        olds = [(p, read_lib(p)) for p in a.old]
    except InputError as e:
        say(False, "input: %s" % e)
        return close(2)
    print("energycheck: plant seed %d, transient maximum step %g ps, rule |lib-sim| <= max(%g %% of sim, %g fJ)" % (
        a.seed, a.maxstep, 100 * REL, 1e3 * FLOOR))
    jobs = []
    for path, lg in libs:
        n = 0
        for cg in lg.find("cell"):
            if not cg.find("ff") or (a.cells and cg.args[0].split("__", 1)[-1] not in a.cells.split()):
                continue
            n += 1
            try:
                info = cell_info(lg, cg)
            except (ValueError, KeyError, IndexError) as e:
                say(False, "%s %s: the flip-flop does not read: %s" % (cg.args[0], corner_of(lg), e))
                continue
            jobs.append(dict(path=path, lg=lg, cg=cg, info=info, models=models,
                             net=os.path.join(netdir, cg.args[0] + ".spice")))
        if not n:
            say(False, "%s: no flip-flop to check%s" % (path, " among --cells %r" % a.cells if a.cells else ""))
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(rundir, "w%d" % k))      # one run folder per worker
    events = {}          # library path -> events in job order
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(simulate, jb, slots, a.maxstep) for jb in jobs]
        for jb, fu in zip(jobs, futs):
            try:
                events.setdefault(jb["path"], []).extend(fu.result())
            except Exception as e:  # a failed simulation is a failure, not a crash
                say(False, "%s %s: simulation failed: %s" % (jb["cg"].args[0], corner_of(jb["lg"]), e))
    # ---- the real check, then the plants through the same comparison
    for path, lg in libs:
        evs = events.get(path, [])
        try:
            res = compare(path, evs)
        except InputError as e:
            say(False, "input: %s" % e)
            continue
        if not res:
            say(False, "%s: no clock event was compared" % path)
            continue
        for r in res:
            if r["lib"] is None:
                say(False, "%s: %s" % (describe(r["ev"]), r["why"]))
            else:
                floor = REL * abs(r["ev"]["sim"]) < FLOOR
                say(r["ok"], "%s: sim=%.4f lib=%.4f fJ (%+.1f %%%s)" % (
                    describe(r["ev"]), 1e3 * r["ev"]["sim"], 1e3 * r["lib"], err(r),
                    ", within the %g fJ floor" % (1e3 * FLOOR) if floor else ""))
        base = {key(r["ev"]): r for r in res}
        for cell in dict.fromkeys(e["cell"] for e in evs):
            pick = random.Random("%d %s %s" % (a.seed, lg.args[0], cell)).choice([e for e in evs if e["cell"] == cell])
            for ok, line in plants(path, base, pick, a.seed, os.path.join(rundir, "plants")):
                say(ok, line)
    # ---- the known-wrong copies: every event both Q and Q_N held must disagree
    for opath, og in olds:
        evs = [e for path, lg in libs if lg.args[0] == og.args[0] for e in events.get(path, [])]
        if not evs:
            say(False, "old %s: no simulated event of library %s to compare" % (opath, og.args[0]))
            continue
        try:
            res = compare(opath, evs)
        except InputError as e:
            say(False, "input: %s" % e)
            continue
        expect = [r for r in res if len(r["ev"]["sw"]) >= 2]
        caught = [r for r in expect if r["lib"] is not None and not r["ok"]]
        broken = [r for r in res if r["lib"] is None]
        other = [r for r in res if len(r["ev"]["sw"]) < 2 and r["lib"] is not None and not r["ok"]]
        withwhen = [r for r in res if r["when"] is not None]
        probs = []
        if not expect:
            probs.append("no event at which two outputs switch was simulated")
        if len(caught) < len(expect):
            probs.append("NOT caught: %s" % ", ".join("%s %s %d" % (r["ev"]["short"], r["ev"]["edge"], r["ev"]["k"])
                                                      for r in expect if r not in caught))
        if broken:
            probs.append("lookup failed (an error of the check, not a catch) at %d events, first %s: %s" % (
                len(broken), describe(broken[0]["ev"]), broken[0]["why"]))
        if withwhen:
            probs.append("clock power taken from a `when` group at %d events" % len(withwhen))
        say(not probs, "old %s: caught %d of %d expected toggle events (two outputs switching, summed/simulated: %s); "
            "clock power without `when` at %d of %d events; %d other events disagree%s" % (
                os.path.basename(opath), len(caught), len(expect),
                ", ".join("%s %s %d %.1f/%.1f fJ" % (r["ev"]["short"], r["ev"]["edge"], r["ev"]["k"],
                                                     1e3 * r["lib"], 1e3 * r["ev"]["sim"]) for r in caught) or "none",
                len(res) - len(broken) - len(withwhen), len(res), len(other),
                "; " + "; ".join(probs) if probs else ""))
    return close(1 if counts["BAD"] else 0)


if __name__ == "__main__":
    sys.exit(main())
