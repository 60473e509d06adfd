#!/usr/bin/env python3
"""Independent setup/hold bench: every constraint table of every flip-flop, at its four
corner points, in each state of the other data pins, simulated and compared with the
Liberty (python3 stdlib only).

Shares no code with char/: the deck is plain SPICE text written here, run by the
ngspice program (`ngspice -b`, a .spiceinit with the kit's settings beside it);
the Liberty is read with versatrack/io/liberty.py.  Liberty meaning checked: in a
hold_rising/setup_rising group of a constrained pin, rise_constraint belongs to a
RISING pin and fall_constraint to a FALLING pin (hold rise: the pin was 0 at the edge,
the edge captured that, the pin rises late).  Constraint = smallest offset (CLK 50 % to
pin 50 %; setup: pin change before the edge, hold: after it) at which clock-to-Q of the
right value is at most 1.10 x its reference (pin settled long before) and Q ends at the
right rail.

States: for a constrained pin, every assignment of the cell's other inputs with clear
and preset inactive in which the pin decides next_state (saffscan_x1: D with SCD 0 and
1, SCE 0; SCD with D 0 and 1, SCE 1; SCE with D 0, SCD 1 and with D 1, SCD 0, where
SCE rising captures 0).  The table of a state is the group whose `when` holds in it;
a pin without conditional groups has one table for every state (the unconditioned one).

Coverage (every run, per Liberty corner): every flip-flop, constrained pin, state,
check (setup, hold), edge (rise, fall) and the four table corners (first and last
index of both axes): 16 points a pin and state.

Pass rule: |sim - lib| <= max(10 % of |sim|, 10 ps) (the simulated value is the
reference: taken of the Liberty value, a table 11 % high would pass while 9.1 % low
fails).  A sign error fails by the same rule: opposite signs differ by |sim| + |lib|,
which exceeds 10 % of |sim|, and 10 ps unless |sim| + |lib| <= 10 ps.  For a Liberty
value the passing sims form one interval (a, b] (window()): the check runs the
experiment at the offsets a and b; it agrees when the run at b captures within the
limit (sim <= b: not optimistic beyond the rule) and the run at a does not (sim > a:
not pessimistic beyond it).  Two runs a point and one reference per (CLK slew,
level of the pin at the edge) of a pin and state, by count; no search.
Why a 10 ps floor: the two benches differ in their time steps and searches.  This
deck: trtol 1 and a 20 ps maximum step; its searched results lay within 3.9 ps of those
with a fixed 5 ps step at ngspice's default trtol (16 points, saffsym_x1 hd ss, --measure,
a third of the CPU), which moved by at most 0.7 ps from 5 ps to 1 ps (20 points: saffsym_x1
hd and hv ss, saffscan_x1 hv tt).  The characterization: trtol 1 and a 100 ps maximum step,
within 1.7 ps of a fixed 5 ps step by its own measurement, a search to 1.95 ps.  Together
at most about 8 ps; the floor is 10 ps.

--measure: instead of the two runs, a search of each point to RES = 1 ps (regula falsi
with the Illinois rule around the Liberty value, the full range where that bracket does
not hold); prints each simulated value beside the table's (a developer's command: the
largest differences of a Liberty).

Plants (every run, per Liberty corner): one seeded point with |lib| >= 0.15 ns is
searched (as --measure); copies of the Liberty file written to the run folder, each
edited as text at that entry: sim x1.11, x0.89 and -sim must fail at that entry and
nowhere else, x1.09 and x0.91 must pass; and one copy with the rise and fall tables of
a group exchanged must fail wherever the exchanged entry's window does not meet the
simulated interval of the real entry, the rest keeping its verdicts.  Each copy goes
through the same reader, lookup and comparison (compare()); runs at offsets the real
check did not make are simulated.
--old COPY: a Liberty copy that must fail: its entries are judged with the same
results; an entry whose window does not meet the simulated interval of the real entry
fails (a catch), an entry equal to the real one has the real verdict, others are
counted as not determined (no runs are made for them).  It must be caught at least once
per corner; the catches are listed by cell, pin, state and check.

usage: python3 -m versatrack.checks.conscheck --template hd --lib L1.lib [--lib L2.lib ...] [--old O1.lib ...]
                    [--seed N] [--netdir build/hd/pex] [--rundir DIR] [--jobs N] [--cell C]
                    [--measure]
Prints the seed, one 'ok'/'BAD' line per point, plant and --old copy, the counts of
points, runs and CPU, and a closing line; exit 1 on any BAD line or failed simulation,
2 on a missing or unreadable input or nothing to check."""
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
from versatrack import REPO  # noqa: E402
from versatrack.io import liberty  # noqa: E402
from versatrack.sim.benchio import run_ngspice  # noqa: E402
from versatrack.io.spice import ports  # noqa: E402

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
Q_LOAD, OTHER_LOAD = 0.0037, 0.0005      # pF
DEGRADE = 1.10                           # violation_delay_degrade_pct 10
REL, FLOOR = 0.10, 0.010                 # pass rule: 10 % of |sim|, at least 10 ps (ns)
RES = 0.001                              # ns: a search stops at this bracket width; the middle is reported
BRACKET_REL, BRACKET_ABS = 0.25, 0.030   # a search's first bracket: lib +- max(25 %, 30 ps)
TAIL = 1.5                               # ns after the last CLK or pin ramp: Q (3.7 fF) settles in under 1 ns
PLANT_MIN = 0.15                         # ns: a planted entry's |lib| (its x1.09/x0.91 copies pass by 1.5 ps or more)
COMBOS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


# an error of the check itself (missing input, unreadable file, missing table); the Liberty
# reader's own errors are of the same class
CheckError = liberty.LibertyError


# ---------------------------------------------------------------- pass rule
def tolerance(sim):
    return max(REL * abs(sim), FLOOR)


def agrees(sim, lib):
    """THE pass rule (ns): |sim - lib| <= max(10 % of |sim|, 10 ps)."""
    return abs(sim - lib) <= tolerance(sim)


