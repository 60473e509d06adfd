#!/usr/bin/env python3
"""Liberty writer for versatrack (our own small writer, python3 stdlib only).

usage: python3 -m versatrack.writers.libwrite --template hd --corner tt_025C_1v80 --cells "..." \
           [--char build/hd/char] [--lef build/hd/lef] [--name vtr_hd] -o FILE

Reads the characterizer's pieces (CHAR/<corner>/<cell>__<part>.json), the
cell info (CHAR/run/<cell>.info.json) and the cell size from Magic's LEF, and
writes one Liberty library.  Numbers are written with 6 significant digits
(delays and transitions in ns, capacitance in pF, energy in pJ, leakage in nW).
No cell_footprint (a resizer must not swap our cells for the kit's)."""
import glob
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.char.vchar import SLEW_PCT  # noqa: E402
from versatrack.io import template  # noqa: E402
from versatrack.io import liberty  # noqa: E402  (the `when` conjunctions read back: liberty.conjunction)
from versatrack.io import lef  # noqa: E402

SUP = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
       "VPB": ("nwell", None), "VNB": ("pwell", None)}


def num(x):
    s = "%.6g" % x
    return "0" if s in ("-0", "0") else s


def row(v):
    return ", ".join(num(x) for x in v)


class W:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def __call__(self, s):
        self.lines.append("  " * self.ind + s)

    def open(self, s):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def table(self, kind, tmpl, idx1, idx2, values):
        self.open('%s ("%s")' % (kind, tmpl))
        self('index_1 ("%s");' % row(idx1))
        if idx2 is not None:
            self('index_2 ("%s");' % row(idx2))
            self("values ( \\")
            for i, r in enumerate(values):
                self('  "%s"%s' % (row(r), ", \\" if i < len(values) - 1 else " \\"))
            self(");")
        else:
            self('values ("%s");' % row(values))
        self.close()


def lef_size(lefdir, name):
    path = os.path.join(lefdir, name + ".lef")
    if not os.path.exists(path):   # a schematic-only test cell has no layout
        print("libwrite: no LEF for %s, area 0" % name)
        return 0.0, 0.0
    return lef.read(path).macros[name].size


def merge(chardir, corner, cell):
    parts = sorted(glob.glob(os.path.join(chardir, corner, cell + "__*.json")))
    if not parts:
        raise SystemExit("libwrite: no characterization for %s at %s in %s" % (cell, corner, chardir))
    res = None
    for p in parts:
        d = json.load(open(p))
        if res is None:
            res = d
            res["clock_power"] = d.get("clock_power")
            continue
        res["arcs"] += d["arcs"]
        res["constraints"] += d["constraints"]
        res["caps"].update(d["caps"])
        res["leakage"] += d["leakage"]
        if d.get("clock_power"):
            res["clock_power"] = d["clock_power"]
        if d.get("dq_curve"):
            res["dq_curve"] = d["dq_curve"]
        if d.get("reset_power"):
            res["reset_power"] = d["reset_power"]
        if d.get("data_power"):
            res["data_power"] = d["data_power"]
    # constraint tables come in pieces (one worker per pin, check, edge and
    # clock-slew row): join the pieces of one (type, related, pin)
    joined, order = {}, []
    for con in res["constraints"]:
        key = (con["type"], con["related"], con["pin"], con.get("when"))
        if key not in joined:
            joined[key] = {"type": con["type"], "related": con["related"], "pin": con["pin"],
                           "when": con.get("when"), "tables": {}}
            order.append(key)
        for e, rows in con["tables"].items():
            t = joined[key]["tables"].setdefault(e, [None] * len(rows))
            for i, r in enumerate(rows):
                if r is not None:
                    if t[i] is not None:
                        raise SystemExit("libwrite: %s %s row %d of %s characterized twice" % (cell, key, i, e))
                    t[i] = r
    for key in order:
        for e, rows in joined[key]["tables"].items():
            if any(r is None for r in rows):
                raise SystemExit("libwrite: %s %s: %s table incomplete in %s" % (cell, key, e, chardir))
    res["constraints"] = cons_with_defaults([joined[k] for k in order])
    return res


