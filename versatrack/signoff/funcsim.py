#!/usr/bin/env python3
"""Post-extraction functional bench for versatrack cells (python3 stdlib only).

Usage:
  python3 -m versatrack.signoff.funcsim --template hd --cell inv_x1 \
      --netlist build/hd/pex/vtr_hd__inv_x1.spice --corner tt \
      --out build/hd/sim/inv_x1_tt.log [--model models/inv_x1.v]

Modes (chosen by cell):
  logic  (inv_*, buf_*, xor2_*, ...): expected truth table from the Verilog model
         (iverilog testbench over every input combination); one ngspice
         transient drives all combinations (PWL, 100 ps edges, 2 ns per step),
         5 fF per output, samples each output at the end of each step:
         1 if > 0.8*VDD, 0 if < 0.2*VDD, else X (fail).  An output that still
         moves by more than 0.02*VDD over the last 0.5 ns of a step also fails.
  seq    (a logic cell whose model has posedge/negedge: flip-flops): a clocked
         sequence covering every input, asynchronous inputs asserted and released
         in both clock phases, compared with the model run by iverilog on the same
         stimulus; see versatrack/signoff/seqsim.py.
  tie    (tiehi, tielo): expected level from the Verilog model; DC operating
         point with a 100 kohm load to the opposite rail; output must be within
         5% of VDD of its rail.
  decap  (decap*): AC test at 1 MHz, VPWR at VDD; C = Im(I(VPWR))/(2*pi*f).
         Expected C0 = sum(W*L*Cox) over the fets of the schematic written from the circuit
         (schematics/<template>/vtr_<template>__<cell>.cdl, or --ref-netlist) with
         Cox(nfet_01v8) = 8.32 fF/um^2 (toxe 4.148 nm), Cox(pfet_01v8_hvt) =
         8.16 fF/um^2 (toxe 4.23 nm), epsrox 3.9.  Pass if 0.7*C0 <= C <= 1.5*C0
         (range fixed before any measurement; the lower bound allows for
         inversion-layer/poly depletion, the upper for overlap/fringe/wiring).
  puf    (template kind puf: pufsa_x1): the offset-injection bench, the model's
         offset_sign given each evaluation's sign; see versatrack/signoff/pufsim.py.
  nodc   (tap, fill*): netlist check that no DC-conducting element (R, L, V, D,
         fet channel, any unknown subckt) joins the VPWR/VPB net to the
         VGND/VNB net, and a DC operating point with |I(VPWR)| < 1 nA at VDD.

Corners: tt, ss (ff) of the template, VDD and temperature from its data (templates/<T>.tcl).
Exit code 0 on PASS, 1 on FAIL, 2 on usage/tool error.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

from versatrack import REPO  # noqa: E402
from versatrack.sim import options as simopts  # noqa: E402  (transient accuracy)
from versatrack.sim import batch  # noqa: E402  (ngspice -b)
from versatrack.signoff import seqsim  # noqa: E402  (versatrack/signoff/seqsim.py: clocked cells)
from versatrack.signoff import pufsim  # noqa: E402  (versatrack/signoff/pufsim.py: identity cells)
from versatrack.io import template  # noqa: E402  (each template's corners: VDD, temperature)
from versatrack.io import spice, verilog  # noqa: E402  (the netlist's subcircuit, the model's ports and edges)
from versatrack.io.nets import Nets  # noqa: E402


def corner_of(T, section):
    """(VDD, temperature) of template T's corner of model section SECTION (tt, ss, ff)."""
    cs = [c for c in template.corners(T).values() if c["section"] == section]
    if len(cs) != 1:
        raise SystemExit("funcsim: template %s has %d corners of section %s" % (T, len(cs), section))
    return cs[0]["vdd"], cs[0]["temp"]


