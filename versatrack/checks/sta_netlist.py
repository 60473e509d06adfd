#!/usr/bin/env python3
"""Structural Verilog netlist for the OpenSTA check: every cell of the list is
instantiated; the logic cells form one chain (each cell's first input is fed
by the previous cell's first output, its other inputs by primary inputs, a
flip-flop's clock by the port clk and an active-low asynchronous input by a
primary input; a cell without a data pin, the identity cells, ends the chain
before it in an output port and starts the rest), tie cells drive outputs,
physical cells stand alone.
Prints one line per logic cell: instance, cell, output pin (for -through)."""
import argparse
import json
import os

ap = argparse.ArgumentParser()
ap.add_argument("--template", default="hd")
ap.add_argument("--cells", required=True)
ap.add_argument("--info", required=True)
ap.add_argument("--out", required=True)
a = ap.parse_args()
ins, outs, wires, body, chain = ["clk", "in0"], [], [], [], []
prev = "in0"
k = 0
for cell in a.cells.split():
    info = json.load(open(os.path.join(a.info, cell + ".info.json")))
    name = info["name"]
    i_ = [p for p in info["signals"] if info["pins"][p] == "input"]
    o_ = [p for p in info["signals"] if info["pins"][p] == "output"]
    inst = "u%d_%s" % (k, cell)
    k += 1
    conn = []
    if info["kind"] == "physical":
        body.append("  %s %s ();" % (name, inst))
        continue
    if info["kind"] == "tie":
        for o in o_:
            n = "%s_%s" % (inst, o)
            outs.append(n)
            conn.append(".%s(%s)" % (o, n))
        body.append("  %s %s (%s);" % (name, inst, ", ".join(conn)))
        continue
    seq = info.get("seq", {})
    data_first = seq.get("data", i_)[0] if seq else i_[0]
    if data_first not in i_:
        # a cell without a data pin (an identity cell: CLK alone): the chain so far ends in an
        # output port, and this cell starts the next piece
        outs.append(prev)
    for p in i_:
        if seq and p == seq["clock"]:
            conn.append(".%s(clk)" % p)
        elif p == data_first:
            conn.append(".%s(%s)" % (p, prev))
        else:
            n = "%s_%s" % (inst, p)
            ins.append(n)
            conn.append(".%s(%s)" % (p, n))
    first = None
    for o in o_:
        n = "%s_%s" % (inst, o)
        wires.append(n)
        conn.append(".%s(%s)" % (o, n))
        first = first or n
        if o != o_[0]:
            outs.append(n)
    body.append("  %s %s (%s);" % (name, inst, ", ".join(conn)))
    chain.append((inst, name, o_[0]))
    prev = first
outs.append("out0")
body.append("  assign out0 = %s;" % prev)
wires = [w for w in wires if w not in outs]
V = ["module top (%s);" % ", ".join(ins + outs)]
V += ["  input %s;" % p for p in ins] + ["  output %s;" % p for p in outs] + ["  wire %s;" % w for w in wires]
V += body + ["endmodule", ""]
open(a.out, "w").write("\n".join(V))
for inst, name, o in chain:
    print(inst, name, o)
