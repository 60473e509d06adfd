#!/usr/bin/env python3
"""Two audits of Liberty views (python3 stdlib only; reads with versatrack/io/liberty.py).

maxcap  every output pin's max_capacitance is honest: for each timing group of the
        pin that has rise_transition / fall_transition tables, the transition at
        load = max_capacitance and input slew = the largest index_1 value not above
        the related pin's max_transition (pin attribute, else default_max_transition)
        must not exceed the output pin's own max_transition (pin attribute, else
        default_max_transition).  Bilinear interpolation with linear extrapolation
        at the edges (liberty.interp), as STA does.  Rounding allowance only: the
        transition change over half a unit of max_capacitance's last digit (6
        significant digits, or 1e-6 as the kit writes 6 decimals) plus 0.5e-6 ns for
        max_transition's; a few 1e-6 ns, far below the 1 ps the self-test resolves.
        Each file is judged alone, against its own limit from both sides: the lower
        side asks that the transition at the limit (this file's tables) reaches
        REACH x max_transition, unless the limit is the tables' largest load.  A
        corner's file carries its own corner's limit (the kit's convention), so a file
        carrying another corner's smaller limit fails the lower side.

when    internal_power (every cell): an input pin's own groups, and an output pin's groups
        of one related pin, are EITHER exactly one group without `when` OR only groups with
        `when` whose conditions hold in exactly one group for every assignment of the pins
        they name (exclusive and exhaustive; evaluated with liberty.parse_bool/beval, so a
        condition may hold parentheses and |, e.g. the scan clock's "!((SCD&SCE)|(D&!SCE))"):
        a power tool adds every group of an input pin, an unconditioned one at duty 1 and
        each conditioned one at its state's probability (OpenSTA 3.1 Power.cc), so an
        unconditioned group beside its states counts the pin twice, a state no group names
        is not counted and a state two groups name is counted twice.  A pin held at one
        level in every condition is named, so it fails "exhaustive".  Every group of an
        input pin holds rise_power and fall_power; an output pin's groups of one related pin
        hold the same tables; each table has the same indices in every group of its set.
        Timing (flip-flops): state-dependent arcs carry one condition per state and the
        unconditioned group is the worst of them:
        (a) in a cell with an ff group: every clock pin's internal_power has `when` groups,
            one per value of next_state (each condition holds only where next_state has
            one value, each value has one group; with the partition rule the whole state
            space is covered once), whose conditions vary the data variables next_state
            reads and not the stored state (IQ, or an output pin whose function is IQ /
            IQN), unless next_state reads it: the clock's groups hold the holding cycle,
            and what a toggle adds is on the state output's table, which a tool weighs by
            that output's own transitions; the state output (the first pin whose function
            is IQ) has internal_power related to each clock, one group without `when`;
            every clear/preset timing arc comes with `when` variants that vary the clock,
            and its output has internal_power related to the clear/preset pin (one group
            without `when`, or a partition: the power set rule above); setup/hold of a pin
            that decides next_state in several states of the other data pins has a group
            for every such state;
        (b) for a timing set (same pin, same related_pin, same timing_type) the variables
            seen in both polarities appear in every condition (a conjunction of literals),
            every combination of them is present exactly once (setup/hold: exactly those
            in which the pin decides next_state), and the other literals are the same in
            every condition;
        (c) exactly one unconditioned timing group per set, with the same tables and
            indices as the conditional ones, and every entry equal to the max of the
            conditional entries at that index after rounding both to 6 significant
            digits (the %.6g the writer uses; the max of %.6g-rounded values is the
            %.6g rounding of the max, so an honest writer gives the same number).
            Tolerance: float noise below the 6th significant digit passes; one unit
            of the 6th significant digit above or below fails, either way (above =
            not the worst of them but an arbitrary bound, below = optimistic).

usage:  libaudit.py maxcap FILE...     one summary line per file (each file alone), exit 1
                                       on a failure
        libaudit.py when FILE...
        libaudit.py all FILE...        both checks
        libaudit.py plants maxcap|when FILE FOLDER SEED
                                       planted copies of FILE (the `when` ones written with
                                       a first comment saying so), one PASS/FAIL line each
        libaudit.py catch maxcap|when OLD... [--ref REF...]
                                       an old copy's known defects named, and nothing else
        libaudit.py --selftest         the library written for it, tests/cases/libaudit/tiny.lib
                                       and plants made from it in memory; one
                                       `PASS  <text>` / `FAIL  <text>` line per case
"""
import copy
import decimal
import itertools
import math
import os
import re
import sys
import time

from versatrack.io import liberty  # noqa: E402
from versatrack.io import libtext  # noqa: E402

_span, _pin_span, _spans, _set_attr = libtext.span, libtext.pin_span, libtext.spans, libtext.set_attr

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO as ROOT  # noqa: E402
CASES = os.path.join(ROOT, "tests", "cases", "libaudit")
TRANS = ("rise_transition", "fall_transition")


# ---------------------------------------------------------------- reading
def load(path):
    t0 = time.time()
    with open(path) as f:
        lib = liberty.parse(f.read())
    return lib, time.time() - t0


def pins_of(cell):
    """(name, group) of every pin of a cell, also pins inside bus/bundle groups."""
    out = []
    for g in cell.groups:
        if g.kind == "pin":
            for a in g.args:
                out.append((a, g))
        elif g.kind in ("bus", "bundle"):
            for p in g.find("pin"):
                for a in p.args:
                    out.append((a, p))
    return out


def templates(lib):
    return {g.args[0]: g for g in lib.groups
            if g.kind in ("lu_table_template", "power_lut_template") and g.args}


def fnum(s):
    return float(s.strip())


class Table:
    """A Liberty table: indices taken from the table, else from its template; a
    table without index (the kit's `("scalar")` tables) is a constant."""

    def __init__(self, g, tmpl):
        cx = dict(g.complex)
        t = tmpl.get(g.args[0]) if g.args else None
        tcx = dict(t.complex) if t is not None else {}
        self.var1 = t.attrs.get("variable_1") if t is not None else None
        self.var2 = t.attrs.get("variable_2") if t is not None else None

        def idx(k):
            if k in cx:
                return liberty.numbers(cx[k][0])
            if k in tcx:
                return liberty.numbers(tcx[k][0])
            return None
        self.i1, self.i2 = idx("index_1"), idx("index_2")
        if "values" not in cx:
            raise ValueError("table %s has no values" % g.kind)
        self.raw = list(cx["values"])          # the strings as written
        rows = [liberty.numbers(r) for r in self.raw]
        if self.i1 is None:                     # scalar
            flat = [x for r in rows for x in r]
            self.v = [[flat[0]]]
            self.shape = (1, 1)
        elif self.i2 is None:                   # 1-D: one row (or one value a row)
            flat = [x for r in rows for x in r]
            self.v = [[x] for x in flat]
            self.shape = (len(flat), 1)
        else:
            self.v = rows
            self.shape = (len(rows), len(rows[0]) if rows else 0)

    def cells(self):
        """(i, j) -> value for every entry."""
        return {(i, j): x for i, r in enumerate(self.v) for j, x in enumerate(r)}

    def raw_entries(self):
        """[(i, j, string as written)] of every entry."""
        out = []
        if self.i2 is None:
            toks = [t for r in self.raw for t in re.split(r"[,\s]+", r.strip()) if t]
            return [(i, 0, t) for i, t in enumerate(toks)]
        for i, r in enumerate(self.raw):
            toks = [t for t in re.split(r"[,\s]+", r.strip()) if t]
            out += [(i, j, t) for j, t in enumerate(toks)]
        return out


def trans_at(tab, slew, load):
    """Transition of a delay-model table at (input slew, load)."""
    if tab.i1 is None:
        return tab.v[0][0]
    slew_var = ("input_net_transition", "input_transition_time")
    load_var = ("total_output_net_capacitance",)
    i1, i2, v = tab.i1, tab.i2, tab.v
    if i2 is None:                      # 1-D: by its template variable, else load
        col = [r[0] for r in v]
        return liberty.interp1(i1, col, slew if tab.var1 in slew_var else load)
    if tab.var1 in load_var and tab.var2 in slew_var:     # swapped template
        x, y = load, slew
    else:
        x, y = slew, load
    if len(i1) >= 2 and len(i2) >= 2:
        return liberty.interp((i1, i2, v), x, y)
    if len(i1) == 1:
        return liberty.interp1(i2, v[0], y)
    return liberty.interp1(i1, [r[0] for r in v], x)


# ------------------------------------------------------------------ check: maxcap
LOAD_VARS = ("total_output_net_capacitance",)
SLEW_VARS = ("input_net_transition", "input_transition_time")
# The lower side: at its max_capacitance a pin's worst transition (this file's tables: each
# corner's file carries its own limit) must reach REACH x max_transition, unless the limit is
# the tables' largest load.
# The limit is meant as THE load at which the transition reaches max_transition (the kit's
# convention): a limit far below it forbids loads the cell drives within its transition
# limit, and a limit of 0.001 pF on every pin would pass the upper side alone.  0.97: the
# kit's own tt Liberty, whose limits are found on a grid of its own, reaches at least 0.974
# on all of its 451 output pins (this check in tests/views_check.sh; lowest at ebufn_1/Z,
# related TE_B); a writer that interpolates as STA does lands within a few fs of 1.
REACH = 0.97


def _load_index(tab):
    """The load axis of a delay-model table (None for a table without one)."""
    if tab.i1 is None:
        return None
    if tab.i2 is None:
        return tab.i1 if tab.var1 in LOAD_VARS else None
    return tab.i1 if tab.var1 in LOAD_VARS and tab.var2 in SLEW_VARS else tab.i2


def _pin_evals(lib, tm, dmt, cell, pin, load):
    """(evaluations, largest load) of an output pin's transition tables at `load`:
    evaluations [(transition, rounding allowance down, up, where)] at the largest input
    slew not above the related pin's max_transition."""
    pins = dict(pins_of(cell))
    evals, lmax = [], None
    for tg in pin.find("timing"):
        tabs = [(k, Table(t, tm)) for t in tg.groups for k in TRANS if t.kind == k]
        for rel in tg.attrs.get("related_pin", "").split() if tabs else []:
            rp = pins.get(rel)
            rmt = rp.attrs.get("max_transition") if rp is not None else None
            rmt = fnum(rmt) if rmt is not None else dmt
            for kind, tab in tabs:
                li = _load_index(tab)
                if li:
                    lmax = max(li) if lmax is None else max(lmax, max(li))
                if tab.i1 is None or (tab.i2 is None and tab.var1 in LOAD_VARS):
                    slew = rmt          # table without a slew axis
                else:
                    sidx = tab.i1 if tab.var1 not in LOAD_VARS or tab.i2 is None else tab.i2
                    cand = [s for s in sidx if rmt is None or s <= rmt * (1 + 1e-12)]
                    slew = max(cand) if cand else min(sidx)
                tr = trans_at(tab, slew, load)
                # rounding allowance: max_capacitance read as the rounding of an honest value
                # to 6 significant digits or to 1e-6 (the kit writes 6 decimals), either way,
                # max_transition likewise to 1e-6
                res = max(unit6(load), 1e-6)
                dn = max(0.0, tr - trans_at(tab, slew, load - res)) + 0.5e-6
                up = max(0.0, trans_at(tab, slew, load + res) - tr) + 0.5e-6
                where = "%s, %s%s, %s, slew %g" % (
                    rel, tg.attrs.get("timing_type", "combinational"),
                    (" when " + tg.attrs["when"]) if "when" in tg.attrs else "", kind, slew)
                evals.append((tr, dn, up, where))
    return evals, lmax


