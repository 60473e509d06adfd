#!/bin/bash
# Which `when` group of a setup/hold arc OpenSTA applies (measured, not assumed): two
# saffscan_x1 in a row, launch Q to the capture flip-flop's D (and to its SCE), the other pins of
# the capture flip-flop set by set_case_analysis, held by the library's tie cells, or left free.  OpenSTA's "library setup time" /
# "library hold time" of each check is compared with every group of that pin in the Liberty,
# interpolated here (versatrack/io/liberty.py) at the slews OpenSTA reports, and with the rule:
#   a `when` group is used unless its condition is false under the case analysis; the group
#   without `when` is used unless some `when` is true; of the groups used, the largest value.
# Run on the Liberty itself and on planted copies (first line a comment saying so) in which one
# group is made unique: the last `when` group +0.5 ns, the group without `when` +0.5 ns, the
# first `when` group -0.5 ns (setup and hold alike).  One PASS/FAIL line per check and edge,
# closing line "sta_when: N passed, N failed"; exit 1 on a FAIL.  A few seconds (sta runs of
# about 0.05 s each).
# usage: tests/sta_when.sh [T] [LIBERTY] [WORKDIR]     (default hd, views/T's tt file, build/T/sta_when)
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=${1:-hd}
LIBF=${2:-$(ls $ROOT/views/$T/vtr_${T}__tt_*.lib 2>/dev/null | head -1)}
W=${3:-$ROOT/build/$T/sta_when}
mkdir -p "$W"
if [ -z "$LIBF" ] || [ ! -s "$LIBF" ]; then echo "FAIL  no Liberty file for $T"; echo "sta_when: 0 passed, 1 failed"; exit 1; fi
command -v sta >/dev/null || { echo "FAIL  no sta on PATH"; echo "sta_when: 0 passed, 1 failed"; exit 1; }
python3 - "$ROOT" "$T" "$LIBF" "$W" <<'PY'
import itertools, os, re, subprocess, sys
ROOT, T, LIBF, W = sys.argv[1:5]
from versatrack.io import liberty  # noqa: E402

CELL = "vtr_%s__saffscan_x1" % T
CLK_SLEW = 0.2          # ns, set_clock_transition: inside the tables' index (0.01 .. 1.5)
DELTA = 0.5             # ns, the planted shift that makes one group's value unique
TOL = 2e-6              # ns: -digits 6 printing and float interpolation
CHECKS = (("setup", "max", "setup_rising"), ("hold", "min", "hold_rising"))
counts = [0, 0]
# observations that contradict two simpler readings of the groups: OpenSTA always takes the
# group without `when`; OpenSTA takes the largest of all groups whatever the case analysis
ruled_out = {"the group without `when` always": 0, "the largest of all groups always": 0}


def alternatives(got, val):
    if abs(got - val[None]) > TOL:
        ruled_out["the group without `when` always"] += 1
    if abs(got - max(val.values())) > TOL:
        ruled_out["the largest of all groups always"] += 1


def say(ok, text):
    counts[0 if ok else 1] += 1
    print("%s  %s" % ("PASS" if ok else "FAIL", text), flush=True)


def span(text, start, head):
    m = re.compile(head).search(text, start)
    if m is None:
        raise ValueError("no %r" % head)
    i = text.index("{", m.end() - 1)
    d = 0
    for k in range(i, len(text)):
        d += {"{": 1, "}": -1}.get(text[k], 0)
        if d == 0:
            return m.start(), k + 1
    raise ValueError("unbalanced %r" % head)


def group_spans(text, cell, pin, ttype):
    """{when or None: (start, end)} of the pin's timing groups of ttype."""
    c0, c1 = span(text, 0, r'cell \("%s"\)\s*\{' % cell)
    p0, p1 = span(text[:c1], c0, r'pin \("%s"\)\s*\{' % pin)
    out, pos = {}, p0 + 1
    while True:
        try:
            a, b = span(text[:p1], pos, r"timing \(\)\s*\{")
        except ValueError:
            return out
        body = text[a:b]
        if re.search(r"timing_type\s*:\s*%s\s*;" % ttype, body):
            m = re.search(r'\bwhen\s*:\s*"([^"]*)"', body)
            out[m.group(1) if m else None] = (a, b)
        pos = b


def shifted(text, a, b, delta):
    """text with every number of the values of the timing group text[a:b] moved by delta."""
    body = text[a:b]

    def vals(m):
        return re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda x: "%.6f" % (float(x.group()) + delta), m.group(0))
    body = re.sub(r"values \([^;]*\);", vals, body)
    return text[:a] + body + text[b:]


def lits_of(w):
    """{pin: 0/1} of a `when` (a conjunction of literals)."""
    return {v: int(p) for v, p in liberty.conjunction(w).items()}


