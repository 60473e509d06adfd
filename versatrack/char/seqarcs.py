"""Sequential arcs of the characterizer's Bench (char/bench.py): the flip-flop's defaults and
clock, the data states that decide next_state (data_for, states_of) and a measured state's
`when` (state_when), the clock-to-output arcs (clkq_point, clkq_arc) and the asynchronous
clear arcs (clear_arc)."""
from versatrack.char.conventions import CAP_SLEW, CMIN, HALF0, K0, SLEW_HI, SLEW_LO, SLEW_SPAN
from versatrack.io import liberty  # (next_state evaluated: liberty.evaluate)


class SeqArcsMixin:
    """Bench methods: seq_defaults, clk_edges, data_for, states_of, state_when, clkq_point,
    clkq_arc, clear_arc."""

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
        if self.info.get("kind") == "puf":
            # the offset's sign (char/cellinfo.py puf_info): in the measured state's name, so
            # that states differing in it stay apart; versatrack/writers/libwrite.py leaves it
            # out of the written `when`
            x = self.info["puf"]["pin"]
            lits.append(x if lv.get(x, 0) else "!" + x)
        iq = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        lits.append(iq if q else "!" + iq)
        return "&".join(lits)

    def clkq_point(self, out, s, c, data_pin, side, hi, cwin=None, low=None):
        """Three clock edges: capture !X, capture X (out toggles), capture !X.
        Returns delays/transitions/energies of the out rise and fall.  The high phase (the
        window) grows with the load c, or with cwin where given; the low phase is as long,
        or `low` where given (an identity cell: clkq_arc)."""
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
            half = (HALF0 + 2 * rf + K0 * (c if cwin is None else cwin)) * 2 ** attempt
            per = 2 * half if low is None else half + low
            tc = 0.2e-9 + per - half             # rising edges at tc, tc+per, tc+2per
            # data: !X until tc+half, X until tc+per+half, then !X
            lo, hi_v = (0, vdd) if hi else (vdd, 0)
            self.src(data_pin, lo, hi_v, tc + half, drf, drf, per - drf, 100 * per)
            self.src(d["clock"], 0, vdd, tc, rf, rf, half - rf, per)
            tstop = tc + 2 * per + half
            self.tran(tstop)
            q_after2 = vdd if (hi != inv) else 0
            ok = self.settle_ok(out, tc + per + half - 2e-12, q_after2) and \
                self.settle_ok(out, tstop - 1e-12, vdd - q_after2)
            if ok:
                break
            self.ng.destroy()
        else:
            raise RuntimeError("%s: %s did not settle at slew %g load %g" % (d["clock"], out, s, c))
        ck, o = d["clock"].lower(), out.lower()
        e2 = "rise" if q_after2 else "fall"
        e3 = "fall" if q_after2 else "rise"
        t2, t3 = tc + per, tc + 2 * per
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
        # an identity cell: its amplifier keeps a trace of the last decision through the
        # precharge, which slows the next opposite one by an amount that depends on the
        # precharge's length (hd ss, 32 mV, Q_N fall: 1.41 ns after 1.5 ns of precharge, 1.20 ns
        # after 12.5 ns; with the window growing with the load it came out 1.43 ns at 3.7 fF and
        # 1.34 ns at 10 fF).  The clock is low for the sign-off's evaluate half period before
        # each edge (templates/<T>.tcl `puf` eval_half_ps: the offset-injection bench proves the
        # cell follows the sign at that clock), and high for one window per row, that of the
        # largest load
        puf = self.info.get("puf")
        cwin = loads[-1] * 1e-12 if puf else None
        low = puf["low_ps"] * 1e-12 if puf else None
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = self.clkq_point(out, s, c * 1e-12, dp, side, hi, cwin, low)
                for k in keys:
                    tab[k][i][j] = r[k] * (1e9 if k[0] in "dt" else 1e12)
        sense = "non_unate"
        return {"type": "rising_edge" if d.get("edge", "rise") == "rise" else "falling_edge",
                "related": d["clock"], "pin": out, "sense": sense, "when": None, "tables": tab}

    def clear_arc(self, out, slews, loads, clk):
        """Asynchronous clear (active low): out goes to its reset value, with the
        clock held high (clk 1: the edge that stored 1 stays high) or low (clk 0:
        one clock pulse stored 1, the clock is low for a long phase before the
        clear).  The delays differ between the two (saffscan_x1 hd: 0.46x to 1.41x),
        so each is an arc with `when`; versatrack/writers/libwrite.py adds the worst of them as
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
