"""Input-referred offset of the identity cell pufsa_x1 by seeded Monte Carlo draws of the kit's
local mismatch models (schematic level; python3 stdlib only; ngspice through
versatrack.sim.batch).

Usage:
  python3 -m versatrack.char.pufmc --template hd --corner tt --draws 32 --seed 1 \
      --out build/hd/pufmc [--copies 16] [--jobs 3] [--ramp LO HI] [--steps 100,10,1]
      [--prev 0|1] [--inject x|split] [--period NS]

The cell: schematics/<T>/vtr_<T>__pufsa_x1.cdl.  A copy of its subcircuit gets one more port,
INJ, and XMN3's gate (the `x` side input, on VPWR in the cell) becomes node inj_g with
`Einj inj_g VPWR INJ 0 1`: a series source of V(INJ) on that gate (--inject x, the default).
A positive offset favours the XMN3 side (sn falls, Q = 1).  The flip point of a draw is the
offset at which its decision changes from Q = 0 to Q = 1 (the midpoint of the last 0 and the
first 1 of the last stage); with no offset a draw stores Q = 1 where its flip point is negative
and Q = 0 where it is positive.  --inject split: a negative offset lowers XMN3's gate as above,
a positive one lowers XMN4's gate (port INJB, `Einjb inj_h VPWR INJB 0 -1`): no gate above VPWR,
and both signs can switch an input device off.  For a negative offset the two are the same deck.

Draws: decks of --copies copies of the cell, deck g (g = 0, 1, ...) with `.option seed=SEED+g`
and the model section <section>_mm (local mismatch on); copy k of seed S is the same draw in
every deck of that seed and in tt_mm, ss_mm, ff_mm alike.  Every copy has its own sources.
Search in stages, one deck each, all of the same seed and copies: stage 0 ramps LO..HI (mV) by
the first of --steps; stage i ramps each copy's bracket (the last 0 and the first 1 of stage
i-1) widened by MARGIN_MV (at least one step) on either side by the i-th step.  The ramp must
start at 0 and end at 1 (the deck repeated the draw); the decisions at the bracket ends are
compared with the stage before and the differing ones printed (repeat check).  A draw with no
flip inside LO..HI is reported as such (its later stages hold the ramp end and must repeat its
decision).  One more set of decks runs a single copy with the plain section (no mismatch):
the schematic's own flip point.

Each evaluation: CLK low for half a period (precharge; the offset changes just after the
falling edge; sn and rn sampled just before the rising edge must be above PRE_OK * VDD), high
for the other half; Q and Q_N sampled just before the falling edge: 1 where Q > 0.9 VDD and
Q_N < 0.1 VDD, 0 the other way round, else X.  Between the last 0 and the first 1 of a
ramp up to MAX_X evaluations may be unresolved, or 0s and 1s where that span is at most
JITTER_MV (a decision within about 2 mV of a flip point can differ between time-step
histories); each such case is noted, and the flip point is the midpoint of that 0 and 1.
The decision depends on the previous one by a few mV, so every counted evaluation follows a
reset evaluation at LO (--prev 0: previous decision 0, the default) or at HI (--prev 1); the
resets' decisions are checked, except each deck's first, which follows the operating point
(Q = 0) and not an evaluation.  Transient: the options of versatrack/sim/options.py without
klu, with the template's maximum step (2 ps hd, 5 ps hv: a decision moves with the maximum
step).

Output: one line per draw (seed, copy, flip point in mV, each stage's decisions), the nominal
flip point, order statistics (median, (q84 - q16)/2, IQR/1.349; no-flip draws counted at their
side), the summary line
  pufmc vtr_<T>__pufsa_x1 <corner> draws N mean M mV sigma S mV (seed SEED)
and CPU/wall time.  A run folder under --out (<corner>_s<seed>_d<draws>_prev<p>[_split]) holds
the printed lines (pufmc.txt) and a folder of decks and logs per seed (mm_s<seed>) and for
the nominal copy.  A deck whose output does not show the kit's settings (ngbehavior=hsa from
the .spiceinit) fails the run: without them the draws differ.
Exit status 1 with the reason where a run fails (ngspice error, a draw without a flip inside
LO..HI, a stage that did not repeat a decision or holds no single 0 -> 1 flip, an incomplete
precharge, an unparsed value), 2 on a usage error."""
import argparse
import math
import os
import re
import sys
import threading
import time