def check_maxcap(lib, name="lib"):
    """-> (ok, lines, summary, stats).  lines: one per failing pin; summary: one line.
    Each output pin's max_capacitance against this file's own tables, from both sides:
      upper  the pin's transition at the limit <= max_transition;
      table  the limit is not above the tables' largest load (no extrapolated limit);
      lower  the transition at the limit reaches REACH x max_transition, unless the limit
             is the tables' largest load.
    stats "fails": [(cell/pin, side)]."""
    tm = templates(lib)
    dmt = lib.attrs.get("default_max_transition")
    dmt = fnum(dmt) if dmt is not None else None
    total = passing = 0
    worst = worst_lo = None     # (margin, where)
    nround, maxtol = 0, 0.0
    lines, fails = [], []
    for cell in lib.find("cell"):
        cname = cell.args[0]
        for pname, pin in pins_of(cell):
            if pin.attrs.get("direction") != "output" or "max_capacitance" not in pin.attrs:
                continue
            cmax = fnum(pin.attrs["max_capacitance"])
            omt = pin.attrs.get("max_transition")
            omt = fnum(omt) if omt is not None else dmt
            evals, lmax = _pin_evals(lib, tm, dmt, cell, pin, cmax)
            if not evals:
                continue
            total += 1
            who = "%s/%s" % (cname, pname)
            if omt is None:
                lines.append("  %s: no max_transition (pin or default)" % who)
                fails.append((who, "none"))
                continue
            bad = []
            tr, dn, up, where = max(evals)
            margin = omt - tr
            if worst is None or margin < worst[0]:
                worst = (margin, "%s (%s)" % (who, where))
            over = [e for e in evals if omt - e[0] < -e[2]]
            if over:
                tr, dn, up, where = max(over)
                bad.append("upper")
                lines.append("  %s: transition %.7g ns > max_transition %.7g at max_capacitance "
                             "%.7g (%s), margin %.5f ns" % (who, tr, omt, cmax, where, omt - tr))
            elif margin < 0:
                nround += 1
                maxtol = max(maxtol, -margin)
            res = max(unit6(cmax), 1e-6)
            if lmax is not None and cmax > lmax + 0.5 * res:
                bad.append("table")
                lines.append("  %s: max_capacitance %.7g above the tables' largest load %.7g "
                             "(a limit no table supports)" % (who, cmax, lmax))
            if lmax is None or cmax < lmax * (1 - 1e-9):      # not the largest load itself
                # lower side: this file's worst transition at its own limit
                tr, dn, up, where = max(evals)
                lo = tr - REACH * omt
                if worst_lo is None or lo < worst_lo[0]:
                    worst_lo = (lo, "%s (%s)" % (who, where))
                if lo < -dn:
                    bad.append("lower")
                    lines.append("  %s: transition %.7g ns at max_capacitance %.7g reaches only %.4f of "
                                 "max_transition %.7g (want >= %g; %s): the limit is below the load "
                                 "the pin drives within max_transition at this corner"
                                 % (who, tr, cmax, tr / omt, omt, REACH, where))
            if bad:
                fails += [(who, b) for b in bad]
            else:
                passing += 1
    ok = total > 0 and passing == total
    summ = "maxcap %s %s: %d/%d output pins pass both sides" % ("PASSED" if ok else "FAILED", name,
                                                               passing, total)
    if total == 0:
        summ += " (no output pin with max_capacitance and transition tables: nothing to check)"
    if worst is not None:
        summ += ", upper: worst margin %.5f ns at %s" % worst
    if worst_lo is not None:
        summ += "; lower: worst %.5f ns over %g x max_transition at %s" % (worst_lo[0], REACH, worst_lo[1])
    if nround:
        summ += "; %d pin%s over by <= %.5f ns passed within the rounding of max_capacitance" % (
            nround, "" if nround == 1 else "s", maxtol)
    return ok, lines, summ, {"total": total, "pass": passing, "fails": fails,
                             "worst": worst[0] if worst else None,
                             "worst_lo": worst_lo[0] if worst_lo else None}


def depends(e, fixed):
    """Variables the function e still depends on once `fixed` {var: bool} is put in."""
    free = sorted(liberty.bvars(e) - set(fixed))
    dep = set()
    for v in free:
        others = [w for w in free if w != v]
        for bits in itertools.product((False, True), repeat=len(others)):
            env = dict(fixed)
            env.update(zip(others, bits))
            env[v] = False
            a = liberty.beval(e, env)
            env[v] = True
            if liberty.beval(e, env) != a:
                dep.add(v)
                break
    return dep


def deciding(ffs, key, fixed, varied):
    """For a setup/hold set of a cell with an ff group: a function of the varied
    variables' bits telling whether the constrained pin decides next_state there (the
    fixed literals put in); None for any other set."""
    if key[0] != "timing" or not key[3].startswith(("setup", "hold")) or not ffs:
        return None
    ns = ffs[0].attrs.get("next_state")
    if not ns:
        return None
    e, pin = liberty.parse_bool(ns), key[1]

    def f(bits):
        env = dict(fixed)
        env.update(zip(varied, bits))
        return pin in depends(e, {v: p for v, p in env.items() if v in liberty.bvars(e) and v != pin})
    return f


def cond_str(lits, order=None):
    ks = order or sorted(lits)
    return "&".join(("" if lits[k] else "!") + k for k in ks if k in lits)


def unit6(x):
    """One unit of the 6th significant digit of x."""
    return 10.0 ** (math.floor(math.log10(abs(x))) - 5) if x else 0.0


def same6(a, b):
    return float("%.6g" % a) == float("%.6g" % b)


# -------------------------------------------------------------------- check: when
def _table_groups(g):
    return [t for t in g.groups if any(k == "values" for k, _ in t.complex)]


def cover(exprs, names):
    """[(state {name: bool}, [k of the conditions that hold there])] for every assignment of
    `names` (the conditions parsed with liberty.parse_bool, evaluated with liberty.beval)."""
    out = []
    for bits in itertools.product((False, True), repeat=len(names)):
        env = dict(zip(names, bits))
        out.append((env, [k for k, e in enumerate(exprs) if liberty.beval(e, env)]))
    return out


MAX_NAMED = 12      # pins a set's conditions may name (2^12 states evaluated per set)


def check_power_set(cname, key, groups, pin, known, tm, fail, label):
    """One internal_power set (an input pin's own groups, or an output pin's groups of one
    related pin): either exactly one group without `when`, or only groups with `when` whose
    conditions hold in exactly one group for every state of the pins they name (a power tool
    adds every group of an input pin, the unconditioned one at duty 1 and each conditioned
    one at its state's probability; an unconditioned group beside its states counts the pin
    twice).  Tables: an input pin's every group holds rise_power and fall_power; an output
    pin's groups of one related pin hold the same kinds; each kind has the same indices in
    every group.  -> (ok, None for a set without `when`, else (varied, fixed))."""
    conds = [g for g in groups if "when" in g.attrs]
    dflt = [g for g in groups if "when" not in g.attrs]
    inp = pin.attrs.get("direction") == "input" and not key[2]
    ok = True

    def w(g):
        return g.attrs.get("when")
    if conds and dflt:
        fail(cname, "%s: %d group%s without `when` beside %d with `when` (a power tool adds both: "
             "the %s counted twice)" % (label(key), len(dflt), "" if len(dflt) == 1 else "s", len(conds),
                                        "pin" if inp else "related pin's events"))
        ok = False
    elif len(dflt) > 1:
        fail(cname, "%s: %d groups without `when` (need one, or groups with `when` that cover every "
             "state exactly once)" % (label(key), len(dflt)))
        ok = False
    # tables
    kinds0, first = None, {}
    for g in groups:
        ts = {t.kind: t for t in _table_groups(g)}
        if inp:
            for k in ("rise_power", "fall_power"):
                if k not in ts:
                    fail(cname, "%s: no %s (an input pin's every group holds both edges)"
                         % (label(key, w(g)), k))
                    ok = False
        elif not ts:
            fail(cname, "%s: no table" % label(key, w(g)))
            ok = False
        elif kinds0 is None:
            kinds0 = (set(ts), w(g))
        elif set(ts) != kinds0[0]:
            fail(cname, "%s: tables %s, beside %s in %s" % (
                label(key, w(g)), ",".join(sorted(ts)), ",".join(sorted(kinds0[0])),
                'when "%s"' % kinds0[1] if kinds0[1] is not None else "the group without when"))
            ok = False
        for k, t in sorted(ts.items()):
            try:
                tab = Table(t, tm)
            except (ValueError, KeyError, IndexError) as e:
                fail(cname, "%s: %s does not read (%s)" % (label(key, w(g)), k, e))
                ok = False
                continue
            if k not in first:
                first[k] = (tab, w(g))
            elif (tab.i1, tab.i2, tab.shape) != (first[k][0].i1, first[k][0].i2, first[k][0].shape):
                fail(cname, "%s: %s indices differ from those of %s" % (
                    label(key, w(g)), k, 'when "%s"' % first[k][1] if first[k][1] is not None
                    else "the group without when"))
                ok = False
    if not conds:
        return ok, None
    # the conditions: exclusive and exhaustive over the pins they name
    exprs = []
    for g in conds:
        try:
            e = liberty.parse_bool(g.attrs["when"])
        except ValueError as x:
            fail(cname, "%s: does not parse (%s)" % (label(key, w(g)), x))
            return False, (set(), {})
        unk = sorted(liberty.bvars(e) - known)
        if unk:
            fail(cname, "%s: unknown variable %s" % (label(key, w(g)), ",".join(unk)))
            ok = False
        exprs.append(e)
    names = sorted(set().union(*[liberty.bvars(e) for e in exprs]))
    if len(names) > MAX_NAMED:
        fail(cname, "%s: conditions name %d pins (at most %d evaluated)" % (label(key), len(names), MAX_NAMED))
        return False, (set(), {})
    cov = cover(exprs, names)
    holes = [env for env, hs in cov if not hs]
    over = [(env, hs) for env, hs in cov if len(hs) > 1]
    if holes:
        fail(cname, "%s: not exhaustive over %s: no group holds in %d of %d states, first %s"
             % (label(key), ",".join(names), len(holes), len(cov), cond_str(holes[0], names) or "(none)"))
        ok = False
    if over:
        env, hs = over[0]
        fail(cname, "%s: not exclusive over %s: %d of %d states held by more than one group, first %s "
             "by %s" % (label(key), ",".join(names), len(over), len(cov), cond_str(env, names),
                        " and ".join('when "%s"' % conds[k].attrs["when"] for k in hs)))
        ok = False
    # the pins the choice of group depends on (varied), and those at one level wherever a
    # group holds (fixed): rule (a) asks which of them the conditions vary
    held = [env for env, hs in cov if hs]
    fixed = {v: held[0][v] for v in names if held and len({env[v] for env in held}) == 1}
    choice = {tuple(env[v] for v in names): tuple(hs) for env, hs in cov}
    varied = set()
    for i, v in enumerate(names):
        if v in fixed:
            continue
        for bits, hs in choice.items():
            flip = bits[:i] + (not bits[i],) + bits[i + 1:]
            if hs and choice[flip] and choice[flip] != hs:
                varied.add(v)
                break
    return ok, (varied, fixed)


def ns_groups(groups, ns_e, alias, iq):
    """The `when` groups of a clock pin by the value of next_state where they hold: every
    assignment of the pins the conditions and next_state name (an output pin read as the
    stored state it shows, Q = IQ, Q_N = !IQ) evaluated.  -> ([when of the groups that hold
    where next_state is 0 and where it is 1], {False: [when...], True: [when...]} of the
    others by their one value), or None beyond MAX_NAMED pins."""
    conds = []
    for g in groups:
        if "when" in g.attrs:
            try:
                conds.append((g.attrs["when"], liberty.parse_bool(g.attrs["when"])))
            except ValueError:
                continue        # reported by check_power_set: does not parse
    base = set(liberty.bvars(ns_e))
    for _, e in conds:
        base |= {alias.get(v, (v, True))[0] for v in liberty.bvars(e)}
    base = sorted(base)
    if len(base) > MAX_NAMED:
        return None
    seen = [set() for _ in conds]
    for bits in itertools.product((False, True), repeat=len(base)):
        env = dict(zip(base, bits))
        for a, (n, pol) in alias.items():
            if a not in env:
                env[a] = env.get(n, False) == pol
        v = bool(liberty.beval(ns_e, env))
        for i, (_, e) in enumerate(conds):
            if liberty.beval(e, env):
                seen[i].add(v)
    both = [w for (w, _), s in zip(conds, seen) if len(s) == 2]
    byval = {v: [w for (w, _), s in zip(conds, seen) if s == {v}] for v in (False, True)}
    return both, byval