def window(lib):
    """(a, b): the simulated values that agree with `lib` are the interval a < sim <= b
    (to 1e-7 ns; sim - lib - tolerance(sim) rises with sim, lib - sim - tolerance(sim)
    falls, so each end is one crossing, found by halving)."""
    def edge(sign):
        inside, out = lib, lib + sign * (2 * abs(lib) + 2 * FLOOR)
        while abs(out - inside) > 1e-7:
            mid = (inside + out) / 2
            inside, out = (mid, out) if agrees(mid, lib) else (inside, mid)
        return inside
    return edge(-1) - 1e-7, edge(+1)


# ---------------------------------------------------------------- Liberty side
# a flip-flop's description as the Liberty gives it (versatrack.io.liberty: ff_of,
# constrained_pins, states_of, cell_info)
ff_of, constrained_pins, states_of, cell_info = liberty.ff_of, liberty.constrained_pins, liberty.states_of, liberty.cell_info


def state_label(env):
    return "&".join(("" if v else "!") + k for k, v in env.items()) or "-"


def holds(when, env):
    """Whether a `when` holds in env, a state that gives every variable it names."""
    unknown = sorted(liberty.bvars(liberty.parse_bool(when)) - set(env))
    if unknown:
        raise CheckError("when %s: %s is not an input of the state" % (when, ",".join(unknown)))
    return liberty.holds(when, env)


def state_group(f, pin, tt, env):
    """The timing group of `pin` (timing_type tt, related the clock) that a state uses:
    the conditional group whose `when` holds (exactly one), or the unconditioned one
    when the pin has no conditional group of that type."""
    gs = [t for t in f["pins"][pin].find("timing")
          if t.attrs.get("timing_type") == tt and t.attrs.get("related_pin") == f["clk"]]
    cond = [t for t in gs if "when" in t.attrs]
    if cond:
        hit = [t for t in cond if holds(t.attrs["when"], env)]
        if len(hit) != 1:
            raise CheckError("%s %s %s: %d conditional groups hold in state %s" % (
                f["cell"], pin, tt, len(hit), state_label(env)))
        return hit[0]
    plain = [t for t in gs if "when" not in t.attrs]
    if len(plain) != 1:
        raise CheckError("%s %s: %d unconditioned %s groups" % (f["cell"], pin, len(plain), tt))
    return plain[0]


def tables(lg, g):
    """{edge: (clk index, pin index, rows [clk][pin], transposed)} of a constraint group."""
    out = {}
    for e in ("rise", "fall"):
        cg = g.find(e + "_constraint")
        if not cg:
            continue
        i1, i2, rows = liberty.table(cg[0])
        tpl = lg.find("lu_table_template", cg[0].args[0])
        v1 = tpl[0].attrs.get("variable_1") if tpl else "related_pin_transition"
        tr = v1 == "constrained_pin_transition"      # stored the other way round: make [clk][pin]
        if tr:
            i1, i2, rows = i2, i1, [list(r) for r in zip(*rows)]
        out[e] = (i1, i2, rows, tr)
    return out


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
    return "%s %s [%s] %s %s %s %d,%d" % (it["short"], it["pin"], it["state"], it["corner"], it["check"],
                                          it["edge"], it["i"], it["j"])


def points(lg, corner, only=None):
    """Every point to check of one Liberty corner: flip-flop, constrained pin, state,
    (check, edge) and table corner."""
    items = []
    for cg in sorted((c for c in lg.find("cell") if c.find("ff")), key=lambda c: c.args[0]):
        full = cg.args[0]
        short = full.split("__", 1)[1]
        if only and short not in only:
            continue
        f = ff_of(cg)
        for pin in constrained_pins(cg, f["clk"]):
            for env in states_of(f, pin):
                for check, edge in COMBOS:
                    tabs = tables(lg, state_group(f, pin, check + "_rising", env))
                    if edge not in tabs:
                        raise CheckError("%s %s [%s] has no %s_rising %s_constraint" % (full, pin, state_label(env), check, edge))
                    i1, i2, rows, _ = tabs[edge]
                    for i, j in ((0, 0), (0, len(i2) - 1), (len(i1) - 1, 0), (len(i1) - 1, len(i2) - 1)):
                        items.append(dict(lg=lg, f=f, cell=full, short=short, pin=pin, env=env, state=state_label(env),
                                          corner=corner, check=check, edge=edge, i=i, j=j, sc=i1[i], sd=i2[j],
                                          sdmax=max(i2), lib=rows[i][j]))
    return items


def key(it):
    return (it["corner"], it["cell"], it["pin"], it["state"], it["check"], it["edge"], it["i"], it["j"])


def lookup(lib_path, items):
    """THE lookup: the Liberty value of every point in a file (a copy is read afresh:
    cell, pin, the state's group, table and index).  Returns {key: value}."""
    _, lg, corner = read_lib(lib_path, "Liberty")
    out = {}
    for it in items:
        if it["corner"] != corner:
            continue
        cg = lg.find("cell", it["cell"])
        if not cg or not cg[0].find("ff"):
            raise CheckError("%s: no flip-flop %s" % (lib_path, it["cell"]))
        f = ff_of(cg[0])
        tabs = tables(lg, state_group(f, it["pin"], it["check"] + "_rising", it["env"]))
        if it["edge"] not in tabs:
            raise CheckError("%s: %s has no table" % (lib_path, name(it)))
        i1, i2, rows, _ = tabs[it["edge"]]
        try:
            sc, sd, lv = i1[it["i"]], i2[it["j"]], rows[it["i"]][it["j"]]
        except IndexError:
            raise CheckError("%s: %s has no table point %d,%d" % (lib_path, name(it), it["i"], it["j"]))
        if not (math.isclose(sc, it["sc"], rel_tol=1e-9) and math.isclose(sd, it["sd"], rel_tol=1e-9)):
            raise CheckError("%s: %s is at slews %g/%g, checked at %g/%g" % (lib_path, name(it), sc, sd, it["sc"], it["sd"]))
        out[key(it)] = lv
    if not out:
        raise CheckError("%s: no point of corner %s to compare" % (lib_path, corner))
    return out


def off_key(x):
    return round(x, 7)


