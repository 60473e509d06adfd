#!/usr/bin/env python3
"""Re-simulate one timing arc of every cell at an off-grid input slew and load
and compare it with the Liberty table, interpolated (python3 stdlib only).

Independent of the characterizer: the deck is written here as plain SPICE text
(PWL sources, .meas lines) and run by the ngspice program (`ngspice -b`, a
.spiceinit with the kit's settings beside it); the Liberty is read with
versatrack/io/liberty.py, the arc and its side inputs come from the Liberty (`when`,
function), and the value is the bilinear interpolation between grid points.

An identity cell (template kind puf, templates/<T>.tcl `cells`: pufsa_x1) has no function and
no ff group: its bit is the sign of its input-referred offset.  Its deck uses a copy of the
extracted subcircuit with an offset source on the sn side's input gate and the added port INJ
(versatrack/io/puf.py inject: the netlist preparation the sign-off's bench uses too, no code of
versatrack/char/); INJ carries -o, +o, -o before the three clock edges (o: the template's
`puf` char_mv, the offset at which the Liberty is characterized; changed in the middle of the
low phases, as the flip-flop branch changes its data), so that the output moves at edges 2 and
3 once each.  Which of the two is the rise is read from the simulated levels of the output
before edge 2, before edge 3 and at the end (each at a rail, each the other's complement, else
the run fails), not assumed.  Beside the delays (CLK 50 % to output 50 %), the arc's
rise_transition and fall_transition are re-simulated (the library's slew thresholds and
derate) and compared under the same rule.  Maximum step: the template's `puf` tmax_ps where it
is below 5 ps (a decision moves with the step).

usage: python3 -m versatrack.checks.resim --template hd --lib LIB.lib [--lib ...] --netdir build/hd/pex [--netlist CELL=PATH]
                [--slew 0.09] [--load 0.02] [--tol 0.10] [--rundir DIR] [--jobs N]
Prints one line per cell and corner: 'ok'/'BAD' cell corner arc sim lib err% (the error
as a fraction of the simulated value), or 'skip' cell corner reason for a cell without a
timing arc; exit 1 if any error exceeds the tolerance, a run fails or no cell was read."""
import argparse
import concurrent.futures as cf
import itertools
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.io import liberty  # noqa: E402
from versatrack.sim import batch  # noqa: E402  (ngspice -b in a worker slot shared with the characterizer)
from versatrack.io.spice import ports  # noqa: E402
from versatrack.io import template  # noqa: E402

SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff"}
# the Liberty table of each re-simulated quantity: delays per output edge, and (identity cells)
# the output's transitions
TABLE = {"rise": "cell_rise", "fall": "cell_fall", "rise_transition": "rise_transition",
         "fall_transition": "fall_transition"}


def kind_of(T, short):
    """The cell's kind in templates/T.tcl `cells` (None for a cell the template does not list)."""
    return {c["name"]: c["kind"] for c in template.cells(T)}.get(short)


def side_for(func, rel, ins, when):
    others = [p for p in ins if p != rel]
    if when:
        lits = liberty.conjunction(when)
        if lits is None:
            raise ValueError("when %s is not a conjunction of literals" % when)
        return {v: int(p) for v, p in lits.items()}
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        if liberty.evaluate(func, dict(env, **{rel: 0})) != liberty.evaluate(func, dict(env, **{rel: 1})):
            return env
    raise ValueError("no sensitizing side values for %s in %s" % (rel, func))


def run_deck(rundir, tag, lines):
    """The `name = value` results of one deck (a missing one is the caller's failure)."""
    return batch.meas(batch.run(rundir, tag, "\n".join(lines) + "\n.end\n", batch.Slots()).out)


