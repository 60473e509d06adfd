#!/usr/bin/env python3
"""Independent setup/hold bench: re-simulate the flip-flops' setup and hold constraints
at sampled table points and compare them with the Liberty (python3 stdlib only).

Shares no code with char/: the deck is plain SPICE text written here, run by the
ngspice program (`ngspice -b`, a .spiceinit with the kit's settings beside it);
the Liberty is read with vgen/liberty.py.  Liberty meaning checked: in a
hold_rising/setup_rising group of a constrained pin, rise_constraint belongs to a
RISING pin and fall_constraint to a FALLING pin (hold rise: the pin was 0 at the edge,
the edge captured that, the pin rises late).  Constraint = smallest offset (CLK 50 % to
pin 50 %; setup: pin change before the edge, hold: after it) at which clock-to-Q of the
right value is at most 1.10 x its reference (pin settled far away) and Q ends at the
right rail.  The other inputs hold the first side assignment (zeros first, clear and
preset inactive) in which the constrained pin decides next_state.

Sampling (every run, per Liberty corner): every flip-flop, every pin of its
setup_rising/hold_rising groups, four samples per pin that pair the four (check, edge)
combinations with a seeded permutation of the four table corners (first/last CLK slew
x first/last pin slew): every table corner and every (check, edge) once per pin.

Pass rule: |sim - lib| <= max(10 % of |sim|, 10 ps) (the simulated value is the
reference: taken of the Liberty value, a table 11 % high would pass while 9.1 % low
fails).  A sign error fails by the same rule: opposite signs differ by |sim| + |lib|,
which exceeds 10 % of |sim|, and 10 ps unless |sim| + |lib| <= 10 ps.
Why a 10 ps floor: the two benches differ in their time steps and searches.  This
deck: a fixed 5 ps maximum step, ngspice's default trtol, the result the middle of a
bracket of at most RES = 1 ps (+-0.5 ps); its results moved by at most 0.7 ps from a
5 ps to a 1 ps maximum step (--maxstep 1; 20 points: saffsym_x1 hd and hv ss,
saffscan_x1 hv tt).  The characterization: trtol 1 and a 100 ps maximum step, within
1.7 ps of a fixed 5 ps step by its own measurement, a search to 0.98 ps.  Together
about 4 ps; the floor is 10 ps, over twice that.  Where |sim| < 0.1 ns the floor is
wider than 10 % (a table error of more than 10 % can pass there): those comparisons
are counted and printed.

Cost (the search, per sample): a bracket around the Liberty value, lib +- max(25 %,
30 ps); regula falsi with the Illinois rule on g = clock-to-Q - limit, bisecting while
an end has no finite g (a failed capture) and whenever two steps did not halve the
bracket, down to RES; the first trial is the Liberty value, the second a step of
max(2 %, 2 ps) from it.  The bracket's ends are verified: an end that no trial
verified is run itself (lo must fail, hi must pass); a bracket that does not hold is
searched again over the full range (-W..W, W = 1.5 ns + half the two ramps).  The four
samples of a pin share one ngspice process (model load 3 s; each run alters the CLK and
pin waveforms only); the storing clock edges are fast (they end 2 ns or more before
anything is measured); the KLU solver gave the same results as ngspice's default solver
at every printed digit (12 saffscan_x1 points) with 40 % less CPU.

Plants: the comparison is one function, compare(Liberty file, simulated results), used
by the real check, the plants and the --old copies alike (simulated once).  Per Liberty
corner, copies of the Liberty file written to the run folder, each edited as text at
one sampled entry with |sim| >= 0.1 ns: sim x1.11 and x0.89 and -sim (must fail at that
entry and nowhere else), x1.09 and x0.91 (must pass); and one with the rise and fall
tables of a sampled group exchanged (must fail at its sampled points where the
exchanged entry disagrees, and nowhere else).  --old: a Liberty copy whose hold
rise_constraint and fall_constraint are exchanged: it must fail at every sampled hold
point where the Liberty's rise and fall entries differ beyond the tolerance (its setup
tables come from an older characterization: reported, not judged).

usage: conscheck.py --template hd --lib L1.lib [--lib L2.lib ...] [--old O1.lib ...]
                    [--seed N] [--netdir build/hd/pex] [--rundir DIR] [--jobs N] [--cell C]
Prints the seed, one 'ok'/'BAD' line per comparison, plant and --old copy, the count of
comparisons (and of those under the floor), the CPU time, and a closing line; exit 1 on
any BAD line or failed simulation, 2 on a missing or unreadable input or nothing to check."""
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
REL, FLOOR = 0.10, 0.010                 # pass rule: 10 % of |sim|, at least 10 ps (ns)
RES = 0.001                              # ns: the search stops at this bracket width; the middle is reported
BRACKET_REL, BRACKET_ABS = 0.25, 0.030   # first bracket: lib +- max(25 %, 30 ps)
COMBOS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


class CheckError(Exception):
    """An error of the check itself (missing input, unreadable file, missing table)."""


# ---------------------------------------------------------------- pass rule
def tolerance(sim):
    return max(REL * abs(sim), FLOOR)


def agrees(sim, lib):
    """THE pass rule (ns): |sim - lib| <= max(10 % of |sim|, 10 ps)."""
    return abs(sim - lib) <= tolerance(sim)


# ---------------------------------------------------------------- Liberty side
def constrained_pins(cg, clk):
    """Pins with a setup_rising or hold_rising group related to CLK, in Liberty order."""
    out = []
    for p in cg.find("pin"):
        if any(t.attrs.get("timing_type") in ("setup_rising", "hold_rising") and t.attrs.get("related_pin") == clk
               for t in p.find("timing")):
            out.append(p.args[0])
    return out