def cons_with_defaults(cons):
    """Constraint groups measured per state of the other data pins (`when`) get one
    more group without a condition, first, holding the worst (largest: the most
    restrictive setup, hold, recovery or removal) entry of them: the one an STA
    without conditions uses.  Groups without `when` pass unchanged."""
    out, seen = [], set()
    for c in cons:
        key = (c["type"], c["related"], c["pin"])
        if not c.get("when"):
            if any((x["type"], x["related"], x["pin"]) == key and x.get("when") for x in cons):
                raise SystemExit("libwrite: %s has an unconditioned constraint beside conditioned ones" % (key,))
            out.append(c)
            continue
        if key in seen:
            continue
        seen.add(key)
        group = sorted((x for x in cons if (x["type"], x["related"], x["pin"]) == key), key=lambda x: x["when"])
        edges = set(group[0]["tables"])
        if any(set(x["tables"]) != edges for x in group):
            raise SystemExit("libwrite: %s: the states do not have the same tables" % (key,))
        out.append({"type": c["type"], "related": c["related"], "pin": c["pin"], "when": None,
                    "tables": {e: worst([x["tables"][e] for x in group]) for e in sorted(edges)}})
        out += group
    return out


def sdf_cond(when):
    if not when:
        return None
    return " && ".join("%s == 1'b%d" % (n, v) for n, v in parse_when(when))


def worst(tables):
    """Entry-wise maximum of equally shaped tables (lists of numbers or of rows)."""
    if isinstance(tables[0][0], list):
        return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]
    return [max(t[i] for t in tables) for i in range(len(tables[0]))]


def minus_rows(tab, base):
    """tab[i][j] - base[i]: an output's energy above the event's base (slew index i)."""
    return [[x - base[i] for x in row] for i, row in enumerate(tab)]


def with_defaults(arcs):
    """Arcs that come with `when` for each state of another pin get one more arc without a
    condition that holds the worst (largest) entry of them, for tools that do not evaluate
    conditions (marked "default": its timing is written, not its power).  Arcs without
    `when` pass unchanged."""
    out, seen = [], set()
    for a in arcs:
        key = (a["type"], a["related"], a["pin"])
        # a combinational arc's conditions give its sense (xor2: one arc per sense, as
        # the kit's xor2_1 has them, without a default)
        if not a.get("when") or a["type"] not in ("clear", "preset"):
            out.append(a)
            continue
        if key in seen:
            continue
        seen.add(key)
        group = [x for x in arcs if (x["type"], x["related"], x["pin"]) == key and x.get("when")]
        if any((x["type"], x["related"], x["pin"]) == key and not x.get("when") for x in arcs):
            raise SystemExit("libwrite: %s has an unconditioned arc beside conditioned ones" % (key,))
        dflt = {k: v for k, v in group[0].items() if k != "tables"}
        dflt["when"] = None
        dflt["default"] = True
        dflt["tables"] = {k: worst([x["tables"][k] for x in group]) for k in group[0]["tables"]}
        out.append(dflt)
        out += group
    return out


def limit_caps(info, r, max_tr):
    """max_capacitance of each output pin (pF) in one corner's file: the largest load at
    which every transition table of the pin at that corner (`r`, the corner written), at
    every input slew up to max_tr, stays within max_tr.  Each corner's file carries its
    own limit, as the kit's files do: a user of one corner is limited by that corner's
    transitions only.  Linear in the load between table points, as STA interpolates;
    never beyond the last index; rounded down to 1e-6 pF so that the written number
    keeps the rule."""
    caps = {}
    slews, loads = r["slews"], r["loads"]
    for p in info["signals"]:
        if info["pins"][p] != "output":
            continue
        lim = None
        for a in r["arcs"]:
            if a["pin"] != p:
                continue
            for k in ("t_rise", "t_fall"):
                if k not in a["tables"]:
                    continue
                for i, s in enumerate(slews):
                    if s > max_tr + 1e-12:
                        continue
                    row = a["tables"][k][i]
                    c = loads[-1]
                    if row[0] > max_tr:
                        raise SystemExit("libwrite: %s %s %s over max_transition at the smallest load" % (info["name"], p, k))
                    for j in range(1, len(loads)):
                        if row[j] > max_tr:
                            f = (max_tr - row[j - 1]) / (row[j] - row[j - 1])
                            c = loads[j - 1] + f * (loads[j] - loads[j - 1])
                            break
                    lim = c if lim is None else min(lim, c)
        if lim is not None:
            caps[p] = math.floor(lim * 1e6 + 1e-9) / 1e6
    return caps


def write_power(w, tmpl, slews, groups):
    """internal_power groups of an input pin: [(when or None, {edge: values})]."""
    for when, tabs in groups:
        w.open("internal_power ()")
        if when:
            w('when : "%s";' % when)
        for e in ("rise", "fall"):
            if e in tabs:
                w.table("%s_power" % e, tmpl, slews, None, tabs[e])
        w.close()


