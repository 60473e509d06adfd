"""Offset-injection bench of the identity cells (template kind `puf`: pufsa_x1), on the
Magic-extracted netlist with R and C; used by versatrack/signoff/funcsim.py (stdlib only).

The cell: a sense amplifier whose two input gates are tied to VPWR, so that a rising CLK
resolves the sense nodes sn/rn by mismatch alone, and a latch that holds the bit while CLK
is low.  Q = 1 when sn falls.

Injection (an input-referred offset): a series voltage source on the gate of the input
device of the sn side (MN3).  In a copy of the extracted subcircuit that device's gate node
becomes `inj_g` and `Einj inj_g <its gate node> INJ 0 1` is added, INJ an added port that the
bench drives with the offset in volts.  A positive offset raises MN3's gate above VPWR: the
sn side discharges faster, as it would if MN3's threshold were lower by that much, which is
what a mismatch of the pair is; Q must follow the sign (+ -> 1, - -> 0).  The device is found
from the netlist's connections, not its names: the nets are joined through the extraction's
resistors; xn is the net that the nfet gated by rn joins to sn; the input device is the
VPWR-gated nfet with one terminal on xn whose other terminal is not yn (the leaker joins xn
and yn).  The copy's first lines name the device and the other input device.

Stated values (templates/<T>.tcl `puf`): evals, multiple, floor_mv, range_mv, search_half_ps,
resolution_mv, history_frac, sigma_mv, full_rail, tmax_ps, eval_half_ps.  The sequence runs
with CLK low then high for eval_half_ps each cycle (PWL edges 100 ps), the decision searches
at half period search_half_ps, both at maximum time step
tmax_ps (a decision moves with the step: at the characterization's 100 ps a +5 mV offset was
read as 0 by a cell whose decision point is +1.5 mV); 5 fF on each output; KLU left out of the
decks (see header()).

What is run, in order (decks of instances of the injected cell, each instance with its own
INJ source):
 1. Decision point with the latch preset 0 and 1: an instance starts with its latch at Q=0 or
    Q=1 (`.ic`; checked before CLK rises) and its amplifier at the precharged operating point,
    and resolves one evaluation at a test offset, so that only the latch's bit differs between
    the two; a bisection per preset, both presets in one deck each step, halves the bracket
    (+-range_mv at first) until it is at most resolution_mv wide
    (a test evaluation decides by the sense node that is lower when CLK starts to fall, sn:
    Q = 1, resolved or still regenerating; sn and rn within UNDECIDED_V of each other then is
    taken as the decision point, +-resolution/2; the nodes are probed by their labels, sn, rn).  A preset whose decision does not change inside +-range_mv fails.  The history
    shift |v(1) - v(0)| must be <= history_frac * sigma_mv.
 2. The smallest followed offset a_min: the least magnitude a whose short sequence -a, +a, -a
    at the sequence's clock ends every evaluation at full rail with Q equal to the sign (a
    bisection over (0, range_mv] to follow_resolution_mv).  It holds what the decision point of
    step 1 leaves out: the amplifier's trace of its last decision, which the alternating
    sequence meets at every edge.  The test offset is max(multiple * a_min, floor_mv).
 3. The sequence: a first evaluation at -a (it sets the latch from its power-up state), then
    `evals` evaluations alternating +a, -a, +a, ...; at the end of every evaluate phase (the
    instant CLK starts to fall) Q and Q_N must be at full rail (within full_rail * VDD of the
    rail) and equal the Verilog model's Q and Q_N, run by iverilog with the same signs (its
    reg `offset_sign`).  The time from each rising CLK (start of the edge) to full rail of Q
    and Q_N is measured (the later of the two); the largest is the evaluate phase the cell needs
    (t_full, rounded up to 1 ps).
With --eval-ps N the sequence alone runs with an evaluate phase of N ps (CLK low still
eval_half_ps), at the test offset given by --offset-mv (tests/puf_check.sh: t_full passes,
t_full - 1 ps must fail).
Exit through funcsim: PASS only when every step ran and met its limit; a failed history test
ends the run there (FAIL).
"""
import math
import os
import subprocess

