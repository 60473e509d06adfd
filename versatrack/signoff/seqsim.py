"""Sequential post-extraction functional check, used by versatrack/signoff/funcsim.py (stdlib only).

funcsim.py selects this mode when the cell's Verilog model has an edge-triggered
always block (posedge/negedge).  The clock is the input named CLK (posedge);
other edge-sensitive inputs of the model are asynchronous (negedge X: active low,
posedge X: active high); every other input is a data input.

Stimulus (the same event list drives ngspice and the iverilog model):
  clock period 2*H (H: the template's seq_half_ps, 6 ns on hd, 9 ns on hv), CLK low in the first half of each cycle, rising at H.
  1. data section: the data inputs run through a de Bruijn sequence of order 2
     over all their combinations (every ordered pair of consecutive cycles, so
     every input value is captured after every other one, Q 0->0,0->1,1->0,1->1),
     data changing at 0.5*H (mid low phase); then the first (up to) 17 cycles of
     the same sequence again with each cycle's data changed at 1.5*H of the
     cycle before (mid high phase: the sense amplifier / master must not follow);
     asynchronous inputs inactive.
  2. asynchronous section (cells with asynchronous inputs): each asynchronous
     input asserted and released within the high phase, within the low phase,
     asserted in high and released in the next low (across a falling edge),
     asserted in low and released in the high phase (held across a rising
     edge), with Q=1 before each assertion, and once with Q=0.
Samples: 10 ps before every event and at the end; each output must be
> 0.8*VDD or < 0.2*VDD and agree with the model (model X: sample skipped and
logged); an output that moves by more than 0.02*VDD over the 0.5 ns before a
sample is not settled and fails.  PWL edges 100 ps, 5 fF on each output.

Internal swing (sense-amplifier flip-flops, cells saff*): the sense nodes sn and rn
(S_bar, R_bar) swing rail to rail: precharged >= 0.9*VDD whenever CLK is low, and
while CLK is high exactly one is <= 0.1*VDD (sn if Q is 1, rn if Q is 0), the other
>= 0.9*VDD.  Checked at every sample; the nets must be named sn and rn in the
netlist (layout labels).  The nodes x/y under the cross-coupled nfets are not
precharged and only reach about VDD - Vtn: reported, not checked.
"""
import os
import re
import subprocess

from versatrack.io import template  # templates/<T>.tcl values (versatrack/io/template.py)
from versatrack.io import verilog  # the model's edges (the rule versatrack/char/cellinfo.py uses too)
from versatrack.sim import batch  # the `name = value` results of a run

SETTLE = 0.5e-9
PRE = 10e-12        # sample this long before an event
SWING_CELLS = {"saff": ("sn", "rn")}
SWING_INFO = ("x", "y")


def de_bruijn2(k):
    """Cyclic sequence over 0..k-1 containing every ordered pair once; returned
    open (length k*k+1) so that every pair occurs as consecutive elements."""
    a = [0] * (2 * 2)
    seq = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq + seq[:1]


