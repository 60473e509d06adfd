#!/usr/bin/env python3
"""versatrack characterizer: NLDM timing, internal power, pin capacitance and
leakage from ngspice runs on the extracted netlists (with R and C), python3
standard library only, ngspice through its shared library (char/ngs.py).

usage:
  python3 -m versatrack.char.vchar --template hd --cells "inv_x1 ..." [--corners A,B] \
      [--jobs N] [--out build/hd/char] [--netdir build/hd/pex] [--netlist CELL=PATH] \
      [--model CELL=PATH] [--seq FILE] [--grid 7|5|3]

One worker process per (cell, corner): it loads the model library and the
netlist once and runs every point of that cell with `alter` (the model load,
3 to 5 s, is paid once per cell and corner).  Workers run in parallel (--jobs,
default: the CPUs this process may use).  Result: OUT/<corner>/<cell>.json,
read by char/libwrite.py.

Conventions (those of the kit's Liberty): delays 50% -> 50%, transitions
20% -> 80% (SLEW_PCT, slew_derate 1.0; an input slew s is a linear ramp of s/0.6 from
0 to 100%), internal energy of an output edge = VDD * charge drawn from VPWR
(VPB tied to it) over that edge's window - C_load*VDD^2/2 (the kit's split,
switching energy counted by the tool), leakage = VDD * I(VPWR) with gmin 1e-15
after 1 ms of settling.  Accuracy: method=gear, reltol=1e-5, maximum step 5 ps
given explicitly.

Sequential cells (descriptor in char/sequential.json): clock-to-output tables,
setup/hold (and recovery/removal for an asynchronous clear) by bisection on
the kit's criterion: the offset at which clock-to-output degrades by 10%.
Energy is split so that each supply event is in one table: the clock pin's edges
(clock_power), the clear pin's (reset_power) and each data pin's change, which
toggles no output (data_power), per state, each with every output at CMIN; the
outputs' tables hold only their loads' increments.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402

from versatrack.io import template  # noqa: E402
from versatrack.io import spice  # noqa: E402  (netlists: subcircuits, logical lines)
from versatrack.io import liberty  # noqa: E402  (next_state evaluated: liberty.evaluate)

# name: (model section, VDD, temperature) of every template's corners (templates/<T>.tcl,
# read through the retargeter's export)
CORNERS = {n: (c["section"], c["vdd"], c["temp"]) for T in template.TEMPLATES for n, c in template.corners(T).items()}
# index values (ns, pF): input slews as the kit's, loads up to 200 fF
SLEWS7 = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS7 = [0.0005, 0.00136, 0.0037, 0.01, 0.0272, 0.0737, 0.2]
CSLEWS = [0.01, 0.5, 1.5]            # constraint tables (related and constrained pin)
from versatrack.sim import options as simopts                       # noqa: E402  (transient accuracy)
from versatrack.sim.search import grid_search                       # noqa: E402  (constraint points)
TMAX = simopts.TMAX                  # maximum time step
CMIN = 0.0005e-12                    # load on outputs that are not measured
CAP_SLEW = 0.053                     # input slew for pin capacitance (ns)
CONSTRAINT_LOAD = 0.0037e-12         # output load while measuring constraints
DEGRADE = 0.10                       # violation_delay_degrade_pct 10
K0 = 40e3                            # s/F: first guess of the settling window per load
HALF0 = 1.5e-9                       # s: clock half period before slew and load terms: the
                                     # sense-amplifier flip-flops need about 1 ns to precharge
                                     # (with 0.5 ns their clock-to-Q fell with the load)
# s: the flat phases of the setup/hold/recovery/removal experiments (before slew terms), whose
# reference and trials must see a finished precharge: with the 1.5 ns of HALF0, hv saffsym_x1
# at ss (CLK slew 0.01 ns) had not finished it, and its setup came out up to 163 ps below
# that of an independent deck (vgen/conscheck.py); with 3 ns every point of its tables
# agreed within 6 ps
HALF_CONS = 3.0e-9
T_STORE = 0.2e-9                     # s: the constraint experiments' storing clock edge starts here
# s: a constraint experiment's run after its last ramp: at hv ss a hold change close to the
# edge disturbs Q, which has recovered within 3 ns but not within 1.5 (saffscan_x1 D hold fall
# at 0.01/0.01 ns came out 27 ps later, pessimistic, against the independent deck)
CONS_TAIL = 3.0e-9
# s: a data pin's phase after its ramp (data_power), before the next input moves.  Against
# 6 ns, at ss: 1 ns left up to 9 fJ of hv saffscan_x1's D fall (107 fJ) to the next window,
# 2 ns at most 1.3 fJ (1.2 %); a sense amplifier's floating node keeps drawing after that
# (hv saffnand_x1 D rise with CLK low: -5.2 fJ at 2 ns, -4.6 fJ at 6 ns)
DATA_SETTLE = 2.0e-9
# two measurements of one data event (same pin, edge and state, data_power) must agree by the
# rule of the independent energy check (vgen/energycheck.py): within 10 % of the larger or
# 0.2 fJ (pJ), else the characterization stops.  Seen: at most 0.25 fJ (3.8 %, hv saffsym_x1
# D rise with CLK low, a sense-amplifier node that keeps drawing) and 0.9 % above 10 fJ
REPEAT_TOL = (0.10, 0.2e-3)
SETTLE = 0.02                        # output within 2% of its rail at the end of a window
# slew thresholds (percent of VDD; slew_derate 1), written into the Liberty by char/libwrite.py:
# a transition is measured from SLEW_LO to SLEW_HI, and an input slew s is a linear ramp of
# s / SLEW_SPAN from 0 to 100 %
SLEW_PCT = (20, 80)
SLEW_LO, SLEW_HI = SLEW_PCT[0] / 100.0, SLEW_PCT[1] / 100.0
SLEW_SPAN = (SLEW_PCT[1] - SLEW_PCT[0]) / 100.0
FAST_RF = CSLEWS[0] * 1e-9 / SLEW_SPAN  # s: the storing edge's ramp (the fastest table slew)


def grid(n):
    pick = {7: range(7), 5: [0, 2, 3, 5, 6], 3: [0, 3, 6]}[n]
    return [SLEWS7[i] for i in pick], [LOADS7[i] for i in pick]


# ------------------------------------------------------------------ worker
class Bench:
    def __init__(self, job):
        from versatrack.sim import ngspice as ngs
        self.job = job
        self.info = job["info"]
        sec, self.vdd, self.temp = CORNERS[job["corner"]]
        lib = job.get("models") or kit_lib()
        if not os.path.exists(lib):
            raise RuntimeError("model library not found: " + lib)
        self.ng = ngs.NgSpice()
        self.log = []
        inf = self.info
        net = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        conn = [net.get(p.upper(), p.lower()) for p in inf["ports"]]
        d = ["* vchar %s %s" % (inf["name"], job["corner"]),
             ".lib %s %s" % (lib, sec),
             ".include %s" % os.path.abspath(job["netlist"]),
             ".option %s gmin=1e-15" % simopts.OPTIONS,
             ".temp %g" % self.temp,
             "Xdut %s %s" % (" ".join(conn), inf["name"]),
             "vvpwr vpwr 0 %g" % self.vdd, "vvgnd vgnd 0 0"]
        clk = inf.get("seq", {}).get("clock") if inf.get("kind") == "seq" else None
        for p, dr in inf["pins"].items():
            if dr == "input" and p == clk:
                # two sources in series (their sum is the clock): capture() gives the storing
                # edge and the measured edge different ramps; every other experiment leaves the
                # second one at 0 (seq_defaults)
                d.append("v%s %s %s_m PULSE(0 0 0 1p 1p 10 20)" % (p.lower(), p.lower(), p.lower()))
                d.append("v%s_m %s_m 0 PULSE(0 0 0 1p 1p 10 20)" % (p.lower(), p.lower()))
            elif dr == "input":
                d.append("v%s %s 0 PULSE(0 0 0 1p 1p 10 20)" % (p.lower(), p.lower()))
            else:
                d.append("c%s %s 0 %g" % (p.lower(), p.lower(), CMIN))
        self.ng.load(d)
        self.vals = {}

    # --- small shared functions
    def tran(self, stop):
        """Transient with the fixed accuracy settings.  A run that stops with
        'timestep too small' (seen at a source breakpoint next to a metastable
        capture) is run again with a smaller maximum step (5 ps, then 1 ps:
        only more accurate), then with ngspice's default gmin (1e-12)."""
        from versatrack.sim import ngspice as ngs
        self.ntran = getattr(self, "ntran", 0) + 1
        for tmax, gmin in ((TMAX, None), (5e-12, None), (1e-12, None), (TMAX, 1e-12)):
            try:
                if gmin:
                    self.ng.cmd("option gmin=%g" % gmin)
                return self.ng.tran(tmax, stop, tmax)
            except ngs.NgError as e:
                err = e
                self.retries = getattr(self, "retries", 0) + 1
                self.ng.cmd("destroy all")
            finally:
                if gmin:
                    self.ng.cmd("option gmin=1e-15")
        raise err

    def src(self, pin, v1, v2, td, tr, tf, pw, per):
        self.ng.cmd("alter @v%s[pulse] = [ %.6g %.6g %.6g %.6g %.6g %.6g %.6g ]" %
                    (pin.lower(), v1, v2, td, max(tr, 1e-13), max(tf, 1e-13), pw, per))

    def dc(self, pin, v):
        self.src(pin, v, v, 0, 1e-12, 1e-12, 10.0, 20.0)   # no breakpoints inside a run

    def load(self, pin, c):
        self.ng.cmd("alter c%s %.6g" % (pin.lower(), c))

    def m(self, spec):
        return self.ng.meas(spec)

    def settle_ok(self, out, t, level):
        v = self.m("chk find v(%s) at=%.6g" % (out.lower(), t))
        return v is not None and abs(v - level) <= SETTLE * self.vdd

    def side(self, side):
        for p, v in side.items():
            self.dc(p, self.vdd if v else 0.0)

    # --- combinational arc: one transient per point gives both edges
    def comb_point(self, arc, s, c):
        vdd, vh = self.vdd, self.vdd / 2
        a, o = arc["related"].lower(), arc["pin"].lower()
        pos = arc["sense"] == "positive_unate"
        rf = s * 1e-9 / SLEW_SPAN
        t0 = 0.1e-9
        for attempt in range(5):
            h = (0.3e-9 + 2 * rf + K0 * c) * 2 ** attempt    # doubles on each retry
            tf0 = t0 + rf + h                     # input fall starts
            tstop = tf0 + rf + h
            self.side(arc["side"])
            self.src(arc["related"], 0, vdd, t0, rf, rf, h, 2 * tstop)
            self.load(arc["pin"], c)
            self.tran(tstop)
            e1 = "rise" if pos else "fall"       # output edge for the input rise
            e2 = "fall" if pos else "rise"
            ok = self.settle_ok(o, tf0 - 1e-12, vdd if pos else 0) and \
                self.settle_ok(o, tstop - 1e-12, 0 if pos else vdd)
            if ok:
                break
            self.ng.destroy()
        else:
            raise RuntimeError("%s: output did not settle at slew %g load %g" % (arc, s, c))
        r = {}
        r["d_" + e1] = self.m("d1 trig v(%s) val=%g rise=1 targ v(%s) val=%g %s=1" % (a, vh, o, vh, e1))
        r["d_" + e2] = self.m("d2 trig v(%s) val=%g fall=1 targ v(%s) val=%g %s=1" % (a, vh, o, vh, e2))
        r["t_rise"] = self.m("t1 trig v(%s) val=%g rise=1 targ v(%s) val=%g rise=1" % (o, SLEW_LO * vdd, o, SLEW_HI * vdd))
        r["t_fall"] = self.m("t2 trig v(%s) val=%g fall=1 targ v(%s) val=%g fall=1" % (o, SLEW_HI * vdd, o, SLEW_LO * vdd))
        q1 = self.m("q1 integ i(vvpwr) from=%.6g to=%.6g" % (t0, tf0))
        q2 = self.m("q2 integ i(vvpwr) from=%.6g to=%.6g" % (tf0, tstop))
        self.ng.destroy()
        if None in r.values() or q1 is None or q2 is None:
            raise RuntimeError("%s: measurement failed at slew %g load %g: %s" % (arc, s, c, r))
        sw = 0.5 * c * vdd * vdd
        r["e_" + e1] = -q1 * vdd - sw
        r["e_" + e2] = -q2 * vdd - sw
        self.load(arc["pin"], CMIN)
        return r

    def comb_arc(self, arc, slews, loads):
        keys = ("d_rise", "d_fall", "t_rise", "t_fall", "e_rise", "e_fall")
        tab = {k: [[0.0] * len(loads) for _ in slews] for k in keys}
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = self.comb_point(arc, s, c * 1e-12)
                for k in keys:
                    tab[k][i][j] = r[k] * (1e9 if k[0] in "dt" else 1e12)   # ns, pJ
        out = dict(arc)
        out["tables"] = tab
        return out

    # --- pin capacitance (rise and fall) of every input
    def pin_caps(self, side_of):
        caps = {}
        vdd = self.vdd
        rf = CAP_SLEW * 1e-9 / SLEW_SPAN
        for p, dr in self.info["pins"].items():
            if dr != "input":
                continue
            self.side(side_of(p))
            t0, h = 0.1e-9, 2e-9
            self.src(p, 0, vdd, t0, rf, rf, h, 10 * h)
            tstop = t0 + 2 * (rf + h)
            self.tran(tstop)
            q1 = self.m("qc1 integ i(v%s) from=%.6g to=%.6g" % (p.lower(), t0, t0 + rf + h))
            q2 = self.m("qc2 integ i(v%s) from=%.6g to=%.6g" % (p.lower(), t0 + rf + h, tstop))
            self.ng.destroy()
            caps[p] = {"rise": abs(q1) / vdd * 1e12, "fall": abs(q2) / vdd * 1e12}
            self.dc(p, 0)
        return caps

    # --- leakage of one static state (inputs as given), nW
    def leak(self, state):
        for p, v in state.items():
            self.dc(p, self.vdd if v else 0.0)
        self.ng.cmd("tran 10u 1m")
        i = self.m("il find i(vvpwr) at=1m")
        self.ng.destroy()
        return leak_nw(i, self.vdd)

    # ------------------------------------------------------------ sequential
    def seq_defaults(self):
        d = self.info["seq"]
        self.dc(d["clock"] + "_m", 0.0)          # the measured-edge source (capture()) off
        for p, dr in self.info["pins"].items():
            if dr == "input" and p != d["clock"]:
                self.dc(p, self.vdd if d.get("defaults", {}).get(p, 0) else 0.0)

    def clk_edges(self, tc, rf, half, n):
        """Clock: low, first rising edge starts at tc, period 2*half (both
        half periods hold the full ramp plus settling)."""
        self.src(self.info["seq"]["clock"], 0, self.vdd, tc, rf, rf, half - rf, 2 * half)

    def data_for(self, pin):
        """Side values of the other data inputs so that `pin` decides next_state,
        and the value of `pin` that gives next_state 1."""
        d = self.info["seq"]
        data = [p for p in d["data"]]
        others = [p for p in data if p != pin]
        import itertools
        base = dict(d.get("defaults", {}))
        for vals in itertools.product((0, 1), repeat=len(others)):
            env = dict(base)
            env.update(zip(others, vals))
            env[pin] = 0
            n0 = liberty.evaluate(d["next_state"], env)
            env[pin] = 1
            n1 = liberty.evaluate(d["next_state"], env)
            if n0 != n1:
                return dict(zip(others, vals)), (1 if n1 else 0)
        raise RuntimeError("data pin %s never decides next_state" % pin)

    def states_of(self, pin):
        """Every assignment of the other data inputs (the descriptor's defaults for the
        rest: clear and preset inactive) in which `pin` decides next_state, as
        [(side, level of pin giving next_state 1)] in the order of itertools.product."""
        d = self.info["seq"]
        others = [p for p in d["data"] if p != pin]
        import itertools
        out = []
        for vals in itertools.product((0, 1), repeat=len(others)):
            env = dict(d.get("defaults", {}))
            env.update(zip(others, vals))
            n0 = liberty.evaluate(d["next_state"], dict(env, **{pin: 0}))
            n1 = liberty.evaluate(d["next_state"], dict(env, **{pin: 1}))
            if n0 != n1:
                out.append((dict(zip(others, vals)), 1 if n1 else 0))
        if not out:
            raise RuntimeError("data pin %s never decides next_state" % pin)
        return out

    def last_table(self, tt, pin, when, edge):
        """The committed Liberty's table of a constraint (job["last"], main() last_tables()),
        a 3x3 list, or None: where each search starts."""
        last = self.job.get("last", {})
        # a state without its own group yet: the unconditioned one (made in one of the states)
        t = last.get("|".join((tt, pin, when or "", edge))) or last.get("|".join((tt, pin, "", edge)))
        return t if t and len(t) == len(CSLEWS) and all(len(r) == len(CSLEWS) for r in t) else None

    def cons_when(self, pin, side):
        """Liberty `when` of a constraint state: every other non-clock input at its
        level (side, else the descriptor's default)."""
        d = self.info["seq"]
        lv = dict(d.get("defaults", {}))
        lv.update(side)
        return "&".join(p if lv.get(p, 0) else "!" + p for p in self.info["signals"]
                        if self.info["pins"][p] == "input" and p not in (d["clock"], pin))

    def clkq_point(self, out, s, c, data_pin, side, hi):
        """Three clock edges: capture !X, capture X (out toggles), capture !X.
        Returns delays/transitions/energies of the out rise and fall."""
        vdd, vh = self.vdd, self.vdd / 2
        d = self.info["seq"]
        inv = d["outputs"][out] == "IQN"
        rf = s * 1e-9 / SLEW_SPAN
        drf = CAP_SLEW * 1e-9 / SLEW_SPAN
        for attempt in range(5):
            self.seq_defaults()
            self.side(side)
            self.load(out, c)
            # the window doubles on each retry (a small load alone would not widen it)
            half = (HALF0 + 2 * rf + K0 * c) * 2 ** attempt
            tc = 0.2e-9 + half                   # rising edges at tc, tc+2h, tc+4h
            # data: !X until tc+half, X until tc+3h, then !X
            lo, hi_v = (0, vdd) if hi else (vdd, 0)
            self.src(data_pin, lo, hi_v, tc + half, drf, drf, 2 * half - drf, 100 * half)
            self.clk_edges(tc, rf, half, 3)
            tstop = tc + 5 * half
            self.tran(tstop)
            q_after2 = vdd if (hi != inv) else 0
            ok = self.settle_ok(out, tc + 2 * half + half - 2e-12, q_after2) and \
                self.settle_ok(out, tstop - 1e-12, vdd - q_after2)
            if ok:
                break
            self.ng.destroy()
        else:
            raise RuntimeError("%s: %s did not settle at slew %g load %g" % (d["clock"], out, s, c))
        ck, o = d["clock"].lower(), out.lower()
        e2 = "rise" if q_after2 else "fall"
        e3 = "fall" if q_after2 else "rise"
        t2, t3 = tc + 2 * half, tc + 4 * half
        # the state after the operating point is unknown: search only after edge 2
        r = {}
        r["d_" + e2] = self.m("c2 trig v(%s) val=%g rise=2 targ v(%s) val=%g %s=1 td=%.6g" % (ck, vh, o, vh, e2, t2))
        r["d_" + e3] = self.m("c3 trig v(%s) val=%g rise=3 targ v(%s) val=%g %s=1 td=%.6g" % (ck, vh, o, vh, e3, t3))
        r["t_rise"] = self.m("t1 trig v(%s) val=%g rise=1 td=%.6g targ v(%s) val=%g rise=1 td=%.6g" % (o, SLEW_LO * vdd, t2, o, SLEW_HI * vdd, t2))
        r["t_fall"] = self.m("t2 trig v(%s) val=%g fall=1 td=%.6g targ v(%s) val=%g fall=1 td=%.6g" % (o, SLEW_HI * vdd, t2, o, SLEW_LO * vdd, t2))
        # each window ends where the clock starts to fall: the falling edge's energy is the
        # clock pin's fall_power (clock_power), not part of this output event
        q2 = self.m("q2 integ i(vvpwr) from=%.6g to=%.6g" % (t2 - 1e-12, t2 + half - 1e-12))
        q3 = self.m("q3 integ i(vvpwr) from=%.6g to=%.6g" % (t3 - 1e-12, tstop))
        self.ng.destroy()
        if None in r.values() or q2 is None or q3 is None:
            raise RuntimeError("clock arc to %s: measurement failed at %g/%g: %s" % (out, s, c, r))
        sw = 0.5 * c * vdd * vdd
        r["e_" + e2] = -q2 * vdd - sw
        r["e_" + e3] = -q3 * vdd - sw
        self.load(out, CMIN)
        return r

    def clkq_arc(self, out, slews, loads):
        d = self.info["seq"]
        dp = d["data"][0]
        side, hi = self.data_for(dp)
        keys = ("d_rise", "d_fall", "t_rise", "t_fall", "e_rise", "e_fall")
        tab = {k: [[0.0] * len(loads) for _ in slews] for k in keys}
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = self.clkq_point(out, s, c * 1e-12, dp, side, hi)
                for k in keys:
                    tab[k][i][j] = r[k] * (1e9 if k[0] in "dt" else 1e12)
        sense = "non_unate"
        return {"type": "rising_edge" if d.get("edge", "rise") == "rise" else "falling_edge",
                "related": d["clock"], "pin": out, "sense": sense, "when": None, "tables": tab}

    def cons_times(self, cs, ds):
        """Clock of a constraint experiment (s): a fast storing edge at T_STORE, HALF_CONS
        high, then the falling ramp, the low phase and the measured rising edge at the
        table's clock slew.  The low phase and everything after the falling ramp are those
        of a clock with half period half = HALF_CONS + 2 max(ramps) (the phase that holds a
        slow pin's ramp and a finished precharge); only the storing edge is fast and early
        (a slow one cost a third of the run's time steps and decides nothing).
        Returns (crf, drf, half, tfs = start of the falling ramp, tc2 = start of the
        measured rising ramp)."""
        crf = cs * 1e-9 / SLEW_SPAN
        drf = ds * 1e-9 / SLEW_SPAN
        half = HALF_CONS + 2 * max(crf, drf)
        tfs = T_STORE + FAST_RF + HALF_CONS
        return crf, drf, half, tfs, tfs + half

    def capture(self, kind, pin, new, side, cs, ds, offset, check_out=None, cap=None):
        """One capture experiment around the measured (second) clock edge, tc2.
        kind setup: pin goes !new -> new at tc2 - offset (50% points);
        kind hold:  pin is new from the storing edge's fall on and returns to !new at tc2 + offset;
        kind recovery: pin (async, active low) releases at tc2 - offset, data captures 1;
        kind removal: pin releases at tc2 + offset; the edge must not capture.
        cap: the value the measured edge captures (next_state with the pin at `new`;
        default new).  The storing edge sees the pin at !new and stores !cap.
        Returns clock-to-output delay (s) or inf when the capture failed."""
        d = self.info["seq"]
        vdd, vh = self.vdd, self.vdd / 2
        cap = new if cap is None else cap
        out = check_out or [o for o, v in d["outputs"].items() if v == "IQ"][0]
        crf, drf, half, tfs, tc2 = self.cons_times(cs, ds)
        tmid2 = tc2 + crf / 2                     # 50% of the measured clock edge
        self.seq_defaults()
        self.side(side)
        self.load(out, CONSTRAINT_LOAD)
        clk = d["clock"]
        # storing pulse (fast rise, falling ramp crf) plus the measured edge (ramp crf)
        self.src(clk, 0, vdd, T_STORE, FAST_RF, crf, HALF_CONS, 1e3)
        self.src(clk + "_m", 0, vdd, tc2, crf, crf, 1e3, 2e3)
        v_new = vdd if new else 0.0
        v_old = vdd - v_new
        if kind == "setup":
            t50 = tmid2 - offset
            self.src(pin, v_old, v_new, t50 - drf / 2, drf, drf, 100 * half, 200 * half)
        elif kind == "hold":
            t50 = tmid2 + offset
            start = tfs                           # after the storing edge stored !cap
            self.src(pin, v_old, v_new, start, drf, drf, t50 - drf / 2 - start - drf, 200 * half)
        else:
            # async clear pin, active low: asserted (0) until release at t50
            rp = d["reset"]["pin"]
            dp = d["data"][0]
            sd, hi = self.data_for(dp)
            self.side(sd)
            self.dc(dp, vdd if hi else 0)          # data gives next_state 1
            t50 = tmid2 - offset if kind == "recovery" else tmid2 + offset
            self.src(rp, 0, vdd, t50 - drf / 2, drf, drf, 100 * half, 200 * half)
        # Q (3.7 fF) has CONS_TAIL after the last ramp (the clock's, or a pin change after the
        # edge) to cross, settle or recover; the hold reference (offset half: the pin stays)
        # ends at tc2 + half
        tstop = tc2 + half if offset >= half else max(tc2 + crf, t50 + drf / 2) + CONS_TAIL
        self.tran(tstop)
        o = out.lower()
        want_hi = (cap == 1) if kind in ("setup", "hold") else True
        if kind == "removal":
            vmax = self.m("vmx max v(%s) from=%.6g to=%.6g" % (o, tc2, tstop))
            self.ng.destroy()
            return vmax                   # peak of the output after the edge (removal: must stay low)
        e = "rise" if want_hi else "fall"
        dl = self.m("cq trig v(%s) val=%g rise=2 targ v(%s) val=%g %s=1 td=%.6g" %
                    (clk.lower(), vh, o, vh, e, tc2 - 0.1e-9))
        fin = self.m("fin find v(%s) at=%.6g" % (o, tstop - 1e-12))
        self.ng.destroy()
        if dl is None or fin is None or abs(fin - (vdd if want_hi else 0)) > SETTLE * vdd:
            return math.inf
        return dl

    def bisect(self, kind, pin, new, side, cs, ds, guess=None, cap=None):
        """Smallest offset (ns) at which clock-to-output is within 10% of its
        value with the pin settled long before (setup/recovery) or long after
        (hold); removal: the output peak after the edge stays below 10% of VDD.
        Search on f(offset) = measure - limit (pass: f <= 0, a failed capture is
        f = inf) over the grid of 2^11 steps of -1.5 .. 2.5 ns (1.95 ps, about the
        1-2 ps that the transient settings of char/simopts.py move a result, a fifth of
        the 10 ps floor of the independent check): the result is the lowest grid point
        that passes (grid_search(): the same whatever the guess, which sets only the
        number of runs)."""
        # the reference, with the waveforms of the point itself (capture()'s half period
        # follows the pin's slew): the pin's ramp (the clear's release) starting 0.2 ns after
        # the clock's falling ramp before the edge has ended, so that it has settled ~3 ns
        # before the edge.  One reference serves the setup and the hold search of the same
        # level at the edge (setup rise and hold fall, setup fall and hold rise: one job), and
        # recovery and removal
        crf, drf, half, _, _ = self.cons_times(cs, ds)
        far = half - crf / 2 - drf / 2 - 0.2e-9
        vdd = self.vdd
        rk = ("async" if kind in ("recovery", "removal") else "data", pin, new, cap, tuple(sorted(side.items())), cs, ds)
        self.refs = getattr(self, "refs", {})
        if rk not in self.refs:
            self.refs[rk] = self.capture("recovery" if kind in ("recovery", "removal") else "setup", pin, new, side, cs, ds,
                                         far, cap=cap)
        ref = self.refs[rk]
        if ref is None or math.isinf(ref):
            raise RuntimeError("%s %s: reference capture failed" % (kind, pin))
        limit = 0.1 * vdd if kind == "removal" else (1 + DEGRADE) * ref

        def f(off):
            v = self.capture(kind, pin, new, side, cs, ds, off, cap=cap)
            return math.inf if v is None or math.isinf(v) else v - limit
        return grid_search(f, 0.0 if guess is None else guess * 1e-9, kind, pin) * 1e9

    def table(self, kind, pin, new, side, rows, cap=None, prev=None, last=None):
        """Rows (clock slews) of one constraint table.  Each point's search (grid_search:
        the result does not depend on where it starts) starts at the same point of
        `last`, the table as the committed Liberty has it (main() reads them: a search
        that finds it again takes three runs), else at a prediction from the points
        already found: the point
        above shifted as its left neighbour moved from the point above that (both rows
        move alike with the data slew), else half the row's own trend (linear in the data
        slew), else the nearest point; the first point of the table starts around the
        same point of `prev` (the table in another state of the other pins: the shift
        between states varies too much across a table to predict more), else 0."""
        n = len(CSLEWS)
        t = [[None] * n for _ in range(n)]
        done = []
        for i in rows:
            for j, ds in enumerate(CSLEWS):
                up = done[-1] if done else None
                if last is not None:
                    g = last[i][j]
                elif up is not None and j > 0:
                    g = t[up][j] + t[i][j - 1] - t[up][j - 1]
                elif j >= 2:
                    # half the straight trend: the tables bend over with the data slew
                    # (dfftg_x1 setup 0.104, 0.222, 0.307 ns; the full trend put 0.487)
                    g = t[i][j - 1] + 0.5 * (t[i][j - 1] - t[i][j - 2]) * (ds - CSLEWS[j - 1]) / (CSLEWS[j - 1] - CSLEWS[j - 2])
                elif j == 1:
                    g = t[i][0]
                elif up is not None:
                    g = t[up][0]
                elif prev is not None:
                    g = prev[i][j]
                else:
                    g = 0.0
                t[i][j] = self.bisect(kind, pin, new, side, CSLEWS[i], ds, guess=g, cap=cap)
            done.append(i)
        return [t[i] if i in rows else None for i in range(n)]

    def constraints(self, data, reset, pairs=(("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")),
                    rows=None):
        """Constraint tables by bisection, for a data pin one table per state of the
        other data inputs in which it decides next_state (states_of; each with its
        `when`, cons_when; char/libwrite.py writes the worst of them unconditioned).
        `pairs` (check, edge) and `rows` (clock-slew rows) select a piece of the tables
        (the rest stays None; char/libwrite.py joins the pieces of the workers)."""
        d = self.info["seq"]
        res = []
        n = len(CSLEWS)
        rows = range(n) if rows is None else rows
        for pin in data:
            states = self.states_of(pin)
            for kind, e in pairs:
                # Liberty names a constraint table by the CONSTRAINED pin's transition:
                # setup rise = the pin rises before the edge, hold rise = the pin rises
                # after the edge (its level at the edge is 0).  `new` is the pin's level
                # at the measured edge; the edge captures next_state at that level.
                new = (1 if e == "rise" else 0) if kind == "setup" else (0 if e == "rise" else 1)
                prev = None
                tt = kind + ("_rising" if d.get("edge", "rise") == "rise" else "_falling")
                for side, pol in states:
                    when = self.cons_when(pin, side) if len(states) > 1 else None
                    tab = self.table(kind, pin, new, side, rows, cap=1 if new == pol else 0, prev=prev,
                                     last=self.last_table(tt, pin, when, e))
                    prev = tab if None not in tab else None
                    res.append({"type": tt, "related": d["clock"], "pin": pin, "when": when, "tables": {e: tab}})
        if reset:
            rp = d["reset"]["pin"]
            for kind in ("recovery", "removal"):
                tab = {"rise": self.table(kind, rp, 1, {}, rows, last=self.last_table(kind + "_rising", rp, None, "rise"))}
                res.append({"type": kind + "_rising", "related": d["clock"], "pin": rp, "when": None, "tables": tab})
        return res

    # --- minimum pulse widths (the kit's timing_type min_pulse_width, 1-D over the pin's slew)
    def pulse_capture(self, kind, s, w):
        """One experiment with a pulse of width w (s, 50% to 50%) on a pin whose ramps
        take s/0.6 (full swing), the other phases long (2 HALF0 + ramps).
        kind high / low: every clock pulse (high, or low) has width w; the first rising
        edge captures 0, the second 1 (the data changes half way between them, in the
        long phase); the result is the clock-to-Q delay at the second edge, or inf if
        Q was not 0 before it or is not 1 at the end.
        kind reset: a 1 stored by one clock pulse, then, with the clock low, one low
        pulse of width w on the clear pin; the result is the clear-to-Q delay, or inf
        if Q is not 0 at the end."""
        d = self.info["seq"]
        vdd, vh = self.vdd, self.vdd / 2
        out = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        o, clk = out.lower(), d["clock"]
        rf = s * 1e-9 / SLEW_SPAN
        drf = CAP_SLEW * 1e-9 / SLEW_SPAN
        lng = 2 * HALF0 + 2 * rf + drf
        tc = 0.2e-9
        self.seq_defaults()
        self.load(out, CONSTRAINT_LOAD)
        dp = d["data"][0]
        side, hi = self.data_for(dp)
        self.side(side)
        if kind == "reset":
            rp = d["reset"]["pin"]
            self.dc(dp, vdd if hi else 0)                        # the clock pulse stores 1
            self.src(clk, 0, vdd, tc, drf, drf, lng, 1000 * lng)  # one pulse, then low
            tr0 = tc + 2 * lng + drf                              # clear pulse starts
            self.src(rp, vdd, 0, tr0, rf, rf, w - rf, 1000 * lng)
            tstop = tr0 + w + rf + lng
            self.tran(tstop)
            dl = self.m("pd trig v(%s) val=%g fall=1 targ v(%s) val=%g fall=1 td=%.6g" % (rp.lower(), vh, o, vh, tr0))
            fin = self.m("pf find v(%s) at=%.6g" % (o, tstop - 1e-12))
            self.ng.destroy()
            if dl is None or fin is None or abs(fin) > SETTLE * vdd:
                return math.inf
            return dl
        per = w + rf + lng                                       # pulse period
        if kind == "high":
            # low at the start; high pulses of width w from tc
            self.src(clk, 0, vdd, tc, rf, rf, w - rf, per)
            t2 = tc + per                                        # second rising edge starts
            tsw = t2 - lng / 2                                   # in the low phase before it
        else:
            # high at the start; low pulses of width w from t1, each ending in a rising edge
            t1 = tc + lng
            self.src(clk, vdd, 0, t1, rf, rf, w - rf, per)
            t2 = t1 + per + w                                    # end of the second low pulse
            tsw = t1 + w + rf + lng / 2                          # in the high phase between
        v1 = vdd if hi else 0.0                                  # data value giving 1
        self.src(dp, vdd - v1, v1, tsw - drf / 2, drf, drf, 1000 * per, 2000 * per)
        tstop = t2 + rf + lng
        self.tran(tstop)
        pre = self.m("pp find v(%s) at=%.6g" % (o, t2 - 1e-12))
        dl = self.m("pd trig v(%s) val=%g rise=2 targ v(%s) val=%g rise=1 td=%.6g" % (clk.lower(), vh, o, vh, t2 - 1e-12))
        fin = self.m("pf find v(%s) at=%.6g" % (o, tstop - 1e-12))
        self.ng.destroy()
        if None in (pre, dl, fin) or abs(pre) > SETTLE * vdd or abs(fin - vdd) > SETTLE * vdd:
            return math.inf
        return dl

    def min_pulse(self, kind, s, guess=None):
        """Smallest pulse width (ns) at which the delay of pulse_capture is within 10% of
        its value with a long pulse (the kit's violation_delay_degrade_pct); never below
        the full ramp s/0.6, as the kit's tables (a shorter pulse does not reach the rail)."""
        rf = s * 1e-9 / SLEW_SPAN
        ref = self.pulse_capture(kind, s, 2 * HALF0 + 2 * rf)
        if math.isinf(ref):
            raise RuntimeError("min pulse %s: reference capture failed at slew %g" % (kind, s))
        limit = (1 + DEGRADE) * ref

        def f(wd):
            v = self.pulse_capture(kind, s, wd)
            return math.inf if math.isinf(v) else v - limit
        lo, hi = rf + 1e-12, 2 * HALF0 + 2 * rf   # pw = 0 stops ngspice (tran failed)
        # the lowest passing width on a 1 ps grid from lo (grid_search: whatever the start,
        # which is the committed Liberty's value where there is one)
        n = max(1, int(round((hi - lo) / 1e-12)))
        return grid_search(f, lo if guess is None else guess * 1e-9, "min pulse " + kind, "", lo, lo + n * 1e-12, n) * 1e9

    def min_pulses(self, kind):
        d = self.info["seq"]
        pin, edge = (d["reset"]["pin"], "fall") if kind == "reset" else (d["clock"], "rise" if kind == "high" else "fall")
        last = self.job.get("last", {}).get("min_pulse_width|%s||%s" % (pin, edge))
        last = last[0] if last and len(last) == 1 and len(last[0]) == len(CSLEWS) else None
        vals = [self.min_pulse(kind, s, last[i] if last else None) for i, s in enumerate(CSLEWS)]
        if kind == "reset":
            rp = d["reset"]["pin"]
            return {"type": "min_pulse_width", "related": rp, "pin": rp, "tables": {"fall": vals}}
        # rise_constraint: the high pulse, fall_constraint: the low pulse (the kit's use)
        return {"type": "min_pulse_width", "related": d["clock"], "pin": d["clock"],
                "tables": {"rise" if kind == "high" else "fall": vals}}

    def dq_curve(self):
        """D-to-Q curve of the first data pin (rising, result 1): clock-to-Q and
        D-to-Q (= setup offset + clock-to-Q) against the setup offset, slews
        0.053 ns, the constraint load; inf where the edge no longer captures."""
        d = self.info["seq"]
        pin = d["data"][0]
        side, hi = self.data_for(pin)
        pts = []
        for k in range(9):
            off = 0.4e-9 - k * 0.05e-9
            cq = self.capture("setup", pin, hi, side, CAP_SLEW, CAP_SLEW, off)
            pts.append([off * 1e9, None if cq is None or math.isinf(cq) else cq * 1e9])
        return {"pin": pin, "points": pts}

    def state_when(self, vals, q):
        """Liberty `when` of a measured state: every non-clock input at its level
        (vals: pin -> 0/1, the descriptor's defaults for pins not given) and the
        state output (IQ) at q."""
        d = self.info["seq"]
        lv = dict(d.get("defaults", {}))
        lv.update(vals)
        lits = []
        for p in self.info["signals"]:
            if self.info["pins"][p] == "input" and p != d["clock"]:
                lits.append(p if lv.get(p, 0) else "!" + p)
        iq = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        lits.append(iq if q else "!" + iq)
        return "&".join(lits)

    def clear_arc(self, out, slews, loads, clk):
        """Asynchronous clear (active low): out goes to its reset value, with the
        clock held high (clk 1: the edge that stored 1 stays high) or low (clk 0:
        one clock pulse stored 1, the clock is low for a long phase before the
        clear).  The delays differ between the two (saffscan_x1 hd: 0.46x to 1.41x),
        so each is an arc with `when`; char/libwrite.py adds the worst of them as
        the arc without a condition.  Energies are the whole event (VPWR charge x VDD
        minus the load's C V^2/2); libwrite keeps only the load's increment above the
        clear pin's own power (reset_power)."""
        d = self.info["seq"]
        rp = d["reset"]["pin"]
        vdd, vh = self.vdd, self.vdd / 2
        inv = d["outputs"][out] == "IQN"
        e = "rise" if inv else "fall"
        tab = {"d_" + e: [[0.0] * len(loads) for _ in slews], "t_" + e: [[0.0] * len(loads) for _ in slews],
               "e_" + e: [[0.0] * len(loads) for _ in slews]}
        dp = d["data"][0]
        side, hi = self.data_for(dp)
        crf = CAP_SLEW * 1e-9 / SLEW_SPAN
        for i, s in enumerate(slews):
            for j, cl in enumerate(loads):
                c = cl * 1e-12
                rf = s * 1e-9 / SLEW_SPAN
                for attempt in range(5):
                    # the window doubles on each retry (a small load alone would not widen it)
                    half = (HALF0 + 2 * rf + K0 * c) * 2 ** attempt
                    tc = 0.2e-9
                    self.seq_defaults()
                    self.side(side)
                    self.dc(dp, vdd if hi else 0)    # the clock edge stores 1
                    if clk:
                        self.clk_edges(tc, crf, 50 * half, 1)      # rises at tc, stays high
                        tr0 = tc + half              # clear asserted (falling) here
                    else:
                        # one pulse, as long as the window: with 1.5 ns, 200 fF at ss, Q of
                        # saffscan_x1 had not passed its latch's trip point when the clock fell
                        self.src(d["clock"], 0, vdd, tc, crf, crf, half, 1000 * half)
                        tr0 = tc + 2 * crf + 2 * half
                    self.src(rp, vdd, 0, tr0, rf, rf, 100 * half, 200 * half)
                    self.load(out, c)
                    tstop = tr0 + rf + half
                    self.tran(tstop)
                    # stored 1 before the clear, reset value at the end
                    if self.settle_ok(out, tr0 - 1e-12, 0 if inv else vdd) and \
                            self.settle_ok(out, tstop - 1e-12, vdd if inv else 0):
                        break
                    self.ng.destroy()
                else:
                    raise RuntimeError("%s: %s did not settle at slew %g load %g" % (rp, out, s, c))
                o = out.lower()
                dl = self.m("rd trig v(%s) val=%g fall=1 targ v(%s) val=%g %s=1 td=%.6g" % (rp.lower(), vh, o, vh, e, tr0))
                if inv:
                    tt = self.m("rt trig v(%s) val=%g rise=1 targ v(%s) val=%g rise=1 td=%.6g" % (o, SLEW_LO * vdd, o, SLEW_HI * vdd, tr0))
                else:
                    tt = self.m("rt trig v(%s) val=%g fall=1 targ v(%s) val=%g fall=1 td=%.6g" % (o, SLEW_HI * vdd, o, SLEW_LO * vdd, tr0))
                q = self.m("rq integ i(vvpwr) from=%.6g to=%.6g" % (tr0, tstop))
                self.ng.destroy()
                if dl is None or tt is None or q is None:
                    raise RuntimeError("clear arc %s->%s failed at %g/%g" % (rp, out, s, cl))
                tab["d_" + e][i][j] = dl * 1e9
                tab["t_" + e][i][j] = tt * 1e9
                tab["e_" + e][i][j] = (-q * vdd - 0.5 * c * vdd * vdd) * 1e12
                self.load(out, CMIN)
        # the clear sets Q to 0 on the falling pin: positive_unate for IQ, negative for IQN
        return {"type": "clear", "related": rp, "pin": out,
                "sense": "negative_unate" if inv else "positive_unate",
                "when": d["clock"] if clk else "!" + d["clock"], "tables": tab}

    def level(self, node, t):
        """0 or 1 of a node at time t (SETTLE of a rail), else an error."""
        v = self.m("lv find v(%s) at=%.6g" % (node.lower(), t))
        if v is not None and v <= SETTLE * self.vdd:
            return 0
        if v is not None and v >= (1 - SETTLE) * self.vdd:
            return 1
        raise RuntimeError("%s not at a rail at %.4g s: %s" % (node, t, v))

    def clock_power(self, slews):
        """Energy (pJ) of each clock edge in each state of the deciding data pin and
        the stored state (IQ), every output at CMIN: one transient per clock slew with
        edges capturing 0 (start), 0, 1, 1, 0; the data pin changes in the middle of a
        high phase, away from both edges, and its own energy is left out of every
        window.  Rises where the data differs from the state toggle the outputs: their
        energy here is the base of that event (char/libwrite.py keeps only the load's
        increment in the output's tables), so that each event is counted in one table.
        Returns {"states": [{"when", "next", "q", "rise": [..], "fall": [..]}]}."""
        d = self.info["seq"]
        vdd = self.vdd
        dp = d["data"][0]
        side, hi = self.data_for(dp)
        iq = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        states = {}
        for s in slews:
            rf = s * 1e-9 / SLEW_SPAN
            half = 2 * (HALF0 + 2 * rf)
            per = 2 * half
            tc = 0.2e-9
            self.seq_defaults()
            self.side(side)
            self.clk_edges(tc, rf, half, 5)
            edges = [tc + k * per for k in range(5)]          # rising edges start here
            caps = [0, 0, 1, 1, 0]                             # next_state captured at each
            # the data level giving next_state v, changed half way through the high phases
            # of edges 1 and 3 (a PWL source: the pulse sources of the bench are single-shot)
            lvl = [(vdd if hi else 0) if v else (0 if hi else vdd) for v in caps]
            drf = CAP_SLEW * 1e-9 / SLEW_SPAN
            tch = [edges[1] + half / 2, edges[3] + half / 2]
            # one pulse: level of caps 0-1 until tch[0], of caps 2-3 until tch[1], then caps 4
            self.src(dp, lvl[1], lvl[2], tch[0], drf, drf, tch[1] - tch[0] - drf, 1e3)
            tstop = edges[4] + per
            self.tran(tstop)
            ev = []
            for k in range(1, 5):
                q_before = self.level(iq, edges[k] - 2e-12)
                nxt_rise = caps[k]
                # rise window: to the data change (edges 1, 3) or to the falling edge
                rend = tch[0] if k == 1 else tch[1] if k == 3 else edges[k] + half
                ev.append(("rise", nxt_rise, q_before, edges[k] - 1e-12, rend - 1e-12))
                q_after = self.level(iq, edges[k] + half - 2e-12)
                if q_after != caps[k]:
                    raise RuntimeError("clock power: %s is %d after edge %d, want %d" % (iq, q_after, k, caps[k]))
                nxt_fall = caps[k + 1] if k in (1, 3) else caps[k]   # data changed in the high phase
                fend = edges[k] + per if k < 4 else tstop
                ev.append(("fall", nxt_fall, q_after, edges[k] + half - 1e-12, fend - 1e-12))
            for n, (e, nxt, q, a, b) in enumerate(ev):
                qv = self.m("kq%d integ i(vvpwr) from=%.6g to=%.6g" % (n, a, b))
                if qv is None:
                    raise RuntimeError("clock power: integral failed")
                dv = (1 if hi else 0) if nxt else (0 if hi else 1)
                w = self.state_when(dict(side, **{dp: dv}), q)
                st = states.setdefault(w, {"when": w, "next": nxt, "q": q, "rise": [], "fall": []})
                st[e].append(-qv * vdd * 1e12 - (0.5 * CMIN * vdd * vdd * 1e12 if e == "rise" and nxt != q else 0.0))
            self.ng.destroy()
        for st in states.values():
            if len(st["rise"]) != len(slews) or len(st["fall"]) != len(slews):
                raise RuntimeError("clock power: state %s measured %d/%d times" % (st["when"], len(st["rise"]), len(st["fall"])))
        return {"states": [states[w] for w in sorted(states)]}

    def reset_power(self, slews):
        """Energy (pJ) of the clear pin's own edges, every output at CMIN, in every state of
        the data pins and with the clock high and low: one transient per slew, clock state
        and data state: a clock edge stores 1 (the data at the first state that gives 1),
        the data pins move to the state measured (DATA_SETTLE before the clear; their own
        energy is outside every window), then the clear falls (the outputs toggle: the
        base of the clear arc's event), rises, falls again (no toggle) and rises.  States:
        {"clk", "q", "data" {pin: level}, "edge", "values"}; `when` is written by
        char/libwrite.py (reset_pin_states: data pins whose levels do not matter dropped)."""
        import itertools
        d = self.info["seq"]
        vdd = self.vdd
        rp = d["reset"]["pin"]
        clk = d["clock"]
        dp = d["data"][0]
        side, hi = self.data_for(dp)
        store = dict(side, **{dp: 1 if hi else 0})           # a data state that stores 1
        iq = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        crf = CAP_SLEW * 1e-9 / SLEW_SPAN
        states = {}
        for data in itertools.product((0, 1), repeat=len(d["data"])):
            dv = dict(zip(d["data"], data))
            for si, s in enumerate(slews):
                rf = s * 1e-9 / SLEW_SPAN
                ph = HALF0 + 2 * rf                  # each clear/release phase
                for cv in (1, 0):
                    tc = 0.2e-9
                    self.seq_defaults()
                    if cv:
                        self.src(clk, 0, vdd, tc, crf, crf, 100, 200)
                        tsw = tc + crf + HALF0 / 2           # the data move, clock high
                    else:
                        self.src(clk, 0, vdd, tc, crf, crf, HALF0, 100)
                        tsw = tc + 2 * crf + HALF0 + HALF0 / 2   # clock low
                    for p in d["data"]:
                        v0, v1 = (vdd if store.get(p, 0) else 0.0), (vdd if dv[p] else 0.0)
                        self.src(p, v0, v1, tsw, crf, crf, 100, 200)
                    t0 = tsw + crf + DATA_SETTLE
                    ts = [t0 + k * (rf + ph) for k in range(4)]      # fall, rise, fall, rise
                    self.src(rp, vdd, 0, ts[0], rf, rf, ph, 2 * (rf + ph))
                    tstop = ts[3] + rf + ph
                    self.tran(tstop)
                    if self.level(iq, ts[0] - 2e-12) != 1:
                        raise RuntimeError("reset power: %s not 1 before the clear (data %s)" % (iq, dv))
                    for k in range(4):
                        e = "fall" if k % 2 == 0 else "rise"
                        q = self.level(iq, ts[k] - 2e-12)
                        b = ts[k + 1] if k < 3 else tstop
                        qv = self.m("rp%d integ i(vvpwr) from=%.6g to=%.6g" % (k, ts[k] - 1e-12, b - 1e-12))
                        if qv is None:
                            raise RuntimeError("reset power: integral failed")
                        st = states.setdefault((data, cv, q, e), {"clk": cv, "q": q, "data": dv, "edge": e, "m": {}})
                        en = -qv * vdd * 1e12 - (0.5 * CMIN * vdd * vdd * 1e12 if (e == "fall" and q) else 0.0)
                        st["m"].setdefault(si, []).append(en)
                    self.ng.destroy()
        # the release (rise) is measured twice per transient: after a clear that toggled the
        # outputs and after one that found them at the reset value.  The two differ by more
        # than a repeat may (REPEAT_TOL) with the clock high: saffscan_x1's sense-amplifier
        # node between MN1 and MN3 floats during the clear at a level set by the state the
        # clear found (1.4 V or -0.24 V, hv ss), which `when` cannot name.  Both are kept
        # ("histories") and the written value is their mean, which is within half their
        # spread of either
        out = []
        for st in states.values():
            m = st.pop("m")
            if sorted(m) != list(range(len(slews))):
                raise RuntimeError("reset power: %s %s measured at %d of %d slews" % (st["data"], st["edge"], len(m), len(slews)))
            if any(len(m[i]) != (2 if st["edge"] == "rise" else 1) for i in m):
                raise RuntimeError("reset power: %s %s measured %s times" % (st["data"], st["edge"], [len(m[i]) for i in m]))
            st["values"] = [sum(m[i]) / len(m[i]) for i in range(len(slews))]
            if st["edge"] == "rise":
                st["histories"] = {"after_toggle": [m[i][0] for i in range(len(slews))],
                                   "after_reset_value": [m[i][1] for i in range(len(slews))]}
            out.append(st)
        return {"store": store, "states": sorted(out, key=lambda x: (sorted(x["data"].items()), x["clk"], x["q"], x["edge"]))}

    def pwl(self, pin, pts):
        """A piecewise-linear source: pts [(t, v)] with increasing t."""
        self.ng.cmd("alter @v%s[pwl] = [ %s ]" % (pin.lower(), " ".join("%.6g %.6g" % p for p in pts)))

    def data_power(self, slews):
        """Energy (pJ) of each data pin's rise and fall (VPWR charge x VDD, every output at
        CMIN, no output toggles), 1-D over the pin's slew, in every state of the clock level,
        the stored state (IQ) and the other data pins' levels (inputs outside the data at
        their descriptor defaults).  One transient per slew walks, for each (clock, state)
        block, a closed path that flips every data pin from every level combination of the
        data (each edge of the data cube once each way); the clock edges between the blocks
        are not measured (clock_power holds them).  The changes that carry the data to a
        value capturing 1 repeat events of the first block: measured again, they must agree
        (REPEAT_TOL) and their mean is kept.  Returns {"pins": {pin: [{"clk", "q", "side",
        "rise": [..], "fall": [..]}]}, "repeats": [..]}, side the other data pins' levels."""
        d = self.info["seq"]
        vdd = self.vdd
        clk, data = d["clock"], list(d["data"])
        iq = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        outs = list(d["outputs"])
        base = dict(d.get("defaults", {}))
        import itertools

        def ns(lv):
            return 1 if liberty.evaluate(d["next_state"], dict(base, **dict(zip(data, lv)))) else 0
        verts = list(itertools.product((0, 1), repeat=len(data)))
        v0 = next((v for v in verts if ns(v) == 0), None)
        if v0 is None or all(ns(v) == 0 for v in verts):
            raise RuntimeError("data power: next_state %s does not take both values" % d["next_state"])
        v1 = min((v for v in verts if ns(v) == 1), key=lambda v: sum(a != b for a, b in zip(v, v0)))

        def circuit(start):
            """Data pins flipped in turn along a closed walk from `start` over every edge of the
            data cube once in each direction (Hierholzer)."""
            left = {v: [k for k in range(len(data))] for v in verts}
            stack, path = [(start, None)], []
            while stack:
                v, k = stack[-1]
                if left[v]:
                    j = left[v].pop(0)
                    w = tuple(x ^ (i == j) for i, x in enumerate(v))
                    stack.append((w, j))
                else:
                    path.append(stack.pop()[1])
            return [data[k] for k in reversed(path) if k is not None]

        def walk(start, to):
            return [data[k] for k in range(len(data)) if start[k] != to[k]]
        # (action, pins): "data" flips measured, "clk" a clock edge
        plan = [("clk", 1), ("clk", 0)]                      # stores next_state(v0) = 0
        plan += [("data", p) for p in circuit(v0)] + [("clk", 1)]
        plan += [("data", p) for p in circuit(v0)] + [("clk", 0)]
        plan += [("data", p) for p in walk(v0, v1)] + [("clk", 1)]
        plan += [("data", p) for p in circuit(v1)] + [("clk", 0)]
        plan += [("data", p) for p in circuit(v1)]
        crf = CAP_SLEW * 1e-9 / SLEW_SPAN
        got = {}
        for si, s in enumerate(slews):
            rf = s * 1e-9 / SLEW_SPAN
            lv = dict(zip(data, v0), **{clk: 0})
            pts = {p: [(0.0, vdd * lv[p])] for p in data + [clk]}
            t = 0.2e-9
            evs, starts = [], []
            q = None
            for kind, x in plan:
                starts.append(t)
                if kind == "clk":
                    pts[clk] += [(t, vdd * lv[clk]), (t + crf, vdd * x)]
                    lv[clk] = x
                    if x:
                        q = ns(tuple(lv[p] for p in data))
                    # a finished precharge or evaluation before the next data change: with 1.5 ns
                    # (HALF0) hv saffsym_x1's D rise (ss, CLK high, Q 0) came out at -5.1 fJ, or
                    # -2.5 fJ after a capture that toggled Q; with 3, 4 or 10 ns at -7.7 fJ
                    t += crf + HALF_CONS
                else:
                    e = "fall" if lv[x] else "rise"
                    pts[x] += [(t, vdd * lv[x]), (t + rf, vdd * (1 - lv[x]))]
                    st = (x, e, lv[clk], q, tuple((p, lv[p]) for p in data if p != x))
                    lv[x] = 1 - lv[x]
                    evs.append([st, t])
                    t += rf + DATA_SETTLE
            tstop = t
            self.seq_defaults()
            for p in data + [clk]:
                self.pwl(p, pts[p] + [(tstop + 1e-9, pts[p][-1][1])])
            self.tran(tstop)
            for n, (st, a) in enumerate(evs):
                b = min([x for x in starts if x > a] + [tstop])    # where the next input moves
                for o in outs:
                    if self.level(o, a - 2e-12) != self.level(o, b - 2e-12):
                        raise RuntimeError("data power: %s toggled on %s %s" % (o, st[0], st[1]))
                if self.level(iq, a - 2e-12) != st[3]:
                    raise RuntimeError("data power: %s is not %d before %s %s" % (iq, st[3], st[0], st[1]))
                qv = self.m("dq%d integ i(vvpwr) from=%.6g to=%.6g" % (n, a - 1e-12, b - 1e-12))
                if qv is None:
                    raise RuntimeError("data power: integral failed")
                got.setdefault(st, {}).setdefault(si, []).append(-qv * vdd * 1e12)
            self.ng.destroy()
        pins, reps = {}, []
        for (p, e, c, q, side), vals in sorted(got.items()):
            if sorted(vals) != list(range(len(slews))):
                raise RuntimeError("data power: %s %s measured at %d of %d slews" % (p, e, len(vals), len(slews)))
            lst = pins.setdefault(p, [])
            st = next((x for x in lst if (x["clk"], x["q"], x["side"]) == (c, q, dict(side))), None)
            if st is None:
                st = {"clk": c, "q": q, "side": dict(side)}
                lst.append(st)
            what = "data power: %s %s (%s %d, %s %d%s)" % (p, e, clk, c, iq, q, "".join(", %s %d" % x for x in side))
            st[e] = [repeated(vals[i], "%s at slew %g" % (what, slews[i])) for i in range(len(slews))]
            reps += [{"pin": p, "edge": e, "clk": c, "q": q, "side": dict(side), "slew": slews[i], "values": vals[i]}
                     for i in range(len(slews)) if len(vals[i]) > 1]
        return {"slews": list(slews), "pins": pins, "repeats": reps}

    def seq_leak_states(self):
        """(when, setup actions): the clock low and high, each value of the first data pin,
        each stored state (set by a clock edge before the 1 ms settling; with the clock high
        the data pin takes its value after that edge), so that the `when` groups cover every
        state of the clock, the pin and the stored state (a power tool weighs them by their
        probabilities, vgen/stapower.py)."""
        d = self.info["seq"]
        dp = d["data"][0]
        side, hi = self.data_for(dp)
        out = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        states = []
        for ck in (0, 1):
            for q in (0, 1):
                for dv in (0, 1):
                    states.append((ck, q, dv, side, hi, dp, out))
        res = []
        vdd = self.vdd
        for ck, q, dv, side, hi, dp, out in states:
            self.seq_defaults()
            self.side(side)
            # store q: data value that gives next_state q, one clock edge, then data = dv
            # (the clock falls again at 200 us, or stays high to the end)
            dstore = hi if q else 1 - hi
            self.src(dp, vdd if dstore else 0, vdd if dv else 0, 300e-6, 1e-9, 1e-9, 1, 2)
            self.src(d["clock"], 0, vdd, 100e-6, 1e-9, 1e-9, 1 if ck else 100e-6, 10)
            self.ng.cmd("tran 10u 1m")
            i = self.m("il find i(vvpwr) at=1m")
            qv = self.m("qv find v(%s) at=1m" % out.lower())
            self.ng.destroy()
            when = "%s%s&%s%s&%s%s" % ("" if ck else "!", d["clock"], "" if dv else "!", dp, "" if q else "!", out)
            res.append({"when": when, "value": leak_nw(i, vdd), "q_check": qv})
        return res