STEP = 2e-9        # hold time per input combination
EDGE = 100e-12     # PWL edge
CLOAD = 5e-15
TMAX = simopts.TMAX   # tran max step (versatrack/sim/options.py)
SETTLE_WIN = 0.5e-9
RLOAD_TIE = 100e3
COX = {"nfet": 3.9 * 8.854e-12 / 4.148e-9, "pfet": 3.9 * 8.854e-12 / 4.23e-9,  # F/m^2
       # thick oxide (toxe of the g5v0d10v5 models in the combined library)
       "nfet_g5v0d10v5": 3.9 * 8.854e-12 / 1.16e-8, "pfet_g5v0d10v5": 3.9 * 8.854e-12 / 1.175e-8}
SUPPLY_NAMES = ("VGND", "VNB", "VPB", "VPWR")


class BenchError(Exception):
    pass


def log(lines, s):
    print(s)
    lines.append(s)


# ----------------------------------------------------------------- netlist
def split_ports(ports):
    """(signals, supplies, kit_order) -- classification by name; kit_order tells
    whether the list is inputs.., VGND VNB VPB VPWR (subset), outputs.."""
    sup = [p for p in ports if p.upper() in SUPPLY_NAMES]
    sig = [p for p in ports if p.upper() not in SUPPLY_NAMES]
    idx = [i for i, p in enumerate(ports) if p.upper() in SUPPLY_NAMES]
    kit = bool(idx) and idx == list(range(idx[0], idx[-1] + 1)) and \
        [p.upper() for p in sup] == [n for n in SUPPLY_NAMES if n in [q.upper() for q in sup]]
    return sig, sup, kit


def fet_devices(body):
    """(kind, d, g, s, b, w_um, l_um, mult) for X/M fet elements."""
    devs = []
    for tok in body:
        if tok[0][0].upper() not in "XM":
            continue
        nodes, params = spice.device(tok)
        params = {k.lower(): v.lower() for k, v in params.items()}
        model = nodes[-1].lower() if nodes else ""
        if "nfet" in model or "pfet" in model:
            kind = ("nfet" if "nfet" in model else "pfet") + ("_g5v0d10v5" if "g5v0d10v5" in model else "")
            d, g, s, b = nodes[:4]

            def num(v):
                m = re.match(r"^([-+0-9.eE]+)([a-z]*)$", v)
                if not m:
                    raise BenchError("cannot read value %r in %s" % (v, " ".join(tok)))
                x = float(m.group(1))
                suf = {"": 1.0}.get(m.group(2))
                # scale=1u: a plain number is um; 'u' suffix would be wrong
                if m.group(2) == "u":
                    raise BenchError("unit suffix 'u' on W/L (models use scale=1u): %s" % " ".join(tok))
                if suf is None:
                    raise BenchError("unknown suffix in %r" % v)
                return x * suf
            w = num(params.get("w", "0"))
            l = num(params.get("l", "0"))
            mult = float(params.get("mult", params.get("m", "1")))
            devs.append((kind, d, g, s, b, w, l, mult))
    return devs


def dc_groups(body, ports):
    """Union-find of nets joined by DC-conducting elements. Returns find()."""
    nets = Nets(ports)
    find, union = nets.find, nets.union
    joins = []
    for tok in body:
        kind = tok[0][0].upper()
        nodes = spice.device(tok)[0]
        if kind == "C":
            continue  # open at DC
        if kind in "RLVD":
            union(nodes[0], nodes[1])
            joins.append(" ".join(tok))
        elif kind in "XM":
            model = nodes[-1].lower()
            if "fet" in model:
                union(nodes[0], nodes[2])  # channel d-s (gate/bulk: no DC path)
            else:
                for n in nodes[1:-1]:
                    union(nodes[0], n)   # unknown subckt: assume it conducts
            joins.append(" ".join(tok))
        elif kind in "EFGHB":
            for n in nodes[1:]:
                union(nodes[0], n)
            joins.append(" ".join(tok))
    return find, joins