def verdict(it, lv, runs):
    """(ok, text) of one point with Liberty value lv from the runs made so far
    (runs: {(key, offset): pass}); None when a needed run was not made."""
    a, b = window(lv)
    pb, pa = runs.get((key(it), off_key(b))), runs.get((key(it), off_key(a)))
    if pb is None or pa is None:
        return None
    if pa and not pb:
        return False, "passes at %.4f but not at %.4f: not monotone" % (a, b)
    if not pb:
        return False, "optimistic: the run at %.4f (the window's upper end) fails" % b
    if pa:
        return False, "pessimistic: the run at %.4f (the window's lower end) passes" % a
    return True, "sim in %.4f..%.4f" % (a, b)


def compare(lib_path, items, runs):
    """THE comparison: read the file, look up every point, judge it by the runs made.
    Returns ([(item, lib value, ok, text)], needed runs [(item, offset)])."""
    vals = lookup(lib_path, items)
    rows, need = [], []
    for it in items:
        k = key(it)
        if k not in vals:
            continue
        lv = vals[k]
        v = verdict(it, lv, runs)
        if v is None:
            for x in window(lv):
                if (k, off_key(x)) not in runs:
                    need.append((it, off_key(x)))
            continue
        rows.append((it, lv, v[0], v[1]))
    return rows, need


# ---------------------------------------------------------------- the deck
def level(it):
    """(the pin's level at the measured edge, the value the edge captures)."""
    before, after = (0, 1) if it["edge"] == "rise" else (1, 0)
    lvl = before if it["check"] == "hold" else after      # hold: the level before the late change
    return lvl, int(liberty.evaluate(it["f"]["ns"], dict(it["env"], **{it["pin"]: lvl})))


def timeline(lg, sc, scmin, sdmax):
    """Waveform times (ns) shared by every run of one pin, state and CLK slew: a fast
    storing CLK pulse (the table's first CLK slew; Q takes the value opposite to the
    captured one), 1 ns high; the pin's fast move to its level at the edge at tA (a
    setup run's pin stays at the other level until its trial ramp); the measured CLK
    edge at t2, 0.5 ns clear of the earliest ramp of the full range searched (-w..w,
    w = 1.5 ns + half the CLK and the slowest pin ramp of the table): a low phase of
    4.7 ns and more, longer than the characterization's 3 ns."""
    rc = liberty.full_ramp(lg, sc, "rise")
    fast = liberty.full_ramp(lg, scmin, "rise")
    rdmax = max(liberty.full_ramp(lg, sdmax, e) for e in ("rise", "fall"))
    w = 1.5 + (rc + rdmax) / 2
    t1 = 0.3 + fast
    tf = t1 + fast + 1.0
    tA = tf + fast + 0.2
    t2 = tA + fast / 2 + 0.5 + max(rdmax / 2 + w, rc / 2)
    return dict(rc=rc, fast=fast, w=w, t1=t1, tf=tf, tA=tA, t2=t2)


