#!/usr/bin/env python3
"""Independent check that a flip-flop's Liberty energy adds up: every supply event (clock
edges, data pin changes, clear pin edges), simulated, against the sum a power tool forms from
the Liberty (python3 stdlib only).

Shares no code with char/: the decks are plain SPICE text written here and run by `ngspice -b`
(versatrack/sim/benchio.py, versatrack/checks/conscheck.py's Liberty-side reading of the flip-flop); the Liberty is
read with versatrack/io/liberty.py.  The tool's sum, as OpenSTA 3.1 forms it (power/Power.cc: every
internal_power group of a pin is added, one without `when` at duty 1, one with `when` at its
state's probability): the internal_power of the event's pin (the clock, a data pin or the
clear pin) of the one group whose `when` holds in the state before the edge (exactly one
must), or the pin's only group where it has one without `when`, plus, for every output that
switches, its internal_power related to that pin (the same rule over that related pin's
groups) at (slew, its load) and the switching energy C V^2 / 2 of its load.  A group without
`when` beside groups with it (the tool adds both: the event counted twice), a state in which
no group or several hold, an event counted twice (Q and Q_N both holding it), a power taken
in the wrong state, or an event in no table (a pin without internal_power) breaks it: each is
a BAD line.

Units of comparison: a clock rise that toggles the outputs is compared together with the
clock fall that follows it (the sum of the two simulated edges against the sum of the two
Liberty sums); every other event alone.  The Liberty books what a toggle adds to a whole
clock cycle on the state output's transition (Q's table: the arc's energy less the holding
rise and fall plus the toggling fall; the clock's groups, one per value of next_state, hold
the holding rise and fall), so the rise's sum holds the toggling fall's excess over the
holding fall, and the fall's group holds the holding fall: where the fall after a toggle draws
that excess, per edge they disagree by the same amount with opposite signs and per cycle they
agree; where it does not (the excess drawn elsewhere, e.g. by a data pin's own event), the
unit disagrees by it.  A unit's limit is its events' limits added (each max(10 % of |sim|,
floor), the rule below).

Decks (per cell and corner, the slew 0.053 ns, loads 20 fF on the state output, 3.7 fF on
the others):
- clock: a rise that captures 1 over Q = 0, the fall after it, a rise that changes nothing,
  the fall after it, a rise that captures 0 over Q = 1, the fall after it; D changes only in
  low phases, outside every window.
- pins: every data pin (a variable of next_state) rises and falls from every level
  combination of the data pins with the state 1 and the clock low, then high, and the state
  0 and the clock high, then low (a closed walk over the data cube for each, taking every
  flip once; clock edges between them, not measured here); then, where the cell has a clear,
  with the clock high and then low: the clear asserted over a stored 1 (the outputs switch),
  released, asserted over the reset value, released.  Each window runs from the event's ramp
  to the next input change (a data pin's phase DHALF, the others HALF).  The pin decks run
with a 20 ps maximum step (--maxstep-pins): against 5 ps, the data events of saffscan_x1 hd
tt moved by at most 0.093 fJ and its clear events by 0.5 fJ (a 195 fJ event), at a third of
the CPU (26 s instead of 81 s).

Pass rule: |lib - sim| <= max(10 % of |sim|, floor), the floor FLOOR = 0.2 fJ for clock
events and FLOOR_PIN = 1 fJ (the tolerance the library's energy is specified to) for data
and clear pin events; a toggle unit: |lib_rise + lib_fall - sim_rise - sim_fall| <= the sum
of the two events' limits.  The clock floor covers the numerical noise of integrating the supply
current where an event's energy is near zero: halving the transient's maximum step (5 ps to
2.5 ps, --maxstep) moved the simulated clock events by at most 0.046 fJ on hd (a 6.4 fJ
event, ss) and 0.19 fJ on hv (a 26.7 fJ event, ss); it is under 10 % of the smallest clock
event of the views (3.07 fJ, hd ss).  A data or clear pin event has no such end: a sense
amplifier's floating node keeps drawing for nanoseconds, and the characterizer's windows
(versatrack/char/vchar.py data_power) moved such events by 0.5 fJ between 1 and 3 ns and 0.6 fJ
between 2 and 6 ns (hv ss); 0.2 fJ cannot hold for them at any window.  An event line says
where the floor decides.

Simulated once per cell and corner; the comparison (compare(), then units()) runs on the
Liberty file itself and on planted copies of it: one clock unit per flip-flop and corner, one
data pin event and one clear pin event per file, each picked with the printed seed among the
units the relative rule decides (11 % of the unit's |sim| beyond its limit, 9 % within it),
gets the rise_power/fall_power entry at the slew of its first event's pin group (one entry of
one `when` group: a toggle unit's rise) rewritten in a copy, so that the unit's sum is the
simulated energy x1.11 and x0.89 (must fail at that unit) or x1.09 and x0.91 (must pass
there); no unit outside that group may move.  With --old, a copy of the 743c6c8 views must
disagree at every toggle unit at which two outputs (Q and Q_N) switch, the event both of
them held, and must look the clock power up without `when`; with --old-nodatapower, a copy
of the 1455f9d views must find no internal_power on the pin of every data event (none
summed).

Identity cells (template kind puf, templates/<T>.tcl `cells`: pufsa_x1): no ff group and no
function; the bit is the sign of the input-referred offset.  The deck (its own, per cell and
corner) uses a copy of the extracted subcircuit with an offset source on the sn side's input
gate and the port INJ (versatrack/io/puf.py inject: the netlist preparation the sign-off's bench uses too,
no code of versatrack/char/), driven with +-char_mv (the template's `puf`, the offset the
Liberty is characterized at) in the sequence -, +, +, -, - before the five clock rises, changed
in the middle of the low phases (outside every window), as the flip-flop's clock deck drives D:
the rise that changes the bit 0 -> 1 and 1 -> 0 (each with the fall after it), the rise that
keeps 1 and keeps 0, the fall in each state.  The first output (Q, the state output, 20 fF) must
follow the sign (+ -> 1, docs/pufsa_x1.md, models/pufsa_x1.v); the outputs that switch and
their direction are read from the simulated levels (every output at a rail before and after
every window, none moving at a fall or at a rise that keeps the bit), and the state of the
`when`s is those levels.  The tool's sum is the flip-flop's: the clock pin's group whose
`when` holds before the edge, the switching outputs' internal_power related to the clock at
(slew, load), C V^2 / 2 of their loads; a toggling rise forms a unit with the fall after it.
Maximum step: the template's `puf` tmax_ps where it is below --maxstep (a decision moves with the
step), every input change starting on that step's grid (at 2 ps an edge starting off it stopped a
run with "timestep too small" at that breakpoint).  Beside the seeded plants (the identity cell's
clock unit is one of the flip-flops' clock units there), fixed plants (PUF_PLANTS) scale one
whole power table of the identity cell in a copy whose first line says it is a deliberate test
fault: the copy must fail at a unit that uses the table (and passed on the file itself), and no
unit of another cell may move.  The old copies (--old, --old-nodatapower) predate the identity
cell: its events are left out of their comparison (a printed line names them).

usage: python3 -m versatrack.checks.energycheck --template hd --lib L.lib [--lib ...] [--old OLD.lib ...]
                      [--old-nodatapower OLD.lib ...] [--cells "..."] [--netdir build/hd/pex]
                      [--rundir DIR] [--jobs N] [--seed N] [--maxstep PS]
Prints one 'ok'/'BAD' line per unit, per plant and per old copy, the count of transients
and events, the CPU, and a closing line 'energycheck: N passed, N failed'; exit 1 on a BAD
line, 2 on unreadable or missing input."""
import argparse
import concurrent.futures as cf
import itertools
import os
import queue
import random
import re
import resource
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.io import liberty  # noqa: E402
from versatrack.sim.benchio import run_ngspice  # noqa: E402
from versatrack.sim.batch import meas  # noqa: E402
from versatrack.io.spice import ports  # noqa: E402
from versatrack.io.liberty import cell_info  # noqa: E402
from versatrack.io import template  # noqa: E402

