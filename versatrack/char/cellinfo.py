"""What the characterizer and the view writers need to know about a cell,
derived from the sources (python3 stdlib only):

  ports      from the .subckt line of the netlist (extracted or schematic)
  pins       signal pins with direction, from the functional model models/<cell>.v
  function   combinational cells: the model's truth table (iverilog) as a
             sum of prime implicants; sequential cells: char/sequential.json
  arcs       combinational: for every input/output pair, every assignment of
             the other inputs under which toggling the input toggles the
             output; one unconditional arc when every such assignment gives
             the same sense (characterized with the first one), else one
             arc per assignment with a `when` condition (e.g. xor2)
  kind       logic | tie | physical | seq | puf (puf_info)

Sequential cells are recognised from the model (an always block waiting on an
edge: versatrack.io.verilog, the sign-off's rule too): negedge/posedge inputs
other than CLK are asynchronous (active low/high), every other input is data.
next_state, the effect of each asynchronous input (clear or preset) and which
output is the state (IQ) or its inverse (IQN) come from iverilog runs of the model.
char/sequential.json may override any entry (none needed so far).
"""
import itertools
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.signoff import funcsim  # noqa: E402  (truth_table)
from versatrack.io import spice, verilog  # noqa: E402  (the netlist's ports, the model's ports and edges)

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def sop(names, minterms):
    """Sum of prime implicants, Liberty syntax. minterms: set of ints, names[0]=MSB."""
    n = len(names)
    if not minterms:
        return "0"
    if len(minterms) == 1 << n:
        return "1"
    terms = {tuple((m >> (n - 1 - i)) & 1 for i in range(n)) for m in minterms}
    primes = set()
    while terms:
        nxt, used = set(), set()
        tl = sorted(terms, key=str)
        for a, b in itertools.combinations(tl, 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and a[diff[0]] != "-" and b[diff[0]] != "-":
                c = list(a)
                c[diff[0]] = "-"
                nxt.add(tuple(c))
                used.update((a, b))
        primes |= terms - used
        terms = nxt
    # greedy cover
    def covers(p, m):
        return all(p[i] == "-" or p[i] == ((m >> (n - 1 - i)) & 1) for i in range(n))
    left, chosen = set(minterms), []
    for p in sorted(primes, key=lambda p: (-sum(1 for x in p if x == "-"), str(p))):
        if any(covers(p, m) for m in left):
            chosen.append(p)
            left -= {m for m in left if covers(p, m)}
    out = []
    for p in chosen:
        lit = [(names[i] if p[i] == 1 else "!" + names[i]) for i in range(n) if p[i] != "-"]
        out.append("&".join(lit) if len(lit) > 0 else "1")
    if len(out) == 1:
        return "(%s)" % out[0]
    return " | ".join("(%s)" % t for t in out)


def cond(names, values):
    return "&".join(n if v else "!" + n for n, v in zip(names, values))


def run_tb(tb, tbf, model):
    """Write the testbench lines TB to TBF, compile it with MODEL (iverilog) and run it (vvp);
    returns the run's CompletedProcess (a failed compile raises)."""
    import subprocess
    open(tbf, "w").write("\n".join(tb) + "\n")
    vvp = tbf[:-2] + ".vvp"
    r = subprocess.run(["iverilog", "-g2005", "-o", vvp, tbf, model], capture_output=True, text=True)
    if r.returncode:
        raise funcsim.BenchError("iverilog failed: " + r.stdout + r.stderr)
    return subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)