def check_when(lib, name="lib"):
    """-> (ok, lines, summary, stats)."""
    tm = templates(lib)
    lines = []
    nsets = nreq = npow = npart = 0
    bad_cells = set()

    def fail(cell, msg):
        bad_cells.add(cell)
        lines.append("  %s/%s" % (cell, msg))

    for cell in lib.find("cell"):
        cname = cell.args[0]
        plist = pins_of(cell)
        pins = dict(plist)
        ffs = cell.find("ff")
        known = set(pins)
        for f in ffs:
            known.update(f.args)
        # ---- gather sets
        sets = {}
        for pname, pin in plist:
            for g in pin.groups:
                if g.kind == "internal_power":
                    key = ("internal_power", pname, " ".join(sorted(g.attrs.get("related_pin", "").split())),
                           g.attrs.get("related_pg_pin", ""))
                elif g.kind == "timing":
                    key = ("timing", pname, " ".join(sorted(g.attrs.get("related_pin", "").split())),
                           g.attrs.get("timing_type", "combinational"))
                else:
                    continue
                sets.setdefault(key, []).append(g)

        def label(key, when=None):
            kind, pname, rel, x = key
            s = "%s %s" % (pname, kind)
            if rel:
                s += " related %s" % rel
            if x and kind == "timing":
                s += " (%s)" % x
            elif x:
                s += " (pg %s)" % x
            if when is not None:
                s += " when \"%s\"" % when
            return s

        info = {}       # key -> (varied set, fixed dict, ok) for rule (a)
        for key, groups in sets.items():
            conds = [g for g in groups if "when" in g.attrs]
            dflt = [g for g in groups if "when" not in g.attrs]
            if key[0] == "internal_power":
                # every cell: the power rule is about how a tool adds the groups
                npow += 1
                ok_set, vf = check_power_set(cname, key, groups, pins[key[1]], known, tm, fail, label)
                if vf is not None:
                    npart += 1
                    info[key] = (vf[0], vf[1], ok_set)
                continue
            if not conds:
                continue
            if not ffs:
                # a combinational cell's `when` splits an arc by its sense (xor2: positive
                # with !B, negative with B), which no single default could hold; the kit's
                # xor2_1 has none either.  The rule is for the state-dependent arcs of
                # sequential cells (clear and preset arcs, setup and hold per state).
                continue
            nsets += 1
            ok_set = True
            if len(dflt) != 1:
                fail(cname, "%s: %d unconditioned groups beside %d conditional ones (need exactly one)"
                     % (label(key), len(dflt), len(conds)))
                ok_set = False
            # (b) completeness
            lits = []
            for g in conds:
                c = liberty.conjunction(g.attrs["when"])
                if c is None:
                    fail(cname, "%s: not a conjunction of literals" % label(key, g.attrs["when"]))
                    ok_set = False
                    continue
                unk = sorted(set(c) - known)
                if unk:
                    fail(cname, "%s: unknown variable %s" % (label(key, g.attrs["when"]), ",".join(unk)))
                    ok_set = False
                lits.append((c, g))
            pol = {}
            for c, _ in lits:
                for v, p in c.items():
                    pol.setdefault(v, set()).add(p)
            varied = sorted(v for v, ps in pol.items() if len(ps) == 2)
            fixed = {v: next(iter(ps)) for v, ps in pol.items() if len(ps) == 1}
            for c, g in lits:
                lack = [v for v in varied if v not in c]
                if lack:
                    fail(cname, "%s: lacks varied variable %s"
                         % (label(key, g.attrs["when"]), ",".join(lack)))
                    ok_set = False
                miss = [v for v in fixed if v not in c]
                if miss:
                    fail(cname, "%s: fixed literal %s not in this condition (fixed literals must be "
                         "equal across the set)" % (label(key, g.attrs["when"]),
                                                    ",".join(cond_str({v: fixed[v]}) for v in miss)))
                    ok_set = False
            seen = {}
            for c, g in lits:
                if all(v in c for v in varied):
                    seen.setdefault(tuple(c[v] for v in varied), []).append(g)
            # a setup/hold set: the states are those in which the constrained pin decides
            # next_state (saffscan_x1 SCE: D&!SCD and !D&SCD only); every other combination
            # must be absent
            decides = deciding(ffs, key, fixed, varied)
            for bits in itertools.product((False, True), repeat=len(varied)):
                n = len(seen.get(bits, []))
                if decides is not None and not decides(bits):
                    if n:
                        fail(cname, "%s: state %s present, but %s does not decide next_state there"
                             % (label(key), cond_str(dict(zip(varied, bits)), varied), key[1]))
                        ok_set = False
                    continue
                if n != 1:
                    st = cond_str(dict(zip(varied, bits)), varied)
                    fail(cname, "%s: state %s %s" % (label(key), st or "(none)",
                                                     "missing" if n == 0 else "present %d times" % n))
                    ok_set = False
            # (c) the unconditioned group of a timing set is the worst of its states
            if len(dflt) == 1:
                d = dflt[0]
                dt = {t.kind: t for t in _table_groups(d)}
                kinds = set(dt)
                for g in conds:
                    extra = sorted({t.kind for t in _table_groups(g)} - kinds)
                    if extra:
                        fail(cname, "%s: table %s missing in the unconditioned group"
                             % (label(key, g.attrs["when"]), ",".join(extra)))
                        ok_set = False
                for kind in sorted(kinds):
                    dtab = Table(dt[kind], tm)
                    ctabs = []
                    for g in conds:
                        ts = [t for t in _table_groups(g) if t.kind == kind]
                        if not ts:
                            fail(cname, "%s: no %s (the unconditioned group has one)"
                                 % (label(key, g.attrs["when"]), kind))
                            ok_set = False
                            continue
                        ct = Table(ts[0], tm)
                        if (ct.i1, ct.i2, ct.shape) != (dtab.i1, dtab.i2, dtab.shape):
                            fail(cname, "%s: %s indices differ from the unconditioned group's"
                                 % (label(key, g.attrs["when"]), kind))
                            ok_set = False
                            continue
                        ctabs.append((g.attrs["when"], ct.cells()))
                    if not ctabs:
                        continue
                    below = above = 0
                    first = None
                    for ij, x in sorted(dtab.cells().items()):
                        w, m = max(((c[ij], w) for w, c in ctabs), key=lambda t: t[0])[::-1]
                        if not same6(x, m):
                            if x < m:
                                below += 1
                            else:
                                above += 1
                            if first is None:
                                first = (ij, x, m, w)
                    if first is not None:
                        ij, x, m, w = first
                        fail(cname, "%s: %s not the max of its conditional groups at %d entr%s "
                             "(%d below = optimistic, %d above = not the worst of them); first at "
                             "[%d][%d]: %.6g vs max %.6g (when \"%s\")"
                             % (label(key), kind, below + above, "y" if below + above == 1 else "ies",
                                below, above, ij[0], ij[1], x, m, w))
                        ok_set = False
            info[key] = (set(varied), fixed, ok_set)
        # ---- (a) required conditioning in a cell with an ff group
        for f in ffs:
            iq = f.args[0] if f.args else "IQ"
            iqn = f.args[1] if len(f.args) > 1 else None

            def fnorm(s):
                return re.sub(r"[\s()]", "", s or "")
            alias = {iq: (iq, True)}
            if iqn:
                alias[iqn] = (iq, False)
            for pname, pin in plist:
                fn = fnorm(pin.attrs.get("function"))
                if fn == iq:
                    alias[pname] = (iq, True)
                elif iqn and fn == iqn or fn in ("!" + iq, iq + "'"):
                    alias[pname] = (iq, False)

            def norm_vars(vs):
                return {alias.get(v, (v, True))[0] for v in vs}

            clk_expr = f.attrs.get("clocked_on")
            clkvars = liberty.bvars(liberty.parse_bool(clk_expr)) if clk_expr else set()
            clocks = sorted(clkvars | {p for p, g in plist if g.attrs.get("clock") == "true"})
            ns = f.attrs.get("next_state")
            ns_e = liberty.parse_bool(ns) if ns else None
            # clock pin internal power: one group per value of next_state (the edge's
            # holding cycle, the stored value kept), the conditions a partition of the pins
            # they name; the stored state is not among them (a toggle's extra energy is on
            # the state output's table, which a tool weighs by that output's transitions)
            dep_ns = depends(ns_e, {}) if ns_e is not None else set()
            for clk in clocks:
                ks = [k for k in sets if k[0] == "internal_power" and k[1] == clk]
                if not ks:
                    nreq += 1
                    fail(cname, "%s: clock pin has no internal_power" % clk)
                for k in ks:
                    nreq += 1
                    if k not in info:
                        fail(cname, "%s: no when variants (clock pin power must be conditioned on "
                             "next_state, one group per value)" % label(k))
                        continue
                    varied = info[k][0]
                    vn = norm_vars(varied)
                    if iq in vn and iq not in dep_ns:
                        fail(cname, "%s: conditions vary the stored state %s (the clock's groups hold the "
                             "holding cycle per value of next_state; a toggle's energy is on the state "
                             "output's table)" % (label(k), ",".join(sorted(a for a in alias if alias[a][0] == iq
                                                                            and a in varied) or [iq])))
                    if ns_e is None:
                        continue
                    if not dep_ns:
                        fail(cname, "%s: next_state \"%s\" is constant: no value to condition on"
                             % (label(k), ns))
                        continue
                    if not dep_ns <= vn:
                        fail(cname, "%s: conditions do not vary %s, on which next_state \"%s\" "
                             "depends" % (label(k), ",".join(sorted(dep_ns - vn)), ns))
                    per = ns_groups(sets[k], ns_e, alias, iq)
                    if per is None:
                        fail(cname, "%s: conditions and next_state name more than %d pins (not evaluated)"
                             % (label(k), MAX_NAMED))
                        continue
                    both, byval = per
                    for w_ in both:
                        fail(cname, "%s: holds where next_state is 0 and where it is 1 (one group per "
                             "value of next_state)" % label(k, w_))
                    for v in (False, True):
                        n = byval[v]
                        if len(n) != 1:
                            fail(cname, "%s: %s group%s for next_state %d%s (one group per value of "
                                 "next_state)" % (label(k), len(n) or "no", "" if len(n) == 1 else "s", v,
                                                  " (%s)" % ", ".join('when "%s"' % x for x in n) if n else ""))
            # the state output carries the toggle's energy: its internal_power related to each
            # clock exists and is one group (a tool weighs it by the output's own transitions)
            qouts = [pn for pn, _ in plist if pn not in f.args and alias.get(pn) == (iq, True)] or \
                [pn for pn, _ in plist if pn not in f.args and alias.get(pn) == (iq, False)]
            for clk in clocks if ns_e is not None else []:
                for qo in qouts[:1]:
                    nreq += 1
                    k = ("internal_power", qo, clk, "")
                    cand = [x for x in sets if x[:3] == k[:3]]
                    if not cand:
                        fail(cname, "%s internal_power related %s: missing (the state output holds what a "
                             "toggle adds to the clock's cycle)" % (qo, clk))
                    for c in cand:
                        if len(sets[c]) != 1 or "when" in sets[c][0].attrs:
                            fail(cname, "%s: %d group%s%s (the state output's power related to the clock "
                                 "is one group without `when`)" % (
                                     label(c), len(sets[c]), "" if len(sets[c]) == 1 else "s",
                                     " with `when`" if any("when" in g.attrs for g in sets[c]) else ""))
            # setup and hold of a data pin that decides next_state in several states of the
            # other data pins: one group per state (and the worst unconditioned)
            for k in [k for k in sets if k[0] == "timing" and k[3].startswith(("setup", "hold"))]:
                if ns_e is None or k[1] not in liberty.bvars(ns_e):
                    continue
                others = sorted(liberty.bvars(ns_e) - {k[1]})
                n = sum(1 for bits in itertools.product((False, True), repeat=len(others))
                        if k[1] in depends(ns_e, dict(zip(others, bits))))
                if n < 2:
                    continue
                nreq += 1
                if k not in info:
                    fail(cname, "%s: no when variants, though %s decides next_state \"%s\" in %d states "
                         "of %s" % (label(k), k[1], ns, n, ",".join(others)))
                    continue
                # every state in which the pin decides has a group (one that names it, or
                # leaves the pins of that state free)
                cs = [liberty.conjunction(g.attrs["when"]) for g in sets[k] if "when" in g.attrs]
                for bits in itertools.product((False, True), repeat=len(others)):
                    env = dict(zip(others, bits))
                    if k[1] not in depends(ns_e, env):
                        continue
                    if not any(c is not None and all(env[v] == q for v, q in c.items() if v in env) for c in cs):
                        fail(cname, "%s: state %s of %s, where %s decides next_state, has no group"
                             % (label(k), cond_str(env, others), ",".join(others), k[1]))
            # clear / preset arcs: the timing per state of the clock (with their worst
            # without `when`); their internal power present, one group without `when` or a
            # partition (the power set rule above)
            for k in [k for k in sets if k[0] == "timing" and k[3] in ("clear", "preset")]:
                nreq += 1
                if k not in info:
                    fail(cname, "%s: no when variants (%s sets must be conditioned on the "
                         "clock %s)" % (label(k), k[3], ",".join(clocks)))
                elif not (norm_vars(info[k][0]) & set(clocks)):
                    fail(cname, "%s: conditions do not vary the clock %s"
                         % (label(k), ",".join(clocks)))
                nreq += 1
                if not [x for x in sets if x[:3] == ("internal_power", k[1], k[2])]:
                    fail(cname, "%s: no internal_power related to %s beside its %s arc"
                         % (k[1], k[2], k[3]))
    # a library without a flip-flop (or without cells) has no required set: nothing was checked
    ok = not lines and nreq > 0
    summ = "when %s %s: %d problem%s in %d cell%s; %d internal_power sets (%d of them with `when`), " \
        "%d conditional timing sets, %d required sets checked" % (
            "PASSED" if ok else "FAILED", name, len(lines), "" if len(lines) == 1 else "s",
            len(bad_cells), "" if len(bad_cells) == 1 else "s", npow, npart, nsets, nreq)
    if nreq == 0:
        summ += " (no flip-flop with clock power or clear arcs: nothing to check)"
    return ok, lines, summ, {"problems": len(lines), "sets": nsets, "required": nreq, "power": npow,
                            "partitions": npart}