C_Q, C_OTHER = 0.02, 0.0037      # pF: loads on the state output and on any other output
SLEW = 0.053                     # ns: clock slew (an index of the kit's tables)
HALF = 4.0                       # ns: each clock phase after its ramp (settling at 20 fF, ss)
DHALF = 3.0                      # ns: after a data pin's ramp (no output switches)
REL = 0.10                       # the relative limit
FLOOR = 0.0002                   # pJ: see the docstring (clock events)
FLOOR_PIN = 0.001                # pJ: data and clear pin events (see the docstring)
PLANTS = ((1.11, False), (0.89, False), (1.09, True), (0.91, True))   # (sum / sim, must pass)
# the identity cells' fixed plants: (pin, `when` of the group or None, related pin or None,
# edit) -- in a copy, which must fail; edit ("rise", f) / ("fall", f): that table's every entry
# times f; ("swap",): the group's rise_power and fall_power values exchanged.  Q's fall_power
# scaled is not among them: it enters only the 1 -> 0 toggle with the fall after it, where it
# is a small share of the pair (at 20 fF: hd tt -7.9 of 91 fJ, halving moves the sum by 4.3 %;
# hv tt +21.0 of 553 fJ, even its sign flipped moves it by 7.1 %), within the rule.
PUF_PLANTS = (("CLK", "Q", None, ("rise", 2.0)),    # the clock's rise in the state Q = 1, doubled
              ("Q", None, "CLK", ("rise", 0.5)),    # Q's rise_power related to CLK, halved
              ("Q", None, "CLK", ("swap",)))        # Q's rise_power and fall_power exchanged


class InputError(Exception):
    """Missing, unreadable or empty input: an error of the check, not a verdict."""


def floor_of(ev):
    return FLOOR if ev["kind"] == "clock" else FLOOR_PIN


# Units whose failure is a known miss of the library, printed as a row of the list of unmet
# figures (with the figures) instead of a FAIL, never as a pass: (cell, what, why).
# dfftg_x1's master latch takes D at the clock fall when D changed with the clock high (the
# characterization changes D in the high phase: that fall is the toggle's, booked on Q) and on D's
# own event when D changed with the clock low (its `!CLK` groups: 17.9 / 22.7 fJ against 0.3 / 5.9
# with the clock high, hd tt); this deck changes D with the clock low, so a toggle that follows
# counts the master's flip twice.  No `when` names the phase of the data's last change.
KNOWN_MISS = [("dfftg_x1", "toggle",
               "the master latch flips on D's own event when D changed with the clock low (this deck) and at "
               "the clock fall when it changed with the clock high (the characterization, booked on Q with the "
               "toggle): no `when` names the phase of D's last change")]


def known_miss(unit):
    ev = unit["rs"][0]["ev"]
    kind = "toggle" if len(unit["rs"]) == 2 else ev["kind"]
    return next((why for c, k, why in KNOWN_MISS if c == ev["short"] and k == kind), None)


def agrees(sim, lib, floor):
    """THE pass rule (pJ): |lib - sim| <= max(10 % of |sim|, the event's floor)."""
    return abs(lib - sim) <= max(REL * abs(sim), floor)


def read_lib(path):
    return liberty.read(path, InputError)


def corner_of(lg):
    return lg.args[0].split("__", 1)[-1]


class MissingPower(ValueError):
    """The event's pin has no internal_power: its energy is in no table (a defect of the
    Liberty, not an error of the check)."""


class GroupDefect(ValueError):
    """The pin's internal_power groups are not what a power tool can take one of in the
    event's state: an unconditioned group beside conditioned ones (a tool adds both), no
    conditioned group holding, or several holding (a defect of the Liberty)."""


def pin_group(cg, pin, env, related=None):
    """The internal_power group of `pin` (related to `related`, None for an input pin's own
    power) that a power tool takes in state env, as OpenSTA 3.1 adds them (power/Power.cc):
    every group of the pin counts, one without `when` at duty 1 and one with `when` at the
    probability of its state, so the event's energy is the one group whose `when` holds in
    the state before the edge (exactly one must), or the pin's only group when it has one
    without `when`.  An unconditioned group beside conditioned ones would add the event a
    second time: a GroupDefect, never a fallback."""
    pg = cg.find("pin", pin)
    if not pg:
        raise ValueError("no pin %s" % pin)
    groups = [x for x in pg[0].find("internal_power") if x.attrs.get("related_pin") == related]
    if not groups:
        raise MissingPower("pin %s has no internal_power%s" % (pin, " related to %s" % related if related else ""))
    rel = " related to %s" % related if related else ""
    conds = [x for x in groups if "when" in x.attrs]
    dflt = [x for x in groups if "when" not in x.attrs]
    if conds and dflt:
        raise GroupDefect("%s has %d internal_power group%s%s without `when` beside %d with `when`: a power "
                          "tool adds both (the event counted twice)" % (
                              pin, len(dflt), "" if len(dflt) == 1 else "s", rel, len(conds)))
    if not conds:
        if len(dflt) > 1:
            raise GroupDefect("%s has %d internal_power groups%s without `when`: a power tool adds them all" % (
                pin, len(dflt), rel))
        return dflt[0]
    g = [x for x in conds if liberty.evaluate(x.attrs["when"], env)]
    if len(g) != 1:
        raise GroupDefect("%s internal_power%s: %s in the state %s" % (
            pin, rel, "no `when` holds" if not g else "%d `when` hold (%s)" % (
                len(g), ", ".join('"%s"' % x.attrs["when"] for x in g)),
            "&".join(("" if v else "!") + k for k, v in sorted(env.items()))))
    return g[0]


def lib_sum(lg, cg, info, ev):
    """The tool's energy (pJ) of one event: the group of the event's pin that holds in the
    state before the edge (else the unconditioned one) at the slew, plus each switching
    output's internal_power related to that pin (its group that holds) at (slew, its load)
    and the output load's C V^2 / 2.  Returns (sum, `when` of the pin's group or None, its
    index_1, its values)."""
    vdd = float(lg.attrs["nom_voltage"])
    edge, env = ev["edge"], ev["env"]
    g = pin_group(cg, ev["pin"], env)
    tg = g.find(edge + "_power")
    if not tg:
        raise ValueError("%s's group %s has no %s_power" % (
            ev["pin"], 'when "%s"' % g.attrs["when"] if "when" in g.attrs else "without when", edge))
    i1, i2, v = liberty.table(tg[0])
    if i2 is not None:
        raise ValueError("%s %s_power is not a 1-D table" % (ev["pin"], edge))
    total = liberty.interp1(i1, v, SLEW)
    qpin = ev["qpin"] if "qpin" in ev else info["q"]     # an identity cell's events name their state output
    for o, oe in ev["sw"]:
        c = C_Q if o == qpin else C_OTHER
        og = pin_group(cg, o, env, related=ev["pin"])
        tab = liberty.table(og.find(oe + "_power")[0])
        total += liberty.interp(tab, SLEW, c) + 0.5 * c * vdd * vdd
    return total, g.attrs.get("when"), i1, v