def seq_from_model(model, cell, ins, outs, rundir):
    """Descriptor of a flip-flop from its Verilog model (see module doc)."""
    edges = verilog.model_edges(model)
    if edges.get("CLK") != "posedge":
        raise funcsim.BenchError("%s: sequential model needs posedge CLK (edges %s)" % (model, edges))
    asyncs = {p: k for p, k in edges.items() if p != "CLK"}
    data = [p for p in ins if p != "CLK" and p not in asyncs]
    inactive = {p: (1 if k == "negedge" else 0) for p, k in asyncs.items()}
    # testbench: for every data vector, for both previous states, clock once
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += ["  reg %s;" % p for p in ins] + ["  wire %s;" % o for o in outs]
    tb.append("  %s dut(%s);" % (cell, ", ".join(".%s(%s)" % (p, p) for p in ins + outs)))
    tb.append("  integer i, q;")
    tb.append("  initial begin")
    tb.append("    CLK = 0; %s" % " ".join("%s = %d;" % (p, v) for p, v in inactive.items()))
    nd = len(data)
    tb.append("    for (q = 0; q < 2; q = q + 1) for (i = 0; i < %d; i = i + 1) begin" % (1 << nd))
    # set state q through a capture of a data vector giving q: try all vectors
    tb.append("      %s" % " ".join("%s = (i >> %d) & 1;" % (p, nd - 1 - k) for k, p in enumerate(data)))
    tb.append("      #1 CLK = 1; #1 CLK = 0; #1;")
    tb.append('      $display("NS %%b %s", i[%d:0], %s);' % (" ".join(["%b"] * len(outs)), max(nd - 1, 0),
                                                        ", ".join(outs)))
    tb.append("    end")
    for p, v in inactive.items():
        tb.append("    %s = %d; #1;" % (p, 1 - v))
        tb.append('    $display("AS %s %s", %s);' % (p, " ".join(["%b"] * len(outs)), ", ".join(outs)))
        tb.append("    %s = %d; #1;" % (p, v))
    tb.append("    $finish;")
    tb.append("  end")
    tb.append("endmodule")
    r = run_tb(tb, os.path.join(rundir, "tbseq_%s.v" % cell), model)
    ns = {}
    rel = {o: set() for o in outs}
    d = {"clock": "CLK", "edge": "rise", "data": data, "outputs": {}, "defaults": dict(inactive)}
    for line in r.stdout.splitlines():
        t = line.split()
        if t and t[0] == "NS":
            vec = int(t[1], 2) if nd else 0
            vals = [int(x) for x in t[2:]]
            ns[vec] = vals
    state_out = outs[0]
    for o in outs:
        # state: the output that follows the captured data of the first data pin
        pass
    # the first output is taken as the state; the others are equal or inverse
    for vec, vals in ns.items():
        for k, o in enumerate(outs):
            rel[o].add(vals[k] == vals[0])
    for o in outs:
        if rel[o] == {True}:
            d["outputs"][o] = "IQ"
        elif rel[o] == {False}:
            d["outputs"][o] = "IQN"
        else:
            raise funcsim.BenchError("%s: output %s is neither the state nor its inverse" % (cell, o))
    d["next_state"] = sop(data, {v for v, vals in ns.items() if vals[0]}) if data else "0"
    for line in r.stdout.splitlines():
        t = line.split()
        if t and t[0] == "AS":
            p, v0 = t[1], int(t[2])
            act = "!" + p if asyncs[p] == "negedge" else p
            d["clear" if v0 == 0 else "preset"] = act
            if v0 == 0:
                d["reset"] = {"pin": p, "active": 0 if asyncs[p] == "negedge" else 1}
    return d


def load_seq(paths):
    seq = {}
    for p in paths:
        if p and os.path.exists(p):
            d = json.load(open(p))
            seq.update({k: v for k, v in d.items() if not k.startswith("_")})
    return seq


PUF_PIN = "OFS"      # the characterization netlist's port for the injected offset (puf_info)


def puf_info(T, cell, info, model, rundir):
    """An identity cell (template kind puf): a clocked cell whose bit is the sign of its
    input-referred offset.  The characterization netlist (versatrack/char/vchar.py puf_netlist)
    has one more port, OFS, that sets the offset: VPWR on OFS gives +char_mv (Q = 1 after the
    edge), VGND -char_mv.  The benches treat OFS as the data pin of a flip-flop whose next state
    is OFS (info["seq"]); it is not a pin of the cell (info["pins"], "signals" and "ports" are
    the cell's), and the views leave it out (info["puf"]).  Which output is the state and which
    its inverse comes from iverilog runs of the model with its reg offset_sign set."""
    from versatrack.io import template as tpl
    ins, outs = verilog.model_ports(model, cell)
    if ins != ["CLK"]:
        raise funcsim.BenchError("%s: an identity cell's model has the one input CLK, not %s" % (model, ins))
    tb = ["`timescale 1ns/1ps", "module tb;", "  reg CLK;"] + ["  wire %s;" % o for o in outs]
    tb.append("  %s dut(%s);" % (cell, ", ".join(".%s(%s)" % (p, p) for p in ins + outs)))
    tb += ["  initial begin", "    CLK = 0; #1;"]
    for v in (1, 0, 1):
        tb.append('    dut.offset_sign = %d; #1 CLK = 1; #1 $display("OS %d %s", %s); CLK = 0; #1;'
                  % (v, v, " ".join(["%b"] * len(outs)), ", ".join(outs)))
    tb += ["    $finish;", "  end", "endmodule"]
    os.makedirs(rundir, exist_ok=True)
    r = run_tb(tb, os.path.join(rundir, "tbpuf_%s.v" % cell), model)
    got = [ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("OS ")]
    if len(got) != 3:
        raise funcsim.BenchError("%s: the model with offset_sign set gave %s" % (model, r.stdout + r.stderr))
    d = {"clock": "CLK", "edge": "rise", "data": [PUF_PIN], "outputs": {}, "defaults": {},
         "next_state": PUF_PIN}
    for k, o in enumerate(outs):
        vals = [(int(g[0]), g[1 + k]) for g in got]
        if all(v == str(s) for s, v in vals):
            d["outputs"][o] = "IQ"
        elif all(v == str(1 - s) for s, v in vals):
            d["outputs"][o] = "IQN"
        else:
            raise funcsim.BenchError("%s: output %s is neither offset_sign nor its inverse: %s" % (model, o, vals))
    if list(d["outputs"].values()).count("IQ") < 1:
        raise funcsim.BenchError("%s: no output follows offset_sign" % model)
    info["kind"] = "puf"
    info["seq"] = d
    pv = tpl.puf(T)
    info["puf"] = {"pin": PUF_PIN, "offset_mv": float(pv["char_mv"]), "low_ps": float(pv["eval_half_ps"])}
    for p in info["signals"]:
        info["pins"][p] = "output" if p in outs else "input"
    if sorted(ins + outs) != sorted(info["signals"]):
        raise funcsim.BenchError("model %s ports %s differ from netlist %s" % (model, ins + outs, info["signals"]))
    return info