# -------------------------------------------------------------------------- self-test
def _cell(lib, name):
    return [c for c in lib.find("cell") if c.args[0] == name][0]


def _pin(cell, name):
    return dict(pins_of(cell))[name]


def _set_values(tg, rows):
    tg.complex = [(k, rows if k == "values" else a) for k, a in tg.complex]


def _solve_load(tab, slew_row, target):
    """Load at which the (piecewise linear, extrapolated) row reaches target; computed
    here independently of liberty.interp: min over segments of the crossing."""
    L, v = tab.i2, tab.v[slew_row]
    sols = []
    for k in range(len(L) - 1):
        a, b = v[k], v[k + 1]
        if b == a:
            continue
        c = L[k] + (target - a) * (L[k + 1] - L[k]) / (b - a)
        lo = L[k] if k > 0 else -1e9
        hi = L[k + 1] if k < len(L) - 2 else 1e9
        if lo <= c <= hi:
            sols.append(c)
    return min(sols)


def _remax(pin, kind, related=None):
    """Set the unconditioned `kind` group(s) of a pin (with this related_pin) to the
    element-wise max of the conditional ones, keeping the written strings."""
    gs = [g for g in pin.find(kind) if g.attrs.get("related_pin") == related]
    dflt = [g for g in gs if "when" not in g.attrs][0]
    conds = [g for g in gs if "when" in g.attrs]
    for t in _table_groups(dflt):
        cts = [[x for x in _table_groups(g) if x.kind == t.kind][0] for g in conds]
        rows = []
        for r, rs in enumerate(zip(*[dict(c.complex)["values"] for c in cts])):
            cols = zip(*[[x.strip() for x in q.split(",")] for q in rs])
            rows.append(", ".join(max(c, key=float) for c in cols))
        _set_values(t, rows)


def _bump(s, units):
    """Written number s moved by `units` of its last digit, same number of digits."""
    d = decimal.Decimal(s)
    q = decimal.Decimal(1).scaleb(d.as_tuple().exponent)
    return str(d + units * q)


SELFTEST_CASES = 58     # the cases designed into selftest(); fewer or more run is a failure


def selftest(cases=CASES):
    """The cases written for it on tests/cases/libaudit/tiny.lib (or the folder `cases`): a missing
    fixture, a crash or a count of cases other than SELFTEST_CASES is a failure."""
    base_path = os.path.join(cases, "tiny.lib")
    results = []
    try:
        with open(base_path) as f:
            text = f.read()
        base = liberty.parse(text)
        _selftest_cases(base, results)
    except Exception as e:      # noqa: BLE001 - a crash is a failed self-test, said as such
        print("FAIL  libaudit selftest stopped: %s: %s" % (type(e).__name__, e))
        results.append(False)
    nf = results.count(False)
    ran = len(results)
    good = nf == 0 and ran == SELFTEST_CASES
    print("%s  libaudit selftest ran %d of %d cases" % ("PASS" if ran == SELFTEST_CASES else "FAIL",
                                                       ran, SELFTEST_CASES))
    print("%d passed, %d failed" % (ran - nf + (ran == SELFTEST_CASES), nf + (ran != SELFTEST_CASES)))
    return good