def one(job):
    cell_g, lib_g, corner, net, args = job
    name = cell_g.args[0]
    vdd = float(lib_g.attrs["nom_voltage"])
    temp = float(lib_g.attrs["nom_temperature"])
    sec = SECTIONS[corner[:2]]
    def arcs_of(p):
        return [t for t in p.find("timing") if t.attrs.get("timing_type", "combinational") in ("combinational", "rising_edge")]
    outs = [p for p in cell_g.find("pin") if p.attrs.get("direction") == "output" and arcs_of(p)]
    if not outs:
        return (name, corner, "no timing arc", {})
    out = outs[0]
    tm = arcs_of(out)[0]
    rel = tm.attrs["related_pin"]
    ttype = tm.attrs.get("timing_type", "combinational")
    ins = [p.args[0] for p in cell_g.find("pin") if p.attrs.get("direction") == "input"]
    pdk = os.environ["PDK_ROOT"]
    P = ports(net, name)
    netmap = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    s, c = args.slew, args.load
    rf = liberty.full_ramp(lib_g, s)             # ns, 0-100% of the table slew s
    h = 3.0 + 3 * rf + 60 * c                    # ns per half period (c in pF)
    vh = vdd / 2
    puf = ttype == "rising_edge" and kind_of(args.template, name.split("__", 1)[-1]) == "puf"
    step = 5.0                                   # ps: maximum transient step
    conn = " ".join(netmap.get(p, p.lower()) for p in P)
    if puf:
        # the identity cell: a copy with the offset source on the sn side's input gate and the
        # port INJ (versatrack/io/puf.py inject), in this corner's run folder
        from versatrack.io import puf as pufnet
        pv = template.puf(args.template)
        off = float(pv["char_mv"]) * 1e-3
        step = min(step, float(pv["tmax_ps"]))
        folder = os.path.join(args.rundir, corner)
        os.makedirs(folder, exist_ok=True)
        injnet = os.path.join(folder, name + "_inj.spice")
        pufnet.inject(net, name, injnet)
        net, conn, sub = injnet, conn + " inj", name + "_inj"
    else:
        sub = name
    D = ["* resim %s %s" % (name, corner),
         ".lib %s %s" % (os.path.join(pdk, "sky130A/libs.tech/combined/sky130.lib.spice"), sec),
         ".include %s" % os.path.abspath(net),
         ".option method=gear reltol=1e-5",
         ".temp %g" % temp,
         "Xdut %s %s" % (conn, sub),
         "Vvpwr vpwr 0 %g" % vdd, "Vvgnd vgnd 0 0"]
    op = out.args[0].lower()
    for p in cell_g.find("pin"):
        if p.attrs.get("direction") == "output":
            D.append("C%s %s 0 %gp" % (p.args[0].lower(), p.args[0].lower(), c if p is out else 0.0005))
    if ttype == "combinational":
        side = side_for(out.attrs["function"], rel, ins, tm.attrs.get("when"))
        pos = liberty.evaluate(out.attrs["function"], dict(side, **{rel: 1}))
        for p in ins:
            if p == rel:
                t0 = 0.2
                D.append("V%s %s 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" % (p, p.lower(), t0, t0 + rf, vdd, t0 + rf + h, vdd, t0 + 2 * rf + h))
            else:
                D.append("V%s %s 0 DC %g" % (p, p.lower(), vdd if side[p] else 0))
        tstop = 0.2 + 2 * rf + 2 * h
        e1, e2 = ("rise", "fall") if pos else ("fall", "rise")
        D.append(".tran 5p %gn 0 5p" % tstop)
        D.append(".meas tran d_%s trig v(%s) val=%g rise=1 targ v(%s) val=%g %s=1" % (e1, rel.lower(), vh, op, vh, e1))
        D.append(".meas tran d_%s trig v(%s) val=%g fall=1 targ v(%s) val=%g %s=1" % (e2, rel.lower(), vh, op, vh, e2))
    elif puf:
        # clock edges at 1*h, 3*h, 5*h; the offset: -o, then +o before edge 2, then -o before
        # edge 3 (in the middle of the low phases); the output moves at edges 2 and 3.  Every
        # edge starts on the maximum step's grid: at 2 ps an edge starting off it (21.125 ns,
        # hd tt) stopped the run with "timestep too small" at that breakpoint, the same edge
        # at 21.124 or 21.13 ns ran through (the ramps keep their length: the slew is exact)
        def grid(x):
            return round(x * 1e3 / step) * step * 1e-3
        t = [grid(0.2 + h * k) for k in range(6)]
        clk = ["0 0"]
        for k in (1, 3, 5):
            a, b = grid(t[k - 1] + h / 2), grid(t[k] + h / 2)
            clk += ["%.6fn 0 %.6fn %g %.6fn %g %.6fn 0" % (a, a + rf, vdd, b, vdd, b + rf)]
        D.append("V%s %s 0 PWL(%s)" % (rel, rel.lower(), " ".join(clk)))
        D.append("Vinj inj 0 PWL(0 %g %.6fn %g %.6fn %g %.6fn %g %.6fn %g)" % (-off, t[2], -off, t[2] + 0.05, off,
                                                                     t[4], off, t[4] + 0.05, -off))
        for p in ins:
            if p != rel:
                raise ValueError("%s: an identity cell's one input is its clock %s, not %s" % (name, rel, p))
        tstop = t[5] + h
        lo = {e: float(lib_g.attrs["slew_lower_threshold_pct_%s" % e]) / 100 for e in ("rise", "fall")}
        hi = {e: float(lib_g.attrs["slew_upper_threshold_pct_%s" % e]) / 100 for e in ("rise", "fall")}
        D.append(".tran %gp %gn 0 %gp" % (step, tstop, step))
        # the output's level before edge 2, before edge 3 and at the end; both directions
        # measured after edges 2 (k=2) and 3 (k=3): the levels say which is the rise
        for k, at in ((1, t[2]), (2, t[4]), (3, tstop - 0.01)):
            D.append(".meas tran lv%d find v(%s) at=%gn" % (k, op, at))
        for k, tk in ((2, t[2]), (3, t[4])):
            for e in ("rise", "fall"):
                a, b = (lo[e], hi[e]) if e == "rise" else (hi[e], lo[e])
                D.append(".meas tran d_%s%d trig v(%s) val=%g rise=1 td=%gn targ v(%s) val=%g %s=1 td=%gn" % (
                    e, k, rel.lower(), vh, tk, op, vh, e, tk))
                D.append(".meas tran s_%s%d trig v(%s) val=%g %s=1 td=%gn targ v(%s) val=%g %s=1 td=%gn" % (
                    e, k, op, a * vdd, e, tk, op, b * vdd, e, tk))
    elif ttype == "rising_edge":
        ff = cell_g.find("ff")[0].attrs
        data = [p for p in ins if p != rel and p not in ff.get("clear", "") + ff.get("preset", "")]
        clr = re.findall(r"\w+", ff.get("clear", ""))
        first = data[0]
        others = [p for p in data if p != first]
        side = None
        for vals in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, vals))
            if liberty.evaluate(ff["next_state"], dict(env, **{first: 0})) != liberty.evaluate(ff["next_state"], dict(env, **{first: 1})):
                side = env
                break
        hi = 1 if liberty.evaluate(ff["next_state"], dict(side, **{first: 1})) else 0
        inv = out.attrs["function"].strip("()").startswith("IQN")
        # clock edges at 1*h, 3*h, 5*h; data: !X, then X before edge 2, then !X before edge 3
        t = [0.2 + h * k for k in range(6)]
        clk = ["0 0"]
        for k in (1, 3, 5):
            clk += ["%gn 0 %gn %g %gn %g %gn 0" % (t[k - 1] + h / 2, t[k - 1] + h / 2 + rf, vdd, t[k] + h / 2, vdd, t[k] + h / 2 + rf)]
        D.append("V%s %s 0 PWL(%s)" % (rel, rel.lower(), " ".join(clk)))
        dv = (vdd, 0) if hi else (0, vdd)         # (value giving state 1, value giving 0)
        d0, d1 = dv[1], dv[0]
        D.append("V%s %s 0 PWL(0 %g %gn %g %gn %g %gn %g %gn %g)" % (first, first.lower(), d0, t[2], d0, t[2] + 0.05, d1,
                                                                     t[4], d1, t[4] + 0.05, d0))
        for p in ins:
            if p in (rel, first):
                continue
            v = 1 if p in clr else side.get(p, 0)
            D.append("V%s %s 0 DC %g" % (p, p.lower(), vdd if v else 0))
        tstop = t[5] + h
        e2, e3 = ("fall", "rise") if inv else ("rise", "fall")
        D.append(".tran 5p %gn 0 5p" % tstop)
        D.append(".meas tran d_%s trig v(%s) val=%g rise=2 targ v(%s) val=%g %s=1 td=%gn" % (e2, rel.lower(), vh, op, vh, e2, t[2]))
        D.append(".meas tran d_%s trig v(%s) val=%g rise=3 targ v(%s) val=%g %s=1 td=%gn" % (e3, rel.lower(), vh, op, vh, e3, t[4]))
    else:
        return (name, corner, "%s->%s %s: not re-simulated" % (rel, out.args[0], ttype), {})
    vals = run_deck(os.path.join(args.rundir, corner), name, D)
    sims = {}
    if puf:
        # which edge rose: the levels (each at a rail; before edge 3 the complement of before
        # edge 2, at the end that of before edge 3), else every quantity of the arc fails
        lv = [vals.get("lv%d" % k) for k in (1, 2, 3)]
        rails = None if None in lv or any(min(v, vdd - v) > 0.1 * vdd for v in lv) else [int(v > vh) for v in lv]
        follows = rails is not None and rails[1] != rails[0] and rails[2] != rails[1]
        k_rise = {0: 2, 1: 3}.get(rails[0]) if follows else None
        derate = float(lib_g.attrs.get("slew_derate_from_library", 1))
        for e in ("rise", "fall"):
            k = None if k_rise is None else k_rise if e == "rise" else 5 - k_rise
            for key, m, f in ((e, "d_", 1.0), (e + "_transition", "s_", 1.0 / derate)):
                if tm.find(TABLE[key]):
                    v = None if k is None else vals.get("%s%s%d" % (m, e, k))
                    sims[key] = None if v is None else v * 1e9 * f
        if not follows:
            print("resim %s %s: the output %s does not follow the offset's sign -o, +o, -o (levels %s V)" % (
                name, corner, out.args[0], ", ".join("-" if v is None else "%.3f" % v for v in lv)), flush=True)
    else:
        for e in ("rise", "fall"):
            if tm.find("cell_" + e):
                sim = vals.get("d_" + e)
                sims[e] = None if sim is None else sim * 1e9
    label = "%s->%s%s" % (rel, out.args[0], " when " + tm.attrs["when"] if "when" in tm.attrs else "")
    if puf:
        label += " offset +-%g mV" % (1e3 * off)
    return (name, corner, label, dict(pin=out.args[0], sims=sims, slew=s, load=c))