def kind_in_template(T, cell):
    """The kind templates/T.tcl declares for CELL, or None (a test cell outside the template)."""
    from versatrack.io import template as tpl
    return {c["name"]: c["kind"] for c in tpl.cells(T)}.get(cell)


def cell_info(template, cell, netlist, model=None, seq=None, rundir="/tmp"):
    sub = "vtr_%s__%s" % (template, cell)
    ports = spice.ports(netlist, sub)
    if kind_in_template(template, cell) == "puf":
        if ports[-1:] != [PUF_PIN]:
            raise funcsim.BenchError("%s: an identity cell's characterization netlist ends its ports with %s: %s"
                                     % (netlist, PUF_PIN, ports))
        ports = ports[:-1]
    sig = [p for p in ports if p.upper() not in SUPPLIES]
    info = {"cell": cell, "name": sub, "ports": ports, "signals": sig,
            "supplies": [p for p in ports if p.upper() in SUPPLIES],
            "pins": {}, "functions": {}, "arcs": [], "kind": None}
    seq = seq or {}
    model = model or os.path.join(REPO, "models", cell + ".v")
    if kind_in_template(template, cell) == "puf":
        return puf_info(template, cell, info, model, rundir)
    if cell not in seq and sig and os.path.exists(model) and verilog.is_sequential(model):
        ins, outs = verilog.model_ports(model, cell)
        os.makedirs(rundir, exist_ok=True)
        seq = dict(seq)
        seq[cell] = seq_from_model(model, cell, ins, outs, rundir)
    if cell in seq:
        d = seq[cell]
        info["kind"] = "seq"
        info["seq"] = d
        for p in sig:
            info["pins"][p] = "output" if p in d["outputs"] else "input"
        for o, v in d["outputs"].items():
            info["functions"][o] = v
        missing = set(sig) ^ set(info["pins"])
        if missing:
            raise funcsim.BenchError("sequential descriptor and netlist disagree: %s" % missing)
        return info
    if not sig:
        info["kind"] = "physical"
        return info
    ins, outs = verilog.model_ports(model, cell)
    if sorted(ins + outs) != sorted(sig):
        raise funcsim.BenchError("model %s ports %s differ from netlist %s" % (model, ins + outs, sig))
    os.makedirs(rundir, exist_ok=True)
    rows = funcsim.truth_table(model, cell, ins, outs, rundir)
    for p in ins:
        info["pins"][p] = "input"
    for o in outs:
        info["pins"][o] = "output"
    info["inputs"], info["outputs"] = ins, outs
    n = len(ins)
    table = {}
    for k, (vec, ov) in enumerate(rows):
        table[int(vec, 2) if vec else 0] = ov
    for j, o in enumerate(outs):
        info["functions"][o] = sop(ins, {m for m, ov in table.items() if ov[j]})
    info["kind"] = "logic" if ins else "tie"
    # arcs
    for j, o in enumerate(outs):
        for i, a in enumerate(ins):
            others = [x for x in ins if x != a]
            found = []
            for vals in itertools.product((0, 1), repeat=n - 1):
                side = dict(zip(others, vals))

                def val(ab):
                    m = 0
                    for k2, x in enumerate(ins):
                        bit = ab if x == a else side[x]
                        m |= bit << (n - 1 - k2)
                    return table[m][j]
                y0, y1 = val(0), val(1)
                if y0 != y1:
                    found.append((side, "positive_unate" if y1 == 1 else "negative_unate"))
            if not found:
                continue
            senses = {s for _, s in found}
            if len(senses) == 1:
                info["arcs"].append({"type": "comb", "related": a, "pin": o, "sense": found[0][1],
                                     "side": found[0][0], "when": None})
            else:
                for side, s in found:
                    info["arcs"].append({"type": "comb", "related": a, "pin": o, "sense": s, "side": side,
                                         "when": cond(list(side), list(side.values()))})
    return info


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--template", default="hd")
    ap.add_argument("cell")
    ap.add_argument("--netlist")
    ap.add_argument("--seq", action="append", default=[os.path.join(HERE, "sequential.json")])
    a = ap.parse_args()
    nl = a.netlist or os.path.join(REPO, "build", a.template, "pex", "vtr_%s__%s.spice" % (a.template, a.cell))
    print(json.dumps(cell_info(a.template, a.cell, nl, seq=load_seq(a.seq)), indent=1))