def netlist(capture, ties=None):
    """Two flip-flops; launch Q drives the capture flip-flop's pin `capture`; every other pin
    of the capture flip-flop has a port of its own, or (ties {pin: level}) the library's
    tielo / tiehi cell."""
    ins = ["clk", "d1", "scd1", "sce1", "rst1"]
    conn = {}
    ties = ties or {}
    for p in ("D", "SCD", "SCE", "RESET_B"):
        if p == capture:
            conn[p] = "n1"
        elif p in ties:
            conn[p] = "hi" if ties[p] else "lo"
        else:
            conn[p] = "c_" + p.lower()
            ins.append(conn[p])
    v = ["module top (%s, q);" % ", ".join(ins), "  input %s;" % ", ".join(ins), "  output q;",
         "  wire n1, qn1, qn2, lo, hi;",
         "  vtr_%s__tielo t0 (.LO(lo));" % T, "  vtr_%s__tiehi t1 (.HI(hi));" % T,
         "  %s ff1 (.CLK(clk), .D(d1), .SCD(scd1), .SCE(sce1), .RESET_B(rst1), .Q(n1), .Q_N(qn1));" % CELL,
         "  %s ff2 (.CLK(clk), %s, .Q(q), .Q_N(qn2));" % (CELL, ", ".join(".%s(%s)" % kv for kv in conn.items())),
         "endmodule"]
    path = os.path.join(W, "top_%s%s.v" % (capture, "_tied" if ties else ""))
    open(path, "w").write("\n".join(v) + "\n")
    return path, conn


def run_sta(lib, vpath, conn, capture, case):
    tcl = ["read_liberty %s" % lib, "read_verilog %s" % vpath, "link_design top",
           "create_clock -name clk -period 10 [get_ports clk]",
           "set_clock_transition %g [get_clocks clk]" % CLK_SLEW,
           "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
           "set_output_delay 0 -clock clk [all_outputs]",
           "set_input_transition 0.2 [all_inputs]"]
    for p, v in sorted(case.items()):
        tcl.append("set_case_analysis %d [get_ports %s]" % (v, conn[p]))
    for name, pd, _ in CHECKS:
        for edge in ("rise", "fall"):
            tcl.append('puts "== %s %s"' % (name, edge))
            tcl.append("report_checks -path_delay %s -%s_to [get_pins ff2/%s] -format full_clock_expanded "
                       "-fields {slew} -digits 6" % (pd, edge, capture))
    f = os.path.join(W, "run.tcl")
    open(f, "w").write("\n".join(tcl) + "\n")
    out = subprocess.run(["sta", "-no_init", "-exit", f], capture_output=True, text=True).stdout
    res = {}
    for blk in out.split("== ")[1:]:
        name, edge = blk.split()[:2]
        m = re.search(r"(?m)^\s+(-?[\d.]+)\s+[-\d.]+\s+library %s time" % name, blk)
        s = re.search(r"(?m)^\s+([\d.]+)\s+[-\d.]+\s+[-\d.]+ [v^] ff2/%s " % capture, blk)
        c = re.search(r"(?m)^\s+([\d.]+)\s+[-\d.]+\s+[-\d.]+\s+clock clk \(rise edge\)", blk)
        if m and s and c:
            val = float(m.group(1))
            res[(name, edge)] = (-val if name == "setup" else val, float(s.group(1)), float(c.group(1)))
    return res, out


text = open(LIBF).read()
lg = liberty.parse(text)
cg = lg.find("cell", CELL)
if not cg:
    say(False, "%s has no %s" % (LIBF, CELL))
    print("sta_when: %d passed, %d failed" % tuple(counts))
    sys.exit(1)
print("sta_when: %s, %s; clock transition %g ns; rule: a `when` group is used unless false under the case "
      "analysis, the group without `when` unless a `when` is true; the largest of those used" % (
          os.path.relpath(LIBF, ROOT), CELL, CLK_SLEW))