def arc_of(cell_g, pin):
    """The arc re-simulated on an output pin: its first combinational or rising_edge group."""
    p = cell_g.find("pin", pin)[0]
    return [t for t in p.find("timing")
            if t.attrs.get("timing_type", "combinational") in ("combinational", "rising_edge")][0]


def compare(lib_path, results, tol):
    """The comparison of simulated delays with a Liberty file, read from disk: the arc's
    cell_rise / cell_fall interpolated at the simulated (slew, load).  -> {(cell, corner):
    (ok, [(edge, sim, lib, err)])} for the results of that file's corner."""
    lg = liberty.parse(open(lib_path).read())
    corner = lg.args[0].split("__", 1)[1]
    out = {}
    for name, rc, label, r in results:
        if rc != corner or not r.get("sims"):
            continue
        cg = lg.find("cell", name)
        if not cg:
            out[(name, rc)] = (False, [("cell missing from %s" % lib_path, None, None, None)])
            continue
        tm = arc_of(cg[0], r["pin"])
        ok, parts = True, []
        for e, sim in r["sims"].items():
            lib = liberty.interp(liberty.table(tm.find(TABLE[e])[0]), r["slew"], r["load"])
            if sim is None:
                ok = False
                parts.append((e, None, lib, None))
                continue
            # the simulated value is the reference: of the Liberty value, a table 11 %
            # too large would pass while one 9.1 % too small fails
            err = abs(sim - lib) / abs(sim) if sim else float("inf")
            ok &= err <= tol
            parts.append((e, sim, lib, err))
        out[(name, rc)] = (ok, parts)
    return out