def build_stimulus(ins, clk, asyncs, vdd, H):
    """Returns (events, samples, tstop, notes). events: (t, pin, value 0/1) with
    the edge starting at t; samples: (t, clk_level, tag)."""
    data = [p for p in ins if p != clk and p not in asyncs]
    inactive = {p: (1 if kind == "negedge" else 0) for p, kind in asyncs.items()}
    ev, notes = [], []
    state = {}

    def setv(t, p, v):
        if state.get(p) != v:
            ev.append((t, p, v))
            state[p] = v

    # initial values at t=0
    for p in data:
        setv(0.0, p, 0)
    for p, v in inactive.items():
        setv(0.0, p, v)
    setv(0.0, clk, 0)
    cyc = [0]

    def cycle(vals, async_ev=(), nxt=None):
        # nxt: data values for the next cycle, applied in this cycle's high phase
        t0 = cyc[0] * 2 * H
        for p, v in vals.items():
            setv(t0 + 0.5 * H, p, v)
        setv(t0 + H, clk, 1)
        for frac, p, v in async_ev:
            setv(t0 + frac * H, p, v)
        if nxt:
            for p, v in nxt.items():
                setv(t0 + 1.5 * H, p, v)
        setv(t0 + 2 * H, clk, 0)
        cyc[0] += 1

    n = len(data)
    seq = de_bruijn2(1 << n) if n else [0, 0]
    vec = [{p: (sym >> (n - 1 - i)) & 1 for i, p in enumerate(data)} for sym in seq]
    for vals in vec:                       # pass 1: data changes while CLK is low
        cycle(vals)
    vec2 = vec[:17]
    for i, vals in enumerate(vec2):        # pass 2: data for the next cycle changes while
        cycle(vals, nxt=vec2[i + 1] if i + 1 < len(vec2) else None)   # CLK is high
    notes.append("data section: %d + %d cycles, de Bruijn order 2 over %s (%d combinations)" %
                 (len(seq), len(vec2), ",".join(data) or "-", 1 << n))
    if asyncs:
        one = {p: (1 if p.upper() == "D" or n == 1 else 0) for p in data}
        if not any(one.values()):
            one = {p: 1 for p in data}
        zero = {p: 0 for p in data}
        for p, kind in asyncs.items():
            act, ina = 1 - inactive[p], inactive[p]
            c0 = cyc[0]
            cycle(one)                                              # Q <- 1
            cycle(one, [(1.25, p, act), (1.75, p, ina)])            # assert+release in CLK high
            cycle(one)                                              # Q <- 1
            cycle(one, [(0.25, p, act), (0.75, p, ina)])            # assert+release in CLK low
            cycle(one, [(1.25, p, act)])                            # assert in high ...
            cycle(one, [(0.25, p, ina)])                            # ... release in next low
            cycle(one, [(0.75, p, act), (1.5, p, ina)])             # assert in low, held over the rising
                                                                    # edge, released in high (no capture)
            cycle(one)                                              # Q <- 1
            cycle(zero)                                             # Q <- 0
            cycle(zero, [(0.25, p, act), (0.75, p, ina)])           # assert with Q=0, CLK low
            cycle(zero, [(1.25, p, act), (1.75, p, ina)])           # assert with Q=0, CLK high
            cycle(one)
            notes.append("async section for %s (%s, active %d): cycles %d..%d" %
                         (p, kind, act, c0, cyc[0] - 1))
    tstop = cyc[0] * 2 * H + H
    ev.sort(key=lambda e: e[0])
    # samples: PRE before every distinct event time (not t=0) and at tstop
    times = sorted(set(t for t, _, _ in ev if t > 0)) + [tstop]
    samples = []
    for t in times:
        ts = t - PRE
        # CLK level at ts (last clk event before ts)
        lvl = 0
        for te, p, v in ev:
            if p == clk and te <= ts:
                lvl = v
        samples.append((ts, lvl))
    return ev, samples, tstop, notes, data


def pwl(events, pin, vdd, edge):
    pts = []
    for t, p, v in events:
        if p != pin:
            continue
        if not pts:
            pts.append((0.0, v * vdd))
            continue
        pts.append((t, pts[-1][1]))
        pts.append((t + edge, v * vdd))
    return "PWL(%s)" % " ".join("%.4fn %.6g" % (t * 1e9, v) for t, v in pts)