def cell_info(lg, cg, pin=None):
    """Pins, side values and the constraint tables ([clk slew][pin slew]) of a flip-flop
    cell for the constrained pin `pin` (default D, else the first next_state variable).
    Keys: clk, d (the constrained pin), ns, side, q, outs, ins, tabs, transposed (the
    (check, edge) tables stored [pin slew][clk slew] in the file), cpins."""
    ff = cg.find("ff")[0]
    pins = {p.args[0]: p for p in cg.find("pin")}
    clk = [n for n, p in pins.items() if p.attrs.get("clock") == "true"][0]
    ns = ff.attrs["next_state"]
    d = pin or ("D" if "D" in pins else sorted(liberty.bvars(liberty.parse_bool(ns)))[0])
    if d not in pins:
        raise CheckError("%s has no pin %s" % (cg.args[0], d))
    clear, preset = ff.attrs.get("clear", "0"), ff.attrs.get("preset", "0")
    ins = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
    others = [n for n in ins if n not in (clk, d)]
    side = None
    # first side assignment (zeros first) with clear/preset inactive in which d decides next_state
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
    tabs, transposed = {}, set()
    for t in pins[d].find("timing"):
        tt = t.attrs.get("timing_type")
        if tt not in ("setup_rising", "hold_rising") or t.attrs.get("related_pin") != clk:
            continue
        for e in ("rise", "fall"):
            g = t.find(e + "_constraint")[0]
            i1, i2, rows = liberty.table(g)
            tpl = lg.find("lu_table_template", g.args[0])
            v1 = tpl[0].attrs.get("variable_1") if tpl else "related_pin_transition"
            key = (tt.split("_")[0], e)
            if v1 == "constrained_pin_transition":      # stored the other way round: make [clk][d]
                i1, i2, rows = i2, i1, [list(r) for r in zip(*rows)]
                transposed.add(key)
            tabs[key] = (i1, i2, rows)
    return dict(clk=clk, d=d, ns=ns, side=side, q=q, outs=outs, ins=ins, tabs=tabs, transposed=transposed,
                cpins=constrained_pins(cg, clk))


def read_lib(path, what):
    """(text, parsed library group, corner name); a missing, unreadable or
    unparsable file is an error of the check."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CheckError("%s %s: cannot read (%s)" % (what, path, e.strerror or e))
    if not text.strip():
        raise CheckError("%s %s: empty file" % (what, path))
    try:
        lg = liberty.parse(text)
        corner = lg.args[0].split("__", 1)[1]
    except Exception as e:
        raise CheckError("%s %s: not a readable Liberty library (%s: %s)" % (what, path, type(e).__name__, e))
    return text, lg, corner


def name(it):
    return "%s %s %s %s %s %d,%d" % (it["short"], it["pin"], it["corner"], it["check"], it["edge"], it["i"], it["j"])


def compare(lib_path, results):
    """THE comparison: read the Liberty file, look up the entry of every simulated
    result of its corner, apply the pass rule.  Returns [(result, lib value, ok)].
    A missing file, cell, pin, table or slew index is a CheckError."""
    _, lg, corner = read_lib(lib_path, "Liberty")
    mine = [r for r in results if r["corner"] == corner and r.get("sim") is not None]
    if not mine:
        raise CheckError("%s: no simulated result of corner %s to compare" % (lib_path, corner))
    infos, rows = {}, []
    for r in mine:
        k = (r["cell"], r["pin"])
        if k not in infos:
            cg = lg.find("cell", r["cell"])
            if not cg or not cg[0].find("ff"):
                raise CheckError("%s: no flip-flop %s" % (lib_path, r["cell"]))
            infos[k] = cell_info(lg, cg[0], r["pin"])
        tab = infos[k]["tabs"].get((r["check"], r["edge"]))
        if tab is None:
            raise CheckError("%s: %s %s has no %s_rising %s_constraint" % (lib_path, r["cell"], r["pin"], r["check"], r["edge"]))
        i1, i2, v = tab
        try:
            sc, sd, lv = i1[r["i"]], i2[r["j"]], v[r["i"]][r["j"]]
        except IndexError:
            raise CheckError("%s: %s has no table point %d,%d" % (lib_path, name(r), r["i"], r["j"]))
        if not (math.isclose(sc, r["sc"], rel_tol=1e-9) and math.isclose(sd, r["sd"], rel_tol=1e-9)):
            raise CheckError("%s: %s is at slews %g/%g, simulated at %g/%g" % (lib_path, name(r), sc, sd, r["sc"], r["sd"]))
        rows.append((r, lv, agrees(r["sim"], lv)))
    return rows


# ---------------------------------------------------------------- sampling
def sample(lg, corner, seed, only=None):
    """Per flip-flop and constrained pin: the four (check, edge) combinations paired with
    a seeded permutation of the four table corners (one generator per corner, cell and
    pin, so the draw of one pin does not depend on the others)."""
    items = []
    for cg in sorted((c for c in lg.find("cell") if c.find("ff")), key=lambda c: c.args[0]):
        full = cg.args[0]
        short = full.split("__", 1)[1]
        if only and short not in only:
            continue
        info0 = cell_info(lg, cg)
        for pin in info0["cpins"]:
            info = cell_info(lg, cg, pin)
            rng = random.Random("%d:%s:%s:%s" % (seed, corner, full, pin))
            perm = rng.sample(range(4), 4)
            for k, (check, edge) in enumerate(COMBOS):
                if (check, edge) not in info["tabs"]:
                    raise CheckError("%s %s has no %s_rising %s_constraint" % (full, pin, check, edge))
                i1, i2, rows = info["tabs"][(check, edge)]
                i, j = [(0, 0), (0, len(i2) - 1), (len(i1) - 1, 0), (len(i1) - 1, len(i2) - 1)][perm[k]]
                items.append(dict(lg=lg, cg=cg, info=info, cell=full, short=short, pin=pin, corner=corner,
                                  check=check, edge=edge, i=i, j=j, sc=i1[i], sd=i2[j], lib=rows[i][j]))
    return items


def table_corner(it):
    """('first'|'last'|'inner', same) of a sample's CLK slew and pin slew index."""
    i1, i2, _ = it["info"]["tabs"][(it["check"], it["edge"])]
    return tuple("first" if x == 0 else "last" if x == len(ix) - 1 else "inner"
                 for x, ix in ((it["i"], i1), (it["j"], i2)))