# ----------------------------------------------------------------- model
def truth_table(model, cell, ins, outs, rundir):
    """Run iverilog on a generated testbench; return list of (invec, outvec)."""
    n = len(ins)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    if n:
        tb.append("  reg [%d:0] v;" % (n - 1))
    for o in outs:
        tb.append("  wire %s;" % o)
    conns = ["." + p + "(v[%d])" % (n - 1 - i) for i, p in enumerate(ins)]
    conns += ["." + o + "(" + o + ")" for o in outs]
    tb.append("  %s dut(%s);" % (cell, ", ".join(conns)))
    tb.append("  integer i;")
    tb.append("  initial begin")
    fmt = " ".join(["%b"] * len(outs))
    args = ", ".join(outs)
    if n:
        tb.append("    for (i = 0; i < %d; i = i + 1) begin" % (1 << n))
        tb.append("      v = i; #1;")
        tb.append('      $display("TT %%b %s", v, %s);' % (fmt, args))
        tb.append("    end")
    else:
        tb.append("    #1;")
        tb.append('    $display("TT - %s", %s);' % (fmt, args))
    tb.append("    $finish;")
    tb.append("  end")
    tb.append("endmodule")
    tbf = os.path.join(rundir, "tb_%s.v" % cell)
    with open(tbf, "w") as f:
        f.write("\n".join(tb) + "\n")
    vvp = os.path.join(rundir, "tb_%s.vvp" % cell)
    r = subprocess.run(["iverilog", "-g2005", "-o", vvp, tbf, model],
                       capture_output=True, text=True)
    if r.returncode:
        raise BenchError("iverilog failed:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    if r.returncode:
        raise BenchError("vvp failed:\n" + r.stdout + r.stderr)
    rows = []
    for line in r.stdout.splitlines():
        if line.startswith("TT "):
            t = line.split()
            invec = "" if t[1] == "-" else t[1]
            outv = t[2:]
            if any(c not in "01" for c in "".join(outv)):
                raise BenchError("model gives non-binary output: " + line)
            rows.append((invec, [int(x) for x in outv]))
    if len(rows) != (1 << n):
        raise BenchError("truth table has %d rows, expected %d" % (len(rows), 1 << n))
    return rows


# ----------------------------------------------------------------- ngspice
def deck_header(cell, netlist, corner, vdd, temp):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set (the folder that holds the sky130A kit)")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(lib):
        raise BenchError("model library not found: " + lib)
    return ["* funcsim %s %s" % (cell, corner),
            ".lib %s %s" % (lib, corner),
            ".include %s" % os.path.abspath(netlist),
            ".option %s" % simopts.OPTIONS,
            ".temp %g" % temp,
            "VVPWR VPWR 0 DC %g" % vdd,
            "VVPB VPB 0 DC %g" % vdd,
            "VVGND VGND 0 DC 0",
            "VVNB VNB 0 DC 0"]


def instance(sub, ports):
    # connect by name: every port of the extracted subckt gets the net of the same name
    return "Xdut %s %s" % (" ".join(ports), sub)


def run_ngspice(rundir, deck_lines, tag):
    """(output, wall s) of the deck TAG.sp in RUNDIR (versatrack.sim.batch); a nonzero exit
    status or an error, fatal, aborted, singular matrix or timestep too small line fails."""
    r = batch.run(rundir, tag, "\n".join(deck_lines) + "\n.end\n")
    if r.failed(batch.FAILED):
        raise BenchError("ngspice failed (rc %d), see %s:\n%s" %
                         (r.rc, r.log, "\n".join(r.out.splitlines()[-15:])))
    return r.out, r.wall


# ----------------------------------------------------------------- modes
def mode_for(cell, T=None):
    if T is not None and any(c["name"] == cell and c["kind"] == "puf" for c in template.cells(T)):
        return "puf"
    if cell.startswith("tie"):
        return "tie"
    if cell.startswith("decap"):
        return "decap"
    if cell == "tap" or cell.startswith("fill"):
        return "nodc"
    return "logic"


def bench_logic(a, ports, ins, outs, vdd, temp, rundir, L):
    rows = truth_table(a.model, a.cell, ins, outs, rundir)
    n = len(ins)
    nsteps = len(rows)
    d = deck_header(a.cell, a.netlist, a.corner, vdd, temp)
    d.append(instance(a.sub, ports))
    for i, p in enumerate(ins):
        bit = n - 1 - i
        pts = []
        for k, (vec, _) in enumerate(rows):
            v = vdd if (k >> bit) & 1 else 0.0
            t0 = k * STEP
            if k == 0:
                pts.append((0.0, v))
            else:
                pts.append((t0, pts[-1][1]))
                pts.append((t0 + EDGE, v))
        d.append("V%s %s 0 PWL(%s)" % (p, p, " ".join("%.4gp %.6g" % (t * 1e12, v) for t, v in pts)))
    for o in outs:
        d.append("C%s %s 0 %g" % (o, o, CLOAD))
    tstop = nsteps * STEP
    d.append(".tran %gp %gp 0 %gp" % (TMAX * 1e12, tstop * 1e12, TMAX * 1e12))
    for k in range(nsteps):
        tend = (k + 1) * STEP - 10e-12
        tmid = tend - SETTLE_WIN
        for o in outs:
            d.append(".meas tran e_%s_%d find v(%s) at=%gp" % (o.lower(), k, o, tend * 1e12))
            d.append(".meas tran s_%s_%d find v(%s) at=%gp" % (o.lower(), k, o, tmid * 1e12))
    out, dt = run_ngspice(rundir, d, "logic")
    vals = batch.meas(out)
    ok = True
    log(L, "inputs %s -> outputs %s (1 > %.3f V, 0 < %.3f V)" %
        (",".join(ins), ",".join(outs), 0.8 * vdd, 0.2 * vdd))
    for k, (vec, exp) in enumerate(rows):
        got, volts, flags = [], [], []
        for o in outs:
            ke, ks = "e_%s_%d" % (o.lower(), k), "s_%s_%d" % (o.lower(), k)
            if ke not in vals or ks not in vals:
                raise BenchError("missing measurement %s" % ke)
            v = vals[ke]
            b = "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "X"
            if abs(v - vals[ks]) > 0.02 * vdd:
                b = "X"
                flags.append("%s not settled (%.3f V -> %.3f V)" % (o, vals[ks], v))
            got.append(b)
            volts.append("%s=%.4f V" % (o, v))
        expv = "".join(str(x) for x in exp)
        good = "".join(got) == expv
        ok &= good
        log(L, "step %d t=%.2f ns in %s=%s expect %s got %s [%s] %s%s" %
            (k, (k + 1) * STEP * 1e9, ",".join(ins), vec, expv, "".join(got), ", ".join(volts),
             "ok" if good else "MISMATCH", (" " + "; ".join(flags)) if flags else ""))
    return ok, dt


def bench_tie(a, ports, ins, outs, vdd, temp, rundir, L):
    if ins or len(outs) != 1:
        raise BenchError("tie cell must have exactly one output and no inputs: %s" % ports)
    rows = truth_table(a.model, a.cell, ins, outs, rundir)
    exp = rows[0][1][0]
    o = outs[0]
    d = deck_header(a.cell, a.netlist, a.corner, vdd, temp)
    d.append(instance(a.sub, ports))
    opp = 0.0 if exp == 1 else vdd
    d.append("VOPP opp 0 DC %g" % opp)
    d.append("RLOAD %s opp %g" % (o, RLOAD_TIE))
    d += [".control", "op", "print v(%s)" % o, "print i(VOPP)", ".endc"]
    out, dt = run_ngspice(rundir, d, "tie")
    m = re.search(r"(?im)^\s*v\(%s\)\s*=\s*([-+0-9.eE]+)" % re.escape(o.lower()), out)
    if not m:
        raise BenchError("no v(%s) in ngspice output" % o)
    v = float(m.group(1))
    target = vdd if exp else 0.0
    ok = abs(v - target) <= 0.05 * vdd
    log(L, "%s: model %s=%d, load %g ohm to %s, v(%s)=%.4f V, limit |v-%.2f| <= %.4f V -> %s" %
        (a.cell, o, exp, RLOAD_TIE, "VGND" if exp else "VPWR", o, v, target, 0.05 * vdd,
         "ok" if ok else "MISMATCH"))
    return ok, dt


def bench_decap(a, ports, body, vdd, temp, rundir, L):
    # Reference device area comes from the schematic written from the circuit (independent of
    # the netlist under test), unless --ref-netlist names another file.
    ref = a.ref_netlist or os.path.join(REPO, "schematics", a.template, "%s.cdl" % a.sub)
    if not os.path.exists(ref):
        raise BenchError("reference schematic %s not found (give --ref-netlist)" % ref)
    _, rbody = spice.subckt(ref, a.sub)
    devs = fet_devices(rbody)
    if not devs:
        raise BenchError("reference %s has no fets" % ref)
    log(L, "reference device area from %s" % ref)
    c0 = 0.0
    for kind, dn, g, s, b, w, l, mult in devs:
        c0 += COX[kind] * (w * 1e-6) * (l * 1e-6) * mult
        log(L, "device %s w=%g l=%g mult=%g gate=%s -> Cox*A %.3f fF" %
            (kind, w, l, mult, g, COX[kind] * w * l * mult * 1e-12 * 1e15))
    lo, hi = 0.7 * c0, 1.5 * c0
    f = 1e6
    d = deck_header(a.cell, a.netlist, a.corner, vdd, temp)
    # AC stimulus on VPWR and VPB together (bodies follow the rail)
    d = [x for x in d if not x.startswith("VVPWR") and not x.startswith("VVPB")]
    d.append("VVPWR VPWR 0 DC %g AC 1" % vdd)
    d.append("EVPB VPB 0 VPWR 0 1")
    d.append(instance(a.sub, ports))
    d += [".control", "ac lin 1 %g %g" % (f, f),
          "let cval = -imag(i(VVPWR))/(2*pi*%g)" % f,
          "print cval", ".endc"]
    out, dt = run_ngspice(rundir, d, "decap")
    m = re.search(r"(?im)^\s*cval\s*=\s*([-+0-9.eE]+)", out)
    if not m:
        raise BenchError("no cval in ngspice output")
    c = float(m.group(1))
    ok = lo <= c <= hi
    log(L, "C(VPWR-VGND) at %g Hz, VPWR=%.2f V: %.3f fF; expected Cox*A %.3f fF, range [%.3f, %.3f] fF -> %s" %
        (f, vdd, c * 1e15, c0 * 1e15, lo * 1e15, hi * 1e15, "ok" if ok else "OUT OF RANGE"))
    return ok, dt


def bench_nodc(a, ports, body, vdd, temp, rundir, L):
    find, joins = dc_groups(body, ports)
    ok = True
    pw = [p for p in ports if p.upper() in ("VPWR", "VPB")]
    gn = [p for p in ports if p.upper() in ("VGND", "VNB")]
    for p in pw:
        for g in gn:
            if find(p) == find(g):
                ok = False
                log(L, "netlist: DC path between %s and %s" % (p, g))
    log(L, "netlist: %d element(s), %d DC-conducting; VPWR-VGND DC path: %s" %
        (len(body), len(joins), "none" if ok else "FOUND"))
    d = deck_header(a.cell, a.netlist, a.corner, vdd, temp)
    d.insert(3, ".option gmin=1e-15")
    d.append(instance(a.sub, ports))
    d += [".control", "op", "print i(VVPWR)", "print i(VVPB)", ".endc"]
    out, dt = run_ngspice(rundir, d, "nodc")
    tot = 0.0
    for src in ("vvpwr", "vvpb"):
        m = re.search(r"(?im)^\s*i\(%s\)\s*=\s*([-+0-9.eE]+)" % src, out)
        if not m:
            raise BenchError("no i(%s) in ngspice output" % src)
        log(L, "I(%s) = %.3e A" % (src[1:].upper(), float(m.group(1))))
        tot += abs(float(m.group(1)))
    good = tot < 1e-9
    log(L, "supply current |I(VPWR)|+|I(VPB)| = %.3e A, limit 1e-9 A -> %s" %
        (tot, "ok" if good else "TOO HIGH"))
    return ok and good, dt


# ----------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--template", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True, choices=("ff", "ss", "tt"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--model", help="Verilog model (default models/<cell>.v)")
    ap.add_argument("--eval-ps", type=float, help="puf mode: run the sequence alone with this evaluate phase (ps)")
    ap.add_argument("--offset-mv", type=float, help="puf mode with --eval-ps: the sequence's offset (mV)")
    ap.add_argument("--injected", help="puf mode: a netlist that already holds the injected subcircuit "
                    "<cell>_inj (port INJ) instead of injecting into --netlist")
    ap.add_argument("--ref-netlist", help="decap mode: netlist whose device area sets the expected C "
                    "(default schematics/<template>/vtr_<template>__<cell>.cdl)")
    a = ap.parse_args()
    a.model = os.path.abspath(a.model or os.path.join(REPO, "models", a.cell + ".v"))
    vdd, temp = corner_of(a.template, a.corner)
    L = []
    t0 = time.time()
    try:
        for tool in ("ngspice", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError("%s not on PATH" % tool)
        sub = "vtr_%s__%s" % (a.template, a.cell)
        outdir = os.path.dirname(os.path.abspath(a.out))
        rundir = os.path.join(outdir, "run_%s_%s_%s" % (a.template, a.cell, a.corner))
        os.makedirs(rundir, exist_ok=True)
        ports, body = spice.subckt(a.netlist, sub)
        log(L, "funcsim %s corner %s (VDD %.2f V, %g C) netlist %s model %s" %
            (sub, a.corner, vdd, temp, a.netlist, a.model if mode_for(a.cell, a.template) in ("logic", "tie", "puf") else "-"))
        log(L, "ports: %s" % " ".join(ports))
        sig, sup, kit = split_ports(ports)
        if not kit:
            log(L, "note: port order is not inputs, VGND VNB VPB VPWR, outputs (connected by name anyway)")
        mode = mode_for(a.cell, a.template)
        a.sub = sub
        ins, outs = [], sig
        if mode == "puf":
            log(L, "mode puf (offset injection)")
            ok, dt = pufsim.run(sys.modules[__name__], a, ports, body, vdd, temp, rundir, L)
        elif mode in ("logic", "tie"):
            ins, outs = verilog.model_ports(a.model, a.cell)
            if sorted(ins + outs) != sorted(sig):
                raise BenchError("model ports in=%s out=%s differ from netlist signal ports %s" %
                                 (ins, outs, sig))
            # model order defines the bit order (first input = MSB)
        elif sig:
            raise BenchError("%s cell must have only supply ports, netlist has %s" % (mode, sig))
        if mode == "puf":
            pass
        elif mode == "logic" and verilog.is_sequential(a.model):
            if not ins or not outs:
                raise BenchError("sequential cell needs inputs and outputs: %s" % ports)
            log(L, "mode seq (edge-triggered model)")
            ok, dt = seqsim.bench_seq(sys.modules[__name__], a, ports, body, ins, outs, vdd, temp, rundir, L)
        elif mode == "logic":
            if not ins or not outs:
                raise BenchError("logic cell needs inputs and outputs: %s" % ports)
            ok, dt = bench_logic(a, ports, ins, outs, vdd, temp, rundir, L)
        elif mode == "tie":
            ok, dt = bench_tie(a, ports, ins, outs, vdd, temp, rundir, L)
        elif mode == "decap":
            ok, dt = bench_decap(a, ports, body, vdd, temp, rundir, L)
        else:
            ok, dt = bench_nodc(a, ports, body, vdd, temp, rundir, L)
        log(L, "ngspice %.2f s, total %.2f s" % (dt, time.time() - t0))
        log(L, "PASS" if ok else "FAIL")
        rc = 0 if ok else 1
    except (BenchError, pufsim.PufError, spice.SpiceError, verilog.VerilogError, KeyError) as e:
        log(L, "ERROR: %s" % e)
        log(L, "FAIL")
        rc = 1
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write("\n".join(L) + "\n")
    return rc


if __name__ == "__main__":
    sys.exit(main())