def full_range(lg, it):
    tl = timeline(lg, it["sc"], it["scmin"], it["sdmax"])
    return -tl["w"], tl["w"]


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
    max(2 %, 2 ps) from it towards the side it left open."""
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
    L += run("offn", "S%d TRIAL" % k)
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
          "if $gotlo eq 0"] + run("%.6f" % lo, "S%d LO" % k) + ["destroy all", "end", "if $gothi eq 0"] + \
        run("%.6f" % hi, "S%d HI" % k) + ["destroy all", "end", "echo S%d RESULT $lo $hi" % k]
    return L


def deck(lg, group, net, trials, searches, maxstep):
    """SPICE text of one pin and state in one ngspice process: the reference runs (one
    per CLK slew and pin level at the edge that a trial or search needs), the trials
    [(item, offset)] and the searches [(item, lo, hi)].  Each run alters only the CLK and
    pin waveforms (model load is 3 s)."""
    it0 = group[0]
    f, cname, pin = it0["f"], it0["cell"], it0["pin"]
    vdd = float(lg.attrs["nom_voltage"])
    temp = float(lg.attrs["nom_temperature"])
    sec = lg.args[0].split("__", 1)[1].split("_")[0]
    assert sec in SECTIONS, sec
    vh = vdd / 2
    P = ports(net, cname)
    sup = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    c, dn, qn = f["clk"].lower(), pin.lower(), f["q"].lower()
    L = ["* conscheck %s %s %s [%s]" % (cname, lg.args[0], pin, it0["state"]),
         ".lib %s %s" % (os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice"), sec),
         ".include %s" % os.path.abspath(net),
         # default accuracy misreads delays by ~10 %; explicit maximum step in each tran below;
         # trtol 1 lets the step follow the waveform (module docstring: within 3.9 ps of a fixed
         # 5 ps step at ngspice's default trtol, at a third of the CPU)
         # KLU: the same results as the default solver to every printed digit, 30-50 % less CPU
         ".option method=gear reltol=1e-5 trtol=1 klu",
         ".temp %g" % temp,
         "Xdut %s %s" % (" ".join(sup.get(p, p.lower()) for p in P), cname),
         "Vvdd vdd 0 %g" % vdd]
    for o in f["outs"]:
        L.append("C%s %s 0 %gp" % (o.lower(), o.lower(), Q_LOAD if o == f["q"] else OTHER_LOAD))
    for p in f["ins"]:
        if p not in (f["clk"], pin):
            L.append("V%s %s 0 DC %g" % (p.lower(), p.lower(), vdd if it0["env"][p] else 0.0))
    L.append("V%s %s 0 PWL(0 0 1 0 2 0 3 0 4 0 5 0 6 0)" % (c, c))
    L.append("V%s %s 0 PWL(0 0 1 0 2 0 3 0 4 0)" % (dn, dn))
    C = [".control", "save v(%s) v(%s) v(%s)" % (c, dn, qn)]
    metas = {"refs": {}, "trials": [], "searches": [], "vdd": vdd}

    def clock(tl):
        cpts = [0, 0, tl["t1"] - tl["fast"] / 2, 0, tl["t1"] + tl["fast"] / 2, vdd, tl["tf"] - tl["fast"] / 2, vdd,
                tl["tf"] + tl["fast"] / 2, 0, tl["t2"] - tl["rc"] / 2, 0, tl["t2"] + tl["rc"] / 2, vdd]
        return " ".join("%.12g" % (x * 1e-9) if m % 2 == 0 else "%g" % x for m, x in enumerate(cpts))

    def run(it, tl, setup, rd, offexpr, tag, tstop, lvl, cap, lim):
        """Control lines of one run at offset `offexpr` (an ngspice expression, ns)."""
        lv, nl = (vdd, 0.0) if lvl else (0.0, vdd)
        if setup:
            pts = [0, nl, 0.1e-9, nl, 0.2e-9, nl, "E1", nl, "E2", lv]
            sgn = "-"
        else:
            pts = [0, nl, (tl["tA"] - tl["fast"] / 2) * 1e-9, nl, (tl["tA"] + tl["fast"] / 2) * 1e-9, lv, "E1", lv, "E2", nl]
            sgn = "+"
        pwl = " ".join({"E1": "$&e1", "E2": "$&e2"}.get(x, x) if isinstance(x, str) else "%.12g" % x for x in pts)
        qt = vdd if cap else 0.0
        return ["let off = %s" % offexpr,
                "let e1 = (%.6f %s off - %.6f) * 1e-9" % (tl["t2"], sgn, rd / 2),
                "let e2 = (%.6f %s off + %.6f) * 1e-9" % (tl["t2"], sgn, rd / 2),
                "alter v%s pwl = [ %s ]" % (c, clock(tl)),
                "alter v%s pwl = [ %s ]" % (dn, pwl),
                "tran %gp %.6fn 0 %gp" % (maxstep, tstop, maxstep),
                "let dly = 1",               # stays 1 s (infinitely late) if Q never crosses
                "meas tran dly trig v(%s) val=%g rise=1 td=%.6fn targ v(%s) val=%g %s=last td=%.6fn"
                % (c, vh, tl["tA"], qn, vh, "rise" if cap else "fall", tl["tA"]),
                "let qpre = -1",
                "meas tran qpre find v(%s) at=%.6fn" % (qn, tl["t2"] - tl["rc"] / 2),
                "let qend = v(%s)[length(v(%s)) - 1]" % (qn, qn),
                "let qok = 0",
                "if abs(qend - %g) lt %g" % (qt, 0.1 * vdd), "let qok = 1", "end",
                "set lim = \"%s\"" % lim,
                "let ok = 0",
                "if dly le $lim", "let ok = qok", "end",
                "echo %s $&off $&dly $&qpre $&qend $&ok" % tag]

    def ref_of(it):
        lvl, cap = level(it)
        rk = (it["sc"], lvl)
        if rk not in metas["refs"]:
            n = len(metas["refs"])
            tl = timeline(lg, it["sc"], it["scmin"], it["sdmax"])
            # the pin moves to its level at tA (fast) and stays: the reference
            C.extend(run(it, tl, False, tl["fast"], "%.6f" % (tl["t2"] + 10.0), "R%d" % n,
                         tl["t2"] + tl["rc"] / 2 + TAIL, lvl, cap, "1"))
            C.extend(["let lim%d = %g * dly" % (n, DEGRADE), "set lim%d = \"$&lim%d\"" % (n, n), "destroy all"])
            metas["refs"][rk] = dict(n=n, lvl=lvl, cap=cap, sc=it["sc"])
        return metas["refs"][rk]

    for it, off in trials:
        r = ref_of(it)
        tl = timeline(lg, it["sc"], it["scmin"], it["sdmax"])
        rd = liberty.full_ramp(lg, it["sd"], it["edge"])
        setup = it["check"] == "setup"
        end = tl["t2"] + (-off if setup else off) + rd / 2
        tstop = max(end, tl["t2"] + tl["rc"] / 2) + TAIL
        n = len(metas["trials"])
        C.extend(run(it, tl, setup, rd, "%.7f" % off, "T%d" % n, tstop, r["lvl"], r["cap"], "$lim%d" % r["n"]))
        C.append("destroy all")
        metas["trials"].append(dict(it=it, off=off, ref=r))
    for it, lo, hi in searches:
        r = ref_of(it)
        tl = timeline(lg, it["sc"], it["scmin"], it["sdmax"])
        rd = liberty.full_ramp(lg, it["sd"], it["edge"])
        setup = it["check"] == "setup"
        b = -lo if setup else hi
        tstop = max(tl["t2"] + b + rd / 2, tl["t2"] + tl["rc"] / 2) + TAIL
        k = len(metas["searches"])
        C.extend(["set lim = $lim%d" % r["n"]])
        C.extend(search(k, lo, hi, nmax(lo, hi),
                        lambda offexpr, tag, it=it, tl=tl, setup=setup, rd=rd, tstop=tstop, r=r:
                        run(it, tl, setup, rd, offexpr, tag, tstop, r["lvl"], r["cap"], "$lim%d" % r["n"])))
        metas["searches"].append(dict(it=it, lo=lo, hi=hi, nmax=nmax(lo, hi), ref=r))
    return L + C + [".endc", ".end"], metas


_F = r"(\S+)"


def parse_runs(out, metas):
    """Reference clock-to-Q per reference, the verdict of every trial and the result of
    every search, each run checked here again (Q held the other value before the edge;
    the reference captured).  Returns (refs {n: ns}, trials [(meta, pass)], searches
    [(meta, sim or None, note)], errors [text])."""
    vdd = metas["vdd"]
    tol = 0.1 * vdd
    errs, refs = [], {}
    for r in metas["refs"].values():
        m = re.search(r"(?m)^R%d %s %s %s %s %s\s*$" % ((r["n"],) + (_F,) * 5), out)
        if not m:
            errs.append("reference %d (CLK slew %g, level %d) missing" % (r["n"], r["sc"], r["lvl"]))
            continue
        off, dly, qpre, qend, ok = (float(x) for x in m.groups())
        want_pre = 0.0 if r["cap"] else vdd
        if abs(qpre - want_pre) > tol or abs(qend - (vdd - want_pre)) > tol or dly >= 1e-6:
            errs.append("reference %d (CLK slew %g, level %d) did not capture (Q %.3f -> %.3f V, %g s)" % (
                r["n"], r["sc"], r["lvl"], qpre, qend, dly))
            continue
        refs[r["n"]] = dly * 1e9
    res = []
    for n, t in enumerate(metas["trials"]):
        m = re.search(r"(?m)^T%d %s %s %s %s %s\s*$" % ((n,) + (_F,) * 5), out)
        if not m or t["ref"]["n"] not in refs:
            errs.append("%s offset %.4f: run missing" % (name(t["it"]), t["off"]))
            continue
        off, dly, qpre, qend, ok = (float(x) for x in m.groups())
        want_pre = 0.0 if t["ref"]["cap"] else vdd
        if abs(qpre - want_pre) > tol:
            errs.append("%s offset %.4f: Q before the edge %.3f V, wanted %.3f" % (name(t["it"]), off, qpre, want_pre))
            continue
        res.append((t, ok == 1))
    sres = []
    for k, s in enumerate(metas["searches"]):
        rows, trials = {}, []
        for m in re.finditer(r"(?m)^S%d (TRIAL|LO|HI) %s %s %s %s %s\s*$" % ((k,) + (_F,) * 5), out):
            v = [float(x) for x in m.groups()[1:]]
            (trials if m.group(1) == "TRIAL" else rows.setdefault(m.group(1), [])).append(v)
        rr = re.search(r"(?m)^S%d RESULT (\S+) (\S+)" % k, out)
        if not rr or len(trials) > s["nmax"] or s["ref"]["n"] not in refs:
            sres.append((s, None, "search output incomplete"))
            continue
        want_pre = 0.0 if s["ref"]["cap"] else vdd
        bad = [v for v in trials + sum(rows.values(), []) if abs(v[2] - want_pre) > tol]
        if bad:
            sres.append((s, None, "offset %.4f: Q before the edge %.3f V" % (bad[0][0], bad[0][2])))
            continue
        lo, hi = float(rr.group(1)), float(rr.group(2))
        lo_ok = any(t[4] == 0 and abs(t[0] - lo) < 1e-6 for t in trials) or ("LO" in rows and rows["LO"][0][4] == 0)
        hi_ok = any(t[4] == 1 and abs(t[0] - hi) < 1e-6 for t in trials) or ("HI" in rows and rows["HI"][0][4] == 1)
        if not (lo_ok and hi_ok):
            sres.append((s, None, "range %.4f..%.4f ns not bracketed" % (s["lo"], s["hi"])))
        elif hi - lo > RES * 1.01:
            sres.append((s, None, "search ended %.4f..%.4f ns, wider than RES" % (lo, hi)))
        else:
            sres.append((s, (lo + hi) / 2, "ref %.4f ns, %d runs" % (refs[s["ref"]["n"]], len(trials) + len(rows))))
    return refs, res, sres, errs


def simulate(lg, group, net, trials, searches, slots, maxstep, tag):
    """Run one pin and state's trials and searches in one ngspice process; a search
    whose bracket did not hold is repeated over the full range."""
    lines, metas = deck(lg, group, net, trials, searches, maxstep)
    out, log = run_ngspice(slots, tag, "\n".join(lines) + "\n")
    refs, res, sres, errs = parse_runs(out, metas)
    again = [(s["it"],) + full_range(lg, s["it"]) for s, sim, note in sres if sim is None and "not bracketed" in note]
    if again:
        lines, m2 = deck(lg, group, net, [], again, maxstep)
        out2, log = run_ngspice(slots, tag + "_full", "\n".join(lines) + "\n")
        _, _, s2, e2 = parse_runs(out2, m2)
        done = {id(s["it"]): (s, sim, note) for s, sim, note in s2}
        sres = [done.get(id(s["it"]), (s, sim, note)) if sim is None else (s, sim, note) for s, sim, note in sres]
        errs += e2
    return dict(refs=refs, trials=res, searches=sres, errors=["%s (%s)" % (e, log) for e in errs],
                nruns=len(metas["trials"]) + len(metas["refs"]))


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
    """(start, end) of the values ( ... ) body of a point's table in the text: the
    timing group that state_group() picks for the point's state."""
    a, b = _group(text, 0, len(text), "cell", it["cell"])
    a, b = _group(text, a, b, "pin", it["pin"])
    tt = it["check"] + "_rising"
    cond, plain = [], []
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text[a:b]):
        ta, tb = a + m.end(), _block_end(text, a + m.end() - 1)
        body = text[ta:tb]
        if re.search(r"\btiming_type\s*:\s*\"?%s\"?\s*;" % tt, body) and \
                re.search(r'\brelated_pin\s*:\s*"?%s"?\s*;' % re.escape(it["f"]["clk"]), body):
            w = re.search(r'\bwhen\s*:\s*"([^"]*)"\s*;', body)
            (cond if w else plain).append((ta, tb, w.group(1) if w else None))
    hit = [x for x in cond if holds(x[2], it["env"])] if cond else plain
    if len(hit) != 1:
        raise CheckError("%s: %d %s groups for its state in the text" % (name(it), len(hit), tt))
    ta, tb, _ = hit[0]
    ga, gb = _group(text, ta, tb, "%s_constraint" % (edge or it["edge"]), None)
    m2 = re.compile(r"\bvalues\s*\((.*?)\)\s*;", re.S).search(text, ga, gb)
    if not m2:
        raise CheckError("no values in %s" % name(it))
    return m2.start(1), m2.end(1)