for capture in ("D", "SCE"):
    vpath, conn = netlist(capture)
    whens = {}
    for _, _, tt in CHECKS:
        whens[tt] = list(group_spans(text, CELL, capture, tt))
    order = whens["setup_rising"]
    conds = [w for w in order if w is not None]
    if None not in order or len(conds) < 2 or whens["hold_rising"] != order:
        say(False, "%s/%s: setup/hold groups %s, wanted one without `when` and two or more with" % (CELL, capture, order))
        continue
    # planted copies: one group's setup and hold tables moved, its value unique
    copies = [("as written", None, 0.0, LIBF)]
    for what, w, d in (("last `when` group +%g ns" % DELTA, conds[-1], DELTA),
                       ("group without `when` +%g ns" % DELTA, None, DELTA),
                       ("first `when` group -%g ns" % DELTA, conds[0], -DELTA)):
        t = text
        for _, _, tt in CHECKS:
            a, b = group_spans(t, CELL, capture, tt)[w]
            t = shifted(t, a, b, d)
        path = os.path.join(W, "plant_%s_%d.lib" % (capture, len(copies)))
        open(path, "w").write("/* deliberate test fault (tests/sta_when.sh): a copy of %s with %s/%s setup and hold %s "
                              "(when %s); not a library */\n" % (os.path.basename(LIBF), CELL, capture, what,
                                                                 '"%s"' % w if w else "none") + t)
        copies.append((what, w, d, path))
    # case analysis: none; each `when` state; the first literal of the first state alone
    # (the others unknown); a state in which every `when` is false
    parsed = {w: liberty.parse_bool(w) for w in conds}
    lits = [lits_of(w) for w in conds]
    names = sorted(set().union(*[set(x) for x in lits]))
    cases = [("no case analysis", {}, None)]
    cases += [("case %s" % w, l, None) for w, l in zip(conds, lits)]
    # the first state held by tie cells instead (OpenSTA propagates their constant functions)
    cases.append(("tie cells %s" % conds[0], lits[0], netlist(capture, lits[0])))
    first = dict([next(iter(lits[0].items()))])
    cases.append(("case %s only" % "&".join(("" if v else "!") + k for k, v in first.items()), first, None))
    # (the pins next_state does not read, RESET_B, kept at their level: the pin does not decide
    # next_state there)
    nsv = liberty.bvars(liberty.parse_bool(cg[0].find("ff")[0].attrs["next_state"]))
    fixed = {k: v for k, v in lits[0].items() if k not in nsv}
    free = [k for k in names if k not in fixed]
    for bits in itertools.product((0, 1), repeat=len(free)):
        env = dict(fixed, **dict(zip(free, bits)))
        if all(liberty.tri(e, env) is False for e in parsed.values()):
            cases.append(("case %s (every `when` false)" % "&".join(("" if env[k] else "!") + k for k in names), env, None))
            break
    else:
        say(False, "%s/%s: no state with %s in which every `when` is false" % (CELL, capture, fixed))
    for what, pw, d, lib in copies:
        lcg = liberty.parse(open(lib).read()).find("cell", CELL)[0]
        for cname, case, tied in cases:
            if tied:
                res, log = run_sta(lib, tied[0], tied[1], capture, {})
            else:
                res, log = run_sta(lib, vpath, conn, capture, case)
            env = {k: bool(v) for k, v in case.items()}
            for name, _, tt in CHECKS:
                gs = {g.attrs.get("when"): g for g in lcg.find("pin", capture)[0].find("timing")
                      if g.attrs.get("timing_type") == tt}
                true = [w for w in conds if liberty.tri(parsed[w], env) is True]
                used = [w for w in conds if liberty.tri(parsed[w], env) is not False] + ([] if true else [None])
                for edge in ("rise", "fall"):
                    if (name, edge) not in res:
                        say(False, "%s %s %s %s, %s: no %s check reported" % (capture, name, edge, what, cname, name))
                        continue
                    got, pslew, cslew = res[(name, edge)]
                    val = {w: liberty.interp(liberty.table(g.find(edge + "_constraint")[0]), cslew, pslew)
                           for w, g in gs.items()}
                    want = max(val[w] for w in used)
                    alternatives(got, val)
                    same = [w for w in val if abs(val[w] - got) <= TOL]
                    lab = lambda w: 'when "%s"' % w if w else "no when"   # noqa: E731
                    say(abs(got - want) <= TOL, "%s/%s %s %s (%s), %s: OpenSTA %.6f ns at CLK %.4f, %s %.4f ns = %s; "
                        "the rule: %s %.6f (groups: %s)" % (
                            CELL.split("__")[-1], capture, name, edge, what, cname, got, cslew, capture, pslew,
                            " = ".join(lab(w) for w in same) or "no group", "max of " + ", ".join(lab(w) for w in used),
                            want, ", ".join("%s %.6f" % (lab(w), v) for w, v in val.items())))