def _selftest_cases(base, results):

    def case(text_, expect_ok, fn, lib, extra=None, why=None):
        """One case: verdict as expected and, for a planted failure, the reason `why`
        (a regular expression) among the reported lines."""
        ok, lines, summ, st = fn(lib, "case")
        hit = [ln for ln in lines if why and re.search(why, ln)]
        good = ok == expect_ok and (extra is None or extra(st)) and (why is None or bool(hit))
        results.append(good)
        print("%s  %s -> %s" % ("PASS" if good else "FAIL", text_,
                                "passes" if ok else "fails"))
        if hit:
            print("        why: %s" % hit[0].strip()[:170])
        if not good:
            for ln in lines[:8] + [summ]:
                print("      " + ln)

    # ---- maxcap
    case("maxcap: tiny.lib as written", True, check_maxcap, base)
    tm = templates(base)
    cell = _cell(base, "tiny__dfr_x1")
    inv = _cell(base, "tiny__inv_x1")
    y = _pin(inv, "Y")
    ytabs = [Table(t, tm) for tg in y.find("timing") for t in tg.groups if t.kind in TRANS]
    omt = fnum(y.attrs.get("max_transition", base.attrs["default_max_transition"]))

    def crossing(tabs, row_of, target):
        sols = []
        for t in tabs:
            try:
                sols.append(_solve_load(t, row_of(t), target))
            except ValueError:
                pass
        return min(sols)
    last = lambda t: len(t.i1) - 1      # noqa: E731 - slew 1.5 ns: A's max_transition

    def with_limit(cname, pname, value, **pin_attrs):
        lib = copy.deepcopy(base)
        c_ = _cell(lib, cname)
        _pin(c_, pname).attrs["max_capacitance"] = value
        for k, v in pin_attrs.items():
            if v is None:
                del _pin(c_, "A").attrs[k]
            else:
                _pin(c_, "A").attrs[k] = v
        return lib
    # upper side: Y's limit where its worst transition is max_transition +- 1 ps
    for ps, expect in ((+1, False), (-1, True)):
        c = crossing(ytabs, last, omt + ps * 1e-3)
        case("maxcap upper: Y max_capacitance %.6f pF, transition 1 ps %s max_transition"
             % (c, "over" if ps > 0 else "under"), expect, check_maxcap,
             with_limit("tiny__inv_x1", "Y", "%.12g" % c),
             lambda st, ps=ps: abs(st["worst"] + ps * 1e-3) < 1e-9,
             r"tiny__inv_x1/Y: transition" if ps > 0 else None)
    # lower side: Y's limit where its worst transition is REACH x max_transition -+ 1 ps
    for ps, expect in ((-1, False), (+1, True)):
        c = crossing(ytabs, last, REACH * omt + ps * 1e-3)
        case("maxcap lower: Y max_capacitance %.6f pF, transition %g x max_transition %+d ps"
             % (c, REACH, ps), expect, check_maxcap, with_limit("tiny__inv_x1", "Y", "%.12g" % c),
             lambda st, ps=ps: abs(st["worst_lo"] - ps * 1e-3) < 1e-9,
             r"tiny__inv_x1/Y: .*reaches only" if ps < 0 else None)
    # each corner's file carries its own limit: a second corner file ("fast") whose Y
    # transitions are 5 % lower than tiny.lib's ("slow"), each file checked alone as
    # `libaudit.py maxcap FILE...` checks them; a set passes when every file passes
    c = crossing(ytabs, last, omt)
    slow = with_limit("tiny__inv_x1", "Y", "%.6f" % (math.floor(c * 1e6) / 1e6))
    fast = copy.deepcopy(slow)
    fast.args = ["tiny_libaudit__fast"]
    for tg in _pin(_cell(fast, "tiny__inv_x1"), "Y").find("timing"):
        for t in tg.groups:
            if t.kind in TRANS:
                _set_values(t, [", ".join("%.6g" % (0.95 * v) for v in liberty.numbers(r))
                                for r in dict(t.complex)["values"]])
    ftabs = [Table(t, tm) for tg in _pin(_cell(fast, "tiny__inv_x1"), "Y").find("timing")
             for t in tg.groups if t.kind in TRANS]
    cf = crossing(ftabs, last, omt)

    def limit_in(lib, value):
        lib = copy.deepcopy(lib)
        _pin(_cell(lib, "tiny__inv_x1"), "Y").attrs["max_capacitance"] = value
        return lib

    def each_file(libs, want):
        """check_maxcap on each file alone; the failures must be exactly `want`
        {(file, cell/pin, side)}: the verdict of a set names the wrong file only."""
        def run(_lib, _name):
            ok, lines, got = True, [], set()
            for name, lib in libs:
                o, ls, summ, st = check_maxcap(lib, name)
                ok &= o
                lines += ["%s %s" % (name, ln.strip()) for ln in ls]
                got |= {(name, w, sd) for w, sd in st["fails"]}
            return ok, lines, "", {"got": got}
        return run, lambda st: st["got"] == want
    slim = "%.6f" % (math.floor(c * 1e6) / 1e6)
    case("maxcap lower: the fast file carrying the slow file's Y limit %s pF, alone" % slim, False,
         lambda lib, n: check_maxcap(lib, n), fast, why=r"tiny__inv_x1/Y: .*reaches only")
    run, want = each_file([("slow", slow), ("fast", fast)], {("fast", "tiny__inv_x1/Y", "lower")})
    case("maxcap per file: slow with its own limit beside fast carrying the same %s pF (one file of "
         "two wrong: fast fails the lower side, slow passes)" % slim, False, run, None, want,
         r"^fast tiny__inv_x1/Y: .*reaches only")
    flim = "%.6f" % (math.floor(cf * 1e6) / 1e6)
    run, want = each_file([("slow", limit_in(slow, flim)), ("fast", limit_in(fast, flim))],
                          {("slow", "tiny__inv_x1/Y", "upper")})
    case("maxcap per file: slow carrying the fast file's own Y limit %s pF beside fast with it (slow "
         "fails the upper side, fast passes)" % flim, False, run, None, want,
         r"^slow tiny__inv_x1/Y: transition")
    # just past and just inside each side of the fast file's own limit, slow beside it as written
    for what, target, ps, side, why in (
            ("upper", omt, +1, "upper", r"^fast tiny__inv_x1/Y: transition"),
            ("upper", omt, -1, None, None),
            ("lower", REACH * omt, -1, "lower", r"^fast tiny__inv_x1/Y: .*reaches only"),
            ("lower", REACH * omt, +1, None, None)):
        v = "%.12g" % crossing(ftabs, last, target + ps * 1e-3)
        run, want = each_file([("slow", slow), ("fast", limit_in(fast, v))],
                              {("fast", "tiny__inv_x1/Y", side)} if side else set())
        case("maxcap per file %s: fast Y max_capacitance %s pF, its own transition %s %+d ps, slow "
             "beside it with its own limit" % (what, v, "max_transition" if what == "upper"
                                                else "%g x max_transition" % REACH, ps),
             side is None, run, None, want, why)
    # table side: Q's tables stay within max_transition up to their largest load 0.2 pF
    case("maxcap table: Q max_capacitance 0.200001, one unit above the largest load", False,
         check_maxcap, with_limit("tiny__dfr_x1", "Q", "0.200001"), why=r"tiny__dfr_x1/Q: .*above the tables")
    case("maxcap table: Q max_capacitance 0.199999, one unit below the largest load (lower side)",
         False, check_maxcap, with_limit("tiny__dfr_x1", "Q", "0.199999"),
         why=r"tiny__dfr_x1/Q: .*reaches only")
    # input slew limited by the related pin's max_transition, else the library default
    row_lo = max(i for i, x in enumerate(ytabs[0].i1) if x <= 0.4)
    c_lo = crossing(ytabs, lambda t: row_lo, omt)
    v = "%.6f" % (math.floor(c_lo * 1e6) / 1e6)
    case("maxcap: Y max_capacitance %s pF with A max_transition 0.4 (slew %g used)"
         % (v, ytabs[0].i1[row_lo]), True, check_maxcap,
         with_limit("tiny__inv_x1", "Y", v, max_transition="0.4"))
    case("maxcap: same, A without max_transition (default_max_transition %s, slew %g used)"
         % (base.attrs["default_max_transition"], ytabs[0].i1[-1]), False, check_maxcap,
         with_limit("tiny__inv_x1", "Y", v, max_transition=None), why=r"tiny__inv_x1/Y: .*slew 1\.5")
    # nothing to check: a library without cells
    empty = copy.deepcopy(base)
    empty.groups = [g for g in empty.groups if g.kind != "cell"]
    case("maxcap: a library without cells (nothing to check)", False, check_maxcap, empty)

    # ---- when: internal_power (either one group without `when`, or groups with `when` that
    # hold in exactly one group for every state of the pins they name; both edges on an input pin)
    case("when: tiny.lib as written", True, check_when, base)

    def ff_pin(lib, name):
        return _pin(_cell(lib, "tiny__dfr_x1"), name)

    def worst_group(gs):
        """A group without `when` whose every table entry is the max of the groups' (as written)."""
        d = copy.deepcopy(gs[0])
        d.attrs.pop("when", None)
        for t in _table_groups(d):
            cts = [[x for x in _table_groups(g) if x.kind == t.kind][0] for g in gs]
            rows = []
            for rs in zip(*[dict(c.complex)["values"] for c in cts]):
                cols = zip(*[[x.strip() for x in q.split(",")] for q in rs])
                rows.append(", ".join(max(c, key=float) for c in cols))
            _set_values(t, rows)
        return d

    def powers(p, related=None):
        return [g for g in p.find("internal_power") if g.attrs.get("related_pin") == related]

    def split_by(p, related, lits):
        """Each of the pin's groups of `related` replaced by one copy per literal in `lits`,
        the literal joined to its `when` (written alone where the group has none)."""
        gs = powers(p, related)
        out = []
        for g in p.groups:
            if g not in gs:
                out.append(g)
                continue
            for lit in lits:
                h = copy.deepcopy(g)
                h.attrs["when"] = ("%s&%s" % (g.attrs["when"], lit)) if "when" in g.attrs else lit
                out.append(h)
        p.groups = out
    # the clock: one group per value of next_state, "!D" and "D"
    lib = copy.deepcopy(base)
    p = ff_pin(lib, "CLK")
    p.groups.insert(0, worst_group(powers(p)))
    case("when: CLK internal_power with the unconditioned group (the worst of its states) put back beside "
         "its 2 states", False, check_when, lib, why=r"CLK internal_power: 1 group without `when` beside 2 with")
    lib = copy.deepcopy(base)
    p = ff_pin(lib, "CLK")
    p.groups.remove([g for g in powers(p) if g.attrs["when"] == "D"][0])
    case("when: CLK internal_power state \"D\" removed", False, check_when, lib,
         why=r"CLK internal_power: not exhaustive over D: .* first D")
    lib = copy.deepcopy(base)
    p = ff_pin(lib, "CLK")
    [g for g in powers(p) if g.attrs["when"] == "D"][0].attrs["when"] = "!D"
    case("when: CLK internal_power condition \"!D\" written over \"D\" (!D twice)", False, check_when, lib,
         why=r"CLK internal_power: not exclusive over D: .* first !D by when \"!D\" and when \"!D\"")
    lib = copy.deepcopy(base)
    g = [g for g in powers(ff_pin(lib, "CLK")) if g.attrs["when"] == "!D"][0]
    g.groups = [t for t in g.groups if t.kind != "rise_power"]
    case("when: CLK internal_power when \"!D\" without its rise_power", False, check_when, lib,
         why=r"CLK internal_power when \"!D\": no rise_power")
    lib = copy.deepcopy(base)
    g = [g for g in powers(ff_pin(lib, "RESET_B")) if g.attrs["when"] == "CLK&Q"][0]
    g.groups = [t for t in g.groups if t.kind != "fall_power"]
    case("when: RESET_B internal_power when \"CLK&Q\" without its fall_power", False, check_when, lib,
         why=r"RESET_B internal_power when \"CLK&Q\": no fall_power")
    lib = copy.deepcopy(base)
    g = powers(ff_pin(lib, "D"))[0]
    g.groups = [t for t in g.groups if t.kind != "fall_power"]
    case("when: D's one internal_power group (without when) without its fall_power", False, check_when, lib,
         why=r"D internal_power: no fall_power")
    lib = copy.deepcopy(base)
    p = ff_pin(lib, "CLK")
    d = worst_group(powers(p))
    p.groups = [g for g in p.groups if g.kind != "internal_power"] + [d]
    case("when: CLK internal_power one group without when (the worst of the states, the states removed)",
         False, check_when, lib, why=r"CLK internal_power: no when variants \(clock pin power")
    lib = copy.deepcopy(base)
    for g in powers(ff_pin(lib, "CLK")):
        g.attrs.pop("when")
    case("when: CLK internal_power with its when attributes deleted (2 groups without when)", False, check_when,
         lib, why=r"CLK internal_power: 2 groups without `when`")
    lib = copy.deepcopy(base)
    for g in powers(ff_pin(lib, "CLK")):
        g.attrs["when"] += "&RESET_B"
    case("when: CLK conditions naming RESET_B, held at 1 in every one of them", False, check_when, lib,
         why=r"CLK internal_power: not exhaustive over D,RESET_B: no group holds in 2 of 4 states, first !D&!RESET_B")
    lib = copy.deepcopy(base)
    split_by(ff_pin(lib, "CLK"), None, ["!Q", "Q"])
    case("when: CLK groups split by the stored state (\"!D&!Q\", \"!D&Q\", \"D&!Q\", \"D&Q\": the former form)",
         False, check_when, lib, why=r"CLK internal_power: conditions vary the stored state Q")
    lib = copy.deepcopy(base)
    split_by(ff_pin(lib, "CLK"), None, ["!Q", "Q"])
    case("when: the same, reported per value of next_state", False, check_when, lib,
         why=r"CLK internal_power: 2 groups for next_state 0 \(when \"!D&!Q\", when \"!D&Q\"\)")
    lib = copy.deepcopy(base)
    split_by(ff_pin(lib, "CLK"), None, ["!IQN", "IQN"])
    case("when: CLK groups split by IQN (the stored state, inverted)", False, check_when, lib,
         why=r"CLK internal_power: conditions vary the stored state IQN")

    def set_whens(lib, pname, whens, related=None):
        p = ff_pin(lib, pname)
        gs = powers(p, related)
        while len(gs) < len(whens):
            g = copy.deepcopy(gs[-1])
            p.groups.insert(p.groups.index(gs[-1]) + 1, g)
            gs = powers(p, related)
        p.groups = [g for g in p.groups if g not in gs[len(whens):]]
        for g, w in zip(gs, whens):
            g.attrs["when"] = w
        return lib
    # the clock's conditions: (what, whens, must pass, the failure's words)
    for what, whens, good, why in [
            ("\"(!D&Q)|(!D&!Q)\" and \"D\" (one per value of next_state, Q named but not varied)",
             ["(!D&Q)|(!D&!Q)", "D"], True, None),
            ("\"(D&Q)|(!D&!Q)\" and \"(D&!Q)|(!D&Q)\" (a partition varying D and Q, each group in both values "
             "of next_state)", ["(D&Q)|(!D&!Q)", "(D&!Q)|(!D&Q)"], False,
             r"CLK internal_power when \"\(D&Q\)\|\(!D&!Q\)\": holds where next_state is 0 and where it is 1"),
            ("\"D|Q\" and \"!D\" (both hold in !D&Q)", ["D|Q", "!D"], False,
             r"CLK internal_power: not exclusive over D,Q: 1 of 4 states .* first !D&Q"),
            ("\"!Q\" and \"Q\" (a partition that does not vary D)", ["!Q", "Q"], False,
             r"CLK internal_power: conditions do not vary D, on which next_state"),
            ("\"!D\", \"D&RESET_B\", \"D&!RESET_B\" (two groups for next_state 1)", ["!D", "D&RESET_B", "D&!RESET_B"],
             False, r"CLK internal_power: 2 groups for next_state 1"),
            ("naming a pin the cell does not have (D&X)", ["!D", "D&X"], False,
             r"CLK internal_power when \"D&X\": unknown variable X"),
            ("that does not parse (D&&Q)", ["!D", "D&&Q"], False, r"CLK internal_power when \"D&&Q\": does not parse")]:
        kw = {} if why is None else {"why": why}
        case("when: CLK conditions " + what, good, check_when, set_whens(copy.deepcopy(base), "CLK", whens), **kw)
    # the state output's power related to the clock: present, one group without `when`
    lib = copy.deepcopy(base)
    p = ff_pin(lib, "Q")
    p.groups = [g for g in p.groups if g not in powers(p, "CLK")]
    case("when: Q internal_power related CLK removed", False, check_when, lib,
         why=r"Q internal_power related CLK: missing")
    lib = copy.deepcopy(base)
    split_by(ff_pin(lib, "Q"), "CLK", ["!D", "D"])
    case("when: Q internal_power related CLK split by D (a partition, not one group)", False, check_when, lib,
         why=r"Q internal_power related CLK: 2 groups with `when` \(the state output's power related to the clock")
    # the clear arcs' power: one group without `when` (tiny.lib), or a partition of the clock
    lib = copy.deepcopy(base)
    split_by(ff_pin(lib, "Q"), "RESET_B", ["CLK", "!CLK"])
    case("when: Q internal_power related RESET_B as two groups \"CLK\" and \"!CLK\" (a partition)", True,
         check_when, lib)
    lib = copy.deepcopy(base)
    p = ff_pin(lib, "Q")
    split_by(p, "RESET_B", ["CLK", "!CLK"])
    p.groups.insert(0, worst_group(powers(p, "RESET_B")))
    p.groups[0].attrs["related_pin"] = "RESET_B"
    case("when: Q internal_power related RESET_B with a group without `when` beside its CLK and !CLK groups",
         False, check_when, lib, why=r"Q internal_power related RESET_B: 1 group without `when` beside 2 with")
    lib = copy.deepcopy(base)
    split_by(ff_pin(lib, "Q"), "RESET_B", ["CLK"])
    case("when: Q internal_power related RESET_B as one group with when \"CLK\" (no group for !CLK)", False,
         check_when, lib, why=r"Q internal_power related RESET_B: not exhaustive over CLK: .* first !CLK")
    lib = copy.deepcopy(base)
    p = ff_pin(lib, "Q")
    p.groups = [g for g in p.groups if g not in powers(p, "RESET_B")]
    case("when: Q internal_power related RESET_B removed (beside its clear arcs)", False, check_when, lib,
         why=r"Q: no internal_power related to RESET_B beside its clear arc")
    lib = copy.deepcopy(base)
    g = powers(ff_pin(lib, "CLK"))[1]
    t = [t for t in g.groups if t.kind == "fall_power"][0]
    cx = dict(t.complex)
    i1 = cx["index_1"][0].split(",")
    i1[-1] = " 1.4"
    t.complex = [(k, [",".join(i1)] if k == "index_1" else a_) for k, a_ in t.complex]
    case("when: CLK fall_power when \"%s\" with a different index_1" % g.attrs["when"],
         False, check_when, lib, why=r"fall_power indices differ")
    # scan flip-flop: next_state "(SCD&SCE) | (D&!SCE)"; the clock's groups name the value the
    # edge stores (the writer's form), or only D (not varying SCD, SCE), or also the state
    NS = "(SCD&SCE)|(D&!SCE)"

    def scan_cell(lib, clk_whens):
        c_ = _cell(lib, "tiny__dfr_x1")
        c_.find("ff")[0].attrs["next_state"] = "(SCD&SCE) | (D&!SCE)"
        for n in ("SCD", "SCE"):
            g = liberty.Group("pin", [n])
            g.attrs["direction"] = "input"
            c_.groups.append(g)
        set_whens(lib, "CLK", clk_whens)
        return c_
    nsw = ["!(%s)" % NS, "(%s)" % NS]
    lib = copy.deepcopy(base)
    c_ = scan_cell(lib, nsw)
    _pin(c_, "D").groups = [g for g in _pin(c_, "D").groups if g.kind != "timing"]
    case("when: scan next_state, CLK conditions \"%s\" and \"%s\"" % tuple(nsw), True, check_when, lib)
    lib = copy.deepcopy(base)
    c_ = scan_cell(lib, ["!D", "D"])
    _pin(c_, "D").groups = [g for g in _pin(c_, "D").groups if g.kind != "timing"]
    case("when: scan next_state, CLK conditions over D only", False, check_when, lib,
         why=r"do not vary SCD,SCE, on which next_state")
    lib = copy.deepcopy(base)
    c_ = scan_cell(lib, ["%s&%s" % (w, q) for w in nsw for q in ("!Q", "Q")])
    _pin(c_, "D").groups = [g for g in _pin(c_, "D").groups if g.kind != "timing"]
    case("when: scan next_state, CLK conditions next_state and Q (the former form)", False, check_when, lib,
         why=r"CLK internal_power: conditions vary the stored state Q")

    # ---- when: timing (the unconditioned group of a set is the worst of its `when` groups)
    q = _pin(cell, "Q")
    clr = [g for g in q.find("timing") if g.attrs.get("timing_type") == "clear"]
    dflt = [g for g in clr if "when" not in g.attrs][0]
    conds = [g for g in clr if "when" in g.attrs]
    dstr = Table(dflt.find("cell_fall")[0], tm).raw_entries()
    pick = None
    for k, (ii, jj, s) in enumerate(dstr):
        vals = [Table(g.find("cell_fall")[0], tm).raw_entries()[k][2] for g in conds]
        mi = max(range(len(vals)), key=lambda n: float(vals[n]))
        if mi > 0 and len(decimal.Decimal(vals[mi]).as_tuple().digits) == 6:
            pick = (ii, jj, vals, mi)
            break
    ii, jj, vals, mi = pick

    def set_entry(g, value):
        t = g.find("cell_fall")[0]
        rows = list(dict(t.complex)["values"])
        toks = [x.strip() for x in rows[ii].split(",")]
        toks[jj] = value
        rows[ii] = ", ".join(toks)
        _set_values(t, rows)

    def clear_groups(lib):
        q_ = _pin(_cell(lib, "tiny__dfr_x1"), "Q")
        gs = [g for g in q_.find("timing") if g.attrs.get("timing_type") == "clear"]
        return q_, [g for g in gs if "when" not in g.attrs][0], [g for g in gs if "when" in g.attrs]
    for units, why in ((-1, r"\(1 below"), (+1, r"0 below.*1 above")):
        lib = copy.deepcopy(base)
        _, d, _ = clear_groups(lib)
        set_entry(d, _bump(vals[mi], units))
        case("when: Q clear arc cell_fall default entry [%d][%d] = %s, 1 unit of its last digit %s the max %s"
             % (ii, jj, _bump(vals[mi], units), "below" if units < 0 else "above", vals[mi]), False,
             check_when, lib, why=why)
    new = _bump(vals[mi], +7)
    lib = copy.deepcopy(base)
    _, d, cs = clear_groups(lib)
    set_entry(d, new)
    set_entry(cs[0], new)
    case("when: Q clear arc when \"%s\" entry [%d][%d] raised to %s, default exactly at that max"
         % (cs[0].attrs["when"], ii, jj, new), True, check_when, lib)
    lib = copy.deepcopy(base)
    q2, _, cs = clear_groups(lib)
    q2.groups.remove([g for g in cs if g.attrs["when"] == "!CLK"][0])
    _remax(q2, "timing", "RESET_B")
    case("when: Q clear arc when \"!CLK\" removed (default re-maxed)", False, check_when, lib,
         why=r"Q timing related RESET_B \(clear\): conditions do not vary the clock")
    lib = copy.deepcopy(base)
    q2, _, cs = clear_groups(lib)
    q2.groups = [g for g in q2.groups if g not in cs]
    case("when: Q clear arc without when variants", False, check_when, lib,
         why=r"Q timing related RESET_B \(clear\): no when variants")

    # scan flip-flop: setup and hold of D (decides next_state with SCE 0, SCD 0 or 1) need a
    # group per state of SCD; SCE's (decides with D != SCD) need exactly D&!SCD and !D&SCD
    def scan(d_whens, sce_whens):
        lib = copy.deepcopy(base)
        c_ = scan_cell(lib, nsw)
        d = _pin(c_, "D")
        proto = [g for g in d.groups if g.kind == "timing"]
        for pin, whens in ((d, d_whens), (_pin(c_, "SCE"), sce_whens)):
            pin.groups = [g for g in pin.groups if g.kind != "timing"]
            for tg in proto:
                pin.groups.append(copy.deepcopy(tg))
                for w in whens:
                    g = copy.deepcopy(tg)
                    g.attrs["when"] = w
                    pin.groups.append(g)
        return lib
    case("when: scan D setup/hold unconditioned, SCE per state", False, check_when,
         scan([], ["D&!SCD&RESET_B", "!D&SCD&RESET_B"]), why=r"D decides next_state")
    case("when: scan D setup/hold per state of SCD, SCE per state (D != SCD)", True, check_when,
         scan(["!SCD&!SCE&RESET_B", "SCD&!SCE&RESET_B"], ["D&!SCD&RESET_B", "!D&SCD&RESET_B"]))
    case("when: scan D setup/hold with the group of !SCD only (SCD&!SCE, where D decides, has none)", False,
         check_when, scan(["!SCD&!SCE&RESET_B"], ["D&!SCD&RESET_B", "!D&SCD&RESET_B"]),
         why=r"D timing related CLK \(setup_rising\): state SCD&!SCE of SCD,SCE, where D decides next_state, has no group")
    case("when: scan SCE with a group for D&SCD, where SCE does not decide", False, check_when,
         scan(["!SCD&!SCE&RESET_B", "SCD&!SCE&RESET_B"], ["D&!SCD&RESET_B", "!D&SCD&RESET_B",
                                                          "D&SCD&RESET_B"]),
         why=r"present, but SCE does not decide next_state")
    # nothing to check: no cells; cells but no flip-flop
    case("when: a library without cells (nothing to check)", False, check_when, empty)
    noff = copy.deepcopy(base)
    noff.groups = [g for g in noff.groups if not (g.kind == "cell" and g.find("ff"))]
    case("when: a library without flip-flops (nothing to check)", False, check_when, noff)


