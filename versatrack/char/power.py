"""Power measurements of the characterizer's Bench (char/bench.py) for sequential cells: the
clock pin's edges (clock_power), the clear pin's (reset_power), each data pin's change
(data_power, its repeated events checked by repeated) and the leakage states
(seq_leak_states), so that each supply event is in one table."""
from versatrack.char.comb import leak_nw
from versatrack.char.conventions import CAP_SLEW, CMIN, HALF0, HALF_CONS, SLEW_SPAN
from versatrack.io import liberty  # (next_state evaluated: liberty.evaluate)

# s: a data pin's phase after its ramp (data_power), before the next input moves.  Against
# 6 ns, at ss: 1 ns left up to 9 fJ of hv saffscan_x1's D fall (107 fJ) to the next window,
# 2 ns at most 1.3 fJ (1.2 %); a sense amplifier's floating node keeps drawing after that
# (hv saffnand_x1 D rise with CLK low: -5.2 fJ at 2 ns, -4.6 fJ at 6 ns)
DATA_SETTLE = 2.0e-9
# two measurements of one data event (same pin, edge and state, data_power) must agree by the
# rule of the independent energy check (versatrack/checks/energycheck.py): within 10 % of the larger or
# 0.2 fJ (pJ), else the characterization stops.  Seen: at most 0.25 fJ (3.8 %, hv saffsym_x1
# D rise with CLK low, a sense-amplifier node that keeps drawing) and 0.9 % above 10 fJ
REPEAT_TOL = (0.10, 0.2e-3)


class PowerMixin:
    """Bench methods: clock_power, reset_power, data_power, seq_leak_states."""

    def clock_power(self, slews):
        """Energy (pJ) of each clock edge in each state of the deciding data pin and
        the stored state (IQ), every output at CMIN: one transient per clock slew with
        edges capturing 0 (start), 0, 1, 1, 0; the data pin changes in the middle of a
        high phase, away from both edges, and its own energy is left out of every
        window.  Rises where the data differs from the state toggle the outputs: their
        energy here is the base of that event (versatrack/writers/libwrite.py keeps only the load's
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
        versatrack/writers/libwrite.py (reset_pin_states: data pins whose levels do not matter dropped)."""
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
        probabilities, versatrack/checks/stapower.py)."""
        d = self.info["seq"]
        dp = d["data"][0]
        side, hi = self.data_for(dp)
        out = [o for o, v in d["outputs"].items() if v == "IQ"][0]
        states = []
        puf = self.info.get("kind") == "puf"
        for ck in (0, 1):
            for q in (0, 1):
                for dv in (0, 1):
                    # an identity cell's offset is not a pin: one state per clock level and
                    # stored bit, the offset of the sign that stored it (char/cellinfo.py puf_info)
                    if not puf or dv == q:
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
            if puf:
                when = "%s%s&%s%s" % ("" if ck else "!", d["clock"], "" if q else "!", out)
            res.append({"when": when, "value": leak_nw(i, vdd), "q_check": qv})
        return res


def repeated(vals, what):
    """The mean of one event's measurements (pJ), which must agree within REPEAT_TOL."""
    lo, hi = min(vals), max(vals)
    if hi - lo > max(REPEAT_TOL[0] * max(abs(lo), abs(hi)), REPEAT_TOL[1]):
        raise RuntimeError("%s measured %s pJ: more than %g %% or %g fJ apart" % (
            what, ", ".join("%.6g" % v for v in vals), 100 * REPEAT_TOL[0], 1e3 * REPEAT_TOL[1]))
    return sum(vals) / len(vals)