# ---------------------------------------------------------------- the deck
def timeline(lg, it, lo, hi):
    """Waveforms (ns) of one sample searched over offsets lo..hi (ns).  The storing
    clock edges and the pin's return before a hold edge are fast (the table's first
    CLK slew): they end 2 ns or more before anything is measured, so only the run's
    length depends on them."""
    sc, sd, edge, check = it["sc"], it["sd"], it["edge"], it["check"]
    rc = liberty.full_ramp(lg, sc, "rise")       # ns, 0-100 % of the measured CLK rising edge
    rd = liberty.full_ramp(lg, sd, edge)         # ns, the measured pin edge
    fast = liberty.full_ramp(lg, it["info"]["tabs"][(check, edge)][0][0], "rise")
    # earliest and latest centre of a trial pin edge relative to the measured CLK edge; the
    # waveform before the measured edge is that of the full range whatever range is searched
    # (the clock's low phase, the precharge of a sense-amplifier flip-flop, moved a result by
    # 10 ps when it followed the bracket); the run ends after the searched range's last edge
    wl, wh = full_range(lg, it)
    a = -wh if check == "setup" else wl
    b = -lo if check == "setup" else hi
    t1 = 0.5 + fast                              # storing CLK edge: Q takes the opposite value
    tf = t1 + fast + 3.0                         # CLK falls: the slave has held the value for 3 ns
    # the pin's pre-edge level from tA (hold: a fast return; setup: only the reference edge is there)
    tA = tf + fast / 2 + (rd if check == "setup" else fast) / 2 + 0.2
    t2 = tA + fast / 2 + 2.0 + max(rd / 2 - a, rc / 2)   # measured edge: 2 ns clear of the earliest trial ramp
    tstop = t2 + max(b + rd / 2, rc / 2) + 3.0   # Q has 3 ns after the last pin and CLK ramp ends
    return dict(rc=rc, fast=fast, rd=rd, t1=t1, tf=tf, tA=tA, t2=t2, tstop=tstop)


def full_range(lg, it):
    rc, rd = liberty.full_ramp(lg, it["sc"], "rise"), liberty.full_ramp(lg, it["sd"], it["edge"])
    w = 1.5 + (rc + rd) / 2                      # the tables span -0.7..1.1 ns
    return -w, w


def bracket(it):
    h = max(BRACKET_REL * abs(it["lib"]), BRACKET_ABS)
    return it["lib"] - h, it["lib"] + h


def nmax(lo, hi):
    """Trial runs allowed to shrink lo..hi to RES: twice plain bisection's count (the
    search bisects whenever two steps did not halve the bracket)."""
    return 2 * max(1, math.ceil(math.log2((hi - lo) / RES))) + 2


def search(k, lo, hi, n, run):
    """ngspice control lines: shrink lo..hi (ns) to RES by regula falsi with the
    Illinois rule on g = clock-to-Q - limit (s; a run that fails to capture, or whose Q
    does not end at the rail, has g = 1 s, 'infinite'), bisecting while an end has no
    finite g and whenever two steps did not halve the bracket; then run each end of the
    range that no trial verified (lo must fail, hi must pass).  At most n trials.  The
    first trial is the middle of the range (the Liberty value), the second a step of
    max(2 %, 2 ps) from it towards the side it left open: where the table is right both
    land close to the root with finite g, and the regula falsi ends in one or two more."""
    step = max(0.02 * abs((lo + hi) / 2), 0.002)
    L = ["set lo = \"%.6f\"" % lo, "set hi = \"%.6f\"" % hi, "set glo = 1", "set ghi = 1",
         "set last = 0", "set w1 = \"%.6f\"" % (hi - lo), "set w2 = \"%.6f\"" % (2 * (hi - lo)),
         "set gotlo = 0", "set gothi = 0", "set it = 0",
         "repeat %d" % n,
         "let w = ($hi) - ($lo)",
         "if w gt %g" % RES,
         "let offn = (($lo) + ($hi)) / 2",
         "let fin = 0",
         "if $glo lt 0.5", "if $ghi lt 0.5", "let fin = 1", "end", "end",
         "if w gt (($w2) / 2)", "let fin = 0", "end",
         # second trial: a step of max(2 %, 2 ps) from the first (the Liberty value) into the open side
         "if $it eq 1",
         "if $last eq 2", "let offn = ($hi) - %g" % step, "else", "let offn = ($lo) + %g" % step, "end",
         "if offn le ($lo)", "let offn = (($lo) + ($hi)) / 2", "end",
         "if offn ge ($hi)", "let offn = (($lo) + ($hi)) / 2", "end",
         "end",
         "if fin",
         "let offn = ($hi) - ($ghi) * (($hi) - ($lo)) / (($ghi) - ($glo))",
         "if offn lt (($lo) + %g)" % (RES / 2), "let offn = ($lo) + %g" % (RES / 2), "end",
         "if offn gt (($hi) - %g)" % (RES / 2), "let offn = ($hi) - %g" % (RES / 2), "end",
         "end",
         "set w2 = \"$w1\"", "set w1 = \"$&w\"", "let itn = $it + 1", "set it = \"$&itn\""]
    L += run("offn", "TRIAL")
    L += ["let g = 1",
          "if qok", "let g = dly - $lim", "end",
          "if ok",
          "set hi = \"$&off\"", "set ghi = \"$&g\"", "set gothi = 1",
          "if $last eq 2", "if $glo lt 0.5", "let gh = ($glo) / 2", "set glo = \"$&gh\"", "end", "end",
          "set last = 2",
          "else",
          "set lo = \"$&off\"", "set glo = \"$&g\"", "set gotlo = 1",
          "if $last eq 1", "if $ghi lt 0.5", "let gh = ($ghi) / 2", "set ghi = \"$&gh\"", "end", "end",
          "set last = 1",
          "end",
          "destroy all",
          "end",
          "end",
          "if $gotlo eq 0"] + run("%.6f" % lo, "LO") + ["destroy all", "end", "if $gothi eq 0"] + \
        run("%.6f" % hi, "HI") + ["destroy all", "end", "echo S%d RESULT $lo $hi" % k]
    return L