def key(ev):
    return (ev["lib"], ev["cell"], ev["kind"], ev["pin"], ev["edge"], ev["k"])


def compare(lib_path, events):
    """THE comparison: read lib_path, form the tool's sum of every event of its library
    (same library name) and judge it.  One result per such event, in order."""
    lg = read_lib(lib_path)
    out, cells = [], {}
    for ev in events:
        if ev["lib"] != lg.args[0]:
            continue
        r = dict(ev=ev, lib=None, ok=False, why="", when=None, missing=None, defect=None)
        try:
            if ev["cell"] not in cells:
                cg = lg.find("cell", ev["cell"])
                if not cg:
                    raise ValueError("no cell %s in %s" % (ev["cell"], lib_path))
                cells[ev["cell"]] = (cg[0], cell_info(lg, cg[0]) if "qpin" not in ev else None)
            cg, info = cells[ev["cell"]]
            r["lib"], r["when"], r["i1"], r["vals"] = lib_sum(lg, cg, info, ev)
            r["ok"] = agrees(ev["sim"], r["lib"], floor_of(ev))
        except MissingPower as e:
            r["missing"] = str(e)
            r["why"] = "%s: the event's energy is in no table" % e
        except GroupDefect as e:
            r["defect"] = str(e)
            r["why"] = "the Liberty's groups: %s" % e
        except (ValueError, KeyError, IndexError) as e:
            r["why"] = "Liberty lookup failed: %s" % e
        out.append(r)
    return out


def limit_of(ev):
    """The event's own limit (pJ): max(10 % of |sim|, its floor)."""
    return max(REL * abs(ev["sim"]), floor_of(ev))


def ukey(u):
    return key(u["rs"][0]["ev"])


def units(res):
    """The units of comparison from compare()'s results, in order: a clock rise that toggles
    the outputs together with the clock fall that follows it (same cell and clock cycle k),
    every other event alone.  The Liberty books a toggle's whole extra cycle energy on the
    state output's transition, so the rise's sum holds what the following fall draws more
    after a toggle and the fall's group holds the holding fall: per edge they disagree by the
    same amount with opposite signs, per cycle they agree.  A unit's sums and limit are its
    events' added (the limit: each event's max(10 % of |sim|, floor)); a pair whose fall was
    not simulated is a failure of the unit."""
    falls = {}
    for r in res:
        ev = r["ev"]
        if ev["kind"] == "clock" and ev["edge"] == "fall":
            falls[(ev["lib"], ev["cell"], ev["k"])] = r
    pair = {}
    for r in res:
        ev = r["ev"]
        if ev["kind"] == "clock" and ev["edge"] == "rise" and ev["sw"]:
            pair[id(r)] = falls.get((ev["lib"], ev["cell"], ev["k"]))
    taken = {id(f) for f in pair.values() if f is not None}
    out = []
    for r in res:
        if id(r) in taken:
            continue
        rs = [r] + ([pair[id(r)]] if pair.get(id(r)) is not None else [])
        u = dict(rs=rs, sim=sum(x["ev"]["sim"] for x in rs), limit=sum(limit_of(x["ev"]) for x in rs),
                 lib=None, ok=False, why="; ".join(x["why"] for x in rs if x["why"]),
                 missing=next((x["missing"] for x in rs if x["missing"]), None),
                 defect=next((x["defect"] for x in rs if x["defect"]), None))
        if id(r) in pair and pair[id(r)] is None:
            u["why"] = "the clock fall after this toggle was not simulated (no unit to compare)"
        elif all(x["lib"] is not None for x in rs):
            u["lib"] = sum(x["lib"] for x in rs)
            u["ok"] = abs(u["lib"] - u["sim"]) <= u["limit"]
        out.append(u)
    return out


def describe_unit(u):
    d = describe(u["rs"][0]["ev"])
    return d + (" with the clock fall after it" if len(u["rs"]) > 1 else "")


def figures(u):
    """sim, lib, error and, for a pair, each edge's figures (fJ)."""
    if len(u["rs"]) == 1:
        r = u["rs"][0]
        fl = floor_of(r["ev"])
        return "sim=%.4f lib=%.4f fJ (%+.1f %%%s)%s" % (
            1e3 * u["sim"], 1e3 * u["lib"], err(r),
            ", the %g fJ floor decides" % (1e3 * fl) if REL * abs(r["ev"]["sim"]) < fl else "",
            ' (group when "%s")' % r["when"] if r["when"] else "")
    e = 100 * (u["lib"] - u["sim"]) / abs(u["sim"]) if u["sim"] else 0.0
    return "sim=%s=%.4f lib=%s=%.4f fJ (%+.1f %%, limit %.4f fJ = the two events' limits added)%s" % (
        "+".join("%.4f" % (1e3 * x["ev"]["sim"]) for x in u["rs"]), 1e3 * u["sim"],
        "+".join("%.4f" % (1e3 * x["lib"]) for x in u["rs"]), 1e3 * u["lib"], e, 1e3 * u["limit"],
        " (groups when %s)" % ", ".join('"%s"' % x["when"] for x in u["rs"] if x["when"]) if any(
            x["when"] for x in u["rs"]) else "")