def pin_power_groups(states, subst=None):
    """[(when, {edge: values})] of an input pin's measured states, either one group without
    `when` (a pin measured in one state) or one group per state whose conditions cover every
    state exactly once, never both: a power tool adds every internal_power group of an input
    pin, an unconditioned one at duty 1 and each conditioned one at its state's probability
    (OpenSTA, Power::findInputInternalPower), so an unconditioned group beside its states
    counts the pin twice.  The literals of inputs held at one level in every state (the
    side inputs a state was measured with) are left out of the conditions, so that the
    states left cover the whole space of the pins that vary; a group without an edge that
    its pin makes only from the other level of a variable (the clear pin's release, only
    from the cleared state) takes that edge from the group that differs from it in that
    variable alone, so that every group holds both edges.  SUBST {pin: expression} writes a
    varying pin's literal as that expression (the clock's groups name the value the edge
    stores, next_state, which the deciding data pin gave when they were measured)."""
    subst = subst or {}
    groups = {}
    for st in states:
        groups.setdefault(st["when"], {}).update(st["tabs"])
    if len(groups) == 1:
        return [(None, dict(next(iter(groups.values()))))]
    lits = {wn: dict(parse_when(wn)) for wn in groups}
    names = sorted(set().union(*[set(x) for x in lits.values()]))
    if any(set(x) != set(names) for x in lits.values()):
        raise SystemExit("libwrite: states over different pins: %s" % sorted(groups))
    vary = [n for n in names_in_order(groups) if len({x[n] for x in lits.values()}) > 1]
    keys = {}
    for wn, lv in lits.items():
        k = tuple(lv[n] for n in vary)
        if k in keys:
            raise SystemExit("libwrite: states %s and %s are the same state" % (keys[k], wn))
        keys[k] = wn
    if len(keys) != 2 ** len(vary):
        raise SystemExit("libwrite: %d states measured of the %d of %s" % (len(keys), 2 ** len(vary), ",".join(vary)))
    order = vary
    out = []
    for k in sorted(keys):
        wn = keys[k]
        tabs = dict(groups[wn])
        for e in ("rise", "fall"):
            if e in tabs:
                continue
            # the edge from the group that differs in one variable and has it
            src = [keys[k[:i] + (1 - k[i],) + k[i + 1:]] for i in range(len(k))]
            src = [x for x in src if e in groups[x]]
            if len(src) != 1:
                raise SystemExit("libwrite: state %s has no %s and %d neighbours with one" % (wn, e, len(src)))
            tabs[e] = groups[src[0]][e]
        lv = dict(zip(vary, k))
        lit = []
        for n in order:
            x = "(%s)" % subst[n] if n in subst else n
            lit.append(x if lv[n] else "!" + x)
        out.append(("&".join(lit), tabs))
    return out


def parse_when(wn):
    """[(pin, level)] of a conjunction of literals such as "!CLK&D&!Q"."""
    if not wn:
        raise SystemExit("libwrite: a state without `when` beside others")
    lits = liberty.conjunction(wn)
    if lits is None:
        raise SystemExit("libwrite: when %s is not a conjunction of literals" % wn)
    return [(n, int(p)) for n, p in lits.items()]


def names_in_order(groups):
    """The pins of the conditions in the order they stand in the first one."""
    return [n for n, _ in parse_when(sorted(groups)[0])]


# states of a data pin whose energies (every edge and slew) agree within 5 % of the larger or
# 0.1 fJ (pJ) share one `when` group holding their worst: half of what the independent energy
# check allows (versatrack/checks/energycheck.py: 10 %, 0.2 fJ), so that the group fits each of them
MERGE_TOL = (0.05, 0.1e-3)