def plant_copy(lib_path, cell, pin, edit, dst, what="an edited delay table", tables=("cell_rise", "cell_fall")):
    """A copy of the Liberty file with the re-simulated arc of cell/pin edited: edit(rise
    values text, fall values text) -> (new rise, new fall), of the TABLES (the delays, or
    rise_transition and fall_transition); its first line says that it is a deliberate test
    fault (WHAT) and of which file."""
    from versatrack.io import libtext
    text = open(lib_path).read()
    a, b = libtext.pin_span(text, cell, pin)
    pos = a
    while True:
        ta, tb = libtext.span(text[:b], pos, r"timing \(\)\s*\{")
        m = re.search(r"timing_type\s*:\s*(\w+)", text[ta:tb])
        if m is None or m.group(1) in ("combinational", "rising_edge"):
            break
        pos = tb
    spans = {}
    for e, tab in zip(("rise", "fall"), tables):
        ga, gb = libtext.span(text[:tb], ta, r"%s \([^)]*\)\s*\{" % tab)
        v = re.compile(r"values \(([^;]*)\);", re.S).search(text, ga, gb)
        spans[e] = (v.start(1), v.end(1))
    r, f = edit(text[slice(*spans["rise"])], text[slice(*spans["fall"])])
    (ra, rb), (fa, fb) = spans["rise"], spans["fall"]
    first, second = sorted([(ra, rb, r), (fa, fb, f)])
    new = text[:first[0]] + first[2] + text[first[1]:second[0]] + second[2] + text[second[1]:]
    new = "/* deliberate test fault (versatrack/checks/resim.py plants): a copy of %s with %s of %s %s */\n%s" % (
        lib_path, what, cell, pin, new)
    with open(dst, "w") as fh:
        fh.write(new)