def describe(ev):
    """One event: cell, corner, kind (clock, data pin, clear pin), edge, its number and the
    state before it (every other input and the state output)."""
    state = "&".join(("" if v else "!") + p for p, v in sorted(ev["env"].items()) if p != ev["pin"])
    what = "clock" if ev["kind"] == "clock" else "%s %s" % (ev["kind"], ev["pin"])
    return "%s %s %s %s %d (%s)%s" % (ev["short"], ev["corner"], what, ev["edge"], ev["k"], state,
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
    """TEXT with entry j of one input pin's internal_power group's EDGE_power values (the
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
        raise ValueError("%d %s groups with when %r" % (len(hits), pin, when))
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


def plants(lib_path, base, u, seed, folder):
    """Planted copies for one unit of comparison (an event, or a toggling clock rise with the
    fall after it): the entry at the slew of the first event's pin group, edge of that event,
    rewritten so that the unit's sum is the simulated x f.  Each returns (ok, line)."""
    r = u["rs"][0]
    ev = r["ev"]
    lines = []
    if u["lib"] is None:
        return [(False, "plant %s (seed %d): the unit has no sum to plant into: %s" % (describe_unit(u), seed, u["why"]))]
    idx = [j for j, x in enumerate(r["i1"]) if abs(x - SLEW) < 1e-9]
    if not idx:
        return [(False, "plant %s (seed %d): the %s group has no entry at the slew %g ns" % (describe_unit(u), seed, ev["pin"], SLEW))]
    j = idx[0]

    def holds_group(x):
        return any(y["ev"]["cell"] == ev["cell"] and y["ev"]["pin"] == ev["pin"] and y["ev"]["edge"] == ev["edge"]
                   and y["lib"] is not None and y["when"] == r["when"] for y in x["rs"])
    share = {k for k, x in base.items() if holds_group(x)}
    os.makedirs(folder, exist_ok=True)
    text = open(lib_path).read()
    for f, must_pass in PLANTS:
        new = r["vals"][j] + f * u["sim"] - u["lib"]
        what = "%s_power[%g ns] of group when %s %.6g -> %.6g" % (
            ev["edge"], SLEW, '"%s"' % r["when"] if r["when"] else "(none)", r["vals"][j], new)
        path = os.path.join(folder, "%s_%s_%s_%s%d_x%.2f.lib" % (ev["corner"], ev["short"], ev["pin"], ev["edge"], ev["k"], f))
        try:
            with open(path, "w") as fh:
                fh.write(plant_text(text, ev["cell"], ev["pin"], r["when"], ev["edge"], j, new))
        except ValueError as e:
            lines.append((False, "plant %s x%.2f (seed %d): cannot plant %s: %s" % (describe_unit(u), f, seed, what, e)))
            continue
        try:
            res = {ukey(x): x for x in units(compare(path, [y["ev"] for b in base.values() for y in b["rs"]]))}
        except InputError as e:
            lines.append((False, "plant %s x%.2f (seed %d): the copy does not read: %s" % (describe_unit(u), f, seed, e)))
            continue
        got = res.get(ukey(u))
        moved = sorted(k for k, x in res.items() if k not in base or x["lib"] != base[k]["lib"])
        stray = [k for k in moved if k not in share]
        probs = []
        if got is None or got["lib"] is None:
            probs.append("the copy gives no sum for the unit")
        else:
            if abs(got["lib"] - f * u["sim"]) > 1e-6 * abs(u["sim"]):
                probs.append("the copy sums %.4f fJ, not %.4f" % (1e3 * got["lib"], 1e3 * f * u["sim"]))
            if got["ok"] != must_pass:
                probs.append("the comparison %s it" % ("failed" if must_pass else "passed"))
        if stray:
            probs.append("units outside the group moved: %s" % ", ".join("%s %s %d" % (k[3], k[4], k[5]) for k in stray))
        fails = sum(not x["ok"] for x in res.values())
        lines.append((not probs, "plant %s, sum = sim x%.2f (seed %d; %s): %s; %d of %d units fail, %d moved (%s)" % (
            describe_unit(u), f, seed, what,
            "; ".join(probs) if probs else ("passes as required" if must_pass else "fails at this unit as required"),
            fails, len(res), len(moved), ", ".join("%s %s %d" % (k[3], k[4], k[5]) for k in moved))))
        if not probs:
            os.remove(path)
    return lines


def edit_text(text, cell, pin, when, related, edit):
    """TEXT with one internal_power group of CELL/PIN (the group whose `when` is WHEN and whose
    related_pin is RELATED, None: without one) edited: EDIT (edge, factor) multiplies every
    entry of its EDGE_power values by factor, ("swap",) exchanges its rise_power and
    fall_power values."""
    c = _groups(text, 0, len(text), "cell", cell)
    if len(c) != 1:
        raise ValueError("cell %s found %d times" % (cell, len(c)))
    p = _groups(text, c[0][0], c[0][1], "pin", pin)
    if len(p) != 1:
        raise ValueError("pin %s of %s found %d times" % (pin, cell, len(p)))

    def attr(a, b, name):
        # the group's own attribute (not one of a deeper group: the tables carry none of these)
        m = re.search(r'\b%s\s*:\s*(?:"([^"]*)"|([^;"]*?)\s*;)' % name, text[a:b])
        return None if m is None else m.group(1) if m.group(1) is not None else m.group(2)
    hits = [(a, b) for a, b in _groups(text, p[0][0], p[0][1], "internal_power")
            if attr(a, b, "when") == when and attr(a, b, "related_pin") == related]
    if len(hits) != 1:
        raise ValueError("%d %s internal_power groups with when %r, related_pin %r" % (len(hits), pin, when, related))
    vals = {}
    for edge in ("rise", "fall"):
        tg = _groups(text, hits[0][0], hits[0][1], edge + "_power")
        if len(tg) != 1:
            raise ValueError("%d %s_power tables" % (len(tg), edge))
        m = re.compile(r'\bvalues\s*\((.*?)\)\s*;', re.S).search(text, tg[0][0], tg[0][1])
        if m is None:
            raise ValueError("no values in the %s_power table" % edge)
        vals[edge] = m
    if edit[0] == "swap":
        new = {"rise": vals["fall"].group(1), "fall": vals["rise"].group(1)}
    else:
        edge, factor = edit
        new = {edge: re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: "%.9g" % (float(n.group(0)) * factor),
                            vals[edge].group(1))}
    for edge in sorted(new, key=lambda e: -vals[e].start(1)):     # from the end: spans stay valid
        text = text[:vals[edge].start(1)] + new[edge] + text[vals[edge].end(1):]
    return text


def puf_plants(lib_path, base, cell, corner, evs, folder):
    """The identity cell's fixed plants (PUF_PLANTS) in copies of LIB_PATH, each headed as a
    deliberate test fault; each copy goes through compare() and units(), the real check.
    BASE: {unit key: unit} of the file itself.  Each returns (ok, line)."""
    lines = []
    os.makedirs(folder, exist_ok=True)
    text = open(lib_path).read()
    short = cell.split("__", 1)[-1]
    for pin, when, related, edit in PUF_PLANTS:
        what = "%s internal_power%s%s %s" % (
            pin, ' when "%s"' % when if when else "", " related to %s" % related if related else "",
            "rise_power and fall_power exchanged" if edit[0] == "swap" else "%s_power x%g" % edit)
        head = "plant %s %s (fixed): %s" % (corner, short, what)
        path = os.path.join(folder, "%s_%s_%s%s_%s.lib" % (corner, short, pin, "_" + when.replace("!", "n") if when else "",
                                                           "swap" if edit[0] == "swap" else "%s_x%g" % edit))
        try:
            new = edit_text(text, cell, pin, when, related, edit)
        except ValueError as e:
            lines.append((False, "%s: cannot plant: %s" % (head, e)))
            continue
        with open(path, "w") as fh:
            fh.write("/* deliberate test fault (versatrack/checks/energycheck.py PUF_PLANTS): a copy of %s with %s of "
                     "%s */\n%s" % (lib_path, what, cell, new))
        try:
            res = {ukey(x): x for x in units(compare(path, evs))}
        except InputError as e:
            lines.append((False, "%s: the copy does not read: %s" % (head, e)))
            continue
        moved = [k for k, x in res.items() if k in base and x["lib"] != base[k]["lib"]]
        stray = [k for k in moved if k[1] != cell]
        before = [k for k in moved if k[1] == cell and not base[k]["ok"]]
        caught = [k for k in moved if k[1] == cell and base[k]["ok"] and not res[k]["ok"]]
        other = [k for k, x in res.items() if k not in moved and k in base and x["ok"] != base[k]["ok"]]
        probs = []
        if not moved:
            probs.append("no unit uses the table (nothing moved)")
        if before:
            probs.append("%d of the units it moves fail on the file itself (nothing to catch there)" % len(before))
        if not caught:
            probs.append("NOT caught: every unit it moves still passes")
        if stray or other:
            probs.append("units of other cells or outside the table changed: %s" % ", ".join(
                "%s %s %d" % (k[1], k[4], k[5]) for k in stray + other))
        detail = "; ".join("%s: %s %s" % (describe_unit(res[k]), "FAILS" if not res[k]["ok"] else "passes", figures(res[k]))
                           for k in moved)
        lines.append((not probs, "%s in a copy headed as a deliberate test fault: %s; %d units moved, %d fail (%s)" % (
            head, "; ".join(probs) if probs else "caught", len(moved), len(caught), detail)))
        if not probs:
            os.remove(path)
    return lines