def deck(lg, info, net, samples, maxstep):
    """SPICE text of one pin's samples in one ngspice process: per sample a reference
    run, a search over its range (search()) and the runs that verify the range's ends.  Each
    run alters only the CLK and pin waveforms (model load is 3 s)."""
    cg = samples[0][0]["cg"]
    cname = cg.args[0]
    vdd = float(lg.attrs["nom_voltage"])
    temp = float(lg.attrs["nom_temperature"])
    sec = lg.args[0].split("__", 1)[1].split("_")[0]
    assert sec in SECTIONS, sec
    vh = vdd / 2
    env = info["side"]
    d_lvl = {0: 0.0, 1: vdd}
    P = ports(net, cname)
    sup = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    c, dn, qn = info["clk"].lower(), info["d"].lower(), info["q"].lower()
    L = ["* conscheck %s %s %s" % (cname, lg.args[0], info["d"]),
         ".lib %s %s" % (os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice"), sec),
         ".include %s" % os.path.abspath(net),
         # default accuracy misreads delays by ~10 %; explicit maximum step in each tran below
         # KLU: the same results as the default solver to every printed digit, 30-50 % less CPU
         ".option method=gear reltol=1e-5 klu",
         ".temp %g" % temp,
         "Xdut %s %s" % (" ".join(sup.get(p, p.lower()) for p in P), cname),
         "Vvdd vdd 0 %g" % vdd]
    for o in info["outs"]:
        L.append("C%s %s 0 %gp" % (o.lower(), o.lower(), Q_LOAD if o == info["q"] else OTHER_LOAD))
    for p in info["ins"]:
        if p not in (info["clk"], info["d"]):
            L.append("V%s %s 0 DC %g" % (p.lower(), p.lower(), d_lvl[env[p]]))
    C = [".control", "save v(%s) v(%s) v(%s)" % (c, dn, qn)]
    metas = []
    for k, (it, lo, hi) in enumerate(samples):
        check, edge = it["check"], it["edge"]
        tl = timeline(lg, it, lo, hi)
        rc, fast, rd, t1, tf, tA, t2, tstop = (tl[x] for x in ("rc", "fast", "rd", "t1", "tf", "tA", "t2", "tstop"))
        before, after = (0, 1) if edge == "rise" else (1, 0)
        # captured value: hold keeps the level before the late edge, setup takes the new level
        cap = liberty.evaluate(info["ns"], dict(env, **{info["d"]: before if check == "hold" else after}))
        qt = vdd if cap else 0.0
        # Q must hold !cap before the measured edge: the storing edge sees the other level
        A, B = d_lvl[after], d_lvl[before]
        cpts = [0, 0, t1 - fast / 2, 0, t1 + fast / 2, vdd, tf - fast / 2, vdd, tf + fast / 2, 0, t2 - rc / 2, 0,
                t2 + rc / 2, vdd]
        cpwl = " ".join("%.6fn" % x if m % 2 == 0 else "%g" % x for m, x in enumerate(cpts))
        cpwl_s = " ".join("%.12g" % (x * 1e-9) if m % 2 == 0 else "%g" % x for m, x in enumerate(cpts))
        # the pin's PWL, five points in both checks (alter keeps the count); E1/E2: ends of the trial ramp
        if check == "hold":
            pts = [0, A, (tA - fast / 2) * 1e-9, A, (tA + fast / 2) * 1e-9, B, "E1", B, "E2", A]
            sgn, ref_off = "+", tstop - t2 + 1.0     # edge at t2 + off; reference: after tstop (never)
        else:
            pts = [0, B, 0.1e-9, B, 0.2e-9, B, "E1", B, "E2", A]
            sgn, ref_off = "-", t2 - tA              # edge at t2 - off; reference: with CLK low at tA

        def pwl(e1, e2, pts=pts):
            return " ".join({"E1": e1, "E2": e2}.get(x, x) if isinstance(x, str) else "%.12g" % x for x in pts)
        if k == 0:
            e = t2 + (ref_off if sgn == "+" else -ref_off)
            L.append("V%s %s 0 PWL(%s)" % (c, c, cpwl))
            L.append("V%s %s 0 PWL(%s)" % (dn, dn, pwl("%.6fn" % (e - rd / 2), "%.6fn" % (e + rd / 2))))
        qdir = "rise" if cap else "fall"
        td = tA                                      # after Q's storing-edge transition and the CLK fall

        def run(offexpr, tag, k=k, t2=t2, sgn=sgn, rd=rd, pwl=pwl, tstop=tstop, td=td, qdir=qdir, qt=qt, rc=rc):
            # e1/e2: ramp ends around t2 +- off (absolute times, 6 digits by $& = 0.1 ps here)
            return ["let off = %s" % offexpr,
                    "let e1 = (%.6f %s off - %.6f) * 1e-9" % (t2, sgn, rd / 2),
                    "let e2 = (%.6f %s off + %.6f) * 1e-9" % (t2, sgn, rd / 2),
                    "alter v%s pwl = [ %s ]" % (dn, pwl("$&e1", "$&e2")),
                    "tran %gp %.6fn 0 %gp" % (maxstep, tstop, maxstep),
                    "let dly = 1",               # stays 1 s (infinitely late) if Q never crosses
                    "meas tran dly trig v(%s) val=%g rise=1 td=%.6fn targ v(%s) val=%g %s=last td=%.6fn"
                    % (c, vh, td, qn, vh, qdir, td),
                    "let qpre = -1",
                    "meas tran qpre find v(%s) at=%.6fn" % (qn, t2 - rc / 2),
                    "let qend = v(%s)[length(v(%s)) - 1]" % (qn, qn),
                    "let qok = 0",
                    "if abs(qend - %g) lt %g" % (qt, 0.1 * vdd),
                    "let qok = 1",
                    "end",
                    "let ok = 0",
                    "if dly le $lim",
                    "let ok = qok",
                    "end",
                    "echo S%d %s $&off $&dly $&qpre $&qend $&ok" % (k, tag)]
        n = nmax(lo, hi)
        # vectors made after a tran belong to its plot: read them before `destroy all`
        C += ["alter v%s pwl = [ %s ]" % (c, cpwl_s), "set lim = 1"]
        C += run("%.6f" % ref_off, "REF")
        C += ["let lim = %g * dly" % DEGRADE, "set lim = \"$&lim\"", "destroy all"]
        C += search(k, lo, hi, n, run)
        metas.append(dict(vdd=vdd, qt=qt, qpre=vdd - qt, lo=lo, hi=hi, nmax=n))
    return L + C + [".endc", ".end"], metas


def evaluate(out, k, meta):
    """(value ns or None, note, reference clock-to-Q ns, bracket held) of sample k from
    the echo lines; every run is checked again here."""
    rows, trials = {}, []
    for m in re.finditer(r"(?m)^S%d (REF|LO|HI|TRIAL) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$" % k, out):
        v = [float(x) for x in m.groups()[1:]]
        (trials if m.group(1) == "TRIAL" else rows.setdefault(m.group(1), [])).append(v)
    res = re.search(r"(?m)^S%d RESULT (\S+) (\S+)" % k, out)
    if not ("REF" in rows and res) or len(trials) > meta["nmax"]:
        return None, "ngspice output incomplete", None, False
    tol = 0.1 * meta["vdd"]
    for kind, v in [(x, rows[x][0]) for x in ("REF", "LO", "HI") if x in rows] + [("TRIAL", t) for t in trials]:
        if abs(v[2] - meta["qpre"]) > tol:     # Q did not hold the opposite value: no toggle measured
            return None, "%s offset %.4f ns: Q before the edge %.3f V, wanted %.3f" % (
                kind, v[0], v[2], meta["qpre"]), None, False
    ref = rows["REF"][0]
    if ref[4] != 1 or ref[1] >= 1e-6:
        return None, "reference run did not capture", None, False
    lo, hi = float(res.group(1)), float(res.group(2))   # ns, like every offset in the deck
    # the final bracket: lo failed (a trial or the LO run), hi passed (a trial or the HI run)
    lo_ok = any(t[4] == 0 and abs(t[0] - lo) < 1e-6 for t in trials) or ("LO" in rows and rows["LO"][0][4] == 0)
    hi_ok = any(t[4] == 1 and abs(t[0] - hi) < 1e-6 for t in trials) or ("HI" in rows and rows["HI"][0][4] == 1)
    if not (lo_ok and hi_ok):
        return None, "range %.4f..%.4f ns not bracketed (%s%s)" % (
            meta["lo"], meta["hi"], "" if lo_ok else "lo end passes", "" if hi_ok else
            (", " if not lo_ok else "") + "hi end fails"), ref[1] * 1e9, False
    if hi - lo > RES * 1.01:
        return None, "search ended %.4f..%.4f ns, wider than RES" % (lo, hi), None, True
    return (lo + hi) / 2, "ref %.4f ns" % (ref[1] * 1e9), ref[1] * 1e9, True


def simulate(group, slots, maxstep):
    """Simulate one pin's samples: bracket around the Liberty values first, then the
    full range for any sample whose bracket did not hold.  Fills sim/note/how."""
    first = group[0]
    lg, info, net = first["lg"], first["info"], first["net"]
    tag = "%s_%s_%s" % (first["corner"], first["short"], first["pin"])
    lines, metas = deck(lg, info, net, [(it,) + bracket(it) for it in group], maxstep)
    out, log = run_ngspice(slots, tag, "\n".join(lines) + "\n")
    again = []
    for k, (it, meta) in enumerate(zip(group, metas)):
        sim, note, ref, held = evaluate(out, k, meta)
        it.update(sim=sim, note="%s (%s)" % (note, log) if sim is None else note, ref=ref,
                  how="bracket %.4f..%.4f" % (meta["lo"], meta["hi"]))
        if sim is None and not held and ref is not None:
            again.append(it)
    if again:
        lines, metas = deck(lg, info, net, [(it,) + full_range(lg, it) for it in again], maxstep)
        out, log = run_ngspice(slots, tag + "_full", "\n".join(lines) + "\n")
        for k, (it, meta) in enumerate(zip(again, metas)):
            sim, note, ref, held = evaluate(out, k, meta)
            it.update(sim=sim, note="%s (%s)" % (note, log) if sim is None else note, ref=ref,
                      how="bracket around lib did not hold; full range %.4f..%.4f" % (meta["lo"], meta["hi"]))
    return group


# ---------------------------------------------------------------- plants (text edits of a Liberty copy)
_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _block_end(text, brace):
    """Index just after the group whose '{' is at `brace` (quotes and comments skipped)."""
    depth, k, n = 0, brace, len(text)
    while k < n:
        ch = text[k]
        if ch == '"':
            k = text.index('"', k + 1)
        elif text.startswith("/*", k):
            k = text.index("*/", k) + 1
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return k + 1
        k += 1
    raise CheckError("unbalanced braces")


def _group(text, a, b, kind, arg):
    """(start of body, end) of the first group `kind ("arg") {` in text[a:b]."""
    pat = re.compile(r'\b%s\s*\(\s*"?%s"?\s*\)\s*\{' % (kind, re.escape(arg) if arg is not None else r"[^)]*"))
    m = pat.search(text, a, b)
    if not m:
        raise CheckError("no %s (%s) group" % (kind, arg))
    return m.end(), _block_end(text, m.end() - 1)


def values_span(text, it, edge=None):
    """(start, end) of the values ( ... ) body of the sampled item's table in the text."""
    a, b = _group(text, 0, len(text), "cell", it["cell"])
    a, b = _group(text, a, b, "pin", it["pin"])
    tt = it["check"] + "_rising"
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text[a:b]):
        ta, tb = a + m.end(), _block_end(text, a + m.end() - 1)
        body = text[ta:tb]
        if re.search(r"\btiming_type\s*:\s*\"?%s\"?\s*;" % tt, body) and \
                re.search(r'\brelated_pin\s*:\s*"?%s"?\s*;' % re.escape(it["info"]["clk"]), body):
            ga, gb = _group(text, ta, tb, "%s_constraint" % (edge or it["edge"]), None)
            m2 = re.compile(r"\bvalues\s*\((.*?)\)\s*;", re.S).search(text, ga, gb)
            if not m2:
                raise CheckError("no values in %s" % name(it))
            return m2.start(1), m2.end(1)
    raise CheckError("no %s group on %s of %s" % (tt, it["pin"], it["cell"]))