def entry_span(text, it):
    """(start, end) of a point's entry (its number) in the text."""
    a, b = values_span(text, it)
    tr = tables(it["lg"], state_group(it["f"], it["pin"], it["check"] + "_rising", it["env"]))[it["edge"]][3]
    r, col = (it["j"], it["i"]) if tr else (it["i"], it["j"])
    rows = list(re.finditer(r'"([^"]*)"', text[a:b]))
    nums = list(_NUM.finditer(rows[r].group(1)))
    base = a + rows[r].start(1)
    return base + nums[col].start(), base + nums[col].end()


def plant_value(text, it, value):
    s, e = entry_span(text, it)
    return text[:s] + "%.9g" % value + text[e:]


def plant_exchange(text, it):
    """The rise_constraint and fall_constraint values of the point's group exchanged."""
    (ra, rb), (fa, fb) = values_span(text, it, "rise"), values_span(text, it, "fall")
    rv, fv = text[ra:rb], text[fa:fb]
    if ra < fa:
        return text[:ra] + fv + text[rb:fa] + rv + text[fb:]
    return text[:fa] + rv + text[fb:ra] + fv + text[rb:]


def verified(it, lv, runs):
    """(a, b) with a < sim <= b known from the runs at lv's window, or None."""
    v = verdict(it, lv, runs)
    if v is None or not v[0]:
        return None
    return window(lv)