def repeated(vals, what):
    """The mean of one event's measurements (pJ), which must agree within REPEAT_TOL."""
    lo, hi = min(vals), max(vals)
    if hi - lo > max(REPEAT_TOL[0] * max(abs(lo), abs(hi)), REPEAT_TOL[1]):
        raise RuntimeError("%s measured %s pJ: more than %g %% or %g fJ apart" % (
            what, ", ".join("%.6g" % v for v in vals), 100 * REPEAT_TOL[0], 1e3 * REPEAT_TOL[1]))
    return sum(vals) / len(vals)


LEAK_FLOOR = 1e-16      # A: below this |I(VPWR)| is the solver's rounding (tie cells: about 2e-18 A)


def leak_nw(i, vdd):
    """Leakage power (nW) from the current of the VPWR source (negative when drawn)."""
    if i is None:
        raise RuntimeError("leakage measurement failed")
    return 0.0 if abs(i) < LEAK_FLOOR else -i * vdd * 1e9


def parts_of(info):
    """Independent pieces of one cell's characterization; each is one worker
    (one model load), so that big cells spread over the cores."""
    if info["kind"] == "logic":
        return ["static", "leak"] + ["arc%d" % i for i in range(len(info["arcs"]))]
    if info["kind"] == "seq":
        d = info["seq"]
        p = ["static", "leak"] + ["clkq:" + o for o in d["outputs"]]
        p += ["dpow"]        # the data pins' own energy per state (data_power)
        if "reset" in d:
            # the clear arcs with the clock high and low (each a `when`), the clear pin's power
            p += ["clear:%s:%d" % (o, c) for o in d["outputs"] for c in (1, 0)] + ["rstpow"]
        # constraints: one worker per pin, check and edge: a whole table, so that
        # each point's search starts from a prediction by its neighbours (the
        # searches are most of a flip-flop's time)
        p = ["cons:%s:%d" % (x, n) for x in d["data"] for n in (1, 0)] + p + ["dq", "mpw:high", "mpw:low"]
        if "reset" in d:
            p = ["recrem"] + p + ["mpw:reset"]
        return p
    return ["leak"]