# ----------------------------------------------- plants in copies of a real Liberty file
def _maxcap_targets(lib, peers):
    """Per output pin with a 2-D (slew, load) transition table: (cell, pin, omt, lmax, limit,
    [(table, row) of this file], [(table, row) of this file and the peers])."""
    out = []
    libs = [lib] + list(peers)
    for cell in lib.find("cell"):
        for pname, pin in pins_of(cell):
            if pin.attrs.get("direction") != "output" or "max_capacitance" not in pin.attrs:
                continue
            rows = {id(lib): [], "all": []}
            lmax = None
            omt = None
            for L in libs:
                dmt = L.attrs.get("default_max_transition")
                dmt = fnum(dmt) if dmt is not None else None
                pc = [c for c in L.find("cell") if c.args[0] == cell.args[0]]
                pp = dict(pins_of(pc[0])).get(pname) if pc else None
                if pp is None:
                    continue
                pins = dict(pins_of(pc[0]))
                o = pp.attrs.get("max_transition")
                if L is lib:
                    omt = fnum(o) if o is not None else dmt
                tm = templates(L)
                for tg in pp.find("timing"):
                    for rel in tg.attrs.get("related_pin", "").split():
                        rp = pins.get(rel)
                        rmt = rp.attrs.get("max_transition") if rp is not None else None
                        rmt = fnum(rmt) if rmt is not None else dmt
                        for t in tg.groups:
                            if t.kind not in TRANS:
                                continue
                            tab = Table(t, tm)
                            if tab.i2 is None or tab.var1 in LOAD_VARS:
                                continue
                            row = max(i for i, x in enumerate(tab.i1) if rmt is None or x <= rmt * (1 + 1e-12))
                            rows["all"].append((tab, row))
                            if L is lib:
                                rows[id(lib)].append((tab, row))
                                lmax = max(tab.i2) if lmax is None else max(lmax, max(tab.i2))
            if rows[id(lib)] and omt is not None:
                out.append((cell.args[0], pname, omt, lmax, fnum(pin.attrs["max_capacitance"]),
                            rows[id(lib)], rows["all"]))
    return out


def _crossing(rows, target):
    """Smallest load at which any of the (table, row) reaches target (tables rise with load);
    None where none does inside the table."""
    sols = []
    for tab, row in rows:
        try:
            c = _solve_load(tab, row, target)
        except ValueError:
            continue
        if tab.i2[0] <= c <= tab.i2[-1]:
            sols.append(c)
    return min(sols) if sols else None


def plants_maxcap(path, seed, folder):
    """Copies of the Liberty file at `path`, each with ONE pin's max_capacitance moved just
    past or just inside one side of the rule (this file's own tables); each copy is read back
    from disk and checked alone, as in the real check.  One PASS/FAIL line per plant; returns
    the number of plants that did not behave as required."""
    import random
    text = open(path).read()
    lib = liberty.parse(text)
    rng = random.Random("%s:%s" % (seed, lib.args[0]))
    tg = _maxcap_targets(lib, ())
    os.makedirs(folder, exist_ok=True)
    res = 1e-6
    plans = []      # (name, cell, pin, value, expect_fail_side or None)
    up = [t for t in tg if _crossing(t[5], t[2] + 0.001) is not None]
    lo = [t for t in tg if t[3] is not None and t[4] < t[3] * (1 - 1e-9)
          and _crossing(t[5], REACH * t[2] - 0.001) is not None]
    top = [t for t in tg if t[3] is not None and abs(t[4] - t[3]) <= 1e-9 * t[3]]
    bad = 0
    for kind, pool in (("upper", up), ("lower", lo), ("table", top)):
        if not pool:
            print("FAIL  maxcap plant %s: no pin of %s to plant into (%d output pins read)"
                  % (kind, os.path.basename(path), len(tg)))
            bad += 1
            continue
        c, p, omt, lmax, lim, own, _ = pool[rng.randrange(len(pool))]
        if kind == "upper":
            for ps, side in ((+1, "upper"), (-1, None)):
                plans.append(("upper %+d ps" % ps, c, p, "%.9f" % _crossing(own, omt + ps * 1e-3), side,
                              "transition %s max_transition %g by 1 ps" % ("over" if ps > 0 else "under", omt)))
        elif kind == "lower":
            for ps, side in ((-1, "lower"), (+1, None)):
                plans.append(("lower %+d ps" % ps, c, p, "%.9f" % _crossing(own, REACH * omt + ps * 1e-3), side,
                              "transition %g x max_transition %s 1 ps" % (REACH, "-" if ps < 0 else "+")))
        else:
            plans.append(("table +1 unit", c, p, "%.6f" % (lmax + res), "table",
                          "limit one unit above the largest load %g" % lmax))
            plans.append(("table exact", c, p, "%.6f" % lmax, None, "limit at the largest load %g" % lmax))
    # every output at 0.001 pF: the lower side must name every pin whose limit is not exempt
    plans.append(("all 0.001", None, None, "0.001", "lower", "every output's max_capacitance 0.001 pF"))
    for k, (name, c, p, val, side, why) in enumerate(plans):
        if c is None:
            t = re.sub(r"(\bmax_capacitance\s*:\s*)[^;]+;", lambda m: m.group(1) + val + ";", text)
            want = {"%s/%s" % (x[0], x[1]) for x in tg if x[3] is None or 0.001 < x[3] * (1 - 1e-9)}
        else:
            t = _set_attr(text, _pin_span(text, c, p), "max_capacitance", val)
            want = {"%s/%s" % (c, p)} if side else set()
        f = os.path.join(folder, "maxcap_%d.lib" % k)
        with open(f, "w") as fh:
            fh.write(t)
        got_lib, _ = load(f)
        ok, lines, summ, st = check_maxcap(got_lib, f)
        failed = {w for w, sd in st["fails"]}
        sides = {sd for w, sd in st["fails"]}
        where = "%s/%s = %s" % (c, p, val) if c else "every pin"
        if side is None:
            good = ok
            verdict = "passes" if ok else "fails: " + "; ".join(x.strip() for x in lines[:2])
        else:
            good = (not ok) and failed == want and side in sides
            verdict = ("fails on %d pin(s), side %s: %s" % (len(failed), ",".join(sorted(sides)),
                       (lines[0].strip()[:150] if lines else "")) if not ok else "passes")
            if not ok and failed != want:
                verdict += " (wanted exactly %s; extra %s, missed %s)" % (
                    "these %d" % len(want) if len(want) > 3 else ",".join(sorted(want)),
                    ",".join(sorted(failed - want)[:3]) or "none", ",".join(sorted(want - failed)[:3]) or "none")
        bad += not good
        print("%s  maxcap plant %s (%s, %s; must %s): %s" % (
            "PASS" if good else "FAIL", name, where, why, "fail" if side else "pass", verdict))
    return bad


