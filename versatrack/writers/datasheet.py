#!/usr/bin/env python3
"""One-page Markdown datasheet per cell (python3 stdlib only), from the
Liberty files (read with versatrack/io/liberty.py), the cell source's -desc, the width
report views/T/widths.csv and the LEF size.  The layout picture is made at
build time (build/T/pic/CELL.png, vgen/gds_png.py) and linked, not committed.
usage: python3 -m versatrack.writers.datasheet --template hd --cells "..." --corners "tt_... ss_..." --libdir DIR --out DIR"""
import csv
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.io import template  # noqa: E402
from versatrack.io import liberty  # noqa: E402

SLEW, LOADS = 0.053, (0.0037, 0.0272)


def nearest(ix, v):
    return min(range(len(ix)), key=lambda k: abs(ix[k] - v))


def at(g, slew, load):
    i1, i2, v = liberty.table(g)
    return v[nearest(i1, slew)][nearest(i2, load)], i1[nearest(i1, slew)], i2[nearest(i2, load)]


def main():
    ap = template.parser("corners", "libdir", "out")
    ap.add_argument("--char", help="characterization folder (flip-flop D-to-Q curves)")
    a = template.parse(ap)
    chardir = a.char or os.path.join(REPO, "build", a.template, "char")
    T = a.template
    corners = a.corners.split()
    show = [c for c in corners if c.startswith(("tt", "ss"))] or corners[:2]
    libs = {c: liberty.parse(open(os.path.join(a.libdir, "vtr_%s__%s.lib" % (T, c))).read()) for c in show}
    widths = {r["cell"]: r for r in csv.DictReader(open(os.path.join(REPO, "views", T, "widths.csv")))}
    os.makedirs(a.out, exist_ok=True)
    for cell in a.cells.split():
        name = "vtr_%s__%s" % (T, cell)
        src = open(os.path.join(REPO, "cells", cell + ".tcl")).read()
        m = re.search(r'-desc\s+"([^"]*)"', src) or re.search(r"-desc\s+\{([^}]*)\}", src)
        desc = m.group(1) if m else ""
        cg = {c: libs[c].find("cell", name)[0] for c in show}
        c0 = cg[show[0]]
        L = ["# %s" % name, "", desc + ("." if desc and not desc.endswith(".") else ""), ""]
        outs = [p for p in c0.find("pin") if p.attrs.get("direction") == "output"]
        ins = [p for p in c0.find("pin") if p.attrs.get("direction") == "input"]
        ff = c0.find("ff")
        kind = {c["name"]: c["kind"] for c in template.cells(T)}.get(cell)
        if kind == "puf":
            # an identity cell: no function of its pins (versatrack/char/cellinfo.py puf_info)
            pv = template.puf(T)
            L.append("Identity bit: on each rising CLK, **Q <= the sign of the cell's input-referred offset** "
                     "(1 when the sn side is the stronger), Q_N = !Q; Q holds while CLK is low.  The offset is "
                     "set by device mismatch: estimated sigma %s mV at tt (reports/pufsa_offset_mc.md).  The "
                     "clock arcs, their energies and the clock pin's power below are characterized with an "
                     "offset of %s mV of each sign injected on one input gate (templates/%s.tcl `puf` char_mv): "
                     "an instance with a smaller offset resolves later.  The offset-injection bench of the "
                     "sign-off (versatrack/signoff/pufsim.py) proves on the extracted netlist that the cell "
                     "follows the sign and measures the evaluate phase it needs.  The Liberty has no function "
                     "and no ff group (the bit is no function of the pins); in Verilog the model's reg "
                     "offset_sign stands for the offset." % (pv["sigma_mv"], pv["char_mv"], T))
        if ff:
            f = ff[0].attrs
            L.append("Flip-flop: on %s, IQ <= %s%s." % (f["clocked_on"], f["next_state"],
                                                      "; asynchronous clear when %s" % f["clear"] if "clear" in f else ""))
        for p in outs if kind != "puf" else []:
            L.append("Function: **%s = %s**" % (p.args[0], p.attrs.get("function", "?")))
        if not outs:
            L.append("Physical cell (no logic function): %s." % ("well tap" if cell == "tap" else "decoupling capacitor" if "decap" in cell else "filler"))
        L.append("")
        w = widths.get(name, {})
        area = float(c0.attrs.get("area", 0))
        if w.get("kit_cell"):
            L.append("Width: **%s sites** (area %.4f um^2); nearest kit cell %s: %s sites." %
                     (w.get("compacted_sites", "?"), area, w["kit_cell"], w.get("kit_sites") or "?"))
        else:
            L.append("Width: **%s sites** (area %.4f um^2); no kit cell library of this template is installed "
                     "to compare with." % (w.get("compacted_sites", "?"), area))
        L.append("")
        L.append("![layout of %s](../../../build/%s/pic/%s.png)" % (name, T, cell))
        L.append("")
        L.append("(layout picture made by `make views`, from the GDS with KLayout)")
        L.append("")
        L.append("## Pins")
        L.append("")
        L.append("| pin | direction | " + " | ".join("C %s (fF, rise/fall)" % c for c in show) + " |")
        L.append("|---|---|" + "---|" * len(show))
        for p in ins + outs:
            row = ["%s" % p.args[0], p.attrs["direction"]]
            for c in show:
                q = cg[c].find("pin", p.args[0])[0]
                if "rise_capacitance" in q.attrs:
                    row.append("%.2f / %.2f" % (1000 * float(q.attrs["rise_capacitance"]), 1000 * float(q.attrs["fall_capacitance"])))
                else:
                    row.append("max load %.0f fF" % (1000 * float(q.attrs["max_capacitance"])) if "max_capacitance" in q.attrs else "-")
            L.append("| " + " | ".join(row) + " |")
        sup = [g.args[0] for g in c0.find("pg_pin")]
        L.append("| %s | supply | %s |" % (", ".join(sup), " | ".join("-" for _ in show)))
        L.append("")
        arcs = [(p, t) for p in outs for t in p.find("timing")]
        if arcs:
            L.append("## Key delays and energy")
            L.append("")
            L.append("Input slew %.3f ns (20-80%%); delay 50-50%%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included)%s." % (
                SLEW, "; for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below" if ff
                else "; for the clock arcs only the load's increment and, on Q, what a change of the bit adds: the event's base is the clock pin's energy below" if kind == "puf" else ""))
            L.append("")
            L.append("| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |")
            L.append("|---|---|---|---|---|---|---|---|---|")
            for p, t in arcs:
                rel = t.attrs["related_pin"]
                lab = "%s -> %s%s%s" % (rel, p.args[0], " (%s)" % t.attrs["timing_type"] if "timing_type" in t.attrs else "",
                                        " when %s" % t.attrs["when"] if "when" in t.attrs else "")
                for c in show:
                    pc = cg[c].find("pin", p.args[0])[0]
                    tc = [x for x in pc.find("timing") if x.attrs.get("related_pin") == rel and x.attrs.get("when") == t.attrs.get("when")
                          and x.attrs.get("timing_type") == t.attrs.get("timing_type")][0]
                    pw = [x for x in pc.find("internal_power") if x.attrs.get("related_pin") == rel and x.attrs.get("when") == t.attrs.get("when")]
                    for ld in LOADS:
                        vals = []
                        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                            g = tc.find(k)
                            vals.append("%.4f" % at(g[0], SLEW, ld)[0] if g else "-")
                        for k in ("rise_power", "fall_power"):
                            g = pw[0].find(k) if pw else []
                            vals.append("%.5f" % at(g[0], SLEW, ld)[0] if g else "-")
                        real_ld = at((tc.find("cell_rise") or tc.find("cell_fall"))[0], SLEW, ld)[2]
                        L.append("| %s | %s | %.1f | %s |" % (lab, c, 1000 * real_ld, " | ".join(vals)))
            L.append("")
        pins_pw = [p for p in ins if p.find("internal_power")]
        if pins_pw:
            L.append("## Input pin energy (pJ per edge, input slew %.3f ns)" % SLEW)
            L.append("")
            L.append("A condition names the state before the edge; a pin's conditions cover every state once "
                     "(a power tool weighs each by its probability), a pin without one has one energy in every state.")
            L.append("")
            L.append("| pin | when | corner | rise | fall |")
            L.append("|---|---|---|---|---|")
            for p in pins_pw:
                for k, g in enumerate(p.find("internal_power")):
                    for c in show:
                        gc = cg[c].find("pin", p.args[0])[0].find("internal_power")[k]
                        vals = []
                        for e in ("rise_power", "fall_power"):
                            tb = gc.find(e)
                            if tb:
                                i1, _, v = liberty.table(tb[0])
                                vals.append("%.5f" % v[nearest(i1, SLEW)])
                            else:
                                vals.append("-")
                        L.append("| %s | %s | %s | %s |" % (p.args[0], g.attrs.get("when", "(any)"), c, " | ".join(vals)))
            L.append("")
        cons = [(p, t) for p in ins for t in p.find("timing")]
        if cons:
            L.append("## Constraints (ns, 10% clock-to-output degradation)")
            L.append("")
            L.append("| pin | check | when | corner | rise (min..max over slews) | fall |")
            L.append("|---|---|---|---|---|---|")
            for p, t in cons:
                for c in show:
                    tc = [x for x in cg[c].find("pin", p.args[0])[0].find("timing") if x.attrs["timing_type"] == t.attrs["timing_type"]
                          and x.attrs.get("related_pin") == t.attrs.get("related_pin") and x.attrs.get("when") == t.attrs.get("when")][0]
                    cells = []
                    for k in ("rise_constraint", "fall_constraint"):
                        g = tc.find(k)
                        if g:
                            v = [x for r in liberty.table(g[0])[2] for x in (r if isinstance(r, list) else [r])]
                            cells.append("%.4f .. %.4f" % (min(v), max(v)))
                        else:
                            cells.append("-")
                    L.append("| %s | %s vs %s | %s | %s | %s |" % (p.args[0], t.attrs["timing_type"], t.attrs["related_pin"],
                                                              t.attrs.get("when", "(none: the worst of the states)" if any(
                                                                  "when" in x.attrs and x.attrs["timing_type"] == t.attrs["timing_type"]
                                                                  for x in p.find("timing")) else "(any)"), c, " | ".join(cells)))
            L.append("")
        curves = {}
        for c in show:
            f = os.path.join(chardir, c, cell + "__dq.json")
            if os.path.exists(f):
                import json
                curves[c] = json.load(open(f))["dq_curve"]
        if curves:
            pin = list(curves.values())[0]["pin"]
            L.append("## D-to-Q curve (%s rising, slews 0.053 ns)" % pin)
            L.append("")
            L.append("Setup offset = clock 50%% minus %s 50%%; D-to-Q = offset + clock-to-Q; '-' = not captured." % pin)
            L.append("")
            L.append("| offset ns | " + " | ".join("CLK->Q %s | D->Q %s" % (c, c) for c in curves) + " |")
            L.append("|---|" + "---|---|" * len(curves))
            pts = list(curves.values())[0]["points"]
            for k, (off, _) in enumerate(pts):
                row = []
                for c in curves:
                    cq = curves[c]["points"][k][1]
                    row += ["-", "-"] if cq is None else ["%.4f" % cq, "%.4f" % (off + cq)]
                L.append("| %.3f | %s |" % (off, " | ".join(row)))
            L.append("")
        L.append("## Leakage (nW)")
        L.append("")
        L.append("| state | " + " | ".join(show) + " |")
        L.append("|---|" + "---|" * len(show))
        states = [g.attrs.get("when", "(any)") for g in c0.find("leakage_power")]
        for k, s in enumerate(states):
            L.append("| %s | %s |" % (s, " | ".join("%.4g" % float(cg[c].find("leakage_power")[k].attrs["value"]) for c in show)))
        L.append("| average | %s |" % " | ".join("%.4g" % float(cg[c].attrs["cell_leakage_power"]) for c in show))
        L.append("")
        L.append("Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); "
                 "full tables in `views/%s/vtr_%s__<corner>.lib`." % (T, T))
        with open(os.path.join(a.out, cell + ".md"), "w") as f:
            f.write("\n".join(L) + "\n")
    print("datasheet: %d cells in %s" % (len(a.cells.split()), a.out))


if __name__ == "__main__":
    main()