# ---------------------------------------------------------------- simulation
def deck_head(title, job, name, lg, net, sec, vdd):
    """The first lines of a deck: the models' section, the netlist, the options, the Liberty's
    temperature, the cell with its supplies on vdd and 0, the supply source."""
    sup = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    return ["* %s %s %s" % (title, name, lg.args[0]),
            ".lib %s %s" % (job["models"], sec),
            ".include %s" % os.path.abspath(net),
            ".option method=gear reltol=1e-5 gmin=1e-15",
            ".temp %g" % float(lg.attrs["nom_temperature"]),
            "Xdut %s %s" % (" ".join(sup.get(p, p.lower()) for p in ports(net, name)), name),
            "Vvdd vdd 0 %g" % vdd]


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
    L = deck_head("energycheck", job, name, lg, net, sec, vdd) + [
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
    vals = meas(out)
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
                        kind="clock", pin=info["clk"], edge=e, k=k, env=env, sw=sw, sim=-vals["q%d" % n] * vdd * 1e12))
    return res


def puf_info(cg):
    """An identity cell's pins from its Liberty group: its one input, the clock (`clock :
    true`), and its outputs in Liberty order, the first the state output (it follows the
    offset's sign)."""
    pins = cg.find("pin")
    ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
    outs = [p.args[0] for p in pins if p.attrs.get("direction") == "output"]
    clk = [p.args[0] for p in pins if p.attrs.get("direction") == "input" and p.attrs.get("clock") == "true"]
    if len(ins) != 1 or clk != ins:
        raise ValueError("an identity cell has one input, its clock: inputs %s, clock %s" % (ins, clk))
    if not outs:
        raise ValueError("no output pin")
    return dict(clk=clk[0], q=outs[0], outs=outs, ins=ins)


def simulate_puf(job, slots, maxstep):
    """An identity cell's clock events (module doc): the offset -, +, +, -, - before the five
    clock rises (changed in the middle of the low phases, outside every window), rises 1..4
    and the falls after them measured, the state and the switching outputs read from the
    simulated levels, the state output required to follow the sign."""
    from versatrack.io import puf as pufnet
    lg, cg, info, net = job["lg"], job["cg"], job["info"], job["net"]
    name = cg.args[0]
    short = name.split("__", 1)[-1]
    vdd = float(lg.attrs["nom_voltage"])
    sec = corner_of(lg).split("_")[0]
    pv = template.puf(job["template"])
    off = float(pv["char_mv"]) * 1e-3
    step = min(maxstep, float(pv["tmax_ps"]))
    folder = os.path.join(job["rundir"], "inj")
    os.makedirs(folder, exist_ok=True)
    injnet = os.path.join(folder, "%s_%s_inj.spice" % (lg.args[0], name))
    pufnet.inject(net, name, injnet)

    def grid(x):
        return round(x * 1e3 / step) * step * 1e-3
    rr, rf = liberty.full_ramp(lg, SLEW, "rise"), liberty.full_ramp(lg, SLEW, "fall")
    per = rr + HALF + rf + HALF
    t = [grid(0.5 + k * per) for k in range(5)]   # clock rises start: t[0] stores 0
    sign = [0, 1, 1, 0, 0]                        # the offset's sign at each rise
    change = {k: grid(t[k] - HALF / 2) for k in range(1, 5) if sign[k] != sign[k - 1]}
    ipts = ["0 %g" % (off if sign[0] else -off)]
    for k, tc in sorted(change.items()):
        ipts += ["%.6fn %g" % (tc, off if sign[k - 1] else -off), "%.6fn %g" % (tc + 0.1, off if sign[k] else -off)]
    cpts = ["0 0"]
    falls = [grid(t[k] + rr + HALF) for k in range(5)]
    for k in range(5):
        cpts += ["%.6fn 0" % t[k], "%.6fn %g" % (t[k] + rr, vdd), "%.6fn %g" % (falls[k], vdd),
                 "%.6fn 0" % (falls[k] + rf)]
    tstop = t[4] + per
    clk = info["clk"]
    L = deck_head("energycheck identity cell", job, name + "_inj", lg, injnet, sec, vdd) + [
         "V%s %s 0 PWL(%s)" % (clk, clk.lower(), " ".join(cpts)),
         "Vinj inj 0 PWL(%s)" % " ".join(ipts)]
    for o in info["outs"]:
        L.append("C%s %s 0 %gp" % (o.lower(), o.lower(), C_Q if o == info["q"] else C_OTHER))
    wins = []
    for k in range(1, 5):
        wins.append(("rise", k, t[k], falls[k]))
        wins.append(("fall", k, falls[k], change.get(k + 1, t[k + 1] if k < 4 else tstop)))
    L.append(".tran %gp %.6fn 0 %gp" % (step, tstop, step))
    for n, (e, k, a, b) in enumerate(wins):
        L.append(".meas tran q%d integ i(vvdd) from=%.6fn to=%.6fn" % (n, a - 0.001, b - 0.001))
        for o in info["outs"]:
            L.append(".meas tran a%s%d find v(%s) at=%.6fn" % (o.lower(), n, o.lower(), a - 0.002))
            L.append(".meas tran b%s%d find v(%s) at=%.6fn" % (o.lower(), n, o.lower(), b - 0.002))
    out, log = run_ngspice(slots, "%s_%s" % (lg.args[0], name), "\n".join(L) + "\n.end\n")
    vals = meas(out)

    def rail(key):
        if key not in vals:
            raise RuntimeError("measurement %s missing (%s)" % (key, log))
        v = vals[key]
        if min(v, vdd - v) > 0.1 * vdd:
            raise RuntimeError("%s at %.3f V, not at a rail (%s)" % (key, v, log))
        return 1 if v > vdd / 2 else 0
    res = []
    for n, (e, k, a, b) in enumerate(wins):
        if "q%d" % n not in vals:
            raise RuntimeError("measurement q%d missing (%s)" % (n, log))
        before = {o: rail("a%s%d" % (o.lower(), n)) for o in info["outs"]}
        after = {o: rail("b%s%d" % (o.lower(), n)) for o in info["outs"]}
        want = (sign[k - 1], sign[k]) if e == "rise" else (sign[k], sign[k])
        if (before[info["q"]], after[info["q"]]) != want:
            raise RuntimeError("%s does not follow the offset's sign (+ -> 1): %d -> %d over clock %s %d, %d -> %d "
                               "expected (%s)" % (info["q"], before[info["q"]], after[info["q"]], e, k,
                                                  want[0], want[1], log))
        sw = [(o, "rise" if after[o] else "fall") for o in info["outs"] if after[o] != before[o]]
        if sw and want[0] == want[1]:
            raise RuntimeError("clock %s %d keeps the bit but %s switch (%s)" % (
                e, k, ",".join(o for o, _ in sw), log))
        env = dict(before, **{clk: 0 if e == "rise" else 1})
        res.append(dict(lib=lg.args[0], cell=name, short=short, corner=corner_of(lg), clk=clk,
                        kind="clock", pin=clk, edge=e, k=k, env=env, sw=sw, qpin=info["q"],
                        sim=-vals["q%d" % n] * vdd * 1e12))
    return res