def model_run(fs, model, cell, ins, outs, events, samples, edge, rundir):
    """Expected outputs per sample from iverilog: list of strings like '10' ('x' allowed)."""
    tb = ["`timescale 1ps/1ps", "module tb;"]
    for p in ins:
        tb.append("  reg %s;" % p)
    for o in outs:
        tb.append("  wire %s;" % o)
    tb.append("  %s dut(%s);" % (cell, ", ".join(".%s(%s)" % (p, p) for p in ins + outs)))
    tb.append("  initial begin")
    acts = [(int(round((t + edge / 2) * 1e12)), 0, "%s = 1'b%d;" % (p, v)) for t, p, v in events]
    acts += [(int(round(t * 1e12)), 1, '$display("S%d %s", %s);' %
              (i, " ".join(["%b"] * len(outs)), ", ".join(outs))) for i, (t, _) in enumerate(samples)]
    acts.sort()
    now = 0
    for t, _, s in acts:
        if t > now:
            tb.append("    #%d;" % (t - now))
            now = t
        tb.append("    " + s)
    tb.append("    $finish;")
    tb.append("  end")
    tb.append("endmodule")
    tbf = os.path.join(rundir, "tbseq_%s.v" % cell)
    with open(tbf, "w") as f:
        f.write("\n".join(tb) + "\n")
    vvp = os.path.join(rundir, "tbseq_%s.vvp" % cell)
    r = subprocess.run(["iverilog", "-g2005", "-o", vvp, tbf, model], capture_output=True, text=True)
    if r.returncode:
        raise fs.BenchError("iverilog failed:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    if r.returncode:
        raise fs.BenchError("vvp failed:\n" + r.stdout + r.stderr)
    exp = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^S(\d+) (.*)$", line)
        if m:
            exp[int(m.group(1))] = "".join(m.group(2).split()).lower()
    if len(exp) != len(samples):
        raise fs.BenchError("model gave %d samples, expected %d" % (len(exp), len(samples)))
    return [exp[i] for i in range(len(samples))]


def bench_seq(fs, a, ports, body, ins, outs, vdd, temp, rundir, L):
    edges = verilog.model_edges(a.model)
    clk = "CLK"
    if clk not in ins or edges.get(clk) != "posedge":
        raise fs.BenchError("sequential model needs input CLK in a posedge sensitivity list (edges: %s)" % edges)
    asyncs = {p: k for p, k in edges.items() if p != clk}
    for p in asyncs:
        if p not in ins:
            raise fs.BenchError("edge-sensitive %s is not an input of the model" % p)
    H = template.value(a.template, "seq_half_ps") * 1e-12   # half clock period (templates/<T>.tcl)
    events, samples, tstop, notes, data = build_stimulus(ins, clk, asyncs, vdd, H)
    exp = model_run(fs, a.model, a.cell, ins, outs, events, samples, fs.EDGE, rundir)
    # internal swing nodes
    netnames = set()
    for tok in body:
        for t in tok[1:]:
            if "=" not in t:
                netnames.add(t.lower())
    swing = None
    for pre, nodes in SWING_CELLS.items():
        if a.cell.startswith(pre):
            swing = nodes
    info = []
    if swing:
        missing = [n for n in swing if n not in netnames]
        if missing:
            raise fs.BenchError("internal nets %s not named in the netlist: the swing check needs "
                                "them (label them in the layout)" % ",".join(missing))
        info = [n for n in SWING_INFO if n in netnames]
    d = fs.deck_header(a.cell, a.netlist, a.corner, vdd, temp)
    d.append(fs.instance(a.sub, ports))
    for p in ins:
        d.append("V%s %s 0 %s" % (p, p, pwl(events, p, vdd, fs.EDGE)))
    for o in outs:
        d.append("C%s %s 0 %g" % (o, o, fs.CLOAD))
    d.append(".tran %gp %.4fn 0 %gp" % (fs.TMAX * 1e12, tstop * 1e9, fs.TMAX * 1e12))
    probes = [(o, "v(%s)" % o) for o in outs]
    if swing:
        probes += [(n, "v(xdut.%s)" % n) for n in tuple(swing) + tuple(info)]
    for k, (ts, _) in enumerate(samples):
        for name, expr in probes:
            d.append(".meas tran e_%s_%d find %s at=%.4fn" % (name.lower(), k, expr, ts * 1e9))
            if name in outs:
                d.append(".meas tran s_%s_%d find %s at=%.4fn" % (name.lower(), k, expr, (ts - SETTLE) * 1e9))
    for n in notes:
        fs.log(L, n)
    fs.log(L, "clock period %.1f ns, %d events, %d samples, %.0f ns simulated" %
           (2 * H * 1e9, len(events), len(samples), tstop * 1e9))
    out, dt = fs.run_ngspice(rundir, d, "seq")
    vals = batch.meas(out)

    def get(name, k):
        key = "%s_%d" % (name.lower(), k)
        if key not in vals:
            raise fs.BenchError("missing measurement %s" % key)
        return vals[key]
    ok = True
    nskip = nbad = 0
    swing_bad = 0
    lo_max, hi_min, info_max = 0.0, vdd, {}
    fs.log(L, "inputs %s; outputs %s (1 > %.3f V, 0 < %.3f V)" %
           (",".join(ins), ",".join(outs), 0.8 * vdd, 0.2 * vdd))
    for k, (ts, lvl) in enumerate(samples):
        # input values at ts
        invals = {}
        for t, p, v in events:
            if t <= ts:
                invals[p] = v
        ivs = "".join(str(invals[p]) for p in ins)
        got, volts, flags = [], [], []
        for o in outs:
            v, vs = get("e_" + o, k), get("s_" + o, k)
            b = "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "X"
            if abs(v - vs) > 0.02 * vdd:
                b = "X"
                flags.append("%s not settled (%.3f V -> %.3f V)" % (o, vs, v))
            got.append(b)
            volts.append("%s=%.3f" % (o, v))
        e = exp[k]
        if "x" in e or "z" in e:
            nskip += 1
            if nskip != k + 1:
                ok = False
                fs.log(L, "model output unknown after a known state: stimulus or model broken")
            fs.log(L, "t=%8.3f ns in %s=%s model %s (unknown state, skipped) [%s]" %
                   (ts * 1e9, ",".join(ins), ivs, e, " ".join(volts)))
            continue
        good = "".join(got) == e
        if swing:
            sn, rn = get("e_" + swing[0], k), get("e_" + swing[1], k)
            volts.append("%s=%.3f %s=%.3f" % (swing[0], sn, swing[1], rn))
            q1 = e[outs.index("Q")] == "1" if "Q" in outs else None
            if lvl == 0:
                sgood = sn >= 0.9 * vdd and rn >= 0.9 * vdd
                hi_min = min(hi_min, sn, rn)
                if not sgood:
                    flags.append("sense nodes not precharged (need >= %.3f V)" % (0.9 * vdd))
            else:
                low, high = (sn, rn) if q1 else (rn, sn)
                sgood = low <= 0.1 * vdd and high >= 0.9 * vdd
                lo_max = max(lo_max, low)
                hi_min = min(hi_min, high)
                if not sgood:
                    flags.append("sense nodes not rail to rail for Q=%d (need %s <= %.3f V, other >= %.3f V)" %
                                 (1 if q1 else 0, swing[0] if q1 else swing[1], 0.1 * vdd, 0.9 * vdd))
            if not sgood:
                swing_bad += 1
            good &= sgood
            for n in info:
                if lvl == 0:
                    info_max[n] = max(info_max.get(n, 0.0), get("e_" + n, k))
        ok &= good
        if not good:
            nbad += 1
        fs.log(L, "t=%8.3f ns CLK=%d in %s=%s expect %s got %s [%s] %s%s" %
               (ts * 1e9, lvl, ",".join(ins), ivs, e, "".join(got), " ".join(volts),
                "ok" if good else "MISMATCH", (" " + "; ".join(flags)) if flags else ""))
    nchk = len(samples) - nskip
    fs.log(L, "samples: %d checked, %d skipped (model X before the first capture), %d mismatches" %
           (nchk, nskip, nbad))
    if swing:
        fs.log(L, "sense-node swing %s/%s: required rail to rail (low <= %.3f V, high >= %.3f V); "
               "measured worst low %.4f V, worst high %.4f V; %d sample(s) failing -> %s" %
               (swing[0], swing[1], 0.1 * vdd, 0.9 * vdd, lo_max, hi_min, swing_bad,
                "ok" if swing_bad == 0 else "FAIL"))
        for n in info:
            fs.log(L, "reduced-swing node %s (not precharged): highest level while CLK low %.3f V "
                   "(VDD %.2f V; not checked)" % (n, info_max.get(n, float("nan")), vdd))
    return ok, dt
