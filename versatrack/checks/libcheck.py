#!/usr/bin/env python3
"""Content check of one Liberty file against the cell list (stdlib only):
every cell present with area and leakage; logic cells: function, input
capacitances, max_capacitance, timing arcs with 4 tables (or 2 for clear
arcs) and internal power, table indices covering 200 fF; flip-flops: ff group,
clock pin, setup/hold (and recovery/removal with an asynchronous clear);
tie cells: constant function, no arcs; identity cells (template kind puf: the bit is the
sign of the cell's offset, no function of its pins): no function and no ff group, a clock pin,
rising_edge arcs and the clock's minimum pulse widths, no setup or hold (no data pin); no
cell_footprint anywhere.
usage: python3 -m versatrack.checks.libcheck --template hd --cells "..." LIB.lib -> one summary line, exit 1 on a problem"""
import argparse
import os
import sys

from versatrack.io import liberty  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--template", default="hd")
    ap.add_argument("--cells", required=True)
    ap.add_argument("lib")
    a = ap.parse_args()
    txt = open(a.lib).read()
    L = liberty.parse(txt)
    errs, narcs, ncons = [], 0, 0
    from versatrack.io import template
    kinds = {c["name"]: c["kind"] for c in template.cells(a.template)}
    if "cell_footprint" in txt:
        errs.append("cell_footprint present")
    for cell in a.cells.split():
        name = "vtr_%s__%s" % (a.template, cell)
        g = L.find("cell", name)
        if not g:
            errs.append("%s missing" % name)
            continue
        g = g[0]
        for k in ("area", "cell_leakage_power"):
            if k not in g.attrs:
                errs.append("%s: no %s" % (name, k))
        if not g.find("leakage_power"):
            errs.append("%s: no leakage_power" % name)
        pins = g.find("pin")
        for p in pins:
            d = p.attrs.get("direction")
            if d == "input":
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    if k not in p.attrs:
                        errs.append("%s/%s: no %s" % (name, p.args[0], k))
            if d == "output":
                f = p.attrs.get("function")
                if kinds.get(cell) == "puf":
                    if f:
                        errs.append("%s/%s: an identity cell's output with a function (%s)" % (name, p.args[0], f))
                elif not f:
                    errs.append("%s/%s: no function" % (name, p.args[0]))
                tms = p.find("timing")
                if f in ("0", "1"):
                    if tms:
                        errs.append("%s: tie output with arcs" % name)
                    continue
                if "max_capacitance" not in p.attrs:
                    errs.append("%s/%s: no max_capacitance" % (name, p.args[0]))
                if not tms:
                    errs.append("%s/%s: no timing arc" % (name, p.args[0]))
                if not p.find("internal_power"):
                    errs.append("%s/%s: no internal_power" % (name, p.args[0]))
                for t in tms:
                    narcs += 1
                    tabs = [k for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if t.find(k)]
                    need = 2 if t.attrs.get("timing_type") in ("clear", "preset") else 4
                    if len(tabs) != need:
                        errs.append("%s/%s: arc from %s has %s" % (name, p.args[0], t.attrs.get("related_pin"), tabs))
                    for k in tabs:
                        i1, i2, v = liberty.table(t.find(k)[0])
                        if max(i2) < 0.2 - 1e-9:
                            errs.append("%s: load index stops at %g pF" % (name, max(i2)))
                        if any(x != x for r in v for x in r):
                            errs.append("%s: NaN in %s" % (name, k))
                            continue
                        # physical sense: transitions and clock-to-output / clear delays are
                        # positive; every row grows with the load (a measurement that caught
                        # the wrong edge breaks one of these)
                        tt = t.attrs.get("timing_type", "combinational")
                        if (k.endswith("transition") or tt != "combinational") and min(min(r) for r in v) <= 0:
                            errs.append("%s/%s: %s %s from %s has a value <= 0 (%g)" % (
                                name, p.args[0], tt, k, t.attrs.get("related_pin"), min(min(r) for r in v)))
                        for r in v:
                            if any(b < a for a, b in zip(r, r[1:])):
                                errs.append("%s/%s: %s from %s falls with the load: %s" % (
                                    name, p.args[0], k, t.attrs.get("related_pin"), r))
                                break
        puf = kinds.get(cell) == "puf"
        if puf and g.find("ff"):
            errs.append("%s: an identity cell with an ff group" % name)
        if g.find("ff") or puf:
            ff = g.find("ff")[0].attrs if g.find("ff") else {}
            clk = [p for p in pins if p.attrs.get("clock") == "true"]
            if not clk:
                errs.append("%s: flip-flop without clock pin" % name)
            types = {t.attrs.get("timing_type") for p in pins for t in p.find("timing")}
            want = {"rising_edge"} if puf else {"setup_rising", "hold_rising", "rising_edge"}
            if puf and types & {"setup_rising", "hold_rising", "setup_falling", "hold_falling"}:
                errs.append("%s: an identity cell with setup or hold" % name)
            if "clear" in ff:
                want |= {"recovery_rising", "removal_rising", "clear"}
            want.add("min_pulse_width")
            # minimum pulse widths: the clock's high and low pulse, the clear's low pulse,
            # each positive and never below the full ramp of its slew (the library's thresholds)
            for p in pins:
                for t in p.find("timing"):
                    if t.attrs.get("timing_type") != "min_pulse_width":
                        continue
                    ks = {k for k in ("rise_constraint", "fall_constraint") if t.find(k)}
                    need = {"rise_constraint", "fall_constraint"} if p.attrs.get("clock") == "true" else {"fall_constraint"}
                    if ks != need:
                        errs.append("%s/%s: min_pulse_width has %s, expected %s" % (name, p.args[0], sorted(ks), sorted(need)))
                    for k in ks:
                        i1, _, v = liberty.table(t.find(k)[0])
                        if any(x <= 0 or x < liberty.full_ramp(L, s) - 1e-4 for s, x in zip(i1, v)):
                            errs.append("%s/%s: min_pulse_width %s below the ramp or <= 0: %s" % (name, p.args[0], k, v))
                    ncons += 1
            if not want <= types:
                errs.append("%s: missing %s" % (name, sorted(want - types)))
            ncons += sum(1 for p in pins for t in p.find("timing") if "_rising" in t.attrs.get("timing_type", "")
                         and t.attrs["timing_type"] != "rising_edge")
            # versatrack/char/vchar.py searches constraints in -1.5 .. 2.5 ns: a value at either end
            # means the search found no transition (a capture that never passed or never failed)
            for p in pins:
                for t in p.find("timing"):
                    tt = t.attrs.get("timing_type", "")
                    if tt.split("_")[0] not in ("setup", "hold", "recovery", "removal"):
                        continue
                    for k in ("rise_constraint", "fall_constraint"):
                        for tab in t.find(k):
                            v = liberty.table(tab)[2]
                            if not all(-1.499 < x < 2.499 for r in v for x in r):
                                errs.append("%s/%s: %s %s at the end of the search interval: %s" % (
                                    name, p.args[0], tt, k, v))
    if errs:
        print("; ".join(errs[:6]) + (" (+%d)" % (len(errs) - 6) if len(errs) > 6 else ""))
        return 1
    print("%d cells, %d delay arcs, %d constraint groups, %d bytes" % (len(a.cells.split()), narcs, ncons, len(txt)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