from versatrack import REPO
from versatrack.io import spice, template
from versatrack.sim import batch
from versatrack.sim import options as simopts

CELL = "pufsa_x1"
# bench settings per template: clock period, tran maximum step, coarse ramp (mV)
BENCH = {"hd": {"period": 2e-9, "tmax": 2e-12, "ramp": (-1500, 1500), "steps": (100, 10, 1)},
         "hv": {"period": 4e-9, "tmax": 5e-12, "ramp": (-600, 600), "steps": (50, 5, 1)}}
EDGE = 100e-12        # CLK edges
# the transient options of versatrack/sim/options.py without klu: with the KLU solver ngspice-45
# stopped at t = 2e-14 s (timestep too small at a copy's Einj branch) on an 8-copy deck that
# the default sparse solver ran through
OPTIONS = " ".join(o for o in simopts.OPTIONS.split() if o != "klu")
INJ_EDGE = 50e-12     # INJ level change
INJ_PORTS = {"x": ["INJ"], "split": ["INJ", "INJB"]}
SAMPLE = 20e-12       # samples this long before the next CLK edge starts
CLOAD = 5e-15         # on Q and Q_N
PRE_OK = 0.98         # precharge: sn and rn above this fraction of VDD
HI, LO = 0.9, 0.1     # a resolved decision
MARGIN_MV = 3         # stages after the first ramp their bracket widened by this much (at least
                      # one step) on either side: a decision within about 2 mV of a flip point
                      # can differ between decks (the time steps follow every copy)
MAX_X = 2             # evaluations allowed between the last 0 and the first 1: unresolved ones,
JITTER_MV = 3         # or 0s and 1s where the last 0 and the first 1 are at most this far apart


class Fail(Exception):
    pass


def corner_of(T, section):
    """(VDD, temperature) of template T's corner of model section SECTION."""
    cs = [c for c in template.corners(T).values() if c["section"] == section]
    if len(cs) != 1:
        raise Fail("template %s has %d corners of section %s" % (T, len(cs), section))
    return cs[0]["vdd"], cs[0]["temp"]


def injected_cell(path, sub, inject):
    """Ports of SUB and the lines of the subcircuit pufmc_SUB: SUB with port INJ added and
    XMN3's gate on inj_g = VPWR + V(INJ); with INJECT "split" also port INJB and XMN4's gate
    on inj_h = VPWR - V(INJB)."""
    ports, body = spice.subckt(path, sub)
    names = [t[0].upper() for t in body]
    for dev in ("XMN3", "XMN4"):
        if names.count(dev) != 1:
            raise Fail("%s: %d devices %s" % (path, names.count(dev), dev))
    lines = [".subckt pufmc_%s %s %s" % (sub, " ".join(ports), " ".join(INJ_PORTS[inject]))]
    for tok in body:
        tok = list(tok)
        if tok[0].upper() in ("XMN3", "XMN4"):
            if tok[2] != "VPWR":
                raise Fail("%s: %s gate is %s, not VPWR" % (path, tok[0], tok[2]))
            if tok[0].upper() == "XMN3":
                tok[2] = "inj_g"
            elif inject == "split":
                tok[2] = "inj_h"
        lines.append(" ".join(tok))
    lines.append("Einj inj_g VPWR INJ 0 1")
    if inject == "split":
        lines.append("Einjb inj_h VPWR INJB 0 -1")
    return ports, lines + [".ends"]


def port_levels(inject, level):
    """{port: mV} of the injection ports for an offset LEVEL (mV)."""
    if inject == "x":
        return {"INJ": level}
    return {"INJ": min(level, 0), "INJB": max(level, 0)}


