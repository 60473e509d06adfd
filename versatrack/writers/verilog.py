#!/usr/bin/env python3
"""Verilog views of a library (python3 stdlib only).

usage: python3 -m versatrack.writers.verilog --template hd --cells "..." --lib LIB.lib --out LIB.v --blackbox LIB_blackbox.v
                  [--info DIR] [--model CELL=PATH]

LIB.v: for every cell a module vtr_T__CELL with the kit's port order (inputs,
power pins under `ifdef USE_POWER_PINS`, outputs), whose function is the
model models/CELL.v (kept as module vtr_T__CELL__func) and whose specify block
has one path per Liberty timing arc: combinational arcs as (A +=> Y) / (A -=> Y),
conditional arcs as if (COND) ..., edge arcs as (posedge CLK => (Q +: D)),
clear arcs as (negedge RESET_B => (Q +: 1'b0)), setup/hold as $setuphold and
recovery/removal as $recrem.  Path delays are the Liberty values (first
corner given, ns) at the table point nearest 0.053 ns slew and 3.7 fF load.
Physical cells (tap, fill, decap) have only power ports.
LIB_blackbox.v: the same modules with ports only, marked (* blackbox *)."""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.writers import write_lines  # noqa: E402
from versatrack.io import template  # noqa: E402
from versatrack.io import liberty  # noqa: E402

SUP_ORDER = ("VGND", "VNB", "VPB", "VPWR")


def ports_of(info):
    ins = [p for p in info["signals"] if info["pins"][p] == "input"]
    outs = [p for p in info["signals"] if info["pins"][p] == "output"]
    return ins, [s for s in SUP_ORDER if s in info["supplies"]], outs


def header(name, ins, sups, outs, blackbox):
    L = []
    if blackbox:
        L.append("(* blackbox *)")
    sig = ins + outs
    L.append("module %s (" % name)
    items = ["  input  %s" % p for p in ins] + ["  output %s" % p for p in outs]
    if sups:
        L.append(",\n".join(items) + ("\n`ifdef USE_POWER_PINS\n  ," if sig else "`ifdef USE_POWER_PINS\n  ")
                 + ",\n  ".join("inout %s" % s for s in sups) + "\n`endif")
    else:
        L.append(",\n".join(items))
    L.append(");")
    return L


def val(tab_group, slew=0.053, load=0.0037):
    i1, i2, v = liberty.table(tab_group)
    a = min(range(len(i1)), key=lambda k: abs(i1[k] - slew))
    b = min(range(len(i2)), key=lambda k: abs(i2[k] - load)) if i2 else 0
    x = v[a][b] if i2 else v[a]
    return "%.4f" % x