def run_job(job):
    t0 = time.time()
    b = Bench(job)
    inf = b.info
    part = job["part"]
    slews, loads = grid(job["grid"])
    res = {"cell": inf["cell"], "name": inf["name"], "corner": job["corner"], "part": part,
           "vdd": b.vdd, "temp": b.temp, "kind": inf["kind"], "slews": slews, "loads": loads,
           "cslews": CSLEWS, "arcs": [], "constraints": [], "caps": {}, "leakage": []}
    t_load = time.time() - t0
    d = inf.get("seq", {})
    if part.startswith("arc"):
        res["arcs"].append(b.comb_arc(inf["arcs"][int(part[3:])], slews, loads))
    elif part.startswith("clkq:"):
        res["arcs"].append(b.clkq_arc(part[5:], slews, loads))
    elif part.startswith("clear:"):
        out, clk = part.split(":")[1:3]
        res["arcs"].append(b.clear_arc(out, slews, loads, int(clk)))
    elif part == "rstpow":
        res["reset_power"] = b.reset_power(slews)
    elif part == "dpow":
        # over the seven slews: with the three constraint slews, interpolation at 0.053 ns was
        # 23 % off (hv saffsym_x1 D rise, a sense amplifier's input) by the energy check
        res["data_power"] = b.data_power(slews)
    elif part.startswith("cons:"):
        # the pin's level at the edge: 1 = setup rise and hold fall, 0 = setup fall and hold rise
        # (one reference each point)
        pin, n = part.split(":")[1:3]
        res["constraints"] = b.constraints(data=[pin], reset=False, pairs=(("setup", "rise"), ("hold", "fall"))
                                           if n == "1" else (("setup", "fall"), ("hold", "rise")))
    elif part.startswith("mpw:"):
        res["constraints"] = [b.min_pulses(part[4:])]
    elif part == "dq":
        res["dq_curve"] = b.dq_curve()
    elif part == "recrem":
        res["constraints"] = b.constraints(data=[], reset=True)
    elif part == "leak":
        # on the DC copy of the netlist (job["netlist"] is it for this part)
        if inf["kind"] == "logic":
            import itertools
            ins = inf["inputs"]
            for vals in itertools.product((0, 1), repeat=len(ins)):
                st = dict(zip(ins, vals))
                res["leakage"].append({"when": "&".join(p if v else "!" + p for p, v in st.items()),
                                       "value": b.leak(st)})
        elif inf["kind"] == "seq":
            res["leakage"] = b.seq_leak_states()
        else:
            # tie and physical cells: one state (outputs open)
            res["leakage"].append({"when": None, "value": b.leak({})})
    elif inf["kind"] == "logic":
        first_side = {}
        for arc in inf["arcs"]:
            first_side.setdefault(arc["related"], arc["side"])
        res["caps"] = b.pin_caps(lambda p: first_side.get(p, {}))
    elif inf["kind"] == "seq":
        res["clock_power"] = b.clock_power(slews)

        def side_of(p):
            s = dict(d.get("defaults", {}))
            s.pop(p, None)
            return s
        res["caps"] = b.pin_caps(side_of)
    res["tran_retries"] = getattr(b, "retries", 0)
    res["transients"] = getattr(b, "ntran", 0)
    res["time_s"] = time.time() - t0
    res["time_load_s"] = t_load
    return res


