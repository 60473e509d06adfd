"""Combinational measurements of the characterizer's Bench (char/bench.py): the arcs (one
transient per point gives both edges), the inputs' pin capacitance and the leakage of a static
state (leak_nw: the VPWR current in nW, also used by char/power.py for the flip-flops' states)."""
from versatrack.char.conventions import CAP_SLEW, CMIN, K0, SLEW_HI, SLEW_LO, SLEW_SPAN


class CombMixin:
    """Bench methods: comb_point, comb_arc, pin_caps, leak."""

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


LEAK_FLOOR = 1e-16      # A: below this |I(VPWR)| is the solver's rounding (tie cells: about 2e-18 A)


def leak_nw(i, vdd):
    """Leakage power (nW) from the current of the VPWR source (negative when drawn)."""
    if i is None:
        raise RuntimeError("leakage measurement failed")
    return 0.0 if abs(i) < LEAK_FLOOR else -i * vdd * 1e9