def entry_span(text, it):
    """(start, end) of the sampled entry's number in the text."""
    a, b = values_span(text, it)
    r, col = (it["j"], it["i"]) if (it["check"], it["edge"]) in it["info"]["transposed"] else (it["i"], it["j"])
    rows = list(re.finditer(r'"([^"]*)"', text[a:b]))
    nums = list(_NUM.finditer(rows[r].group(1)))
    base = a + rows[r].start(1)
    return base + nums[col].start(), base + nums[col].end()


def plant_value(text, it, value):
    s, e = entry_span(text, it)
    return text[:s] + "%.9g" % value + text[e:]


def plant_exchange(text, it):
    """The rise_constraint and fall_constraint values of the item's group exchanged."""
    (ra, rb), (fa, fb) = values_span(text, it, "rise"), values_span(text, it, "fall")
    rv, fv = text[ra:rb], text[fa:fb]
    if ra < fa:
        return text[:ra] + fv + text[rb:fa] + rv + text[fb:]
    return text[:fa] + rv + text[fb:ra] + fv + text[rb:]


def judge_plant(real, planted, want):
    """Verdicts of a plant against the real check's: `want` maps the planted items to
    the verdict they must have; every other item must keep its real verdict.
    Returns a list of complaints (empty: the plant behaved as required)."""
    rv = {id(r): ok for r, _, ok in real}
    bad = []
    seen = set()
    for r, lv, ok in planted:
        seen.add(id(r))
        if id(r) in want:
            if ok != want[id(r)]:
                bad.append("%s lib=%.4f sim=%.4f %s (want %s)" % (name(r), lv, r["sim"], "pass" if ok else "FAIL",
                                                                  "pass" if want[id(r)] else "FAIL"))
        elif ok != rv.get(id(r)):
            bad.append("%s lib=%.4f sim=%.4f %s, real check %s" % (name(r), lv, r["sim"], "pass" if ok else "FAIL",
                                                                 "pass" if rv.get(id(r)) else "FAIL"))
    bad += ["%s not compared" % name(r) for r, _, _ in real if id(r) not in seen]
    return bad