def data_pin_states(info, pin, states):
    """[{"when", "tabs"}] of a data pin (versatrack/char/vchar.py data_power): a state variable (the clock
    level, the stored state, another data pin) is left out of the conditions when every pair
    of states that differ only in it agree within MERGE_TOL (tried in turn: the stored state,
    the other data pins from the last, the clock); a group holds the entry-wise worst of the
    measured states it covers.  The inputs outside the data stay in every condition at the
    levels they were measured with."""
    seq = info["seq"]
    iq = [o for o, v in seq["outputs"].items() if v == "IQ"][0]
    clk = seq["clock"]

    def level(st, v):
        return st["clk"] if v == clk else st["q"] if v == iq else st["side"][v]
    others = [x for x in seq["data"] if x != pin]
    keep = [clk] + others + [iq]
    fixed = {x: seq.get("defaults", {}).get(x, 0) for x in info["signals"]
             if info["pins"][x] == "input" and x not in seq["data"] and x != clk}

    def close(a, b):
        return all(abs(x - y) <= max(MERGE_TOL[0] * max(abs(x), abs(y)), MERGE_TOL[1])
                   for e in ("rise", "fall") for x, y in zip(a[e], b[e]))
    for v in [iq] + others[::-1] + [clk]:
        rest = [x for x in keep if x != v]
        cls = {}
        for st in states:
            cls.setdefault(tuple(level(st, x) for x in rest), []).append(st)
        if all(close(a, b) for c in cls.values() for a in c for b in c):
            keep = rest
    groups = {}
    for st in states:
        groups.setdefault(tuple(level(st, x) for x in keep), []).append(st)
    n = 2 ** len(keep)
    if len(groups) != n:
        raise SystemExit("libwrite: %s %s: %d of %d states of %s measured" % (info["name"], pin, len(groups), n, ",".join(keep)))
    order = [x for x in info["signals"] if info["pins"][x] == "input" and (x in keep or x in fixed)]
    order += [iq] if iq in keep else []
    out = []
    for key, sts in sorted(groups.items()):
        lv = dict(zip(keep, key), **fixed)
        out.append({"when": "&".join(x if lv[x] else "!" + x for x in order) or None,
                    "tabs": {e: worst([s[e] for s in sts]) for e in ("rise", "fall")}})
    return out


def reset_pin_states(info, states):
    """[{"when", "tabs"}] of the clear pin (versatrack/char/vchar.py reset_power: every data state,
    the clock high and low, the stored state): a data pin is left out of the conditions
    when every pair of states that differ only in it agree within MERGE_TOL (the last data
    pin first); a group holds the entry-wise worst of the states it covers.  The release
    (rise) exists only from the reset value: a group with the state at 1 holds the fall
    alone."""
    seq = info["seq"]
    iq = [o for o, v in seq["outputs"].items() if v == "IQ"][0]
    clk = seq["clock"]
    keep = list(seq["data"])

    def tol(x, y):
        return abs(x - y) <= max(MERGE_TOL[0] * max(abs(x), abs(y)), MERGE_TOL[1])

    def group(vars_):
        g = {}
        for st in states:
            k = (st["clk"], st["q"], st["edge"]) + tuple(st["data"][v] for v in vars_)
            g.setdefault(k, []).append(st)
        return g
    for v in keep[::-1]:
        rest = [x for x in keep if x != v]
        if all(all(tol(x, y) for a in c for b in c for x, y in zip(a["values"], b["values"]))
               for c in group(rest).values()):
            keep = rest
    out = {}
    for k, sts in sorted(group(keep).items()):
        cv, q, e = k[:3]
        lv = dict(zip(keep, k[3:]))
        lits = ["%s%s" % ("" if cv else "!", clk)]
        lits += [("" if lv[x] else "!") + x for x in info["signals"] if x in lv]
        lits.append("%s%s" % ("" if q else "!", iq))
        w = "&".join(lits)
        out.setdefault(w, {"when": w, "tabs": {}})["tabs"][e] = worst([s["values"] for s in sts])
    return list(out.values())


def clock_states(r, nxt):
    """(toggling, holding) clock power states of the edge that stores nxt."""
    t = [s for s in r["clock_power"]["states"] if s["next"] == nxt and s["q"] != nxt]
    h = [s for s in r["clock_power"]["states"] if s["next"] == nxt and s["q"] == nxt]
    return (t[0] if len(t) == 1 else None), (h[0] if len(h) == 1 else None)