def worker_main(path):
    job = json.load(open(path))
    try:
        res = run_job(job)
    except Exception as e:  # reported to the parent
        print("vchar ERROR %s %s %s: %s" % (job["info"]["cell"], job["corner"], job["part"], e), file=sys.stderr)
        return 1
    tmp = job["out"] + ".tmp"
    with open(tmp, "w") as f:
        json.dump(res, f, indent=0)
    os.replace(tmp, job["out"])
    print("vchar %s %s %s %.1f s (model load %.1f s, %d transients)" % (
        job["info"]["cell"], job["corner"], job["part"], res["time_s"], res["time_load_s"], res["transients"]))
    return 0


# ------------------------------------------------------------------ driver
class Tokens:
    """Worker slots shared by several processes (tests/views_check.sh runs the
    library and the test flip-flop at the same time): VCHAR_TOKENS names a FIFO
    that holds one byte per slot; a worker takes a byte before it starts and
    gives it back when it ends.  Without VCHAR_TOKENS only --jobs limits."""
    def __init__(self):
        path = os.environ.get("VCHAR_TOKENS")
        self.fd = os.open(path, os.O_RDWR) if path else None

    def __enter__(self):
        if self.fd is not None:
            while not os.read(self.fd, 1):
                pass
        return self

    def __exit__(self, *exc):
        if self.fd is not None:
            os.write(self.fd, b"+")
        return False