def plants(lib_path, text, corner, results, real, seed, folder):
    """The planted Liberty copies of one corner; returns the 'ok plant'/'BAD plant' lines."""
    lines = []
    rng = random.Random("%d:%s:plant" % (seed, corner))
    mine = [r for r, _, _ in real]
    rel = [r for r in mine if REL * abs(r["sim"]) >= FLOOR]
    os.makedirs(folder, exist_ok=True)
    base = os.path.splitext(os.path.basename(lib_path))[0]

    def run(tag, planted_text, want, what):
        path = os.path.join(folder, "%s__%s.lib" % (base, tag))
        with open(path, "w") as f:
            f.write(planted_text)
        try:
            got = compare(path, results)
        except CheckError as e:
            lines.append("BAD plant %s %s: %s (the check could not read its own copy: %s)" % (corner, tag, what, e))
            return
        bad = judge_plant(real, got, want)
        lines.append("%s plant %s %s: %s%s" % ("BAD" if bad else "ok", corner, tag, what,
                                             ": " + "; ".join(bad) if bad else ""))
    if not rel:
        lines.append("BAD plant %s: no sampled item with |sim| >= %.1f ns, where the relative rule applies "
                     "(%d simulated items)" % (corner, FLOOR / REL, len(mine)))
    else:
        it = rng.choice(rel)
        for tag, k, must in (("x1.11", 1.11, False), ("x0.89", 0.89, False), ("x1.09", 1.09, True),
                             ("x0.91", 0.91, True), ("-sim", -1.0, False)):
            v = it["sim"] * k
            try:
                planted = plant_value(text, it, v)
            except (CheckError, IndexError, ValueError) as e:
                lines.append("BAD plant %s %s: cannot plant %s (%s)" % (corner, tag, name(it), e))
                continue
            run(tag, planted, {id(it): must}, "%s entry %.5f (sim %.5f %s) must %s%s" % (
                name(it), v, it["sim"], tag, "pass" if must else "FAIL", "" if must else " at that entry only"))
    # exchange: a sampled group whose other-edge entry disagrees at a sampled point
    groups = {}
    for r in mine:
        groups.setdefault((r["cell"], r["pin"], r["check"]), []).append(r)
    cands = []
    for g, rs in sorted(groups.items()):
        pred = {}
        for r in rs:
            other = "fall" if r["edge"] == "rise" else "rise"
            pred[id(r)] = agrees(r["sim"], r["info"]["tabs"][(r["check"], other)][2][r["i"]][r["j"]])
        if not all(pred.values()):
            cands.append((g, rs, pred))
    if not cands:
        lines.append("BAD plant %s exchange: no sampled group whose rise and fall entries differ beyond the "
                     "tolerance at a sampled point" % corner)
    else:
        g, rs, pred = rng.choice(cands)
        try:
            planted = plant_exchange(text, rs[0])
        except (CheckError, IndexError) as e:
            lines.append("BAD plant %s exchange: cannot plant %s %s %s_rising (%s)" % (corner, g[0], g[1], g[2], e))
        else:
            fails = [name(r) for r in rs if not pred[id(r)]]
            run("exchange", planted, pred, "%s %s %s_rising rise/fall exchanged must FAIL at %s only" % (
                g[0].split("__", 1)[1], g[1], g[2], ", ".join(fails)))
    return lines