def output_power(info, r, arcs):
    """Energies of clock and clear arcs minus the base of their event, measured with every
    output at the smallest load, so that an event's energy is counted once even in a cell
    with Q and Q_N.  Clock arcs: the clock pin's groups hold the clock's rise and fall in the
    state that keeps the stored value (pin_power_groups over the holding states), so the first
    IQ output (Q) holds what a toggle adds to a whole clock cycle, X = (toggling rise + fall) -
    (holding rise + fall), beside its load's increment: its tables are the arc's energy less
    the holding rise and fall plus the toggling fall.  A power tool weighs an output's energy
    by the output's own transitions (OpenSTA: the output's density), so a flip-flop whose D
    changes every cycle is counted at every edge, not at the share of toggling states that
    independent pins would give; the other output (Q_N) holds its load's increment (its table
    less the toggling rise).  Clear arcs: less the clear pin's fall in that state."""
    seq = info.get("seq")
    if not seq:
        return arcs
    out = []
    iq = [o for o in info["signals"] if seq["outputs"].get(o) == "IQ"][:1]
    for a in arcs:
        a = dict(a, tables=dict(a["tables"]))
        inv = seq["outputs"][a["pin"]] == "IQN"
        if a["type"] in ("rising_edge", "falling_edge") and r.get("clock_power"):
            for e in ("rise", "fall"):
                if "e_" + e not in a["tables"]:
                    continue
                nxt = (e == "rise") != inv          # next_state captured by the toggling edge
                t, h = clock_states(r, nxt)
                if t is None or h is None:
                    raise SystemExit("libwrite: %s: no clock power state for %s %s" % (info["name"], a["pin"], e))
                if a["pin"] in iq:
                    base = [hr + hf - tf for hr, hf, tf in zip(h["rise"], h["fall"], t["fall"])]
                else:
                    base = t["rise"]
                a["tables"]["e_" + e] = minus_rows(a["tables"]["e_" + e], base)
        elif a["type"] in ("clear", "preset") and r.get("reset_power"):
            clk = 0 if a["when"].startswith("!") else 1
            # the clear arcs are characterized with the data in the state that stored 1
            store = r["reset_power"]["store"]
            st = [s for s in r["reset_power"]["states"] if s["clk"] == clk and s["q"] == 1 and s["edge"] == "fall"
                  and all(s["data"].get(k) == v for k, v in store.items())]
            if len(st) != 1:
                raise SystemExit("libwrite: %s: no clear pin power for %s" % (info["name"], a["when"]))
            for k in [k for k in a["tables"] if k.startswith("e_")]:
                a["tables"][k] = minus_rows(a["tables"][k], st[0]["values"])
        out.append(a)
    return out


def comb_state_power(arcs):
    """Power of combinational arcs that come with `when` per state of another input (xor2: an
    arc per sense): {related pin: (mean {"e_rise", "e_fall"} tables, [(when, {"rise", "fall"}
    over the input slews)])}.  A power tool reads an output's groups of one related pin at the
    Boolean difference of the output's function, not at their `when` (OpenSTA,
    Power::findInputDuty: both groups of xor2_x1 X related A at duty 1, so half each whatever B
    is), so the output carries one group per related pin without `when`, the entry-wise mean of
    the states, and the related input pin carries what each state adds to that mean, as groups
    whose conditions cover the states (a tool weighs an input pin's groups by their states'
    probabilities): the pin's rise in a state adds that state's output edge (rise for a positive
    arc, fall for a negative one) less the mean table of that edge, averaged over the loads."""
    out = {}
    for a in arcs:
        if a["type"] != "comb" or not a.get("when"):
            continue
        out.setdefault(a["related"], []).append(a)
    res = {}
    for rel, grp in out.items():
        if len(grp) < 2:
            continue
        if len({x["pin"] for x in grp}) != 1:
            raise SystemExit("libwrite: state power of %s on more than one output" % rel)
        mean = {}
        for k in ("e_rise", "e_fall"):
            tabs = [x["tables"][k] for x in grp]
            mean[k] = [[sum(t[i][j] for t in tabs) / len(tabs) for j in range(len(tabs[0][i]))]
                       for i in range(len(tabs[0]))]
        states = []
        for x in grp:
            pos = x["sense"] == "positive_unate"
            dev = {}
            for e_in in ("rise", "fall"):
                e_out = "e_" + (e_in if pos else ("fall" if e_in == "rise" else "rise"))
                t, m = x["tables"][e_out], mean[e_out]
                dev[e_in] = [sum(t[i][j] - m[i][j] for j in range(len(t[i]))) / len(t[i]) for i in range(len(t))]
            states.append((x["when"], dev))
        res[rel] = (mean, sorted(states))
    return res