def determined(it, lv_real, lv_other, runs):
    """Verdict of another Liberty value at a point, from the real value's runs alone:
    False when the other value's window does not meet the interval the real runs
    established (a catch), the real verdict when the values are equal, else None."""
    if lv_other == lv_real:
        v = verdict(it, lv_real, runs)
        return None if v is None else v[0]
    known = verified(it, lv_real, runs)
    if known is None:
        return None
    a, b = window(lv_other)
    return False if (b <= known[0] or a >= known[1]) else None


class Sim:
    """The runs of one check: made by pin and state in parallel workers, kept for every
    comparison (the real file, its plants, the old copies)."""
    def __init__(self, groups, nets, slots, maxstep, jobs):
        self.groups, self.nets, self.slots, self.maxstep, self.jobs = groups, nets, slots, maxstep, jobs
        self.runs, self.sims, self.errors, self.nruns, self.nsearch = {}, {}, [], 0, 0
        self.refs = {}

    def make(self, trials=(), searches=()):
        """Simulate the trials [(item, offset)] and searches [item] not made yet."""
        by = {}
        for it, off in trials:
            if (key(it), off) not in self.runs:
                by.setdefault(gkey(it), ([], []))[0].append((it, off))
        for it in searches:
            if key(it) not in self.sims:
                by.setdefault(gkey(it), ([], []))[1].append((it,) + bracket(it))
        if not by:
            return
        calls = len(self.refs)
        with cf.ThreadPoolExecutor(max_workers=max(1, self.jobs)) as ex:
            futs = {}
            for gk, (tr, se) in by.items():
                self.refs[gk] = self.refs.get(gk, 0) + 1
                lg = self.groups[gk][0]["lg"]
                tag = "%s_%s_%s_%s_%d" % (gk[0], gk[1].split("__", 1)[1], gk[2], re.sub(r"\W", "", gk[3].replace("!", "n")),
                                          self.refs[gk] + calls)
                futs[gk] = ex.submit(simulate, lg, self.groups[gk], self.nets[gk[1]], tr, se, self.slots, self.maxstep, tag)
            for gk, fu in futs.items():
                try:
                    r = fu.result()
                except Exception as e:  # a deck or parse error is a failed simulation, not a crash
                    self.errors.append("%s %s [%s] %s: %s: %s" % (gk[1], gk[2], gk[3], gk[0], type(e).__name__, e))
                    continue
                self.errors += r["errors"]
                self.nruns += r["nruns"]
                for t, ok in r["trials"]:
                    self.runs[(key(t["it"]), t["off"])] = ok
                for s, sim, note in r["searches"]:
                    self.nsearch += 1
                    self.sims[key(s["it"])] = (sim, note)


def gkey(it):
    return (it["corner"], it["cell"], it["pin"], it["state"])


def judge_plant(real, planted, want, unjudged=()):
    """Verdicts of a plant against the real check's: `want` maps the planted points'
    keys to the verdict they must have; every other point must keep its real verdict
    (those in `unjudged` are not judged).  Returns a list of complaints."""
    rv = {key(r): ok for r, _, ok, _ in real}
    bad, seen = [], set()
    for r, lv, ok, txt in planted:
        k = key(r)
        seen.add(k)
        if k in want:
            if ok != want[k]:
                bad.append("%s lib=%.4f %s (%s; want %s)" % (name(r), lv, "pass" if ok else "FAIL", txt,
                                                             "pass" if want[k] else "FAIL"))
        elif k not in unjudged and ok != rv.get(k):
            bad.append("%s lib=%.4f %s, real check %s" % (name(r), lv, "pass" if ok else "FAIL",
                                                         "pass" if rv.get(k) else "FAIL"))
    bad += ["%s not compared" % name(r) for r, _, _, _ in real if key(r) not in seen]
    return bad


def plant_point(items, corner, seed):
    """The seeded point of a corner that the plants edit (|lib| >= PLANT_MIN), or None."""
    rng = random.Random("%d:%s:plant" % (seed, corner))
    cand = [it for it in items if it["corner"] == corner and abs(it["lib"]) >= PLANT_MIN]
    return rng.choice(cand) if cand else None