# ---------------------------------------------------------------- the --old copies
def old_check(path, lg, results, real):
    """The known-wrong copy: its hold rise/fall exchanged.  Expected to fail at every
    sampled hold point where the Liberty's rise and fall entries differ beyond the
    tolerance (the entry of the sampled edge taken as the reference).  Its setup tables
    were made by an older characterization (before the constraint experiment's 3 ns
    phases), so setup points are reported, not judged.  Returns (ok, line)."""
    corner = lg.args[0].split("__", 1)[1]
    got = compare(path, results)
    rv = {id(r): ok for r, _, ok in real}
    expect, setups, other = [], [], []
    for r, lv, ok in got:
        if r["check"] == "setup":
            setups.append((r, lv, ok))
            continue
        oe = "fall" if r["edge"] == "rise" else "rise"
        mine = r["info"]["tabs"][(r["check"], r["edge"])][2][r["i"]][r["j"]]
        theirs = r["info"]["tabs"][(r["check"], oe)][2][r["i"]][r["j"]]
        (expect if not agrees(mine, theirs) else other).append((r, lv, ok))
    caught = [x for x in expect if not x[2]]
    missed = [x for x in expect if x[2]]
    sdiff = [x for x in setups if x[2] != rv.get(id(x[0]))]
    ok = bool(expect) and not missed
    fmt = lambda x: "%s sim=%.4f old=%.4f" % (name(x[0]), x[0]["sim"], x[1])  # noqa: E731
    txt = "%s old %s %s: caught %d of %d expected hold points" % (
        "ok" if ok else "BAD", os.path.basename(path), corner, len(caught), len(expect))
    txt += " (%s)" % "; ".join(fmt(x) for x in caught) if caught else ""
    if not expect:
        txt += ": nothing expected (no sampled hold point where rise and fall differ beyond the tolerance)"
    if missed:
        txt += "; NOT caught: " + "; ".join(fmt(x) for x in missed)
    txt += "; setup (reported): %d of %d agree" % (sum(1 for x in setups if x[2]), len(setups))
    if sdiff:
        txt += " (unlike the Liberty: %s)" % "; ".join(fmt(x) for x in sdiff)
    txt += "; other hold points %d, of which %d disagree" % (len(other), sum(1 for x in other if not x[2]))
    return ok, txt