def data_pins(info):
    """The inputs next_state depends on (the data pins), in pin order."""
    used = liberty.bvars(liberty.parse_bool(info["ns"]))
    return [p for p in info["ins"] if p in used and p != info["clk"]]


def clear_pins(cg):
    """(pin, level at which it clears) of each input the flip-flop's clear reads."""
    ff = cg.find("ff")[0]
    if "clear" not in ff.attrs:
        return []
    e = ff.attrs["clear"]
    out = []
    for v in sorted(liberty.bvars(liberty.parse_bool(e))):
        on = [lv for lv in (0, 1) if liberty.evaluate(e, {v: lv})]
        if len(on) != 1:
            raise ValueError("clear \"%s\" is not a single pin's level" % e)
        out.append((v, on[0]))
    return out


def cube_walk(n, start):
    """Indices of the data pins to flip, in order, for a closed walk from `start` (a tuple
    of 0/1) that takes every flip of every level combination exactly once, i.e. each edge
    of the n-cube once in each direction (an Euler circuit: every vertex has n ways in and
    n ways out)."""
    todo = {}
    for v in itertools.product((0, 1), repeat=n):
        todo[v] = list(range(n - 1, -1, -1))
    seq, path = [], [(start, None)]
    while path:
        v, via = path[-1]
        if todo[v]:
            k = todo[v].pop()
            path.append((tuple(b ^ (i == k) for i, b in enumerate(v)), k))
        else:
            path.pop()
            if via is not None:
                seq.append(via)
    return seq[::-1]