def _power_spans(text, start, end):
    """[(start, end, when or None, related_pin or None)] of the internal_power groups between
    start and end."""
    out = []
    for a, b in _spans(text, start, end, r"internal_power \(\)\s*\{"):
        out.append((a, b, _attr_in(text, a, b, "when"), _attr_in(text, a, b, "related_pin")))
    return out


def _attr_in(text, a, b, attr):
    """The value of simple attribute `attr` written directly in the group text[a:b] (before
    its first subgroup), quotes removed; None if absent."""
    body = text[text.index("{", a) + 1:b]
    m = re.search(r"\{", body)
    head = body[:m.start()] if m else body
    m = re.search(r"\b%s\s*:\s*(?:\"([^\"]*)\"|([^;]*?))\s*;" % attr, head)
    return None if m is None else (m.group(1) if m.group(1) is not None else m.group(2))


def _line_span(text, a, b):
    """(start of a's line, end of b's line including its newline)."""
    ls = text.rindex("\n", 0, a) + 1
    le = text.index("\n", b) + 1 if "\n" in text[b:] else len(text)
    return ls, le


FAULT = ("/* deliberate test fault (vgen/libaudit.py plants when, seed %s): a copy of %s with one change:\n"
         "   %s.  The check must %s it. */\n")


def plants_when(path, seed, folder):
    """Copies of the Liberty file at `path`, each with ONE change of the `when` rules, written
    with a first-line comment saying so, read back from disk and checked:
    power (one seeded flip-flop input pin whose groups carry `when`): the unconditioned group
    (the worst of its states) put back beside its states, one state dropped (not exhaustive),
    one state's condition written over another's (not exclusive), one group without its
    rise_power (all must fail, in that cell only); one seeded output pin's one group of a
    related pin given two copies with `when` beside it (fail); one seeded flip-flop's clock
    groups each split by the stored state, the former form (fail), and its state output's
    power related to the clock removed (fail); the comment alone (must pass);
    timing (one seeded set with `when` groups beside an unconditioned one): one entry of the
    unconditioned group one unit of its last digit below and above the max of its `when`
    groups (fail), exactly at it (pass), one `when` group removed (fail)."""
    import random
    text = open(path).read()
    lib = liberty.parse(text)
    tm = templates(lib)
    rng = random.Random("%s:%s" % (seed, lib.args[0]))
    os.makedirs(folder, exist_ok=True)
    base = os.path.basename(path)
    plans, bad = [], 0
    # ---- power of an input pin
    cands, outs = [], []
    for cell in lib.find("cell"):
        if not cell.find("ff"):
            continue
        for pname, pin in pins_of(cell):
            gs = pin.find("internal_power")
            if pin.attrs.get("direction") == "input" and len([g for g in gs if "when" in g.attrs]) >= 2 \
                    and not [g for g in gs if "when" not in g.attrs]:
                cands.append((cell.args[0], pname))
            if pin.attrs.get("direction") == "output":
                for rel in sorted({g.attrs.get("related_pin") for g in gs if g.attrs.get("related_pin")}):
                    rg = [g for g in gs if g.attrs.get("related_pin") == rel]
                    if len(rg) == 1 and "when" not in rg[0].attrs:
                        outs.append((cell.args[0], pname, rel))
    if not cands:
        print("FAIL  when plants: no flip-flop input pin with `when` groups (and none without) in %s" % path)
        bad += 1
    else:
        c, p = cands[rng.randrange(len(cands))]
        ps, pe = _pin_span(text, c, p)
        spans = [s for s in _power_spans(text, ps, pe) if s[3] is None]
        whens = [s[2] for s in spans]
        gs = [g for g in dict(pins_of(lib.find("cell", c)[0]))[p].find("internal_power")
              if g.attrs.get("related_pin") is None]
        # the worst of the states, as the writer formed the unconditioned group before
        a0, b0 = spans[0][0], spans[0][1]
        ls, le = _line_span(text, a0, b0)
        grp = text[ls:le]
        grp = re.sub(r'\n[ \t]*when\s*:[^;]*;', "", grp, count=1)
        for kind in ("rise_power", "fall_power"):
            rows = []
            tabs = [Table(g.find(kind)[0], tm) for g in gs if g.find(kind)]
            for ij in sorted(tabs[0].cells()):
                rows.append(max((t.raw_entries()[sorted(t.cells()).index(ij)][2] for t in tabs), key=float))
            m = re.search(r"(%s \([^)]*\)\s*\{.*?values \()(.*?)(\);)" % kind, grp, re.S)
            grp = grp[:m.start(2)] + '"%s"' % ", ".join(rows) + grp[m.end(2):]
        plans.append((c, p, "%s internal_power: the unconditioned group (the worst of its %d states) put back "
                      "beside them" % (p, len(spans)), text[:ls] + grp + text[ls:],
                      r"%s internal_power: 1 group without `when` beside %d with" % (re.escape(p), len(spans))))
        k = rng.randrange(len(spans))
        ls, le = _line_span(text, spans[k][0], spans[k][1])
        plans.append((c, p, '%s internal_power: state when "%s" dropped' % (p, whens[k]), text[:ls] + text[le:],
                      r"%s internal_power: not exhaustive" % re.escape(p)))
        j = (k + 1 + rng.randrange(len(spans) - 1)) % len(spans)
        a, b = spans[j][0], spans[j][1]
        m = re.compile(r'(\bwhen\s*:\s*")([^"]*)(")').search(text, a, b)
        plans.append((c, p, '%s internal_power: condition "%s" written over "%s"' % (p, whens[k], whens[j]),
                      text[:m.start(2)] + whens[k] + text[m.end(2):],
                      r"%s internal_power: not exclusive" % re.escape(p)))
        a, b = spans[k][0], spans[k][1]
        ta, tb = _span(text[:b], a, r"rise_power \([^)]*\)\s*\{")
        ls, le = _line_span(text, ta, tb - 1)
        plans.append((c, p, '%s internal_power when "%s": rise_power removed' % (p, whens[k]), text[:ls] + text[le:],
                      r'%s internal_power when "%s": no rise_power' % (re.escape(p), re.escape(whens[k]))))
    # ---- power of an output pin, one related pin: its one group without `when` given two
    # copies with `when` beside it (the 1455f9d copy's clear power)
    if not outs:
        print("FAIL  when plants: no flip-flop output pin with one group without `when` of a related pin in %s" % path)
        bad += 1
    else:
        c, p, rel = outs[rng.randrange(len(outs))]
        cg = lib.find("cell", c)[0]
        f0 = cg.find("ff")[0]
        clk = sorted(liberty.bvars(liberty.parse_bool(f0.attrs.get("clocked_on", ""))))
        nsv = sorted(liberty.bvars(liberty.parse_bool(f0.attrs["next_state"])))
        x = clk[0] if rel not in clk else nsv[0]
        ps, pe = _pin_span(text, c, p)
        spans = [s_ for s_ in _power_spans(text, ps, pe) if s_[3] == rel]
        ls, le = _line_span(text, spans[0][0], spans[0][1])
        grp = text[ls:le]
        m = re.search(r'\n([ \t]*)related_pin\s*:[^;]*;', grp)
        copies = "".join(grp[:m.end()] + '\n%swhen : "%s";' % (m.group(1), w_) + grp[m.end():] for w_ in (x, "!" + x))
        plans.append((c, p, "%s internal_power related %s: copies with when \"%s\" and \"!%s\" put beside its group "
                      "without `when`" % (p, rel, x, x), text[:le] + copies + text[le:],
                      r"%s internal_power related %s: 1 group without `when` beside 2 with" % (re.escape(p), re.escape(rel))))
    # ---- a flip-flop's clock groups split by the stored state (the former form), and its state
    # output's power related to the clock removed
    ffcells = [cell for cell in lib.find("cell") if cell.find("ff")]
    if not ffcells:
        print("FAIL  when plants: no flip-flop in %s" % path)
        bad += 1
    else:
        cg = ffcells[rng.randrange(len(ffcells))]
        c = cg.args[0]
        f0 = cg.find("ff")[0]
        iq = f0.args[0]
        qo = [pn for pn, pg in pins_of(cg) if re.sub(r"[\s()]", "", pg.attrs.get("function", "")) == iq][0]
        clk = sorted(liberty.bvars(liberty.parse_bool(f0.attrs.get("clocked_on", ""))))[0]
        ps, pe = _pin_span(text, c, clk)
        spans = [s_ for s_ in _power_spans(text, ps, pe) if s_[3] is None and s_[2] is not None]
        t = text
        for a, b, w_, _ in reversed(spans):
            ls, le = _line_span(t, a, b)
            grp = t[ls:le]
            two = "".join(re.sub(r'(\bwhen\s*:\s*")([^"]*)(")', lambda m, q=q: m.group(1) + m.group(2) + q + m.group(3),
                                 grp, count=1) for q in ("&!" + qo, "&" + qo))
            t = t[:ls] + two + t[le:]
        plans.append((c, clk, "%s internal_power: each of its %d groups split by the stored state (\"&!%s\", \"&%s\")"
                      % (clk, len(spans), qo, qo), t, r"%s internal_power: conditions vary the stored state" % re.escape(clk)))
        ps, pe = _pin_span(text, c, qo)
        spans = [s_ for s_ in _power_spans(text, ps, pe) if s_[3] == clk]
        t = text
        for a, b, _, _ in reversed(spans):
            ls, le = _line_span(t, a, b)
            t = t[:ls] + t[le:]
        plans.append((c, qo, "%s internal_power related %s removed (%d group%s)" % (qo, clk, len(spans),
                                                                               "" if len(spans) == 1 else "s"),
                      t, r"%s internal_power related %s: missing" % (re.escape(qo), re.escape(clk))))
    # ---- the comment alone
    plans.append((lib.args[0], "", "nothing but the comment", text, None))
    # ---- timing: the unconditioned group is the worst of its `when` groups
    tsets = []
    for cell in lib.find("cell"):
        if not cell.find("ff"):
            continue
        for pname, pin in pins_of(cell):
            keys = {}
            for g in pin.find("timing"):
                keys.setdefault((g.attrs.get("related_pin"), g.attrs.get("timing_type")), []).append(g)
            for (rel, tt), gs in sorted(keys.items(), key=lambda x: str(x[0])):
                if len([g for g in gs if "when" not in g.attrs]) == 1 and len(gs) >= 3:
                    tsets.append((cell.args[0], pname, rel, tt, gs))
    if not tsets:
        print("FAIL  when plants: no flip-flop timing set with two or more `when` groups beside an unconditioned "
              "one in %s" % path)
        bad += 1
    else:
        c, p, rel, tt, gs = tsets[rng.randrange(len(tsets))]
        dflt = [g for g in gs if "when" not in g.attrs][0]
        conds = [g for g in gs if "when" in g.attrs]
        kinds = [t.kind for t in _table_groups(dflt)]
        kind = kinds[rng.randrange(len(kinds))]
        dent = Table(dflt.find(kind)[0], tm).raw_entries()
        i = rng.randrange(len(dent))
        vals = [Table(g.find(kind)[0], tm).raw_entries()[i][2] for g in conds]
        mx = max(vals, key=float)
        ps, pe = _pin_span(text, c, p)
        tspans = [(a, b) for a, b in _spans(text, ps, pe, r"timing \(\)\s*\{")
                  if _attr_in(text, a, b, "related_pin") == rel and _attr_in(text, a, b, "timing_type") == tt]
        da, db = [(a, b) for a, b in tspans if _attr_in(text, a, b, "when") is None][0]
        ta, tb = _span(text[:db], da, r"%s \([^)]*\)\s*\{" % kind)
        vm = re.compile(r"values \(([^;]*)\);", re.S).search(text, ta, tb)
        tok = [t for t in re.finditer(r"[-+0-9.eE]+", vm.group(1))][i]
        what = "%s %s related %s unconditioned %s entry %d" % (p, tt, rel, kind, i)

        def with_entry(v):
            o = vm.start(1) + tok.start()
            return text[:o] + v + text[vm.start(1) + tok.end():]
        plans += [(c, p, "%s = %s, 1 unit of its last digit below the max %s of its `when` groups" % (what, _bump(mx, -1), mx),
                   with_entry(_bump(mx, -1)), r"1 below"),
                  (c, p, "%s = %s, 1 unit above the max %s" % (what, _bump(mx, +1), mx), with_entry(_bump(mx, +1)), r"1 above"),
                  (c, p, "%s = %s, exactly the max of its `when` groups" % (what, mx), with_entry(mx), None)]
        wsp = [(a, b) for a, b in tspans if _attr_in(text, a, b, "when") is not None]
        a, b = wsp[rng.randrange(len(wsp))]
        ls, le = _line_span(text, a, b)
        plans.append((c, p, '%s %s related %s: when "%s" removed' % (p, tt, rel, _attr_in(text, a, b, "when")),
                      text[:ls] + text[le:], r"missing|do not vary|where .* decides next_state, has no group"))
    return bad + bad_plans(plans, folder, seed, base)