# ---------------------------------------------------------------- main
def main():
    t_wall = time.time()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--template", required=True)
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--old", action="append", default=[],
                    help="a Liberty copy whose hold rise_constraint/fall_constraint are exchanged (a corner of a --lib)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--cell", action="append", help="short cell name: sample only these flip-flops (partial coverage)")
    ap.add_argument("--netdir")
    ap.add_argument("--rundir", help="run folder (default: build/<template>/conscheck in the repository)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--maxstep", type=float, default=5.0, help="maximum transient step, ps (5)")
    a = ap.parse_args()
    T = a.template
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not os.environ.get("PDK_ROOT") or not os.path.isfile(models):
        print("BAD input: %s" % ("PDK_ROOT is not set (the kit's models are read from $PDK_ROOT/sky130A)"
                                 if not os.environ.get("PDK_ROOT") else "no model library %s" % models))
        print("conscheck: 0 passed, 1 failed")
        return 2
    netdir = a.netdir or os.path.join(REPO, "build", T, "pex")
    rundir = os.path.abspath(a.rundir or os.path.join(REPO, "build", T, "conscheck"))
    print("seed %d (--seed %d reproduces this run)" % (a.seed, a.seed))
    try:
        libs = [(p,) + read_lib(p, "--lib") for p in a.lib]
        olds = [(p,) + read_lib(p, "--old") for p in a.old]
        corners = [c for _, _, _, c in libs]
        if len(set(corners)) != len(corners):
            raise CheckError("two --lib files of one corner: %s" % " ".join(corners))
        for p, _, _, c in olds:
            if c not in corners:
                raise CheckError("--old %s: corner %s is not a corner of a --lib" % (p, c))
        items = []
        for p, _, lg, corner in libs:
            its = sample(lg, corner, a.seed, a.cell)
            if not its:
                raise CheckError("%s: no flip-flop with setup_rising/hold_rising groups to sample" % p)
            items += its
    except CheckError as e:
        print("BAD input: %s" % e)
        print("conscheck: 0 passed, 1 failed")
        return 2
    if a.cell:
        print("only %s (--cell): coverage is partial" % " ".join(a.cell))
    for it in items:
        it["net"] = os.path.join(netdir, it["cell"] + ".spice")
    missing = sorted({it["net"] for it in items if not os.path.isfile(it["net"])})
    if missing:
        print("BAD input: no extracted netlist %s" % " ".join(missing))
        print("conscheck: 0 passed, 1 failed")
        return 2
    groups = {}
    for it in items:
        groups.setdefault((it["corner"], it["cell"], it["pin"]), []).append(it)
    for (corner, cell, pin), g in groups.items():
        print("sample %s %s %s: %s" % (corner, cell.split("__", 1)[1], pin, "; ".join(
            "%s %s %d,%d" % (it["check"], it["edge"], it["i"], it["j"]) for it in g)))
    cover_bad = []
    for p, _, lg, corner in libs:
        # coverage counted from the samples themselves: every flip-flop and constrained pin, and per
        # pin every (check, edge) and every table corner exactly once
        ffs = {c.args[0] for c in lg.find("cell") if c.find("ff") and (not a.cell or c.args[0].split("__", 1)[1] in a.cell)}
        pins = {(c, q) for (k, c, q) in groups if k == corner}
        want = {(c.args[0], q) for c in lg.find("cell") if c.args[0] in ffs for q in cell_info(lg, c)["cpins"]}
        for (k, c, q), g in groups.items():
            if k != corner:
                continue
            ce = sorted((it["check"], it["edge"]) for it in g)
            tc = sorted(table_corner(it) for it in g)
            if ce != sorted(COMBOS) or tc != sorted(itertools.product(("first", "last"), repeat=2)):
                cover_bad.append("%s %s %s: %s" % (corner, c, q, "; ".join(
                    "%s %s %d,%d" % (x["check"], x["edge"], x["i"], x["j"]) for x in g)))
        if {c for c, _ in pins} != ffs or pins != want:
            cover_bad.append("%s: sampled %s, want %s" % (corner, sorted(pins), sorted(want)))
        print("coverage %s: %d flip-flops, %d constrained pins, %d samples (per pin: setup and hold, rise and "
              "fall, and the four table corners, each once)" % (corner, len(ffs), len(pins),
                                                                  sum(len(g) for (k, _, _), g in groups.items() if k == corner)))
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(rundir, "w%d" % k))   # one run folder per worker
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(simulate, g, slots, a.maxstep) for g in groups.values()]
        for g, fu in zip(groups.values(), futs):
            try:
                fu.result()
            except Exception as e:  # a deck or parse error is a failed simulation, not a crash
                for it in g:
                    it.update(sim=None, note="error: %s: %s" % (type(e).__name__, e), how="")
    n_ok = n_bad = 0

    def say(line):
        nonlocal n_ok, n_bad
        print(line)
        if line.startswith("ok "):
            n_ok += 1
        elif line.startswith("BAD "):
            n_bad += 1
    n_cmp = n_floor = 0
    for x in cover_bad:
        say("BAD coverage %s" % x)
    for p, text, lg, corner in libs:
        for it in items:
            if it["corner"] == corner and it["sim"] is None:
                say("BAD  %s sim=FAILED lib=%.4f (%s; %s)" % (name(it), it["lib"], it["how"], it["note"]))
        try:
            real = compare(p, items)
        except CheckError as e:
            say("BAD %s: %s" % (corner, e))
            continue
        for r, lv, ok in real:
            n_cmp += 1
            floor = REL * abs(r["sim"]) < FLOOR
            n_floor += floor
            say("%s %s sim=%.4f lib=%.4f diff=%+.4f tol %.4f (%s) (slews clk %g pin %g ns, %s, %s)" % (
                "ok " if ok else "BAD", name(r), r["sim"], lv, r["sim"] - lv, tolerance(r["sim"]),
                "floor" if floor else "10 %", r["sc"], r["sd"], r["note"], r["how"]))
        for line in plants(p, text, corner, items, real, a.seed, os.path.join(rundir, "plants")):
            say(line)
        for op, _, og, oc in olds:
            if oc != corner:
                continue
            try:
                ok, line = old_check(op, og, items, real)
            except CheckError as e:
                print("conscheck: --old %s: %s" % (op, e))
                ok, line = False, "BAD old %s %s: error of the check: %s" % (os.path.basename(op), oc, e)
            say(line)
    if n_cmp == 0:
        say("BAD nothing compared")
    ru_s, ru_c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print("conscheck: %d comparison(s), %d under the 10 ps floor (|sim| < %.1f ns), %d of %d simulations failed; "
          "cpu %.1f s (ngspice %.1f s), wall %.1f s, %d job(s)" % (
              n_cmp, n_floor, FLOOR / REL, sum(it["sim"] is None for it in items), len(items),
              ru_s.ru_utime + ru_s.ru_stime + ru_c.ru_utime + ru_c.ru_stime, ru_c.ru_utime + ru_c.ru_stime,
              time.time() - t_wall, max(1, a.jobs)))
    print("conscheck: %d passed, %d failed" % (n_ok, n_bad))
    return 1 if n_bad else 0


if __name__ == "__main__":
    sys.exit(main())