def plants(lib_path, text, corner, items, real, sim, it, seed, folder):
    """The planted Liberty copies of one corner (`it`: plant_point(), searched already);
    all copies written first, their new runs made together, then each judged.
    Returns the 'ok plant'/'BAD plant' lines."""
    lines, copies = [], []
    rng = random.Random("%d:%s:exchange" % (seed, corner))
    os.makedirs(folder, exist_ok=True)
    base = os.path.splitext(os.path.basename(lib_path))[0]

    def add(tag, planted_text, want, what, unjudged=()):
        path = os.path.join(folder, "%s__%s.lib" % (base, tag))
        with open(path, "w") as f:
            f.write(planted_text)
        copies.append((tag, path, want, what, unjudged))
    if it is None:
        lines.append("BAD plant %s: no point with |lib| >= %.2f ns to plant at" % (corner, PLANT_MIN))
    else:
        s, note = sim.sims.get(key(it), (None, "not searched"))
        if s is None:
            lines.append("BAD plant %s: the search at %s failed (%s)" % (corner, name(it), note))
        else:
            lines.append("plant %s at %s: searched %.4f ns (%s), table %.4f" % (corner, name(it), s, note, it["lib"]))
            for tag, k, must in (("x1.11", 1.11, False), ("x0.89", 0.89, False), ("x1.09", 1.09, True),
                                 ("x0.91", 0.91, True), ("-sim", -1.0, False)):
                try:
                    planted = plant_value(text, it, s * k)
                except (CheckError, IndexError, ValueError) as e:
                    lines.append("BAD plant %s %s: cannot plant %s (%s)" % (corner, tag, name(it), e))
                    continue
                add(tag, planted, {key(it): must}, "%s entry %.5f (searched %.5f %s) must %s%s" % (
                    name(it), s * k, s, tag, "pass" if must else "FAIL", "" if must else " at that entry only"))
    # exchange: a group whose other-edge entries cannot agree at some point
    byg = {}
    for r, lv, ok, _ in real:
        byg.setdefault((r["cell"], r["pin"], r["state"], r["check"]), []).append((r, lv, ok))
    cands = []
    for g, rs in sorted(byg.items()):
        pts = {(r["edge"], r["i"], r["j"]): (r, lv) for r, lv, ok in rs}
        want, unj = {}, set()
        for (e, i, j), (r, lv) in pts.items():
            o = pts.get(("fall" if e == "rise" else "rise", i, j))
            if o is None:
                continue
            d = determined(r, lv, o[1], sim.runs)
            if d is False:
                want[key(r)] = False
            else:
                unj.add(key(r))
        if want:
            cands.append((g, rs, want, unj))
    if not cands:
        lines.append("BAD plant %s exchange: no group whose rise and fall entries cannot agree at a point" % corner)
    else:
        g, rs, want, unj = rng.choice(cands)
        try:
            planted = plant_exchange(text, rs[0][0])
        except (CheckError, IndexError) as e:
            lines.append("BAD plant %s exchange: cannot plant %s (%s)" % (corner, g, e))
        else:
            add("exchange", planted, want, "%s %s [%s] %s_rising rise/fall exchanged must FAIL at %d point(s) "
                "(%d more not determined, not judged)" % (g[0].split("__", 1)[1], g[1], g[2], g[3], len(want), len(unj)),
                unj)
    need, bad_read = [], {}
    for tag, path, want, what, unj in copies:
        try:
            need += compare(path, items, sim.runs)[1]
        except CheckError as e:
            bad_read[tag] = e
    sim.make(trials=[(x, off) for x, off in need if key(x) not in {u for c in copies for u in c[4]}])
    for tag, path, want, what, unj in copies:
        if tag in bad_read:
            lines.append("BAD plant %s %s: %s (the check could not read its own copy: %s)" % (corner, tag, what, bad_read[tag]))
            continue
        got, left = compare(path, items, sim.runs)
        bad = judge_plant(real, got, want, unj)
        bad += ["%s offset %.4f not simulated" % (name(x), off) for x, off in left if key(x) not in unj]
        lines.append("%s plant %s %s: %s%s" % ("BAD" if bad else "ok", corner, tag, what,
                                             ": " + "; ".join(bad) if bad else ""))
    return lines


def old_check(path, items, real, sim):
    """A Liberty copy that must fail: each point judged by determined(); it must be
    caught at least once.  Returns (ok, line)."""
    vals = lookup(path, items)
    rv = {key(r): lv for r, lv, _, _ in real}
    caught, same, undet = {}, 0, 0
    for r, lv, ok, _ in real:
        o = vals.get(key(r))
        if o is None:
            raise CheckError("%s: %s missing" % (path, name(r)))
        d = determined(r, rv[key(r)], o, sim.runs)
        if d is False:
            caught.setdefault("%s %s [%s] %s" % (r["short"], r["pin"], r["state"], r["check"]), []).append(
                "%s %d,%d old %.4f, sim in %.4f..%.4f" % ((r["edge"], r["i"], r["j"], o) + window(rv[key(r)])))
        elif d is None:
            undet += 1
        else:
            same += 1
    n = sum(len(v) for v in caught.values())
    corner = real[0][0]["corner"] if real else "?"
    txt = "%s old %s %s: caught at %d point(s)%s; %d equal to the real file, %d not determined" % (
        "ok" if n else "BAD", path, corner, n,
        " (" + "; ".join("%s: %s" % (k, ", ".join(v)) for k, v in sorted(caught.items())) + ")" if n else
        " (nothing caught)", same, undet)
    return bool(n), txt