def kit_lib():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("vchar: PDK_ROOT is not set (the folder that holds the sky130A kit)")
    return os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def devices_of(netlists):
    """sky130_fd_pr__ subcircuits instantiated by the netlists."""
    import re
    dev = set()
    for n in netlists:
        dev |= set(re.findall(r"\bsky130_fd_pr__\w+", open(n).read()))
    return dev


def trimmed_models(sections, devices, outdir):
    """Copy of the kit's combined library sections with continuous/models_fet.spice
    (2 MB, every FET of the kit: about 95 % of the 3-7 s an ngspice start spends
    parsing models) cut down to the subcircuits the netlists instantiate, plus the
    ones those call.  Every other line of the sections is included unchanged, by
    absolute path; the kept subcircuits are copied byte for byte, so the models
    and the numbers are the kit's (checked: identical results; vgen/resim.py
    re-simulates with the full library).  Returns the path of the library file."""
    import hashlib
    import re
    kit = kit_lib()
    kdir = os.path.dirname(kit)
    fet = os.path.join(kdir, "continuous", "models_fet.spice")
    subs, order, top = {}, [], []
    with open(fet) as f:
        for name, lines in spice.blocks(list(f)):
            if name is None:
                top += lines
            else:
                subs[name] = lines
                order.append(name)
    keep, todo = set(), [d for d in devices if d in subs]
    while todo:
        d = todo.pop()
        if d in keep:
            continue
        keep.add(d)
        for line in subs[d]:
            t = line.split()
            if t and t[0][0] in "xX":
                todo += [w for w in t[1:] if w in subs and w not in keep]
    body = "".join(top) + "".join("".join(subs[n]) for n in order if n in keep)
    lines = open(kit).read().split("\n")
    out = ["* trimmed copy of %s made by char/vchar.py: models_fet.spice cut to %s" % (kit, " ".join(sorted(keep)))]
    for sec in sections:
        try:
            i = next(k for k, l in enumerate(lines) if l.split()[:2] == [".lib", sec])
        except StopIteration:
            raise RuntimeError("section %s not in %s" % (sec, kit))
        j = next(k for k in range(i, len(lines)) if lines[k].split()[:1] == [".endl"])
        for l in lines[i:j + 1]:
            t = l.split()
            if t and t[0].lower() == ".include":
                inc = t[1].strip("'\"")
                if inc == "continuous/models_fet.spice":
                    l = ".include %s" % "@FET@"
                else:
                    l = ".include %s" % os.path.join(kdir, inc)
            elif t and t[0].lower() in (".lib", ".endl") and t[1:2] != [sec]:
                raise RuntimeError("nested .lib in section %s of %s" % (sec, kit))
            out.append(l)
        out.append("")
    tag = hashlib.sha1(body.encode()).hexdigest()[:12]
    os.makedirs(outdir, exist_ok=True)
    fp = os.path.join(outdir, "models_fet_%s.spice" % tag)
    lp = os.path.join(outdir, "sky130_%s.lib.spice" % tag)
    for path, text in ((fp, body), (lp, "\n".join(out).replace("@FET@", fp) + "\n")):
        if not os.path.exists(path) or open(path).read() != text:
            with open(path + ".tmp", "w") as f:
                f.write(text)
            os.replace(path + ".tmp", path)
    return lp