def scale(values, k):
    return re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: "%.9g" % (float(n.group(0)) * k), values)


def plants(libs, results, tol, seed, folder):
    """Per Liberty file: one seeded cell's re-simulated cell_rise table scaled so that the
    interpolated value is the simulated one x1.11 and x0.89 (must fail, that cell alone),
    x1.09 and x0.91 (must pass); one cell's cell_rise and cell_fall exchanged (must fail);
    where transitions are re-simulated (identity cells), one seeded arc's rise_transition
    table scaled the same way (x1.11, x0.89 must fail, x1.09, x0.91 pass).
    Each copy goes through compare(), the reader and comparison of the real check."""
    import random
    os.makedirs(folder, exist_ok=True)
    bad = 0
    for path in libs:
        corner = liberty.parse(open(path).read()).args[0].split("__", 1)[1]
        base = compare(path, results, tol)
        mine = [r for r in results if r[1] == corner and r[3].get("sims")
                and all(v is not None for v in r[3]["sims"].values()) and base[(r[0], r[1])][0]]
        rng = random.Random("%s:%s" % (seed, corner))
        if not mine:
            print("BAD plant %s: no re-simulated arc that passes to plant into" % corner)
            bad += 1
            continue
        name, _, label, r = mine[rng.randrange(len(mine))]
        sim = r["sims"]["rise"]
        lib = [p for p in base[(name, corner)][1] if p[0] == "rise"][0][2]
        for f, must_fail in ((1.11, True), (0.89, True), (1.09, False), (0.91, False)):
            dst = os.path.join(folder, "%s_x%g.lib" % (corner, f))
            plant_copy(path, name, r["pin"], lambda rv, fv, k=f * sim / lib: (scale(rv, k), fv), dst,
                       "cell_rise x%.4f" % (f * sim / lib))
            got = compare(dst, results, tol)
            failed = sorted(k[0] for k, v in got.items() if not v[0])
            good = failed == [name] if must_fail else not failed
            val = [p for p in got[(name, corner)][1] if p[0] == "rise"][0]
            bad += not good
            print("%s plant %s %s %s cell_rise x%.4f (lib %.4f = sim %.4f x%g, err %.1f%%): must %s, %s" % (
                "ok " if good else "BAD", corner, name, label, f * sim / lib, val[2], sim, f, 100 * val[3],
                "fail" if must_fail else "pass", "fails on %s" % ",".join(failed) if failed else "passes"))
        # rise and fall exchanged, on a cell whose two delays differ beyond the tolerance
        swap = [x for x in mine if "fall" in x[3]["sims"] and
                abs(x[3]["sims"]["rise"] - x[3]["sims"]["fall"]) > 2.5 * tol * max(x[3]["sims"]["rise"], x[3]["sims"]["fall"])]
        if not swap:
            print("BAD plant %s: no re-simulated arc whose rise and fall differ beyond %g %%" % (corner, 250 * tol))
            bad += 1
            continue
        name, _, label, r = swap[rng.randrange(len(swap))]
        dst = os.path.join(folder, "%s_swap.lib" % corner)
        plant_copy(path, name, r["pin"], lambda rv, fv: (fv, rv), dst, "cell_rise and cell_fall exchanged")
        got = compare(dst, results, tol)
        failed = sorted(k[0] for k, v in got.items() if not v[0])
        good = failed == [name]
        bad += not good
        print("%s plant %s %s %s cell_rise and cell_fall exchanged (sim rise %.4f fall %.4f): must fail, %s" % (
            "ok " if good else "BAD", corner, name, label, r["sims"]["rise"], r["sims"]["fall"],
            "fails on %s" % ",".join(failed) if failed else "passes"))
        # the re-simulated transitions (identity cells): one seeded arc's rise_transition table
        # scaled as the delay above, through the same comparison
        trans = [x for x in mine if "rise_transition" in x[3]["sims"]]
        if any(k == "rise_transition" for r in results if r[1] == corner for k in r[3].get("sims", {})) and not trans:
            print("BAD plant %s: no re-simulated transition that passes to plant into" % corner)
            bad += 1
        if trans:
            name, _, label, r = trans[rng.randrange(len(trans))]
            sim = r["sims"]["rise_transition"]
            lib = [p for p in base[(name, corner)][1] if p[0] == "rise_transition"][0][2]
            for f, must_fail in ((1.11, True), (0.89, True), (1.09, False), (0.91, False)):
                dst = os.path.join(folder, "%s_trans_x%g.lib" % (corner, f))
                plant_copy(path, name, r["pin"], lambda rv, fv, k=f * sim / lib: (scale(rv, k), fv), dst,
                           "rise_transition x%.4f" % (f * sim / lib), ("rise_transition", "fall_transition"))
                got = compare(dst, results, tol)
                failed = sorted(k[0] for k, v in got.items() if not v[0])
                good = failed == [name] if must_fail else not failed
                val = [p for p in got[(name, corner)][1] if p[0] == "rise_transition"][0]
                bad += not good
                print("%s plant %s %s %s rise_transition x%.4f (lib %.4f = sim %.4f x%g, err %.1f%%): must %s, %s" % (
                    "ok " if good else "BAD", corner, name, label, f * sim / lib, val[2], sim, f, 100 * val[3],
                    "fail" if must_fail else "pass", "fails on %s" % ",".join(failed) if failed else "passes"))
    return bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--template", default="hd")
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--netdir")
    ap.add_argument("--netlist", action="append", default=[])
    ap.add_argument("--slew", type=float, default=0.09)
    ap.add_argument("--load", type=float, default=0.02)
    ap.add_argument("--tol", type=float, default=0.10)
    ap.add_argument("--rundir", required=True, help="run folder of this check (one per worker below it)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--cells", help="only these cells (short names)")
    ap.add_argument("--plants", metavar="SEED", help="also plant just-past and just-inside copies (seeded)")
    a = ap.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("resim: PDK_ROOT is not set (the model library is read from $PDK_ROOT/sky130A)")
    T = a.template
    netdir = a.netdir or os.path.join(REPO, "build", T, "pex")
    nl = dict(x.split("=", 1) for x in a.netlist)
    jobs = []
    for path in a.lib:
        lg = liberty.parse(open(path).read())
        corner = lg.args[0].split("__", 1)[1]
        for cg in lg.find("cell"):
            short = cg.args[0].split("__", 1)[1]
            if a.cells and short not in a.cells.split():
                continue
            net = nl.get(short, os.path.join(netdir, cg.args[0] + ".spice"))
            jobs.append((cg, lg, corner, net, a))
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(one, jobs))
    worst, bad = 0.0, 0
    for path in a.lib:
        for (name, corner), (ok, parts) in sorted(compare(path, results, a.tol).items()):
            label = [r[2] for r in results if r[0] == name and r[1] == corner][0]
            txt = []
            for e, sim, lib, err in parts:
                if sim is None:
                    txt.append("%s sim=FAILED lib=%s" % (e, "%.4f" % lib if lib is not None else "-"))
                else:
                    worst = max(worst, err)
                    txt.append("%s sim=%.4f lib=%.4f err=%.1f%%" % (e, sim, lib, 100 * err))
            bad += not ok
            print("%s %s %s %s slew %.3f ns load %.1f fF: %s" % ("ok " if ok else "BAD", name, corner, label,
                                                               a.slew, 1000 * a.load, "; ".join(txt)))
    for name, corner, label, r in results:
        if not r.get("sims"):
            print("skip %s %s %s" % (name, corner, label))
    if a.plants is not None:
        bad += plants(a.lib, results, a.tol, a.plants, os.path.join(a.rundir, "plants"))
    print("resim worst error %.2f%% of the simulated value (tolerance %.0f%%), %d bad, %d cell-corner(s) read"
          % (100 * worst, 100 * a.tol, bad, len(jobs)))
    return 1 if bad or not jobs else 0


if __name__ == "__main__":
    sys.exit(main())