class Group:
    """One seed: COPIES copies of the cell in model section SECTION."""

    def __init__(self, b, seed, copies, section, tag):
        self.b, self.seed, self.copies, self.section, self.tag = b, seed, copies, section, tag
        self.runs = []

    def deck(self, kind, levels):
        """Deck text: LEVELS[k] is copy k's list of injected levels (mV), one per evaluation."""
        b = self.b
        m = len(levels[0])
        P, vdd = b.period, b.vdd
        tstop = m * P
        d = ["* pufmc %s %s deck, seed %d, %d copies, section %s, VDD %g V, %g C" %
             (b.sub, kind, self.seed, self.copies, self.section, vdd, b.temp),
             ".option seed=%d" % self.seed,
             ".lib %s %s" % (b.lib, self.section),
             ".option %s" % OPTIONS,
             ".temp %g" % b.temp]
        d += b.cell_lines
        d += ["VVPWR VPWR 0 DC %g" % vdd, "VVPB VPB 0 DC %g" % vdd,
              "VVGND VGND 0 DC 0", "VVNB VNB 0 DC 0"]
        clk = ["0 0"]
        for e in range(m):
            r = e * P + P / 2
            f = (e + 1) * P
            clk += ["%.6g 0" % r, "%.6g %g" % (r + EDGE, vdd), "%.6g %g" % (f, vdd), "%.6g 0" % (f + EDGE)]
        d.append("VCLK CLK 0 PWL(%s)" % " ".join(clk))
        conn = {"CLK": "CLK", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
        ns = []
        for k in range(self.copies):
            c = k + 1
            nets = dict(conn, Q="q%d" % c, Q_N="qn%d" % c)
            nets.update({p: "%s%d" % (p.lower(), c) for p in INJ_PORTS[b.inject]})
            d.append("X%d %s pufmc_%s" % (c, " ".join(nets[p] for p in b.ports + INJ_PORTS[b.inject]), b.sub))
            for p in INJ_PORTS[b.inject]:
                pw, prev = ["0 0"], 0      # from 0 V at the operating point to the first level
                for e in range(m):
                    t = e * P + EDGE + INJ_EDGE
                    now = port_levels(b.inject, levels[k][e])[p]
                    pw += ["%.6g %gm" % (t, prev), "%.6g %gm" % (t + INJ_EDGE, now)]
                    prev = now
                d.append("V%s %s 0 PWL(%s)" % (nets[p], nets[p], " ".join(pw)))
            d.append("Cq%d q%d 0 %g" % (c, c, CLOAD))
            d.append("Cqn%d qn%d 0 %g" % (c, c, CLOAD))
            ns += ["v(x%d.sn)=%g" % (c, vdd), "v(x%d.rn)=%g" % (c, vdd), "v(x%d.s)=0" % c,
                   "v(x%d.r)=0" % c, "v(q%d)=0" % c, "v(qn%d)=%g" % (c, vdd)]
        d.append(".nodeset " + " ".join(ns))
        d.append(".tran %g %.6g 0 %g" % (b.tmax, tstop, b.tmax))
        for k in range(self.copies):
            c = k + 1
            for e in range(m):
                tp = e * P + P / 2 - SAMPLE
                te = (e + 1) * P - SAMPLE
                d.append(".meas tran s%d_%d FIND v(x%d.sn) AT=%.6g" % (c, e, c, tp))
                d.append(".meas tran r%d_%d FIND v(x%d.rn) AT=%.6g" % (c, e, c, tp))
                d.append(".meas tran q%d_%d FIND v(q%d) AT=%.6g" % (c, e, c, te))
                d.append(".meas tran n%d_%d FIND v(qn%d) AT=%.6g" % (c, e, c, te))
        return "\n".join(d) + "\n.end\n"

    def evaluate(self, kind, counted, reset):
        """Run one deck: every counted level of copy k (COUNTED[k]) is evaluated after an
        evaluation at level RESET[k].  Returns the decisions ('0', '1', 'X') of the counted
        evaluations and of the resets, per copy, and the lowest precharge seen."""
        b = self.b
        tag = "%s_%s" % (self.tag, kind)
        levels = [[x for l in ls for x in (rl, l)] for ls, rl in zip(counted, reset)]
        # one folder per group: batch.run rewrites the folder's .spiceinit, and an ngspice
        # starting while another run of the same folder rewrites it can read it empty
        r = batch.run(os.path.join(b.folder, self.tag), tag, self.deck(kind, levels), slots=b.slots)
        self.runs.append((tag, r))
        if r.failed():
            raise Fail("ngspice %s (rc %d): %s (see %s)" % (tag, r.rc, r.error() or "exit status", r.log))
        if not re.search(r"(?m)^Note: Compatibility modes selected: hs\b", r.out):
            raise Fail("ngspice %s did not take the kit's settings (.spiceinit: ngbehavior=hsa) (see %s)" %
                       (tag, r.log))
        v = batch.meas(r.out)
        dec, res, pre = [], [], None
        for k in range(self.copies):
            c = k + 1
            s = ""
            for e in range(len(levels[k])):
                try:
                    sn, rn, q, qn = (v["%s%d_%d" % (x, c, e)] for x in "srqn")
                except KeyError as err:
                    raise Fail("%s: no value %s in the output (see %s)" % (tag, err, r.log))
                lo = min(sn, rn)
                pre = lo if pre is None else min(pre, lo)
                if lo < PRE_OK * b.vdd:
                    raise Fail("%s copy %d evaluation %d: precharge incomplete (sn %.4g rn %.4g V)" %
                               (tag, c, e, sn, rn))
                if q > HI * b.vdd and qn < LO * b.vdd:
                    s += "1"
                elif q < LO * b.vdd and qn > HI * b.vdd:
                    s += "0"
                else:
                    s += "X"
                    b.note("%s copy %d level %+g mV (%s): unresolved (Q %.4g Q_N %.4g V)" %
                           (tag, c, levels[k][e], "reset" if e % 2 == 0 else "counted", q, qn))
            res.append(s[0::2])
            dec.append(s[1::2])
        return dec, res, pre

    def transition(self, s, levels, k, st):
        """(index of the last 0, index of the first 1) of decisions S at LEVELS: 0s, at most
        MAX_X evaluations between (unresolved ones, or 0s and 1s within JITTER_MV), then 1s;
        None where S is not so.  Anything between is noted."""
        m = re.fullmatch(r"(0+)([01X]{0,%d}?)(1+)" % MAX_X, s)
        if not m:
            return None
        i, j = len(m.group(1)) - 1, len(m.group(1)) + len(m.group(2))
        if m.group(2):
            if m.group(2).strip("X") and levels[j] - levels[i] > JITTER_MV + 1e-9:
                return None
            self.b.note("seed %d copy %d (%s) stage %d: decisions %s between %+g and %+g mV" %
                        (self.seed, k + 1, self.section, st, m.group(2), levels[i], levels[j]))
        return i, j

    def search(self, lo, hi, steps, prev):
        """[(copy, flip mV or None, verdict, [decisions per stage])] of every copy, and the
        lowest precharge.  Stage 0 ramps LO..HI by STEPS[0]; stage i ramps each copy's bracket
        (the last 0 and the first 1 of stage i-1, both included: the deck must repeat them) by
        STEPS[i].  A copy whose stage-0 decisions hold no 0 -> 1 flip (all 0: flip above HI;
        all 1: below LO) has a flip of None; its later stages hold the ramp end it was tried at
        and must repeat its decision there.  Every counted evaluation follows one at the reset
        level (LO where PREV is 0, HI where PREV is 1)."""
        rl = lo if prev == 0 else hi
        n0 = int(round((hi - lo) / steps[0]))
        ramp = [lo + i * steps[0] for i in range(n0 + 1)]
        dec, res, pre = self.evaluate("stage0", [ramp] * self.copies, [rl] * self.copies)
        kinds, hist = [], [[d] for d in dec]
        for k, s in enumerate(dec):
            ij = self.transition(s, ramp, k, 0)
            if ij:
                kinds.append(["flip", ramp[ij[0]], ramp[ij[1]]])
            elif s == "0" * len(s):
                kinds.append(["above", hi, hi])
            elif s == "1" * len(s):
                kinds.append(["below", lo, lo])
            else:
                raise Fail("seed %d copy %d (%s): stage 0 decisions %s over %+g..%+g mV step %g: "
                           "not one 0 -> 1 flip" % (self.seed, k + 1, self.section, s, lo, hi, steps[0]))
        resets = [[r] for r in res]
        self.repeats = []          # (copy, stage, level, decision of the stage before, decision now)
        for st, step in enumerate(steps[1:], 1):
            mg = step * max(1, math.ceil(MARGIN_MV / step - 1e-9))
            ramps = []
            for kind, a, z in kinds:
                if kind == "flip":
                    n = int(round((z - a + 2 * mg) / step)) + 1
                    ramps.append([a - mg + j * step for j in range(n)])
                else:
                    ramps.append([a])
            n = max(len(r) for r in ramps)
            levels = [r + [r[-1]] * (n - len(r)) for r in ramps]
            dec, res, p = self.evaluate("stage%d" % st, levels, [rl] * self.copies)
            pre = min(pre, p)
            for k, s in enumerate(dec):
                hist[k].append(s)
                resets[k].append(res[k])
                kind, a, z = kinds[k]
                if kind != "flip":
                    want = "0" if kind == "above" else "1"
                    if s != want * len(s):
                        raise Fail("seed %d copy %d (%s): stage %d deck did not repeat the decision %s at "
                                   "%+g mV: %s" % (self.seed, k + 1, self.section, st, want, a, s))
                    continue
                for lv, want in ((a, "0"), (z, "1")):
                    got = s[min(range(len(levels[k])), key=lambda e: abs(levels[k][e] - lv))]
                    self.repeats.append((k + 1, st, lv, want, got))
                if s[0] != "0" or s[-1] != "1":
                    raise Fail("seed %d copy %d (%s): stage %d deck did not repeat the draw within %g mV of the "
                               "bracket %+g..%+g mV: %s over %+g..%+g mV" %
                               (self.seed, k + 1, self.section, st, mg, a, z, s, a - mg, z + mg))
                ij = self.transition(s, levels[k], k, st)
                if not ij:
                    raise Fail("seed %d copy %d (%s): stage %d decisions %s over %+g..%+g mV: not one 0 -> 1 "
                               "flip" % (self.seed, k + 1, self.section, st, s, a - mg, z + mg))
                kinds[k][1:] = [levels[k][ij[0]], levels[k][ij[1]]]
        out = []
        for k, (kind, a, z) in enumerate(kinds):
            want = {"flip": str(prev), "above": "0", "below": "1"}[kind]
            bad = [r for r in resets[k] if r[1:] != want * (len(r) - 1)]
            if bad:
                raise Fail("seed %d copy %d (%s): the reset evaluations at %+g mV did not all decide %s: %s" %
                           (self.seed, k + 1, self.section, rl, want, " / ".join(resets[k])))
            out.append((k + 1, (a + z) / 2 if kind == "flip" else None, kind, hist[k]))
        return out, pre


class Bench:
    def __init__(self, a):
        self.T = a.template
        self.sub = "vtr_%s__%s" % (self.T, CELL)
        self.vdd, self.temp = corner_of(self.T, a.corner)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise Fail("PDK_ROOT is not set (the folder that holds the sky130A kit)")
        self.lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
        if not os.path.exists(self.lib):
            raise Fail("model library not found: " + self.lib)
        self.netlist = os.path.join(REPO, "schematics", self.T, self.sub + ".cdl")
        self.inject = a.inject
        self.ports, self.cell_lines = injected_cell(self.netlist, self.sub, a.inject)
        for p in ("CLK", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"):
            if p not in self.ports:
                raise Fail("%s: no port %s (ports %s)" % (self.netlist, p, " ".join(self.ports)))
        self.period = a.period * 1e-9 if a.period else BENCH[self.T]["period"]
        self.tmax = BENCH[self.T]["tmax"]
        self.slots = batch.Slots(a.jobs)
        self.notes = []
        self.lock = threading.Lock()

    def note(self, s):
        with self.lock:
            self.notes.append(s)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--template", required=True, choices=sorted(BENCH))
    ap.add_argument("--corner", default="tt", help="model section of the template's corner: tt, ss, ff")
    ap.add_argument("--draws", type=int, default=32)
    ap.add_argument("--seed", type=int, default=1, help="seed of the first deck (deck g: SEED+g)")
    ap.add_argument("--copies", type=int, default=16, help="copies of the cell per deck")
    ap.add_argument("--ramp", type=float, nargs=2, metavar=("LO", "HI"),
                    help="stage-0 ramp in mV (default: hd -1500 1500, hv -600 600)")
    ap.add_argument("--steps", help="step of each stage in mV, comma-separated, each a multiple of the "
                                    "next (default: hd 100,10,1, hv 50,5,1)")
    ap.add_argument("--prev", type=int, choices=(0, 1), default=0,
                    help="decision before every counted evaluation: 0 (reset at LO, default) or 1 (at HI)")
    ap.add_argument("--period", type=float, help="CLK period in ns, half low, half high (default: hd 2, hv 4)")
    ap.add_argument("--inject", choices=("x", "split"), default="x",
                    help="x: series source on XMN3's gate (default); split: a negative offset lowers "
                         "XMN3's gate, a positive one XMN4's")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    ap.add_argument("--out", required=True, help="folder of the run folders")
    a = ap.parse_args(argv)
    lo, hi = a.ramp or BENCH[a.template]["ramp"]
    try:
        steps = [float(x) for x in a.steps.split(",")] if a.steps else list(BENCH[a.template]["steps"])
    except ValueError:
        ap.error("--steps: numbers separated by commas")

    def multiple(x, y):
        return abs(x / y - round(x / y)) < 1e-9
    if a.draws < 2 or a.copies < 1 or (a.period is not None and a.period <= 0) or hi <= lo or any(x <= 0 for x in steps) or \
            not multiple(hi - lo, steps[0]) or any(not multiple(x, y) for x, y in zip(steps, steps[1:])):
        ap.error("need draws >= 2, copies >= 1, LO < HI, HI - LO a multiple of the first step and each step "
                 "a multiple of the next")
    t0 = time.time()
    L = []

    def say(s):
        print(s, flush=True)
        L.append(s)

    try:
        b = Bench(a)
        b.folder = os.path.abspath(os.path.join(a.out, "%s_s%d_d%d_prev%d%s%s" % (
            a.corner, a.seed, a.draws, a.prev, "" if a.inject == "x" else "_split",
            "_p%gns" % a.period if a.period else "")))
        say("pufmc %s corner %s (VDD %g V, %g C) section %s_mm, nominal %s; %s" %
            (b.sub, a.corner, b.vdd, b.temp, a.corner, a.corner, os.path.relpath(b.netlist, REPO)))
        say("bench: CLK period %g ns (half low: precharge, half high: evaluate), edges %g ps, tran max step %g ps, "
            "%g fF on Q and Q_N; ramp %+g..%+g mV, stage steps %s mV; every counted evaluation after one at "
            "%+g mV (previous decision %d)" %
            (b.period * 1e9, EDGE * 1e12, b.tmax * 1e12, CLOAD * 1e15, lo, hi, ",".join("%g" % x for x in steps),
             lo if a.prev == 0 else hi, a.prev))
        say({"x": "offset V in series with XMN3's gate (x side): gate at VPWR + V",
             "split": "offset V split by sign: V < 0 lowers XMN3's gate (x side) to VPWR + V, V > 0 lowers "
                      "XMN4's gate (y side) to VPWR - V"}[a.inject] +
            "; flip point = offset where Q goes 0 -> 1")
        os.makedirs(b.folder, exist_ok=True)
        say("run folder %s" % b.folder)
        groups, n, g = [], a.draws, 0
        while n > 0:
            c = min(a.copies, n)
            groups.append(Group(b, a.seed + g, c, a.corner + "_mm", "mm_s%d" % (a.seed + g)))
            n -= c
            g += 1
        nominal = Group(b, a.seed, 1, a.corner, "nominal")
        res, errs = {}, []

        def work(gr):
            try:
                res[gr] = gr.search(lo, hi, steps, a.prev)
            except Fail as e:
                errs.append(str(e))

        th = [threading.Thread(target=work, args=(gr,)) for gr in [nominal] + groups]
        for t in th:
            t.start()
        for t in th:
            t.join()
        for s in b.notes:
            say("note: " + s)
        vals, cens = [], []
        for gr in groups:
            for c, f, how, hist in res.get(gr, ([], 0))[0]:
                if f is None:
                    end = hi if how == "above" else lo
                    cens.append((gr.seed, c, how, end))
                    vals.append(math.inf if how == "above" else -math.inf)
                    say("draw seed %d copy %2d no flip: Q = %s at every level %+g..%+g mV, flip point %s %+g mV "
                        "(decisions %s)" % (gr.seed, c, "0" if how == "above" else "1", lo, hi, how, end,
                                            " / ".join(hist)))
                else:
                    vals.append(f)
                    say("draw seed %d copy %2d flip %+7.1f mV  (decisions %s)" % (gr.seed, c, f, " / ".join(hist)))
        if nominal in res:
            (_, fn, how, hist), = res[nominal][0]
            if fn is None:
                errs.append("nominal: no flip inside the ramp (Q = %s throughout)" % ("0" if how == "above" else "1"))
            else:
                say("nominal (section %s, no mismatch) flip %+.1f mV  (decisions %s)" % (a.corner, fn, " / ".join(hist)))
        rep = [(gr.tag, c, st, lv, w, g) for gr in [nominal] + groups if gr in res for c, st, lv, w, g in gr.repeats]
        diff = [x for x in rep if x[4] != x[5]]
        say("repeat check: the decisions at the bracket ends of the stage before repeated in %d of %d cases%s" %
            (len(rep) - len(diff), len(rep), "".join("; %s copy %d stage %d at %+g mV: %s, before %s" %
                                                      (t, c, st, lv, g, w) for t, c, st, lv, w, g in diff)))
        done = [gr for gr in [nominal] + groups if gr in res]
        if done:
            say("precharge: lowest sn/rn before a rising CLK edge %.4f V (VDD %g V)" %
                (min(res[gr][1] for gr in done), b.vdd))
        N = len(vals)
        if N and not errs:
            xs = sorted(vals)

            def q(p):
                h = (N - 1) * p
                i = int(math.floor(h))
                j = min(i + 1, N - 1)
                if math.isinf(xs[i]) or math.isinf(xs[j]):
                    return None
                return xs[i] + (h - i) * (xs[j] - xs[i])
            med, q16, q84, q25, q75 = (q(p) for p in (0.5, 0.158655, 0.841345, 0.25, 0.75))
            say("order statistics of the %d draws (no-flip draws at their side): median %s mV, "
                "(q84 - q16)/2 %s mV, IQR/1.349 %s mV" %
                (N, "%.1f" % med if med is not None else "n/a",
                 "%.1f" % ((q84 - q16) / 2) if None not in (q16, q84) else "n/a",
                 "%.1f" % ((q75 - q25) / 1.349) if None not in (q25, q75) else "n/a"))
        cpu = sum(r.cpu for gr in [nominal] + groups for _, r in gr.runs)
        for gr in [nominal] + groups:
            for tag, r in gr.runs:
                say("deck %s: cpu %.1f s wall %.1f s" % (tag, r.cpu, r.wall))
        say("time: ngspice cpu %.1f s, wall %.1f s (%d ngspice at once)" % (cpu, time.time() - t0, a.jobs))
        if cens:
            errs.append("%d of %d draws without a flip inside %+g..%+g mV (%s)" %
                        (len(cens), N, lo, hi, ", ".join("seed %d copy %d: flip %s %+g mV" % x for x in cens)))
        if errs:
            with open(os.path.join(b.folder, "pufmc.txt"), "w") as f:
                f.write("\n".join(L + ["pufmc: FAIL: " + "; ".join(errs)]) + "\n")
            raise Fail("; ".join(errs))
        mean = sum(vals) / N
        sd = math.sqrt(sum((v - mean) ** 2 for v in vals) / (N - 1))
        k = N - 1

        def chi2(z):      # chi-square quantile (Wilson-Hilferty)
            return k * (1 - 2 / (9 * k) + z * math.sqrt(2 / (9 * k))) ** 3
        lo95, hi95 = chi2(1.96), chi2(-1.96)
        ci = ("%.1f..%.1f mV" % (sd * math.sqrt(k / lo95), sd * math.sqrt(k / hi95))) if hi95 > 0 else "n/a"
        say("min %+.1f max %+.1f mV; sigma 95%% interval %s (chi-square, %d degrees of freedom); "
            "flip resolution %g mV" % (min(vals), max(vals), ci, k, steps[-1]))
        extra = ("" if a.prev == 0 else ", previous decision 1") + ("" if a.inject == "x" else ", inject split")
        say("pufmc %s %s draws %d mean %.1f mV sigma %.1f mV (seed %d%s)" %
            (b.sub, a.corner, N, mean, sd, a.seed, extra))
        with open(os.path.join(b.folder, "pufmc.txt"), "w") as f:
            f.write("\n".join(L) + "\n")
    except (Fail, spice.SpiceError, KeyError, RuntimeError) as e:
        print("pufmc: FAIL: %s" % e, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
