"""Constraint measurements of the characterizer's Bench (char/bench.py): setup/hold and
recovery/removal by a grid search on the kit's criterion (clock-to-output degraded by 10 %),
the minimum pulse widths and the D-to-Q curve.  A search starts at the committed Liberty's
value (job["last"], versatrack/char/vchar.py last_tables), which sets only the number of runs."""
import math

from versatrack.char.conventions import CAP_SLEW, CSLEWS, HALF0, HALF_CONS, SETTLE, SLEW_SPAN
from versatrack.sim.search import grid_search                       # (constraint points)

CONSTRAINT_LOAD = 0.0037e-12         # output load while measuring constraints
DEGRADE = 0.10                       # violation_delay_degrade_pct 10
T_STORE = 0.2e-9                     # s: the constraint experiments' storing clock edge starts here
# s: a constraint experiment's run after its last ramp: at hv ss a hold change close to the
# edge disturbs Q, which has recovered within 3 ns but not within 1.5 (saffscan_x1 D hold fall
# at 0.01/0.01 ns came out 27 ps later, pessimistic, against the independent deck)
CONS_TAIL = 3.0e-9
FAST_RF = CSLEWS[0] * 1e-9 / SLEW_SPAN  # s: the storing edge's ramp (the fastest table slew)


class ConstraintsMixin:
    """Bench methods: last_table, cons_when, cons_times, capture, bisect, table, constraints,
    pulse_capture, min_pulse, min_pulses, dq_curve."""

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
        1-2 ps that the transient settings of versatrack/sim/options.py move a result, a fifth of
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
        `when`, cons_when; versatrack/writers/libwrite.py writes the worst of them unconditioned).
        `pairs` (check, edge) and `rows` (clock-slew rows) select a piece of the tables
        (the rest stays None; versatrack/writers/libwrite.py joins the pieces of the workers)."""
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