def specify(cell_g):
    """specify lines from the Liberty cell group."""
    S = []
    ff = cell_g.find("ff")
    dsrc = "1'bx"
    if ff:
        m = re.search(r"\w+", ff[0].attrs.get("next_state", ""))
        dsrc = m.group(0) if m else dsrc
    for pin in cell_g.find("pin"):
        p = pin.args[0]
        for tm in pin.find("timing"):
            rel = tm.attrs["related_pin"]
            tt = tm.attrs.get("timing_type", "combinational")
            sense = tm.attrs.get("timing_sense", "non_unate")
            cr = tm.find("cell_rise")
            cf = tm.find("cell_fall")
            r = val(cr[0]) if cr else None
            f = val(cf[0]) if cf else None
            dl = "(%s, %s)" % (r or f, f or r)
            cond = tm.attrs.get("when")
            pre = "if (%s) " % cond.replace("&", " && ") if cond else ""
            if tt == "combinational":
                pol = {"positive_unate": "+", "negative_unate": "-"}.get(sense, "")
                S.append("    %s(%s %s=> %s) = %s;" % (pre, rel, pol, p, dl))
            elif tt in ("rising_edge", "falling_edge"):
                e = "posedge" if tt == "rising_edge" else "negedge"
                S.append("    (%s %s => (%s : %s)) = %s;" % (e, rel, p, dsrc, dl))
            elif tt in ("clear", "preset"):
                # a clear arc per clock state (`when`) and the worst of them unconditioned
                S.append("    %s(%s %s => (%s : %s)) = %s;" % (pre, "negedge" if sense == "positive_unate" else "negedge",
                                                         rel, p, rel, dl))
            elif tt.startswith(("setup", "hold")):
                pass  # paired below
        # constraints of this input pin
        # the constraint groups of each type (with per-state groups, `when`, the worst of
        # every group: the unconditioned one, which holds it)
        cons = {}
        for tm in pin.find("timing"):
            if tm.attrs.get("timing_type", "").startswith(("setup", "hold", "recovery", "removal")):
                cons.setdefault(tm.attrs["timing_type"], []).append(tm)
        for a_, b_, task in (("setup_rising", "hold_rising", "$setuphold"),
                             ("recovery_rising", "removal_rising", "$recrem")):
            if a_ in cons and b_ in cons:
                def worst(tms):
                    vs = []
                    for tm in tms:
                        for k in ("rise_constraint", "fall_constraint"):
                            for g in tm.find(k):
                                i1, i2, v = liberty.table(g)
                                vs.append(max(max(r) for r in v))
                    return "%.4f" % max(vs)
                clk = cons[a_][0].attrs["related_pin"]
                if task == "$setuphold":
                    S.append("    $setuphold(posedge %s, %s, %s, %s, notifier);" % (clk, p, worst(cons[a_]), worst(cons[b_])))
                else:
                    S.append("    $recrem(posedge %s, posedge %s, %s, %s, notifier);" % (p, clk, worst(cons[a_]), worst(cons[b_])))
        # minimum pulse widths: the Liberty value at the fastest slew (the pin's own
        # requirement; at slower slews the tables give the ramp itself)
        for tm in pin.find("timing"):
            if tm.attrs.get("timing_type") != "min_pulse_width":
                continue
            for k, e in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                for g in tm.find(k):
                    S.append("    $width(%s %s, %.4f, 0, notifier);" % (e, p, liberty.table(g)[2][0]))
    return S


def func_module(model, cell, newname):
    txt = open(model).read()
    txt = re.sub(r"\bmodule\s+%s\b" % re.escape(cell), "module " + newname, txt, count=1)
    return txt.strip()


def main():
    ap = template.parser("lib", "out", "blackbox", optional=("info",))
    ap.add_argument("--model", action="append", default=[])
    a = template.parse(ap)
    T = a.template
    infodir = a.info or os.path.join(REPO, "build", T, "char", "run")
    models = dict(m.split("=", 1) for m in a.model)
    lib = liberty.parse(open(a.lib).read())
    V = ["// versatrack library vtr_%s: functional models with specify blocks (delays: %s, ns)." % (T, lib.args[0]),
         "// Generated by vgen/verilog.py from models/<cell>.v and the Liberty; do not edit.",
         "`timescale 1ns / 1ps", ""]
    B = ["// versatrack library vtr_%s: black boxes (ports only). Generated by vgen/verilog.py." % T, ""]
    for cell in a.cells.split():
        info = json.load(open(os.path.join(infodir, cell + ".info.json")))
        name = info["name"]
        ins, sups, outs = ports_of(info)
        B += header(name, ins, sups, outs, True) + ["endmodule", ""]
        if info["kind"] == "physical":
            V += header(name, ins, sups, outs, False) + ["endmodule", ""]
            continue
        model = models.get(cell, os.path.join(REPO, "models", cell + ".v"))
        V.append(func_module(model, cell, name + "__func"))
        V.append("")
        V += header(name, ins, sups, outs, False)
        V.append("  %s__func func (%s);" % (name, ", ".join(".%s(%s)" % (p, p) for p in ins + outs)))
        cg = lib.find("cell", name)
        if not cg:
            raise SystemExit("verilog: %s not in %s" % (name, a.lib))
        S = specify(cg[0])
        if S:
            if any("notifier" in s for s in S):
                V.append("  reg notifier;")
            V += ["  specify"] + S + ["  endspecify"]
        V += ["endmodule", ""]
    for path, L in ((a.out, V), (a.blackbox, B)):
        write_lines(path, L)
    print("verilog %s, %s: %d cells" % (a.out, a.blackbox, len(a.cells.split())))


if __name__ == "__main__":
    main()