def simulate_pins(job, slots, maxstep):
    """The data pins' and the clear pin's own events in one transient (its own deck): every
    data pin rises and falls from every level combination of the data pins with the clock
    low and high and the state 1 and 0 (four walks over the data cube, clock edges between
    them), then, where the cell has a clear, with the clock high and then low: the clear
    asserted over a stored 1 (the outputs switch), released, asserted over the reset
    value, released.  Each event's window runs from its ramp to the next input change."""
    lg, cg, info, net = job["lg"], job["cg"], job["info"], job["net"]
    name = cg.args[0]
    vdd = float(lg.attrs["nom_voltage"])
    sec = corner_of(lg).split("_")[0]
    clk, q = info["clk"], info["q"]
    dps = data_pins(info)
    clr = clear_pins(cg)
    held = {p: info["side"][p] for p in info["ins"] if p not in dps and p != clk}
    ff = cg.find("ff")[0]
    inv = {o: cg.find("pin", o)[0].attrs.get("function", "").strip("()").startswith(ff.args[1]) for o in info["outs"]}

    def nxt(lv):
        return 1 if liberty.evaluate(info["ns"], dict(held, **lv)) else 0
    verts = list(itertools.product((0, 1), repeat=len(dps)))
    one = [v for v in verts if nxt(dict(zip(dps, v)))]
    zero = [v for v in verts if not nxt(dict(zip(dps, v)))]
    if not one or not zero:
        raise RuntimeError("next_state %s does not take both values over %s" % (info["ns"], ",".join(dps)))
    ramp = {e: liberty.full_ramp(lg, SLEW, e) for e in ("rise", "fall")}
    lv = dict(held, **dict(zip(dps, one[0])), **{clk: 0})
    pts = {p: ["0 %g" % (vdd * lv[p])] for p in list(lv)}
    evs, starts = [], []
    now = [0.5]
    st = {"q": None}

    def change(p, level, hold, measure=None, sw=()):
        e = "rise" if level else "fall"
        t0 = now[0]
        if measure:
            env = dict(lv)
            env[q] = st["q"]
            evs.append(dict(kind=measure, pin=p, edge=e, start=t0, env=env, sw=list(sw), q=st["q"]))
        starts.append(t0)
        pts[p] += ["%.6fn %g" % (t0, vdd * lv[p]), "%.6fn %g" % (t0 + ramp[e], vdd * level)]
        lv[p] = level
        now[0] = t0 + ramp[e] + hold

    def clock(level):
        change(clk, level, HALF)
        if level and all(lv.get(c) != a for c, a in clr):
            st["q"] = nxt({p: lv[p] for p in dps})

    def walk(start):
        for k in cube_walk(len(dps), start):
            change(dps[k], 1 - lv[dps[k]], DHALF, "data")

    def goto(v):
        for k, p in enumerate(dps):
            if lv[p] != v[k]:
                change(p, v[k], DHALF, "data")
    # the state 1 (clock low, then high), then 0 (high, then low)
    clock(1)
    clock(0)
    walk(one[0])
    clock(1)
    walk(one[0])
    clock(0)
    goto(zero[0])
    clock(1)
    walk(zero[0])
    clock(0)
    walk(zero[0])
    for c, act in clr:
        goto(one[0])
        for cv in (1, 0):
            clock(1)                                  # stores 1
            if not cv:
                clock(0)
            for k in range(2):                        # over a stored 1, then over the reset value
                tog = st["q"] == 1
                change(c, act, HALF, "clear", [(o, "fall" if (1 - inv[o]) else "rise") for o in info["outs"]] if tog else [])
                st["q"] = 0
                change(c, 1 - act, HALF, "clear")
            if cv:
                clock(0)
    tstop = now[0]
    L = deck_head("energycheck pins", job, name, lg, net, sec, vdd)
    for p in info["ins"]:
        L.append("V%s %s 0 PWL(%s)" % (p, p.lower(), " ".join(pts[p])) if p in pts else
                 "V%s %s 0 DC %g" % (p, p.lower(), vdd * held[p]))
    for o in info["outs"]:
        L.append("C%s %s 0 %gp" % (o.lower(), o.lower(), C_Q if o == q else C_OTHER))
    L.append(".tran %gp %.6fn 0 %gp" % (maxstep, tstop, maxstep))
    for n, ev in enumerate(evs):
        b = min([x for x in starts if x > ev["start"]] + [tstop])
        ev["end"] = b
        L.append(".meas tran q%d integ i(vvdd) from=%.6fn to=%.6fn" % (n, ev["start"] - 0.001, b - 0.001))
        for o in info["outs"]:
            L.append(".meas tran a%s%d find v(%s) at=%.6fn" % (o.lower(), n, o.lower(), ev["start"] - 0.002))
            L.append(".meas tran b%s%d find v(%s) at=%.6fn" % (o.lower(), n, o.lower(), b - 0.002))
    out, log = run_ngspice(slots, "%s_%s_pins" % (lg.args[0], name), "\n".join(L) + "\n.end\n")
    vals = meas(out)
    res = []
    short = name.split("__", 1)[-1]

    def rail(v):
        if min(v, vdd - v) > 0.1 * vdd:
            raise RuntimeError("an output at %.3f V, not at a rail" % v)
        return 1 if v > vdd / 2 else 0
    for n, ev in enumerate(evs):
        if "q%d" % n not in vals:
            raise RuntimeError("measurement %d missing (%s)" % (n, log))
        for o in info["outs"]:
            a, b = rail(vals["a%s%d" % (o.lower(), n)]), rail(vals["b%s%d" % (o.lower(), n)])
            want = ev["q"] != inv[o]
            if a != want:
                raise RuntimeError("%s is %d before %s %s %s, %d expected (%s)" % (o, a, ev["kind"], ev["pin"], ev["edge"], want, log))
            if (a != b) != any(x == o for x, _ in ev["sw"]):
                raise RuntimeError("%s %s %s: %s went %d -> %d" % (ev["kind"], ev["pin"], ev["edge"], o, a, b))
        res.append(dict(lib=lg.args[0], cell=name, short=short, corner=corner_of(lg), clk=clk,
                        kind=ev["kind"], pin=ev["pin"], edge=ev["edge"], k=n, env=ev["env"], sw=ev["sw"],
                        sim=-vals["q%d" % n] * vdd * 1e12))
    return res


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--template", default="hd")
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--old", action="append", default=[],
                    help="a copy of the 743c6c8 views (clock power without when, Q and Q_N both holding the event)")
    ap.add_argument("--old-nodatapower", action="append", default=[],
                    help="a copy of the 1455f9d views (no internal_power on the data pins)")
    ap.add_argument("--cells", default="")
    ap.add_argument("--netdir")
    ap.add_argument("--rundir", help="default: build/<template>/energycheck in the repository")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--seed", type=int, default=1, help="picks the planted event of each flip-flop and corner")
    ap.add_argument("--maxstep", type=float, default=5.0, help="transient maximum step of the clock decks (ps)")
    ap.add_argument("--maxstep-pins", type=float, default=20.0, help="transient maximum step of the pin decks (ps)")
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
        nodata = [(p, read_lib(p)) for p in a.old_nodatapower]
    except InputError as e:
        say(False, "input: %s" % e)
        return close(2)
    print("energycheck: plant seed %d, transient maximum step %g ps (clock decks), %g ps (pin decks), rule "
          "|lib-sim| <= max(%g %% of sim, %g fJ (clock events), %g fJ (data and clear pin events))" % (
              a.seed, a.maxstep, a.maxstep_pins, 100 * REL, 1e3 * FLOOR, 1e3 * FLOOR_PIN))
    try:
        kinds = {c["name"]: c["kind"] for c in template.cells(a.template)}
        pv = template.puf(a.template) if "puf" in kinds.values() else {}
    except (OSError, KeyError, ValueError) as e:
        say(False, "input: the cells of templates/%s.tcl do not read: %s" % (a.template, e))
        return close(2)
    if pv:
        print("energycheck: identity cells at +-%g mV offset (templates/%s.tcl puf char_mv), maximum step %g ps" % (
            float(pv["char_mv"]), a.template, min(a.maxstep, float(pv["tmax_ps"]))))
    jobs = []
    for path, lg in libs:
        n = 0
        have = set()
        for cg in lg.find("cell"):
            short = cg.args[0].split("__", 1)[-1]
            have.add(short)
            puf = not cg.find("ff") and kinds.get(short) == "puf"
            if not (cg.find("ff") or puf) or (a.cells and short not in a.cells.split()):
                continue
            n += 1
            try:
                info = puf_info(cg) if puf else cell_info(lg, cg)
            except (ValueError, KeyError, IndexError) as e:
                say(False, "%s %s: the %s does not read: %s" % (cg.args[0], corner_of(lg),
                                                               "identity cell" if puf else "flip-flop", e))
                continue
            jobs.append(dict(path=path, lg=lg, cg=cg, info=info, models=models, puf=puf, template=a.template,
                             rundir=rundir, net=os.path.join(netdir, cg.args[0] + ".spice")))
        for short in [c for c, k in kinds.items() if k == "puf" and c not in have
                      and (not a.cells or c in a.cells.split())]:
            say(False, "%s: the identity cell %s (templates/%s.tcl, kind puf) is not in it: its energy is not checked" % (
                path, short, a.template))
        if not n:
            say(False, "%s: no flip-flop to check%s" % (path, " among --cells %r" % a.cells if a.cells else ""))
    slots = queue.Queue()
    for k in range(max(1, a.jobs)):
        slots.put(os.path.join(rundir, "w%d" % k))      # one run folder per worker
    events = {}          # library path -> events in job order
    sims = [(jb, fn) for jb in jobs for fn in ((simulate_puf,) if jb["puf"] else (simulate, simulate_pins))]
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(fn, jb, slots, a.maxstep_pins if fn is simulate_pins else a.maxstep) for jb, fn in sims]
        for (jb, fn), fu in zip(sims, futs):
            try:
                events.setdefault(jb["path"], []).extend(fu.result())
            except Exception as e:  # a failed simulation is a failure, not a crash
                say(False, "%s %s: %s simulation failed: %s" % (
                    jb["cg"].args[0], corner_of(jb["lg"]),
                    {simulate: "clock", simulate_pins: "data and clear pin", simulate_puf: "identity cell clock"}[fn], e))
    nsim = sum(len(v) for v in events.values())
    npuf = sum(1 for jb in jobs if jb["puf"])
    print("energycheck: %d transients (%d flip-flops x corners, a clock deck and a pin deck each; %d identity cells x "
          "corners, a clock deck each), %d events" % (len(sims), len(jobs) - npuf, npuf, nsim))
    # ---- the real check, then the plants through the same comparison
    for path, lg in libs:
        evs = events.get(path, [])
        try:
            res = compare(path, evs)
        except InputError as e:
            say(False, "input: %s" % e)
            continue
        if not res:
            say(False, "%s: no event was compared" % path)
            continue
        us = units(res)
        unmet = {}
        # the same pin edge in the same state simulated more than once (the clear pin's release
        # after a clear that toggled the outputs and after one that did not): where the repeats
        # themselves disagree by the rule, no table entry can hold both; the entry must lie
        # within the rule of their range, and the event is a row of the unmet list (events
        # compared alone only: a toggling clock rise and its fall are one unit)
        reps = {}
        for u in us:
            if u["lib"] is not None and len(u["rs"]) == 1:
                ev = u["rs"][0]["ev"]
                reps.setdefault((ev["cell"], ev["pin"], ev["edge"], tuple(sorted(ev["env"].items()))), []).append(u)
        history = {}
        for rs in reps.values():
            sims = [x["sim"] for x in rs]
            lo, hi = min(sims), max(sims)
            fl = floor_of(rs[0]["rs"][0]["ev"])
            if len(rs) > 1 and not agrees(lo, hi, fl) and not all(x["ok"] for x in rs):
                inside = lo - max(REL * abs(lo), fl) <= rs[0]["lib"] <= hi + max(REL * abs(hi), fl)
                for x in rs:
                    history[id(x)] = inside
        for u in us:
            if u["lib"] is None:
                say(False, "%s: %s" % (describe_unit(u), u["why"]))
            elif id(u) in history and history[id(u)]:
                r = u["rs"][0]
                unmet.setdefault((r["ev"]["short"], r["ev"]["pin"], r["ev"]["corner"], "history"), []).append(r)
                print("   history: %s: sim=%.4f lib=%.4f fJ (%+.1f %%), its repeats in the same state disagree" % (
                    describe(r["ev"]), 1e3 * r["ev"]["sim"], 1e3 * r["lib"], err(r)))
            elif not u["ok"] and known_miss(u):
                print("UNMET  %s | every event within 10 %% or its floor of the Liberty's sum | %s; %s" % (
                    describe_unit(u), figures(u), known_miss(u)), flush=True)
            else:
                say(u["ok"], "%s: %s" % (describe_unit(u), figures(u)))
        for key_, rs in sorted(unmet.items()):
            short, pin, corner = key_[:3]
            w = max(rs, key=lambda r: abs(r["lib"] - r["ev"]["sim"]))
            sims = sorted(1e3 * r["ev"]["sim"] for r in rs)
            print("UNMET  %s %s energy that depends on the event's history (%s) | every event within 10 %% "
                  "or %g fJ of the Liberty's sum | %d events whose repeats in one state span %.1f..%.1f fJ, the "
                  "Liberty %.1f fJ (within the rule of that range), e.g. %s" % (
                      short, pin, corner, 1e3 * floor_of(w["ev"]), len(rs), sims[0], sims[-1], 1e3 * w["lib"],
                      describe(w["ev"])))
        base = {ukey(u): u for u in us}
        # picked with the seed among the units the relative rule decides (x1.11 and x0.89 of the
        # simulated beyond the unit's limit, x1.09 and x0.91 within it: an event where 10 % of
        # |sim| is above the floor, a toggle pair where the same holds of the pair's sum), so that
        # x1.11 and x0.89 must fail: a clock unit per flip-flop, a data pin event and a clear pin
        # event per file
        picks = []
        for cell in dict.fromkeys(e["cell"] for e in evs):
            picks.append(("%s clock" % cell, [u for u in us if u["rs"][0]["ev"]["cell"] == cell
                                              and u["rs"][0]["ev"]["kind"] == "clock"]))
        for kind in ("data", "clear"):
            if any(e["kind"] == kind for e in evs):
                picks.append((kind, [u for u in us if u["rs"][0]["ev"]["kind"] == kind]))
        for what, group in picks:
            cand = [u for u in group if u["lib"] is not None and u["ok"]
                    and 0.11 * abs(u["sim"]) > u["limit"] * (1 + 1e-9) and 0.09 * abs(u["sim"]) < u["limit"] * (1 - 1e-9)]
            if not cand:
                say(False, "plant %s %s: no unit to plant into (%d units, none where 11 %% of |sim| exceeds its limit "
                    "and 9 %% does not)" % (corner_of(lg), what, len(group)))
                continue
            pick = random.Random("%d %s %s" % (a.seed, lg.args[0], what)).choice(cand)
            for ok, line in plants(path, base, pick, a.seed, os.path.join(rundir, "plants")):
                say(ok, line)
        # the identity cells' fixed plants (PUF_PLANTS), on every identity cell of the file
        for jb in jobs:
            if jb["puf"] and jb["path"] == path:
                cell = jb["cg"].args[0]
                if not any(e["cell"] == cell for e in evs):
                    say(False, "plant %s %s (fixed): no simulated event of the cell to plant against" % (
                        corner_of(lg), cell))
                    continue
                for ok, line in puf_plants(path, base, cell, corner_of(lg), evs, os.path.join(rundir, "plants")):
                    say(ok, line)
    # ---- the known-wrong copies, compared with the events simulated for the same library
    def old_results(opath, og):
        evs = [e for path, lg in libs if lg.args[0] == og.args[0] for e in events.get(path, [])]
        # the copies predate the identity cells: their events are left out, and said so
        there = {c.args[0] for c in og.find("cell")}
        gone = sorted({e["cell"] for e in evs if "qpin" in e and e["cell"] not in there})
        if gone:
            print("   old %s: the events of %s left out (an identity cell not in the copy)" % (
                os.path.basename(opath), ", ".join(gone)))
            evs = [e for e in evs if e["cell"] not in gone]
        if not evs:
            say(False, "old %s: no simulated event of library %s to compare" % (opath, og.args[0]))
            return None
        try:
            return compare(opath, evs)
        except InputError as e:
            say(False, "input: %s" % e)
            return None
    # 743c6c8: every clock event both Q and Q_N held must disagree, and the clock power has no
    # `when` (its clock events; its data and clear pins carry no power, as in the 1455f9d copy)
    for opath, og in olds:
        res = old_results(opath, og)
        if res is None:
            continue
        res = [r for r in res if r["ev"]["kind"] == "clock"]
        us = units(res)
        expect = [u for u in us if len(u["rs"][0]["ev"]["sw"]) >= 2]
        caught = [u for u in expect if u["lib"] is not None and not u["ok"]]
        broken = [u for u in us if u["lib"] is None]
        other = [u for u in us if len(u["rs"][0]["ev"]["sw"]) < 2 and u["lib"] is not None and not u["ok"]]
        withwhen = [r for r in res if r["when"] is not None]
        probs = []
        if not expect:
            probs.append("no unit at which two outputs switch was simulated")
        if len(caught) < len(expect):
            probs.append("NOT caught: %s" % ", ".join("%s %s %d" % (u["rs"][0]["ev"]["short"], u["rs"][0]["ev"]["edge"],
                                                                   u["rs"][0]["ev"]["k"]) for u in expect if u not in caught))
        if broken:
            probs.append("lookup failed (an error of the check, not a catch) at %d units, first %s: %s" % (
                len(broken), describe_unit(broken[0]), broken[0]["why"]))
        if withwhen:
            probs.append("clock power taken from a `when` group at %d events" % len(withwhen))
        say(not probs, "old %s: caught %d of %d expected toggle units (two outputs switching, the rise with the fall after "
            "it, summed/simulated: %s); clock power without `when` at %d of %d clock events; %d other clock units "
            "disagree%s" % (
                os.path.basename(opath), len(caught), len(expect),
                ", ".join("%s rise+fall %d %.1f/%.1f fJ" % (u["rs"][0]["ev"]["short"], u["rs"][0]["ev"]["k"],
                                                           1e3 * u["lib"], 1e3 * u["sim"]) for u in caught) or "none",
                len(res) - len([r for r in res if r["lib"] is None]) - len(withwhen), len(res), len(other),
                "; " + "; ".join(probs) if probs else ""))
    # 1455f9d: the data pins carry no internal_power: every data event must find its pin without
    # power (the event's energy in no table), none may be summed; the other events are reported
    for opath, og in nodata:
        res = old_results(opath, og)
        if res is None:
            continue
        data = [r for r in res if r["ev"]["kind"] == "data"]
        caught = [r for r in data if r["missing"]]
        summed = [r for r in data if r["lib"] is not None]
        broken = [r for r in data if r["lib"] is None and not r["missing"]]
        rest = [r for r in res if r["ev"]["kind"] != "data"]
        pins = sorted({"%s/%s" % (r["ev"]["short"], r["ev"]["pin"]) for r in caught})
        probs = []
        if not data:
            probs.append("no data event was simulated")
        if summed:
            probs.append("%d data events summed from the copy (it has data pin power?), first %s" % (
                len(summed), describe(summed[0]["ev"])))
        if broken:
            probs.append("lookup failed otherwise (an error of the check, not a catch) at %d data events, first %s: %s" % (
                len(broken), describe(broken[0]["ev"]), broken[0]["why"]))
        rest = units(rest)
        twice = [r for r in rest if r["defect"] and "beside" in r["defect"]]
        say(not probs and len(caught) == len(data), "old %s: %d of %d data events find no internal_power on their pin "
            "(%s); of its %d clock and clear units %d agree, %d disagree, %d meet a group without `when` beside "
            "groups with it (counted twice by a power tool), %d do not look up otherwise%s" % (
                os.path.basename(opath), len(caught), len(data), ", ".join(pins) or "none", len(rest),
                sum(1 for r in rest if r["ok"]), sum(1 for r in rest if r["lib"] is not None and not r["ok"]),
                len(twice), sum(1 for r in rest if r["lib"] is None) - len(twice),
                "; " + "; ".join(probs) if probs else ""))
    return close(1 if counts["BAD"] else 0)


if __name__ == "__main__":
    sys.exit(main())
