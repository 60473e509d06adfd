#!/usr/bin/env python3
"""Verilog view checks (stdlib + iverilog): prints one line per check passed,
exit 1 on the first failure class found (all failures are printed).
  1. the library Verilog compiles with specify blocks on (iverilog -gspecify);
  2. every cell with a model behaves as its model models/<cell>.v under 400
     random input vectors (outputs compared 2 ns after each change; an identity
     cell's offset sign, the reg offset_sign, drawn with them);
  3. the specify paths of every cell are exactly the Liberty's timing arcs
     (related pin, pin, condition, kind), and $setuphold/$recrem exist where
     the Liberty has setup/hold, recovery/removal;
  4. the black-box file compiles and has the same modules and ports."""
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.io import template  # noqa: E402
from versatrack.io import liberty  # noqa: E402


def modules(text):
    out = {}
    for m in re.finditer(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S):
        ports = re.findall(r"\b(?:input|output|inout)\s+(\w+)", m.group(2))
        out[m.group(1)] = (ports, m.group(3))
    return out


def lib_arcs(cell_g):
    arcs, checks = set(), set()
    for p in cell_g.find("pin"):
        for t in p.find("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            if tt in ("combinational", "rising_edge", "falling_edge", "clear", "preset"):
                tt = "async" if tt in ("clear", "preset") else tt
                arcs.add((t.attrs["related_pin"], p.args[0], t.attrs.get("when", "").replace("&", "&&"), tt))
            else:
                checks.add((tt.split("_")[0], p.args[0]))
    return arcs, checks


def spec_arcs(body):
    arcs, checks = set(), set()
    sp = re.search(r"specify(.*?)endspecify", body, re.S)
    if not sp:
        return arcs, checks
    for line in sp.group(1).splitlines():
        s = line.strip()
        m = re.match(r"(?:if \((.*?)\) )?\((\w+) [+-]?=> (\w+)\)", s)
        if m:
            arcs.add((m.group(2), m.group(3), (m.group(1) or "").replace(" ", ""), "combinational"))
            continue
        m = re.match(r"(?:if \((.*?)\) )?\((posedge|negedge) (\w+) => \((\w+) : (\S+)\)\)", s)
        if m:
            kind = {"posedge": "rising_edge", "negedge": "falling_edge"}[m.group(2)]
            if m.group(5) == m.group(3):
                kind = "async"      # (negedge RESET_B => (Q : RESET_B)): asynchronous clear/preset
            arcs.add((m.group(3), m.group(4), (m.group(1) or "").replace(" ", ""), kind))
            continue
        m = re.match(r"\$setuphold\(posedge \w+, (\w+),", s)
        if m:
            checks |= {("setup", m.group(1)), ("hold", m.group(1))}
            continue
        m = re.match(r"\$width\((?:posedge|negedge) (\w+),", s)
        if m:
            checks.add(("min", m.group(1)))      # Liberty min_pulse_width
            continue
        m = re.match(r"\$recrem\(posedge (\w+), posedge \w+,", s)
        if m:
            checks |= {("recovery", m.group(1)), ("removal", m.group(1))}
    return arcs, checks


def main():
    ap = template.parser("verilog", "blackbox", "lib", "rundir", optional=("info",))
    ap.add_argument("--model", action="append", default=[])
    a = template.parse(ap)
    T = a.template
    os.makedirs(a.rundir, exist_ok=True)
    infodir = a.info or os.path.join(REPO, "build", T, "char", "run")
    models = dict(m.split("=", 1) for m in a.model)
    bad = 0
    vtext = open(a.verilog).read()
    mods = modules(vtext)
    r = subprocess.run(["iverilog", "-gspecify", "-o", os.path.join(a.rundir, "lib.vvp"), a.verilog],
                       capture_output=True, text=True)
    if r.returncode:
        print("FAIL iverilog -gspecify %s: %s" % (a.verilog, (r.stdout + r.stderr)[:300]))
        return 1
    print("iverilog -gspecify compiles %s (%d modules)" % (os.path.basename(a.verilog), len(mods)))
    lib = liberty.parse(open(a.lib).read())
    for cell in a.cells.split():
        name = "vtr_%s__%s" % (T, cell)
        info = json.load(open(os.path.join(infodir, cell + ".info.json")))
        if name not in mods:
            print("FAIL %s: no module" % name)
            bad += 1
            continue
        ports, body = mods[name]
        if info["kind"] in ("logic", "tie", "seq", "puf"):
            puf = info["kind"] == "puf"
            ins = [p for p in info["signals"] if info["pins"][p] == "input"]
            outs = [p for p in info["signals"] if info["pins"][p] == "output"]
            model = models.get(cell, os.path.join(REPO, "models", cell + ".v"))
            tb = ["`timescale 1ns/1ps", "module tb;"]
            tb += ["  reg %s;" % p for p in ins]
            tb += ["  wire %s_a, %s_b;" % (o, o) for o in outs]
            tb.append("  %s a (%s);" % (name, ", ".join([".%s(%s)" % (p, p) for p in ins] + [".%s(%s_a)" % (o, o) for o in outs])))
            tb.append("  %s b (%s);" % (cell, ", ".join([".%s(%s)" % (p, p) for p in ins] + [".%s(%s_b)" % (o, o) for o in outs])))
            tb.append("  integer i, err; reg s; initial begin err = 0;")
            tb.append("    for (i = 0; i < 400; i = i + 1) begin")
            if puf:
                # an identity cell: the offset's sign (the models' reg offset_sign, the
                # library module's in its instance func) drawn as an input, the same in both
                tb.append("      s = $random; a.func.offset_sign = s; b.offset_sign = s;")
            for p in ins:
                tb.append("      %s = $random;" % p)
            tb.append("      #2;")
            for o in outs:
                tb.append("      if (%s_a !== %s_b) err = err + 1;" % (o, o))
            tb.append("    end")
            tb.append('    $display("ERRORS %0d", err); $finish; end')
            tb.append("endmodule")
            tbf = os.path.join(a.rundir, "tb_%s.v" % cell)
            open(tbf, "w").write("\n".join(tb) + "\n")
            vvp = tbf[:-2] + ".vvp"
            r = subprocess.run(["iverilog", "-gspecify", "-o", vvp, tbf, a.verilog, model], capture_output=True, text=True)
            r2 = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True) if not r.returncode else r
            m = re.search(r"ERRORS (\d+)", r2.stdout)
            if r.returncode or not m or m.group(1) != "0":
                print("FAIL %s: functional model differs from %s or does not run: %s" % (name, model, (r2.stdout + r2.stderr)[-200:]))
                bad += 1
            else:
                print("%s behaves as %s (400 random vectors, specify delays on)" % (name, os.path.relpath(model, REPO)))
        cg = lib.find("cell", name)
        if not cg:
            print("FAIL %s: not in Liberty" % name)
            bad += 1
            continue
        la, lc = lib_arcs(cg[0])
        sa, sc = spec_arcs(body)
        if la != sa or lc != sc:
            print("FAIL %s: specify paths differ from the Liberty arcs: only Liberty %s, only specify %s" %
                  (name, sorted(la - sa) + sorted(lc - sc), sorted(sa - la) + sorted(sc - lc)))
            bad += 1
        elif la or lc:
            print("%s: %d specify paths and %d timing checks match the Liberty" % (name, len(sa), len(sc)))
    bb = modules(open(a.blackbox).read())
    r = subprocess.run(["iverilog", "-o", os.path.join(a.rundir, "bb.vvp"), a.blackbox], capture_output=True, text=True)
    same = {k: v[0] for k, v in bb.items()} == {k: v[0] for k, v in mods.items() if not k.endswith("__func")}
    if r.returncode or not same:
        print("FAIL black boxes: compile rc %d, same modules/ports %s" % (r.returncode, same))
        bad += 1
    else:
        print("black boxes compile, %d modules with the library's ports" % len(bb))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