def reduced_netlist(src, dst):
    """The characterization netlist: quick nodes and sub-ohm wire pieces of the
    extracted (canonical) netlist removed by char/rcreduce.py, then put in the
    canonical order again.  Measured on saffscan_x1 at tt: clock-to-Q delay,
    transition and energy within 0.26 % of the full netlist, setup within 0.2 ps,
    half the CPU."""
    from versatrack.char import rcreduce
    red, n = rcreduce.reduce_text(spice.logical(spice.read(src)))
    tmp = dst + ".red"
    with open(tmp, "w") as f:
        f.write("\n".join(red) + "\n* rcreduce: %d nodes eliminated\n" % n)
    canonical_netlist(tmp, dst)
    os.remove(tmp)
    return dst


def canonical_netlist(src, dst):
    """Copy of a netlist with the element lines of every subcircuit in a fixed
    order (sorted by their text after the name, the two nodes of a resistor or
    capacitor in sorted order) and renamed in that order.
    Magic writes the same elements in a different order from run to run, and
    the order changes ngspice's matrix and with it energies and leakage in the
    6th digit; sorted, the same layout always gives the same numbers."""
    lines = spice.logical(spice.read(src))

    def key(l):
        kind, t = l[0].upper(), l.split()[1:]
        if kind in "RC" and len(t) >= 3:
            # a resistor or capacitor is the same element either way round; Magic writes
            # a coupling capacitor as "A B" in one run and "B A" in another
            t = sorted(t[:2]) + t[2:]
        return " ".join(t), kind

    def ordered(ports, body):
        count, new = {}, []
        for rest, kind in sorted(key(l) for l in body):
            count[kind] = count.get(kind, -1) + 1
            new.append("%s%d %s" % (kind, count[kind], rest))
        return new
    out = spice.map_bodies(lines, ordered)
    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out) + "\n")
    os.replace(tmp, dst)
    return dst