from versatrack.io import template, spice  # noqa: F401
# the identity cell's netlist (its input devices, the injected copies): versatrack/io/puf.py
from versatrack.io.puf import PufError, find_input, gate_port, inject  # noqa: F401
from versatrack.sim import batch

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
# a search's evaluation decides by the sign of rn - sn when CLK starts to fall, resolved or
# still regenerating (at ss near the decision point both nodes were at 0.73 V, 2.7 mV apart,
# after 1.5 ns); closer than this it is taken as the decision point
UNDECIDED_V = 0.5e-3


def params(T):
    p = template.puf(T)
    need = ("evals", "multiple", "floor_mv", "range_mv", "eval_half_ps", "search_half_ps", "resolution_mv",
            "follow_resolution_mv",
            "history_frac", "sigma_mv", "full_rail", "tmax_ps")
    miss = [k for k in need if k not in p]
    if miss:
        raise PufError("templates/%s.tcl `puf` has no %s" % (T, ", ".join(miss)))
    return {k: float(p[k]) for k in need}


def header(fs, a, netlist, vdd, temp):
    """funcsim's deck header without the KLU solver: with the offset's VCVS in the matrix, KLU
    stopped hv decks with "timestep too small" at the source's branch (hd decks of 42
    instances too); the default solver ran the same decks through."""
    d = fs.deck_header(a.cell, netlist, a.corner, vdd, temp)
    opt = [k for k, ln in enumerate(d) if ln.startswith(".option")]
    if len(opt) != 1:
        raise PufError("deck header has %d .option lines" % len(opt))
    d[opt[0]] = " ".join(t for t in d[opt[0]].split() if t != "klu")
    return d


def clk_pwl(cycles, low, high, vdd, edge):
    """CLK low for LOW then high for HIGH, CYCLES times, from t=0 low; rising edges start at
    t_r(k) = k*(low+high) + low."""
    pts = [(0.0, 0.0)]
    for k in range(cycles):
        tr = k * (low + high) + low
        pts += [(tr, 0.0), (tr + edge, vdd), (tr + high, vdd), (tr + high + edge, 0.0)]
    return "PWL(" + " ".join("%.6gn %.6g" % (t * 1e9, v) for t, v in pts) + ")"


def inj_pwl(values, low, high, edge):
    """The offset (V) of evaluation k set in the middle of the low phase before it."""
    pts = [(0.0, values[0])]
    per = low + high
    for k in range(1, len(values)):
        t = k * per + 0.5 * low
        pts += [(t, values[k - 1]), (t + edge, values[k])]
    return "PWL(" + " ".join("%.6gn %.6g" % (t * 1e9, v) for t, v in pts) + ")"