# ---- a delay arc: the clear arc RESET_B -> Q (timing_type clear, `when` CLK / !CLK beside the
# group without `when`), a path from an input port through RESET_B to Q (OpenSTA times clear
# arcs only with sta_preset_clear_arcs_enabled)
def clear_run(lib, case):
    v = os.path.join(W, "top_clear.v")
    open(v, "w").write("module top (clk, d, scd, sce, rst, q);\n  input clk, d, scd, sce, rst;\n  output q;\n"
                       "  wire qn;\n  %s ff2 (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .RESET_B(rst), .Q(q), .Q_N(qn));\n"
                       "endmodule\n" % CELL)
    tcl = ["set sta_preset_clear_arcs_enabled 1", "read_liberty %s" % lib, "read_verilog %s" % v,
           "link_design top", "create_clock -name vclk -period 10",
           "set_input_delay 0 -clock vclk [get_ports rst]", "set_output_delay 0 -clock vclk [get_ports q]",
           "set_input_transition 0.2 [all_inputs]", "set_load 0.01 [get_ports q]"]
    tcl += ["set_case_analysis %d [get_ports %s]" % (lv, p.lower()) for p, lv in sorted(case.items())]
    tcl.append("report_checks -from [get_ports rst] -to [get_ports q] -fields {slew cap} -digits 6")
    f = os.path.join(W, "clear.tcl")
    open(f, "w").write("\n".join(tcl) + "\n")
    out = subprocess.run(["sta", "-no_init", "-exit", f], capture_output=True, text=True).stdout
    s = re.search(r"(?m)^\s+[\d.]+\s+([\d.]+)\s+[-\d.]+\s+[-\d.]+ v rst \(in\)", out)
    q = re.search(r"(?m)^\s+([\d.]+)\s+[\d.]+\s+([-\d.]+)\s+[-\d.]+ v ff2/Q ", out)
    return (float(s.group(1)), float(q.group(1)), float(q.group(2))) if s and q else None


sp = group_spans(text, CELL, "Q", "clear")
cw = [w for w in sp if w is not None]
if None not in sp or len(cw) < 2:
    say(False, "%s/Q: clear groups %s, wanted one without `when` and two or more with" % (CELL, list(sp)))
else:
    tmpl = {g.args[0]: g for g in lg.groups if g.kind == "lu_table_template"}
    copies = [("as written", LIBF)]
    for what, w, d in (("when \"%s\" +%g ns" % (cw[0], DELTA), cw[0], DELTA), ("group without `when` +%g ns" % DELTA, None, DELTA),
                       ("when \"%s\" -%g ns" % (cw[-1], DELTA), cw[-1], -DELTA)):
        a, b = group_spans(text, CELL, "Q", "clear")[w]
        path = os.path.join(W, "plant_clear_%d.lib" % len(copies))
        open(path, "w").write("/* deliberate test fault (tests/sta_when.sh): a copy of %s with %s/Q clear arc %s; "
                              "not a library */\n" % (os.path.basename(LIBF), CELL, what) + shifted(text, a, b, d))
        copies.append((what, path))
    cparsed = {w: liberty.parse_bool(w) for w in cw}
    ccases = [("no case analysis", {})] + [("case %s" % w, lits_of(w)) for w in cw]
    for what, lib in copies:
        lcg = liberty.parse(open(lib).read()).find("cell", CELL)[0]
        gs = {g.attrs.get("when"): g for g in lcg.find("pin", "Q")[0].find("timing") if g.attrs.get("timing_type") == "clear"}
        for cname, case in ccases:
            r = clear_run(lib, case)
            if r is None:
                say(False, "Q clear (%s), %s: no path RESET_B -> Q reported" % (what, cname))
                continue
            slew, cap, got = r
            val = {}
            for w, g in gs.items():
                tg = g.find("cell_fall")[0]
                v1 = tmpl[tg.args[0]].attrs.get("variable_1")
                x, y = (slew, cap) if v1 == "input_net_transition" else (cap, slew)
                val[w] = liberty.interp(liberty.table(tg), x, y)
            env = {k: bool(v) for k, v in case.items()}
            true = [w for w in cw if liberty.tri(cparsed[w], env) is True]
            used = [w for w in cw if liberty.tri(cparsed[w], env) is not False] + ([] if true else [None])
            want = max(val[w] for w in used)
            lab = lambda w: 'when "%s"' % w if w else "no when"   # noqa: E731
            alternatives(got, val)
            same = [w for w in val if abs(val[w] - got) <= TOL]
            say(abs(got - want) <= TOL, "%s/Q clear cell_fall (%s), %s: OpenSTA %.6f ns at RESET_B %.4f ns, %.4f pF = %s; "
                "the rule: max of %s %.6f (groups: %s)" % (
                    CELL.split("__")[-1], what, cname, got, slew, cap, " = ".join(lab(w) for w in same) or "no group",
                    ", ".join(lab(w) for w in used), want, ", ".join("%s %.6f" % (lab(w), v) for w, v in val.items())))
# the measurement must tell the rule from the simpler readings, or the PASS lines above prove nothing
for alt, n in ruled_out.items():
    say(n > 0, "%d checks contradict the reading \"%s\"" % (n, alt))
print("sta_when: %d passed, %d failed" % tuple(counts))
sys.exit(1 if counts[1] else 0)
PY