def write_cell(w, info, r, area, maxcap=None):
    w.open('cell ("%s")' % info["name"])
    w("area : %s;" % num(area))
    kind = info["kind"]
    T = info["name"].split("__", 1)[0][len("vtr_"):]
    reg = {c["name"]: c for c in template.cells(T)}.get(info["cell"])
    if reg is not None and reg["kind"] != kind:
        # the kind the template declares and the one the model gives must agree (a test cell
        # outside the template, tests/views_seqtest.sh, has only its model's)
        raise SystemExit("libwrite: %s: kind %s from its model, %s in templates/%s.tcl" % (
            info["name"], kind, reg and reg["kind"], T))
    if kind == "physical":
        if reg is not None and reg["class"] == "welltap":
            w("dont_touch : true;")
        w("dont_use : true;")
    leak = r["leakage"]
    for l in leak:
        w.open("leakage_power ()")
        if l["when"]:
            w('when : "%s";' % l["when"])
        w("value : %s;" % num(l["value"]))
        w.close()
    w("cell_leakage_power : %s;" % num(sum(l["value"] for l in leak) / len(leak)))
    for p in info["supplies"]:
        t, bias = SUP[p.upper()]
        w.open('pg_pin ("%s")' % p)
        w('pg_type : "%s";' % t)
        w('voltage_name : "%s";' % p)
        if bias and bias in info["supplies"]:
            w('related_bias_pin : "%s";' % bias)
        if t in ("nwell", "pwell"):
            w('physical_connection : "device_layer";')
        w.close()
    rp = "VPWR" if "VPWR" in info["supplies"] else None
    rg = "VGND" if "VGND" in info["supplies"] else None
    seq = info.get("seq")
    puf = info.get("puf")
    if seq and not puf:
        w.open('ff ("IQ", "IQN")')
        w('clocked_on : "%s";' % (seq["clock"] if seq.get("edge", "rise") == "rise" else "!" + seq["clock"]))
        w('next_state : "%s";' % seq["next_state"])
        if seq.get("clear"):
            w('clear : "%s";' % seq["clear"])
        w.close()
    slews, loads = r["slews"], r["loads"]
    for p in info["signals"]:
        d = info["pins"][p]
        w.open('pin ("%s")' % p)
        w("direction : %s;" % d)
        if rp:
            w('related_power_pin : "%s";' % rp)
        if rg:
            w('related_ground_pin : "%s";' % rg)
        if d == "input":
            c = r["caps"][p]
            w("capacitance : %s;" % num((c["rise"] + c["fall"]) / 2))
            w("rise_capacitance : %s;" % num(c["rise"]))
            w("fall_capacitance : %s;" % num(c["fall"]))
            w("max_transition : %s;" % num(slews[-1]))
            if seq and p == seq["clock"]:
                w("clock : true;")
                cp = r.get("clock_power")
                if cp:
                    # per state of the data pin and the stored state (versatrack/char/vchar.py clock_power);
                    # a rise that toggles the outputs holds the event's base energy, the
                    # outputs' tables only their loads' increments
                    # the deciding data pin stands for the value the edge stores: where
                    # next_state names other pins (scan), the groups name next_state
                    nxt = seq["next_state"].replace(" ", "")
                    while nxt.startswith("(") and nxt.endswith(")") and nxt.count("(") == 1:
                        nxt = nxt[1:-1]
                    # the holding states (the stored value kept), named by what the edge
                    # stores: a toggle's excess is on Q (output_power)
                    iqo = [o for o, v in seq["outputs"].items() if v == "IQ"][0]
                    # an identity cell (kind puf): named by the stored bit, its offset's sign
                    # not being a pin (the holding state's sign is the bit)
                    drop = puf["pin"] if puf else iqo
                    sts = [{"when": "&".join(("" if v else "!") + n for n, v in parse_when(st["when"]) if n != drop),
                            "tabs": {"rise": st["rise"], "fall": st["fall"]}}
                           for st in cp["states"] if st["q"] == st["next"]]
                    sub = {}
                    if not re.fullmatch(r"\w+", nxt):
                        dp = {x for st in cp["states"] for x, _ in parse_when(st["when"])} & set(seq["data"])
                        vary = [x for x in dp if len({dict(parse_when(st["when"]))[x] for st in cp["states"]}) > 1]
                        if len(vary) != 1:
                            raise SystemExit("libwrite: %s: clock power varies in %s, not one data pin" % (info["name"], vary))
                        sub = {vary[0]: nxt}
                    write_power(w, "power_in_%d" % len(slews), slews, pin_power_groups(sts, sub))
            rpw = r.get("reset_power")
            if seq and rpw and p == seq.get("reset", {}).get("pin"):
                # the measured states only: the clear pin rises (releases) only with the state
                # at its reset value, so the groups of the other state hold its fall alone
                sts = reset_pin_states(info, rpw["states"])
                write_power(w, "power_in_%d" % len(slews), slews, pin_power_groups(sts))
            csp = comb_state_power(r["arcs"]) if not seq else {}
            if p in csp:
                write_power(w, "power_in_%d" % len(slews), slews, csp[p][1])
            dpw = r.get("data_power")
            if seq and p in seq["data"]:
                if not dpw or p not in dpw["pins"]:
                    raise SystemExit("libwrite: %s: no data pin power of %s in the characterization" % (info["name"], p))
                # the data pin's own change (no output toggles), per state where it differs
                dst = data_pin_states(info, p, dpw["pins"][p])
                ps = dpw.get("slews", slews)
                write_power(w, "power_in_%d" % len(ps), ps, pin_power_groups(dst) if len(dst) > 1
                            else [(None, dst[0]["tabs"])])
            for con in r["constraints"]:
                if con["pin"] != p:
                    continue
                w.open("timing ()")
                w('related_pin : "%s";' % con["related"])
                w("timing_type : %s;" % con["type"])
                if con.get("when"):
                    w('when : "%s";' % con["when"])
                    w('sdf_cond : "%s";' % sdf_cond(con["when"]))
                cs = r["cslews"]
                for e in ("rise", "fall"):
                    if e in con["tables"]:
                        if con["type"] == "min_pulse_width":   # 1-D over the pin's own slew
                            w.table("%s_constraint" % e, "mpw_constraint_%d" % len(cs), cs, None, con["tables"][e])
                        else:
                            w.table("%s_constraint" % e, "constraint_%d" % len(cs), cs, cs, con["tables"][e])
                w.close()
        else:
            if not puf:
                # an identity cell's output is no function of its pins: the bit is its offset's
                # sign (no ff group either; the clock arcs say when it changes)
                w('function : "%s";' % info["functions"][p])
            if kind in ("logic", "seq", "puf"):
                w("max_capacitance : %s;" % num(maxcap[p]))
            arcs = with_defaults(output_power(info, r, [a for a in r["arcs"] if a["pin"] == p]))
            csp = comb_state_power([a for a in r["arcs"] if a["pin"] == p]) if not seq else {}
            for rel in sorted(csp):
                w.open("internal_power ()")
                w('related_pin : "%s";' % rel)
                tm = "power_%dx%d" % (len(slews), len(loads))
                for e in ("rise", "fall"):
                    w.table("%s_power" % e, tm, slews, loads, csp[rel][0]["e_" + e])
                w.close()
            # clear arcs per state of the clock: one group per related pin holding the mean of
            # the states (a power tool normalizes an output's groups over all of them, so a
            # related pin with two groups would weigh twice; the clear's own energy per state
            # is on the clear pin, these hold the load's increment)
            cond = {}
            for a in arcs:
                if a.get("when") and a["type"] in ("clear", "preset") and not a.get("default"):
                    cond.setdefault(a["related"], []).append(a)
            for rel in sorted(cond):
                grp = cond[rel]
                w.open("internal_power ()")
                w('related_pin : "%s";' % rel)
                tm = "power_%dx%d" % (len(slews), len(loads))
                for e in ("rise", "fall"):
                    k = "e_" + e
                    if all(k in x["tables"] for x in grp):
                        tabs = [x["tables"][k] for x in grp]
                        w.table("%s_power" % e, tm, slews, loads,
                                [[sum(t[i][j] for t in tabs) / len(tabs) for j in range(len(tabs[0][i]))] for i in range(len(tabs[0]))])
                w.close()
            for a in arcs:
                if a["type"] == "comb" and a["related"] in csp:
                    continue      # its state's share is on the input pin (comb_state_power)
                if a.get("default") or a["related"] in cond:
                    continue      # timing only: the power is in the group above
                t = a["tables"]
                w.open("internal_power ()")
                w('related_pin : "%s";' % a["related"])
                if a.get("when"):
                    w('when : "%s";' % a["when"])
                tm = "power_%dx%d" % (len(slews), len(loads))
                for e in ("rise", "fall"):
                    if "e_" + e in t:
                        w.table("%s_power" % e, tm, slews, loads, t["e_" + e])
                w.close()
            for a in arcs:
                t = a["tables"]
                w.open("timing ()")
                w('related_pin : "%s";' % a["related"])
                w("timing_sense : %s;" % a["sense"])
                if a["type"] != "comb":
                    w("timing_type : %s;" % a["type"])
                if a.get("when"):
                    w('when : "%s";' % a["when"])
                    w('sdf_cond : "%s";' % sdf_cond(a["when"]))
                tm = "delay_%dx%d" % (len(slews), len(loads))
                for e in ("rise", "fall"):
                    if "d_" + e in t:
                        w.table("cell_%s" % e, tm, slews, loads, t["d_" + e])
                        w.table("%s_transition" % e, tm, slews, loads, t["t_" + e])
                w.close()
        w.close()
    w.close()