def instances(fs, a, injnet, sub, ports, vdd, temp, rows, low, high, tmax, tag, rundir, probe_full=None,
              preset=None, sense=None):
    """One deck: an instance per row (a list of offsets in V, one per evaluation), each with
    its own INJ source and 5 fF on Q and Q_N; returns [[(q, qn) per evaluation] per row] and,
    with probe_full (per evaluation: the level Q moves to, or None), the time from each rising
    CLK to Q at full rail."""
    n = len(rows[0])
    d = header(fs, a, injnet, vdd, temp)
    d.append("VCLK CLK 0 %s" % clk_pwl(n, low, high, vdd, fs.EDGE))
    for i, vals in enumerate(rows):
        conn = [("%s_%d" % (p, i) if p in ("Q", "Q_N") else p) for p in ports]
        d.append("X%d %s INJ_%d %s_inj" % (i, " ".join(conn), i, sub))
        d.append("VINJ_%d INJ_%d 0 %s" % (i, i, inj_pwl(vals, low, high, fs.EDGE)))
        d.append("CQ_%d Q_%d 0 %g" % (i, i, fs.CLOAD))
        d.append("CQN_%d Q_N_%d 0 %g" % (i, i, fs.CLOAD))
        if preset is not None:
            # the latch starts in state preset[i]; the amplifier from its precharged operating point
            d.append(".ic v(Q_%d)=%g v(Q_N_%d)=%g" % (i, vdd * preset[i], i, vdd * (1 - preset[i])))
            d.append(".meas tran pre_q_%d find v(Q_%d) at=%.6gn" % (i, i, 0.5 * low * 1e9))
            d.append(".meas tran pre_qn_%d find v(Q_N_%d) at=%.6gn" % (i, i, 0.5 * low * 1e9))
    per = low + high
    # past the last sample (the start of the last fall) by two edges: a sample at the stop time
    # itself can fall outside the simulated interval by rounding
    tstop = n * per + 2 * fs.EDGE
    d.append(".tran %gp %.6gn 0 %gp" % (tmax * 1e12, tstop * 1e9, tmax * 1e12))
    for i in range(len(rows)):
        for k in range(n):
            ts = k * per + low + high
            d.append(".meas tran q_%d_%d find v(Q_%d) at=%.6gn" % (i, k, i, ts * 1e9))
            d.append(".meas tran qn_%d_%d find v(Q_N_%d) at=%.6gn" % (i, k, i, ts * 1e9))
            if sense:
                for nm, node in zip(("sn", "rn"), sense):
                    d.append(".meas tran %s_%d_%d find v(x%d.%s) at=%.6gn" % (nm, i, k, i, node, ts * 1e9))
            if probe_full and probe_full[k] is not None:
                # Q's first crossing of its full-rail level after this rising edge, in the
                # direction the evaluation moves it (a crossing that never comes fails the run)
                tr = k * per + low
                hi, lo = (1 - a.puf["full_rail"]) * vdd, a.puf["full_rail"] * vdd
                up = probe_full[k] == 1
                d.append(".meas tran tq_%d_%d when v(Q_%d)=%g %s=1 td=%.6gn" %
                         (i, k, i, hi if up else lo, "rise" if up else "fall", tr * 1e9))
                d.append(".meas tran tqn_%d_%d when v(Q_N_%d)=%g %s=1 td=%.6gn" %
                         (i, k, i, lo if up else hi, "fall" if up else "rise", tr * 1e9))
                # clock-to-Q: CLK at half VDD rising to Q at half VDD, this evaluation
                d.append(".meas tran cq_%d_%d trig v(CLK) val=%g rise=1 td=%.6gn targ v(Q_%d) val=%g %s=1 td=%.6gn" %
                         (i, k, 0.5 * vdd, tr * 1e9, i, 0.5 * vdd, "rise" if up else "fall", tr * 1e9))
    # a `when` measurement that finds no crossing prints "Error: measure ..." and leaves its value
    # out (the evaluation is then judged "never at full rail"); any other error fails the run
    r = batch.run(rundir, tag, "\n".join(d) + "\n.end\n")
    if r.failed(r"(?im)^\s*error(?!: measure  (tqn?|cq)_)|fatal|aborted|singular matrix|timestep too small"):
        raise PufError("ngspice failed (rc %d), see %s:\n%s" % (r.rc, r.log, "\n".join(r.out.splitlines()[-15:])))
    out, dt = r.out, r.wall
    vals = batch.meas(out)
    res, tful = [], []
    for i in range(len(rows)):
        if preset is not None:
            q, qn = vals.get("pre_q_%d" % i), vals.get("pre_qn_%d" % i)
            if q is None or qn is None or bit(q, qn, vdd, a.puf["full_rail"]) != preset[i]:
                raise PufError("%s: instance %d did not hold its preset Q=%d before CLK rose (Q %s, Q_N %s)" %
                               (tag, i, preset[i], q, qn))
        r = []
        for k in range(n):
            keys = ["q_%d_%d" % (i, k), "qn_%d_%d" % (i, k)]
            if sense:
                keys += ["sn_%d_%d" % (i, k), "rn_%d_%d" % (i, k)]
            for key in keys:
                if key not in vals:
                    raise PufError("%s: measurement %s missing (see %s/%s.log)" % (tag, key, rundir, tag))
            r.append(tuple(vals[key] for key in keys))
        res.append(r)
    if probe_full:
        for i in range(len(rows)):
            for k in range(n):
                t = [vals.get("%s_%d_%d" % (nm, i, k)) for nm in ("tq", "tqn")]
                tful.append(None if None in t else max(t) - (k * per + low))
                a.clkq = getattr(a, "clkq", [])
                a.clkq.append((probe_full[k], vals.get("cq_%d_%d" % (i, k))))
    return res, tful, dt