def dc_netlist(src, dst):
    """DC copy of a (canonical) netlist for leakage: the nodes joined by a
    resistor merged into one (named by a port where one is among them, else
    the smallest name) and the capacitors left out.  Reason: leakage currents
    (1e-15 .. 1e-11 A) drawn through milliohm extraction resistors are computed
    from node-voltage differences at the limit of double precision; on the R+C
    netlist the same elements in another order gave leakage 4 % apart (inv_x4)
    and changed the sign of the tie cells' (about 1e-14 A of noise).  At DC the
    capacitors carry nothing and the resistors (below 2 kohm) drop below a
    nanovolt at these currents."""
    out, parent = [], {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    lines = open(src).read().split("\n")
    i = 0
    while i < len(lines):
        t = lines[i].split()
        if not spice.header(t):
            if t and t[0][0] in "xXrRcCmM" and not t[0].startswith("."):
                raise RuntimeError("dc_netlist: element outside a subcircuit in %s: %s" % (src, lines[i]))
            out.append(lines[i])
            i += 1
            continue
        ports = spice.header(t)[1]
        j = i + 1
        while not spice.is_ends(lines[j].split()):
            j += 1
        body = lines[i + 1:j]
        parent.clear()
        rank = {p: k for k, p in enumerate(ports)}

        def better(a, b):
            ka = (0, rank[a]) if a in rank else (1, a)
            kb = (0, rank[b]) if b in rank else (1, b)
            return a if ka <= kb else b
        for l in body:
            u = l.split()
            if u and u[0][0] in "rR":
                a, b = find(u[1]), find(u[2])
                if a != b:
                    keep = better(a, b)
                    parent[a if keep == b else b] = keep
        out.append(lines[i])
        n = 0
        for l in body:
            u = l.split()
            if not u or u[0].startswith("*"):
                continue
            k = u[0][0].upper()
            if k in "RC":
                continue
            if k not in "XM":
                raise RuntimeError("dc_netlist: element %s not handled in %s" % (u[0], src))
            args = spice.device(u)[0]
            nodes, model = args[:-1], args[-1]
            rest = u[1 + len(args):]
            out.append(" ".join([u[0]] + [find(x) for x in nodes] + [model] + rest))
            n += 1
        out.append(lines[j])
        i = j + 1
    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("* DC copy (resistor-joined nodes merged, capacitors left out) of %s, char/vchar.py\n"
                % os.path.basename(src) + "\n".join(out) + "\n")
    os.replace(tmp, dst)
    return dst


def last_tables(path, cell):
    """{"type|pin|when|edge": [[ns]]} of one cell's setup/hold/recovery/removal and
    min_pulse_width tables (a 1-D table as one row) in a committed Liberty file (the written text: `timing ()` groups with timing_type, when and
    rise/fall_constraint values), or {} without the file.  Only where the searches start."""
    if not os.path.exists(path):
        return {}
    txt = open(path).read()
    m = re.search(r'\bcell \("[^"]*__%s"\) \{' % re.escape(cell), txt)
    if not m:
        return {}
    nxt = re.search(r'\n  cell \(', txt[m.end():])
    body = txt[m.end(): m.end() + nxt.start() if nxt else len(txt)]
    out = {}
    for pm in re.finditer(r'\n    pin \("([^"]+)"\) \{', body):
        pin = pm.group(1)
        pend = body.find('\n    pin (', pm.end())
        pb = body[pm.end(): pend if pend > 0 else len(body)]
        for tm in re.finditer(r'timing \(\) \{(.*?)\n      \}', pb, re.S):
            g = tm.group(1)
            tt = re.search(r'timing_type : (\w+);', g)
            if not tt or not tt.group(1).startswith(("setup", "hold", "recovery", "removal", "min_pulse_width")):
                continue
            w = re.search(r'when : "([^"]*)";', g)
            for e in ("rise", "fall"):
                v = re.search(r'%s_constraint \([^)]*\) \{.*?values \((.*?)\);' % e, g, re.S)
                if v:
                    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', v.group(1))]
                    out["|".join((tt.group(1), pin, w.group(1) if w else "", e))] = rows
    return out


def kv(items):
    d = {}
    for it in items or []:
        k, v = it.split("=", 1)
        d[k] = v
    return d


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--worker")
    ap.add_argument("--template", default="hd")
    ap.add_argument("--cells", default="")
    ap.add_argument("--corners", help="corner names, comma-separated (default: the template's view corners)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out")
    ap.add_argument("--netdir")
    ap.add_argument("--netlist", action="append")
    ap.add_argument("--model", action="append")
    ap.add_argument("--seq", action="append", default=[])
    ap.add_argument("--grid", type=int, default=7, choices=(7, 5, 3))
    ap.add_argument("--parts", default="",
                    help="only the parts whose names start with one of these (comma-separated; a developer's rerun)")
    ap.add_argument("--full-models", action="store_true",
                    help="load the kit's whole combined library (default: a trimmed copy, same numbers)")
    a = ap.parse_args()
    if a.worker:
        return worker_main(a.worker)
    from versatrack.char import cellinfo
    T = a.template
    if not a.corners:
        a.corners = ",".join(template.view_corners(T))
    out = a.out or os.path.join(REPO, "build", T, "char")
    netdir = a.netdir or os.path.join(REPO, "build", T, "pex")
    nl, md = kv(a.netlist), kv(a.model)
    seq = cellinfo.load_seq([os.path.join(HERE, "sequential.json")] + a.seq)
    jobs = []
    t0 = time.time()
    os.makedirs(os.path.join(out, "run"), exist_ok=True)
    nets, dcnets = {}, {}
    os.makedirs(os.path.join(out, "net"), exist_ok=True)
    for cell in a.cells.split():
        raw = nl.get(cell, os.path.join(netdir, "vtr_%s__%s.spice" % (T, cell)))
        base = os.path.join(out, "net", "vtr_%s__%s" % (T, cell))
        canonical_netlist(raw, base + ".full.spice")
        nets[cell] = reduced_netlist(base + ".full.spice", base + ".spice")
        dcnets[cell] = dc_netlist(nets[cell], os.path.join(out, "net", "vtr_%s__%s.dc.spice" % (T, cell)))
    models = None
    if not a.full_models:
        models = trimmed_models(sorted({CORNERS[c][0] for c in a.corners.split(",")}),
                                devices_of(nets.values()), os.path.join(out, "models"))
    for cell in a.cells.split():
        net = nets[cell]
        info = cellinfo.cell_info(T, cell, net, md.get(cell), seq, os.path.join(out, "run"))
        with open(os.path.join(out, "run", cell + ".info.json"), "w") as f:
            json.dump(info, f, indent=1)
        for corner in a.corners.split(","):
            cdir = os.path.join(out, corner)
            os.makedirs(cdir, exist_ok=True)
            sel = [x for x in a.parts.split(",") if x]
            for old in os.listdir(cdir):
                if old.startswith(cell + "__") and (not sel or old[len(cell) + 2:].startswith(tuple(x.replace(":", "_") for x in sel))):
                    os.remove(os.path.join(cdir, old))
            for part in parts_of(info):
                if sel and not part.startswith(tuple(sel)):
                    continue
                tag = part.replace(":", "_")
                jp = os.path.join(out, "run", "%s_%s_%s.job.json" % (cell, corner, tag))
                last = {}
                if part.startswith(("cons:", "recrem", "mpw:")):
                    last = last_tables(os.path.join(REPO, "views", T, "vtr_%s__%s.lib" % (T, corner)), cell)
                job = {"info": info, "corner": corner, "grid": a.grid, "part": part, "last": last,
                       "netlist": dcnets[cell] if part == "leak" else net,
                       "models": models,
                       "out": os.path.join(cdir, "%s__%s.json" % (cell, tag))}
                with open(jp, "w") as f:
                    json.dump(job, f)
                # longest first: constraints, then sequential tables, then arcs
                w = 0 if part.startswith(("cons", "recrem", "dq", "mpw")) else 1 if info["kind"] == "seq" else 2
                jobs.append((w, part == "static", jp))
    jobs.sort()

    tokens = Tokens()

    def run(jp):
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with tokens:
            r = subprocess.run([sys.executable, "-m", __spec__.name, "--worker", jp],
                               capture_output=True, text=True, env=env)
        return r.returncode, (r.stdout + r.stderr).strip()
    bad = 0
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        for rc, msg in ex.map(run, [j[2] for j in jobs]):
            print(msg, flush=True)
            bad += rc != 0
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("vchar: %d jobs on %d workers, %.1f s wall, %.0f s CPU, %d failed" % (
        len(jobs), a.jobs, time.time() - t0, ru.ru_utime + ru.ru_stime, bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