def bad_plans(plans, folder, seed, base):
    """Write each planted copy with its comment, read it back from disk, run the `when` check
    on it: a plan with a reason must fail for that reason and only in its cell, one without
    must pass.  Prints a PASS/FAIL line per plan; returns the number that did not behave."""
    bad = 0
    for k, (c, p, name, t, why) in enumerate(plans):
        f = os.path.join(folder, "when_%d.lib" % k)
        with open(f, "w") as fh:
            fh.write(FAULT % (seed, base, name, "pass" if why is None else "fail on") + t)
        got, _ = load(f)
        ok, lines, summ, st = check_when(got, f)
        if why is None:
            good = ok
            verdict = "passes" if ok else "fails: " + (lines[0].strip() if lines else summ)
        else:
            hits = [ln for ln in lines if re.search(why, ln)]
            good = (not ok) and bool(hits) and all(("%s/" % c) in ln for ln in lines)
            verdict = ("fails: " + (hits or lines)[0].strip()[:170]) if not ok else "passes"
        bad += not good
        print("%s  when plant %s %s: must %s, %s" % (
            "PASS" if good else "FAIL", "%s/%s" % (c, p) if p else c, name, "pass" if why is None else "fail", verdict))
    return bad


# catch maxcap: a pin whose old limit is more than this fraction above or below today's must
# fail that side; nearer, it passes or fails that side (the old copy's tables are not today's:
# near the limit either verdict is honest).  At 1.1 and 0.9 x today's limit the transition is
# about max_transition +- 0.1 x (max_transition - t0), t0 its value at no load: beyond the
# limit, and below REACH x max_transition for any t0 < 0.7 x max_transition.
CATCH_BAND = 0.10


def catch(kind, old_paths, ref_paths):
    """The known defect of an old copy, named: maxcap - each file alone against today's file
    of its corner (the reference): a pin whose limit is above today's fails the upper side,
    one below fails the lower side (required beyond CATCH_BAND), and nothing else fails (a
    file whose limits are today's passes); when - the `when` check names exactly the
    flip-flop clock pins whose power has no `when` group (the 743c6c8 copy: all of them) and
    exactly the input pins with a group without `when` beside groups with it (the 1455f9d
    copy: the clocks and saffscan_x1's clear), both found here from the groups themselves, at
    least one of them, and beside them only the copies' other known defects: other problems
    of those pins' sets (the clock's groups per stored state and next_state, old-style fixed
    literals: not exhaustive), output power related to the clear pin with both kinds,
    setup/hold and clear timing sets without `when`.
    Returns (good, lines)."""
    olds = [load(p)[0] for p in old_paths]
    refs = {r.args[0]: r for r in (load(p)[0] for p in ref_paths)}
    out, good, ncaught = [], True, 0

    def caps(lib):
        return {"%s/%s" % (cell.args[0], pn): fnum(pin.attrs["max_capacitance"])
                for cell in lib.find("cell") for pn, pin in pins_of(cell) if "max_capacitance" in pin.attrs}
    for p, L in zip(old_paths, olds):
        base = os.path.basename(p)
        if kind == "maxcap":
            ok, lines, summ, st = check_maxcap(L, p)
            ref = refs.get(L.args[0])
            if ref is None:
                return False, ["no reference file for corner %s" % L.args[0]]
            rcap, ocap = caps(ref), caps(L)
            side, need = {}, set()      # pin -> the side its old limit must fail; required ones
            for w, c in ocap.items():
                r = rcap.get(w)
                if r is None or abs(c - r) <= 1e-6:
                    continue
                side[w] = "upper" if c > r else "lower"
                if abs(c - r) > CATCH_BAND * r:
                    need.add(w)
            caught = sorted((w, sd) for w, sd in st["fails"] if side.get(w) == sd)
            unexpected = [(w, sd) for w, sd in st["fails"] if (w, sd) not in caught]
            missed = sorted(w for w in need if (w, side[w]) not in caught)
            ncaught += len(caught)
            # a file whose pins are all within CATCH_BAND of today's (the regenerated ss file
            # beside the 1455f9d one) need not fail anywhere; the catch as a whole must
            g = not unexpected and not missed and (bool(caught) or not need)
            if side:
                n = {k: (sum(1 for w, sd in caught if sd == k and w in need),
                         sum(1 for w in need if side[w] == k)) for k in ("upper", "lower")}
                near = sum(1 for w, sd in caught if w not in need)
                text = ("%s: of the pins more than %g %% off today's limit, %d of %d above fail the upper "
                        "side, %d of %d below the lower side%s (e.g. %s)" % (
                            base, 100 * CATCH_BAND, n["upper"][0], n["upper"][1], n["lower"][0], n["lower"][1],
                            "; %d of %d nearer fail their side" % (near, len(side) - len(need)) if len(side) > len(need) else "",
                            ", ".join("%s %s" % x for x in caught[:2]) or "none"))
            else:
                text = "%s: limits as today's, %s" % (base, "passes" if ok else "fails")
            if missed:
                text += "; missed: %s" % ", ".join(missed[:3])
            if unexpected:
                text += "; unexpected: %s" % ", ".join("%s %s" % x for x in unexpected[:3])
            out.append(text)
        elif kind == "when":
            ok, lines, summ, st = check_when(L, p)
            # the copy's defects, found here from the groups themselves: flip-flop clock pins
            # whose power has no `when` group, input pins with a group without `when` beside
            # groups with it (counted twice by a power tool)
            noclk, twice, ffc = set(), set(), 0
            for c in L.find("cell"):
                ffc += bool(c.find("ff"))
                for pn, pin in pins_of(c):
                    gs = [g for g in pin.find("internal_power") if not g.attrs.get("related_pin")]
                    w = ["when" in g.attrs for g in gs]
                    if c.find("ff") and pin.attrs.get("clock") == "true" and gs and not any(w):
                        noclk.add("%s/%s" % (c.args[0], pn))
                    if pin.attrs.get("direction") == "input" and any(w) and not all(w):
                        twice.add("%s/%s" % (c.args[0], pn))
            got_noclk, got_twice, outp, cons, clr, same, other = set(), set(), [], [], [], [], []
            for ln in lines:
                m = re.match(r"\s*([^/\s]+)/(\S+) (.*)", ln)
                w_, rest = ("%s/%s" % (m.group(1), m.group(2)), m.group(3)) if m else ("", ln.strip())
                if rest.startswith("internal_power: no when variants (clock pin power"):
                    got_noclk.add(w_)
                elif re.match(r"internal_power: \d+ groups? without `when` beside", rest) and w_ in twice:
                    got_twice.add(w_)
                elif w_ in twice and rest.startswith("internal_power"):
                    same.append(ln.strip())      # another problem of the same old-style set
                elif re.match(r"internal_power related \S+: \d+ groups? without `when` beside", rest):
                    outp.append(ln.strip())
                elif re.match(r"timing related \S+ \((setup|hold)_\w+\): no when variants, though", rest):
                    cons.append(ln.strip())
                elif re.match(r"timing related \S+ \((clear|preset)\): no when variants \(\w+ sets", rest):
                    clr.append(ln.strip())
                else:
                    other.append(ln.strip())
            g = got_noclk == noclk and got_twice == twice and bool(noclk or twice) and not other
            miss = sorted((noclk - got_noclk) | (twice - got_twice))
            out.append("%s: clock power without `when` in %d of %d flip-flops; %d input pins with a group "
                       "without `when` beside groups with it (%s); beside them %d other problems of those "
                       "pins' sets, %d output power sets with both kinds, %d setup/hold and %d clear timing sets "
                       "without `when` (the copy's other known defects)%s%s" % (
                           base, len(got_noclk), ffc, len(got_twice),
                           ", ".join(sorted(x.split("__", 1)[-1] for x in got_twice)) or "none",
                           len(same), len(outp), len(cons), len(clr),
                           "; missed: %s" % ", ".join(miss) if miss else "",
                           "; unexpected: %s" % other[0][:140] if other else ""))
        else:
            raise ValueError("catch: unknown kind %s (maxcap or when)" % kind)
        good &= g
    if kind == "maxcap" and not ncaught:
        good = False
        out.append("nothing caught: no pin of %d file(s) differs from today's limit" % len(olds))
    return good, out


# ------------------------------------------------------------------------------ CLI
# ------------------------------------------------------------------------------ CLI
# ---------------------------------------------------------------- tables (make liberty-tables)
# Figures read from Liberty files, printed as Markdown tables:
#   libaudit.py tables constraints OLD.lib NEW.lib [OLD.lib NEW.lib ...]
#       setup/hold rise_constraint / fall_constraint of every flip-flop's constrained pins at
#       the first and last index pair, before (OLD) and after (NEW), pairs by corner
#   libaudit.py tables maxcap LIB.lib [LIB.lib ...]
#       every output pin's written max_capacitance and the limit each file's own tables give
#       (the load at which the pin's worst transition reaches max_transition at the largest
#       input slew not above the related pin's max_transition, else the tables' largest load)
# Exit 1 when a file cannot be read or holds nothing to print.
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


def tables_hold(pairs):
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


def tables_maxcap(paths):
    print("| corner | pin | max_capacitance written (pF) | limit of this corner's tables (pF) |")
    print("|---|---|---|---|")
    n = 0
    for p in paths:
        lib = liberty.parse(open(p).read())
        corner = lib.args[0].split("__", 1)[1]
        for cell, pin, omt, lmax, lim, own, _ in _maxcap_targets(lib, []):
            c = _crossing(own, omt)
            own_lim = lmax if c is None else min(c, lmax)
            print("| %s | %s/%s | %.6f | %.6f%s |" % (corner, cell.split("__", 1)[1], pin, lim, own_lim,
                                                     " (largest load)" if c is None else ""))
            n += 1
    return n


def tables_main(argv):
    if len(argv) < 3 or argv[1] not in ("constraints", "maxcap") or (argv[1] == "constraints" and len(argv) % 2 != 0):
        sys.stderr.write(__doc__)
        return 2
    if argv[1] == "constraints":
        n = tables_hold(list(zip(argv[2::2], argv[3::2])))
    else:
        n = tables_maxcap(argv[2:])
    return 0 if n else 1


def main(argv):
    """Exit 0: passed; 1: the check failed; 2: an error of the check itself (a missing or
    unreadable file, a parse error), which is never a verdict on the Liberty."""
    try:
        return _main(argv)
    except Exception as e:      # noqa: BLE001 - any error of the check is exit 2, not a catch
        print("libaudit: ERROR %s: %s" % (type(e).__name__, e))
        return 2


def _main(argv):
    if argv[1:2] == ["tables"]:
        return tables_main(argv[1:])
    if argv[1:2] == ["--selftest"]:
        cases = argv[2] if len(argv) > 2 else CASES
        return 0 if selftest(cases) else 1
    if argv[1:2] == ["catch"]:
        # catch maxcap|when OLD.lib... [--ref REF.lib...]
        kind, rest = argv[2], argv[3:]
        k = rest.index("--ref") if "--ref" in rest else len(rest)
        good, lines = catch(kind, rest[:k], rest[k + 1:])
        for ln in lines:
            print("%s %s" % ("caught" if good else "NOT caught", ln))
        return 0 if good else 1
    if argv[1:2] == ["plants"]:
        # plants maxcap|when LIB FOLDER SEED (one file: each file is checked alone)
        if len(argv) != 6:
            raise ValueError("usage: plants maxcap|when LIB FOLDER SEED")
        kind, path, folder, seed = argv[2], argv[3], argv[4], argv[5]
        if kind == "maxcap":
            nb = plants_maxcap(path, seed, folder)
        else:
            nb = plants_when(path, seed, folder)
        return 1 if nb else 0
    if len(argv) < 3 or argv[1] not in ("maxcap", "when", "all"):
        sys.stderr.write(__doc__)
        return 2
    checks = {"maxcap": [check_maxcap], "when": [check_when],
              "all": [check_maxcap, check_when]}[argv[1]]
    bad = 0
    for path in argv[2:]:
        lib, dt = load(path)
        for fn in checks:
            ok, lines, summ, _ = fn(lib, path)
            for ln in lines:
                print(ln)
            print("%s (parse %.2f s)" % (summ, dt))
            bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