def bit(q, qn, vdd, frac):
    """1/0 where Q and Q_N are both at full rail and complementary, else None."""
    if q >= (1 - frac) * vdd and qn <= frac * vdd:
        return 1
    if q <= frac * vdd and qn >= (1 - frac) * vdd:
        return 0
    return None


def model_q(fs, a, signs, rundir):
    """The Verilog model's Q after each rising CLK with offset_sign set before it."""
    tb = ["`timescale 1ns/1ps", "module tb;", "  reg CLK; wire Q, Q_N;",
          "  %s dut(.CLK(CLK), .Q(Q), .Q_N(Q_N));" % a.cell, "  initial begin", "    CLK = 0; #1;"]
    for s in signs:
        tb.append("    dut.offset_sign = %d; #1 CLK = 1; #1 $display(\"Q %%b %%b\", Q, Q_N); CLK = 0; #1;" % s)
    tb += ["    $finish;", "  end", "endmodule"]
    tbf = os.path.join(rundir, "tbpuf_%s.v" % a.cell)
    with open(tbf, "w") as f:
        f.write("\n".join(tb) + "\n")
    vvp = tbf[:-2] + ".vvp"
    r = subprocess.run(["iverilog", "-g2005", "-o", vvp, tbf, a.model], capture_output=True, text=True)
    if r.returncode:
        raise PufError("iverilog: " + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    got = [ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("Q ")]
    if r.returncode or len(got) != len(signs):
        raise PufError("the model gave %d of %d results: %s" % (len(got), len(signs), r.stdout + r.stderr))
    out = []
    for q, qn in got:
        if q not in "01" or qn not in "01":
            raise PufError("the model's Q/Q_N are %s/%s" % (q, qn))
        out.append((int(q), int(qn)))
    return out


def flip_points(fs, a, injnet, sub, ports, vdd, temp, half, rundir, L, sense=("sn", "rn")):
    """Decision point with the latch preset 0 and 1 (module doc, step 1): {preset: (lo, hi)} in
    volts, the last bracket of a bisection whose decks hold one instance per preset."""
    p = a.puf
    R = p["range_mv"] * 1e-3
    res = p["resolution_mv"] * 1e-3
    tmax = p["tmax_ps"] * 1e-12

    def decide(tag, tests):
        rows = [[v] for pre, v in tests]
        got, _, dt = instances(fs, a, injnet, sub, ports, vdd, temp, rows, half, half, tmax, tag, rundir,
                               preset=[pre for pre, v in tests], sense=sense)
        out = []
        for (pre, v), r in zip(tests, got):
            # the amplifier's decision: the sense node that fell (sn: Q = 1)
            q, qn, vsn, vrn = r[0]
            if abs(vsn - vrn) < UNDECIDED_V:
                # still metastable when CLK falls: this offset is the decision point itself
                fs.log(L, "%s: preset %d, offset %+.4f mV: sn %.4f V, rn %.4f V still metastable when CLK falls: "
                       "taken as the decision point" % (tag, pre, v * 1e3, vsn, vrn))
                out.append(None)
                continue
            out.append(1 if vrn > vsn else 0)
        return out, dt
    ends, dt = decide("flip_ends", [(0, -R), (0, R), (1, -R), (1, R)])
    if None in ends:
        raise PufError("an evaluation at +-%g mV did not resolve" % (R * 1e3))
    for pre in (0, 1):
        if ends[2 * pre] != 0 or ends[2 * pre + 1] != 1:
            raise PufError("preset %d: no decision change between %+.1f and %+.1f mV (Q %d ... %d): undecided"
                           % (pre, -R * 1e3, R * 1e3, ends[2 * pre], ends[2 * pre + 1]))
    br = {0: [-R, R], 1: [-R, R]}
    rnd = 0
    while max(br[q][1] - br[q][0] for q in (0, 1)) > res * 1.0000001:
        tests = [(q, 0.5 * (br[q][0] + br[q][1])) for q in (0, 1) if br[q][1] - br[q][0] > res * 1.0000001]
        got, d1 = decide("flip%02d" % rnd, tests)
        dt += d1
        for (q, v), b in zip(tests, got):
            if b is None:
                br[q] = [v - 0.5 * res, v + 0.5 * res]
            else:
                br[q][1 if b == 1 else 0] = v
        rnd += 1
        if rnd > 30:
            raise PufError("the decision search did not close in 30 steps")
    fs.log(L, "decision search: %d steps, preset 0 in [%+.4f, %+.4f] mV, preset 1 in [%+.4f, %+.4f] mV" %
           (rnd, br[0][0] * 1e3, br[0][1] * 1e3, br[1][0] * 1e3, br[1][1] * 1e3))
    return br, dt


def follow_min(fs, a, injnet, sub, ports, vdd, temp, half, rundir, L):
    """The smallest offset magnitude a whose short alternating sequence -a, +a, -a (at half
    period HALF, as the sequence) ends every evaluation at full rail with Q equal to the sign: a
    bisection over (0, range_mv] to follow_resolution_mv (module doc, step 2).  Returns (a, s)."""
    p = a.puf
    R, res = p["range_mv"] * 1e-3, p["follow_resolution_mv"] * 1e-3
    tmax = p["tmax_ps"] * 1e-12
    dt = 0.0

    def follows(tag, amp):
        got, _, d1 = instances(fs, a, injnet, sub, ports, vdd, temp, [[-amp, amp, -amp]], half, half, tmax,
                               tag, rundir)
        return [bit(q, qn, vdd, p["full_rail"]) for q, qn in got[0]] == [0, 1, 0], d1
    ok, dt = follows("follow_top", R)
    if not ok:
        raise PufError("the sequence -a, +a, -a is not followed at a = %g mV (range_mv)" % (R * 1e3))
    lo, hi, k = 0.0, R, 0
    while hi - lo > res * 1.0000001:
        m = 0.5 * (lo + hi)
        good, d1 = follows("follow%02d" % k, m)
        dt += d1
        lo, hi = (lo, m) if good else (m, hi)
        k += 1
    fs.log(L, "followed: the sequence -a, +a, -a at a = %.4f mV, not at %.4f mV (%d steps)" % (hi * 1e3, lo * 1e3, k))
    return hi, dt


def run(fs, a, ports, body, vdd, temp, rundir, L):
    """The bench (module doc); returns (ok, ngspice seconds)."""
    T = a.template
    a.puf = p = params(T)
    sub = a.sub
    if sorted(x for x in ports if x not in SUPPLIES) != ["CLK", "Q", "Q_N"]:
        raise PufError("pins %s: the bench drives CLK and reads Q and Q_N" % " ".join(ports))
    half = p["eval_half_ps"] * 1e-12
    if getattr(a, "injected", None):
        injnet = a.injected
        with open(injnet) as f:
            head = [next(f, "") for _ in range(3)]
        fs.log(L, "injected netlist given: %s (%s)" % (injnet, " ".join(h.strip() for h in head[:2])))
    else:
        injnet = os.path.join(rundir, "%s_inj.spice" % sub)
        dev, other = inject(a.netlist, sub, injnet)
        fs.log(L, "offset source on the gate of %s (sn side's input device; rn side's: %s) -> %s" %
               (dev, other, injnet))
    fs.log(L, "stated (templates/%s.tcl puf): %s" % (T, " ".join("%s=%g" % kv for kv in sorted(p.items()))))
    full = p["full_rail"]
    dt = 0.0
    ok = True
    if a.eval_ps is None:
        br, dt = flip_points(fs, a, injnet, sub, ports, vdd, temp, p["search_half_ps"] * 1e-12, rundir, L)
        v0 = {pre: 0.5 * (br[pre][0] + br[pre][1]) for pre in (0, 1)}
        shift = abs(v0[1] - v0[0])
        lim = p["history_frac"] * p["sigma_mv"] * 1e-3
        hok = shift <= lim
        fs.log(L, "decision point: preset Q=0 %+.4f mV, preset Q=1 %+.4f mV (each within %.4f mV); "
               "history shift %.4f mV, limit %.4f mV (%.3g x offset sigma %.3g mV) -> %s" %
               (v0[0] * 1e3, v0[1] * 1e3, p["resolution_mv"], shift * 1e3, lim * 1e3, p["history_frac"],
                p["sigma_mv"], "ok" if hok else "FAIL"))
        ok &= hok
        if not hok:
            fs.log(L, "the latch remembers: the bench stops here (FAIL); steps 2 and 3 not run")
            return False, dt
        amin, d1 = follow_min(fs, a, injnet, sub, ports, vdd, temp, half, rundir, L)
        dt += d1
        amp = max(p["multiple"] * amin, p["floor_mv"] * 1e-3)
        fs.log(L, "smallest followed offset %.4f mV (the sequence -a, +a, -a at full rail, to %g mV); test offset "
               "%.4f mV (max(%g x it, floor %g mV))" % (amin * 1e3, p["follow_resolution_mv"], amp * 1e3,
                                                      p["multiple"], p["floor_mv"]))
        high = half
    else:
        if a.offset_mv is None:
            raise PufError("--eval-ps needs --offset-mv")
        amp = a.offset_mv * 1e-3
        high = a.eval_ps * 1e-12
        fs.log(L, "sequence only: evaluate phase %.0f ps, test offset %.4f mV" % (a.eval_ps, a.offset_mv))
    n = int(p["evals"])
    # a first evaluation of the negative sign sets the latch from its unknown power-up state;
    # then n evaluations alternate from the positive sign, so that Q moves at every one of them
    signs = [0] + [1 if k % 2 == 0 else 0 for k in range(n)]
    exp = model_q(fs, a, signs, rundir)
    got, tful, d1 = instances(fs, a, injnet, sub, ports, vdd, temp, [[amp if s else -amp for s in signs]],
                              half, high, p["tmax_ps"] * 1e-12, "seq", rundir,
                              probe_full=[None] + signs[1:])
    dt += d1
    bad = 0
    for k, ((q, qn), e, tf) in enumerate(zip(got[0], exp, tful)):
        b = bit(q, qn, vdd, full)
        good = b is not None and (b, 1 - b) == e
        bad += not good
        fs.log(L, "evaluation %2d offset %+.4f mV: Q=%.3f V Q_N=%.3f V -> %s, model Q=%d Q_N=%d; Q and Q_N at full rail "
               "%s after CLK rises %s" % (k, (amp if signs[k] else -amp) * 1e3, q, qn,
                                           "X" if b is None else b, e[0], e[1],
                                           "%.1f ps" % (tf * 1e12) if tf is not None else "never",
                                           "ok" if good else "MISMATCH"))
    ok &= bad == 0
    tful = tful[1:]
    for up in (1, 0):
        ds = [t for u, t in getattr(a, "clkq", []) if u == up]
        if ds and None not in ds:
            fs.log(L, "clock-to-Q %s (CLK 50 %% to Q 50 %%, 5 fF, 100 ps CLK edge): %.1f to %.1f ps over %d evaluations" %
                   ("rise" if up else "fall", min(ds) * 1e12, max(ds) * 1e12, len(ds)))
        else:
            fs.log(L, "clock-to-Q %s: not measured in every evaluation" % ("rise" if up else "fall"))
            ok = False
    if all(t is not None for t in tful):
        tneed = math.ceil(max(tful) * 1e12 - 1e-6)
        fs.log(L, "evaluate phase needed for full rail (the largest of %d): %d ps of %.0f ps" %
               (n, tneed, high * 1e12))
    else:
        fs.log(L, "evaluate phase needed for full rail: not reached in every evaluation")
        ok = False
    fs.log(L, "sequence: a first evaluation and %d alternating the sign, %d mismatches" % (n, bad))
    return ok, dt


def main(argv):
    """python3 -m versatrack.signoff.pufsim inject NETLIST SUBCKT OUT: the injected copy."""
    import sys
    if len(argv) != 4 or argv[0] != "inject":
        sys.exit("usage: python3 -m versatrack.signoff.pufsim inject NETLIST SUBCKT OUT")
    try:
        dev, other = inject(argv[1], argv[2], argv[3])
    except (PufError, spice.SpiceError) as e:
        sys.exit("pufsim: %s" % e)
    print("%s %s" % (dev, other))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