def main():
    ap = template.parser("corner", "-o", optional=("char", "lef", "name"))
    a = template.parse(ap)
    T = a.template
    chardir = a.char or os.path.join(REPO, "build", T, "char")
    lefdir = a.lef or os.path.join(REPO, "build", T, "lef")
    lib = a.name or "vtr_%s" % T
    c = template.corners(T)[a.corner]
    sec, vdd, temp = c["section"], c["vdd"], c["temp"]
    results = []
    for cell in a.cells.split():
        info = json.load(open(os.path.join(chardir, "run", cell + ".info.json")))
        results.append((info, merge(chardir, a.corner, cell)))
    slews, loads = results[0][1]["slews"], results[0][1]["loads"]
    cs = results[0][1]["cslews"]
    w = W()
    w.open('library ("%s__%s")' % (lib, a.corner))
    w("/* versatrack: characterized with ngspice on Magic-extracted netlists with R and C;")
    w("   generated by char/vchar.py + char/libwrite.py, do not edit */")
    for s in ('technology (cmos);', 'delay_model : table_lookup;', 'time_unit : "1ns";',
              'voltage_unit : "1V";', 'current_unit : "1mA";', 'leakage_power_unit : "1nW";',
              'pulling_resistance_unit : "1kohm";', 'capacitive_load_unit (1, pf);',
              'input_threshold_pct_rise : 50;', 'input_threshold_pct_fall : 50;',
              'output_threshold_pct_rise : 50;', 'output_threshold_pct_fall : 50;',
              'slew_lower_threshold_pct_rise : %d;' % SLEW_PCT[0], 'slew_upper_threshold_pct_rise : %d;' % SLEW_PCT[1],
              'slew_lower_threshold_pct_fall : %d;' % SLEW_PCT[0], 'slew_upper_threshold_pct_fall : %d;' % SLEW_PCT[1],
              'slew_derate_from_library : 1;', 'default_max_transition : %s;' % num(slews[-1]),
              'default_input_pin_cap : 0;', 'default_output_pin_cap : 0;', 'default_inout_pin_cap : 0;',
              'default_cell_leakage_power : 0;', 'default_fanout_load : 1;',
              'nom_process : 1;', 'nom_voltage : %s;' % num(vdd), 'nom_temperature : %s;' % num(temp)):
        w(s)
    w("voltage_map (VPWR, %s);" % num(vdd))
    w("voltage_map (VPB, %s);" % num(vdd))
    w("voltage_map (VGND, 0);")
    w("voltage_map (VNB, 0);")
    w.open('operating_conditions ("%s")' % a.corner)
    w("process : 1;")
    w("voltage : %s;" % num(vdd))
    w("temperature : %s;" % num(temp))
    w.close()
    w('default_operating_conditions : "%s";' % a.corner)
    n, m = len(slews), len(loads)
    for kind, v1, v2 in (("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
                         ("power_lut_template", "input_transition_time", "total_output_net_capacitance")):
        w.open('%s ("%s_%dx%d")' % (kind, "delay" if kind[0] == "l" else "power", n, m))
        w("variable_1 : %s;" % v1)
        w("variable_2 : %s;" % v2)
        w('index_1 ("%s");' % row(slews))
        w('index_2 ("%s");' % row(loads))
        w.close()
    w.open('power_lut_template ("power_in_%d")' % n)
    w("variable_1 : input_transition_time;")
    w('index_1 ("%s");' % row(slews))
    w.close()
    if len(cs) != n and any(r.get("data_power") for _, r in results):
        # the data pins' own energy (versatrack/char/vchar.py data_power) over the constraint slews
        w.open('power_lut_template ("power_in_%d")' % len(cs))
        w("variable_1 : input_transition_time;")
        w('index_1 ("%s");' % row(cs))
        w.close()
    w.open('lu_table_template ("constraint_%d")' % len(cs))
    w("variable_1 : related_pin_transition;")
    w("variable_2 : constrained_pin_transition;")
    w('index_1 ("%s");' % row(cs))
    w('index_2 ("%s");' % row(cs))
    w.close()
    if any(c["type"] == "min_pulse_width" for _, r in results for c in r["constraints"]):
        # minimum pulse widths (versatrack/char/vchar.py min_pulse): rise_constraint the high pulse,
        # fall_constraint the low pulse, against the pin's transition
        w.open('lu_table_template ("mpw_constraint_%d")' % len(cs))
        w("variable_1 : related_pin_transition;")
        w('index_1 ("%s");' % row(cs))
        w.close()
    for info, r in results:
        wd, ht = lef_size(lefdir, info["name"])
        write_cell(w, info, r, wd * ht, limit_caps(info, r, slews[-1]))
    w.close()
    tmp = a.o + ".tmp"
    os.makedirs(os.path.dirname(os.path.abspath(a.o)), exist_ok=True)
    with open(tmp, "w") as f:
        f.write("\n".join(w.lines) + "\n")
    os.replace(tmp, a.o)
    print("libwrite %s: %d cells, %d bytes" % (a.o, len(results), os.path.getsize(a.o)))


if __name__ == "__main__":
    main()