# ---------------------------------------------------------------- main
def main():
    t_wall = time.time()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--template", required=True)
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--old", action="append", default=[], help="a Liberty copy (a corner of a --lib) that must fail")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--cell", action="append", help="short cell name: only these flip-flops (partial coverage)")
    ap.add_argument("--netdir")
    ap.add_argument("--rundir", help="run folder (default: build/<template>/conscheck in the repository)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--maxstep", type=float, default=20.0, help="maximum transient step, ps (20)")
    ap.add_argument("--measure", action="store_true", help="search every point (a developer's command)")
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
            its = points(lg, corner, a.cell)
            if not its:
                raise CheckError("%s: no flip-flop with setup_rising/hold_rising groups to check" % p)
            items += its
    except CheckError as e:
        print("BAD input: %s" % e)
        print("conscheck: 0 passed, 1 failed")
        return 2
    if a.cell:
        print("only %s (--cell): coverage is partial" % " ".join(a.cell))
    groups = {}
    for it in items:
        it["scmin"] = min(x["sc"] for x in items if gkey(x) == gkey(it))
        groups.setdefault(gkey(it), []).append(it)
    nets = {c: os.path.join(netdir, c + ".spice") for c in {it["cell"] for it in items}}
    missing = sorted(n for n in nets.values() if not os.path.isfile(n))
    if missing:
        print("BAD input: no extracted netlist %s" % " ".join(missing))
        print("conscheck: 0 passed, 1 failed")
        return 2
    for p, _, lg, corner in libs:
        gs = [g for g in groups if g[0] == corner]
        print("coverage %s: %d flip-flops, %d pin states (%s), %d points (per pin and state: setup and hold, "
              "rise and fall, the four table corners)" % (
                  corner, len({g[1] for g in gs}), len(gs), ", ".join("%s %s [%s]" % (g[1].split("__", 1)[1], g[2], g[3])
                                                                    for g in gs),
                  sum(len(groups[g]) for g in gs)))
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(rundir, "w%d" % k))   # one run folder per worker
    sim = Sim(groups, nets, slots, a.maxstep, a.jobs)
    n_ok = n_bad = 0

    def say(line):
        nonlocal n_ok, n_bad
        print(line)
        if line.startswith("ok "):
            n_ok += 1
        elif line.startswith("BAD "):
            n_bad += 1
    if a.measure:
        sim.make(searches=items)
        worst = {}
        for it in items:
            s, note = sim.sims.get(key(it), (None, "not searched"))
            if s is None:
                say("BAD  %s sim=FAILED lib=%.4f (%s)" % (name(it), it["lib"], note))
                continue
            ok = agrees(s, it["lib"])
            say("%s %s sim=%.4f lib=%.4f diff=%+.4f tol %.4f (slews clk %g pin %g ns, %s)" % (
                "ok " if ok else "BAD", name(it), s, it["lib"], s - it["lib"], tolerance(s), it["sc"], it["sd"], note))
            wk = (it["short"], it["corner"])
            if wk not in worst or abs(s - it["lib"]) > abs(worst[wk][0]):
                worst[wk] = (s - it["lib"], name(it))
        for (c, k), (d, nm) in sorted(worst.items()):
            print("largest %s %s: sim - lib = %+.4f ns at %s" % (c, k, d, nm))
    else:
        # the runs every point needs at its Liberty value and the search of each corner's
        # plant point, made together; then the comparison
        need, pp = [], {}
        for p, text, lg, corner in libs:
            pp[corner] = plant_point(items, corner, a.seed)
            try:
                need += compare(p, items, sim.runs)[1]
            except CheckError as e:
                say("BAD %s: %s" % (corner, e))
        sim.make(trials=need, searches=[x for x in pp.values() if x is not None])
        for e in sim.errors:
            say("BAD simulation: %s" % e)
        for p, text, lg, corner in libs:
            try:
                real, need = compare(p, items, sim.runs)
            except CheckError as e:
                say("BAD %s: %s" % (corner, e))
                continue
            for it, off in need:
                say("BAD  %s lib=%.4f: the run at %.4f failed to simulate" % (name(it), it["lib"], off))
            for r, lv, ok, txt in real:
                say("%s %s lib=%.4f %s (slews clk %g pin %g ns)" % ("ok " if ok else "BAD", name(r), lv, txt, r["sc"], r["sd"]))
            nerr = len(sim.errors)
            for line in plants(p, text, corner, items, real, sim, pp.get(corner), a.seed, os.path.join(rundir, "plants")):
                say(line)
            for op, _, og, oc in olds:
                if oc != corner:
                    continue
                try:
                    ok, line = old_check(op, items, real, sim)
                except CheckError as e:
                    ok, line = False, "BAD old %s %s: error of the check: %s" % (op, oc, e)
                say(line)
            for e in sim.errors[nerr:]:
                say("BAD simulation: %s" % e)
    n_pts = len(items)
    if n_pts == 0 or (n_ok + n_bad) == 0:
        say("BAD nothing compared")
    ru_s, ru_c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print("conscheck: %d points, %d runs (references and trials), %d searches, %d ngspice errors; "
          "cpu %.1f s (ngspice %.1f s), wall %.1f s, %d job(s)" % (
              n_pts, sim.nruns, sim.nsearch, len(sim.errors),
              ru_s.ru_utime + ru_s.ru_stime + ru_c.ru_utime + ru_c.ru_stime, ru_c.ru_utime + ru_c.ru_stime,
              time.time() - t_wall, max(1, a.jobs)))
    print("conscheck: %d passed, %d failed" % (n_ok, n_bad))
    return 1 if n_bad else 0


# ---------------------------------------------------------------- one table, every point
TABLE_DOC = """Every point of one constraint table, in each state of the other data pins, searched with
this check's deck and compared with the Liberty by its pass rule: the figures behind
a disagreement that the check finds (python3 stdlib only).

usage: python3 -m versatrack.checks.conscheck table LIB.lib CELL PIN setup|hold rise|fall [--netdir build/T/pex] [--jobs N]
                    [--rundir DIR] [--maxstep PS]
Prints one line per state and table point (CLK slew index, pin slew index): simulated,
Liberty, difference (ns) and BAD where the pass rule fails; exit 1 on a BAD point or a
failed run."""


def table_main():
    ap = argparse.ArgumentParser(prog="conscheck.py table", description=TABLE_DOC.split("\n")[0])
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
    _, lg, corner = read_lib(a.lib, "Liberty")
    T = a.cell.split("__", 1)[0].split("_")[-1]
    netdir = a.netdir or os.path.join(REPO, "build", T, "pex")
    rundir = os.path.abspath(a.rundir or os.path.join(REPO, "build", T, "constable"))
    cg = lg.find("cell", a.cell)
    if not cg:
        sys.exit("constable: no cell %s in %s" % (a.cell, a.lib))
    f = ff_of(cg[0])
    items = []
    for env in states_of(f, a.pin):
        i1, i2, rows, _ = tables(lg, state_group(f, a.pin, a.check + "_rising", env))[a.edge]
        items += [dict(lg=lg, f=f, cell=a.cell, short=a.cell.split("__", 1)[1], pin=a.pin, env=env,
                       state=state_label(env), corner=corner, check=a.check, edge=a.edge, i=i, j=j,
                       sc=i1[i], sd=i2[j], sdmax=max(i2), scmin=min(i1), lib=rows[i][j])
                  for i in range(len(i1)) for j in range(len(i2))]
    groups = {}
    for it in items:
        groups.setdefault(gkey(it), []).append(it)
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(rundir, "w%d" % k))
    sim = Sim(groups, {a.cell: os.path.join(netdir, a.cell + ".spice")}, slots, a.maxstep, a.jobs)
    sim.make(searches=items)
    bad = 0
    print("%s %s %s %s %s (%s)" % (a.cell, a.pin, corner, a.check, a.edge, a.lib))
    for it in items:
        s, note = sim.sims.get(key(it), (None, "not searched"))
        ok = s is not None and agrees(s, it["lib"])
        bad += not ok
        print("[%s] %d,%d clk %g pin %g ns: sim %s lib %.4f%s%s" % (
            it["state"], it["i"], it["j"], it["sc"], it["sd"], "%.4f" % s if s is not None else "FAILED (%s)" % note,
            it["lib"], " diff %+.4f" % (s - it["lib"]) if s is not None else "", "" if ok else " BAD"))
    for e in sim.errors:
        print("error: %s" % e)
    return 1 if bad or sim.errors else 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"]:
        del sys.argv[1]
        sys.exit(table_main())
    sys.exit(main())
