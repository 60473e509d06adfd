#!/usr/bin/env python3
"""versatrack characterizer: NLDM timing, internal power, pin capacitance and
leakage from ngspice runs on the extracted netlists (with R and C), python3
standard library only, ngspice through its shared library (sim/ngspice.py).

usage:
  python3 -m versatrack.char.vchar --template hd --cells "inv_x1 ..." [--corners A,B] \
      [--jobs N] [--out build/hd/char] [--netdir build/hd/pex] [--netlist CELL=PATH] \
      [--model CELL=PATH] [--seq FILE] [--grid 7|5|3]

One worker process per (cell, corner): it loads the model library and the
netlist once and runs every point of that cell with `alter` (the model load,
3 to 5 s, is paid once per cell and corner).  Workers run in parallel (--jobs,
default: the CPUs this process may use).  Result: OUT/<corner>/<cell>.json,
read by writers/libwrite.py.

Conventions (those of the kit's Liberty): delays 50% -> 50%, transitions
20% -> 80% (SLEW_PCT, slew_derate 1.0; an input slew s is a linear ramp of s/0.6 from
0 to 100%), internal energy of an output edge = VDD * charge drawn from VPWR
(VPB tied to it) over that edge's window - C_load*VDD^2/2 (the kit's split,
switching energy counted by the tool), leakage = VDD * I(VPWR) with gmin 1e-15
after 1 ms of settling.  Accuracy: method=gear, reltol=1e-5, maximum step 5 ps
given explicitly.

Sequential cells (descriptor in char/sequential.json): clock-to-output tables,
setup/hold (and recovery/removal for an asynchronous clear) by bisection on
the kit's criterion: the offset at which clock-to-output degrades by 10%.
Energy is split so that each supply event is in one table: the clock pin's edges
(clock_power), the clear pin's (reset_power) and each data pin's change, which
toggles no output (data_power), per state, each with every output at CMIN; the
outputs' tables hold only their loads' increments.

Modules (one per measurement, as OpenRAM's characterizer; the Bench's methods are mixins,
so that call paths and numbers are those of the one class):
  versatrack/char/vchar.py        the command line: main() (netlists, jobs, workers; last_tables: where
                       the constraint searches start), parts_of, run_job, worker_main (the
                       worker command `python3 -m versatrack.char.vchar --worker JOB`), Tokens
  char/conventions.py  corners, table indices, loads, thresholds (SLEW_PCT) and windows
  char/netprep.py      the model library and its trimmed copy (kit_lib, devices_of,
                       trimmed_models), the canonical, reduced and DC netlists
  char/bench.py        the Bench: sources, loads, the transient, measurements, levels
  char/comb.py         combinational arcs, pin capacitance, leakage of a state (leak_nw)
  char/seqarcs.py      the flip-flop's states (data_for, states_of, state_when), clock-to-Q
                       and clear arcs
  char/constraints.py  setup/hold, recovery/removal, minimum pulse widths, the D-to-Q curve
  char/power.py        clock, clear and data pin power, the flip-flops' leakage states
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402

from versatrack.io import template  # noqa: E402
from versatrack.char.bench import Bench  # noqa: E402
from versatrack.char.conventions import CORNERS, CSLEWS, grid  # noqa: E402
# SLEW_PCT: read by writers/libwrite.py from here
from versatrack.char.conventions import SLEW_PCT  # noqa: E402,F401
# devices_of, trimmed_models: read by versatrack/char/ffbench.py from here
from versatrack.char.netprep import (canonical_netlist, dc_netlist, devices_of,  # noqa: E402
                                     reduced_netlist, trimmed_models)


# ------------------------------------------------------------------ worker
def parts_of(info):
    """Independent pieces of one cell's characterization; each is one worker
    (one model load), so that big cells spread over the cores."""
    if info["kind"] == "logic":
        return ["static", "leak"] + ["arc%d" % i for i in range(len(info["arcs"]))]
    if info["kind"] == "seq":
        d = info["seq"]
        p = ["static", "leak"] + ["clkq:" + o for o in d["outputs"]]
        p += ["dpow"]        # the data pins' own energy per state (data_power)
        if "reset" in d:
            # the clear arcs with the clock high and low (each a `when`), the clear pin's power
            p += ["clear:%s:%d" % (o, c) for o in d["outputs"] for c in (1, 0)] + ["rstpow"]
        # constraints: one worker per pin, check and edge: a whole table, so that
        # each point's search starts from a prediction by its neighbours (the
        # searches are most of a flip-flop's time)
        p = ["cons:%s:%d" % (x, n) for x in d["data"] for n in (1, 0)] + p + ["dq", "mpw:high", "mpw:low"]
        if "reset" in d:
            p = ["recrem"] + p + ["mpw:reset"]
        return p
    if info["kind"] == "puf":
        # an identity cell: its clock arcs and the clock pin's power at the stated offset of
        # each sign (cellinfo.puf_info), the clock's minimum pulse widths (the evaluate phase
        # the bit needs, and the precharge); no data pin, so no setup, hold or data pin power
        return ["static", "leak"] + ["clkq:" + o for o in info["seq"]["outputs"]] + ["mpw:high", "mpw:low"]
    return ["leak"]


def puf_netlist(raw, sub, base):
    """The characterization copy of an identity cell (template kind puf): the extracted
    subcircuit with the sn-side input device's gate made the port INJG (pufnet.gate_port),
    renamed SUB_core, canonical and reduced like every netlist; and SUB, with the cell's ports
    and OFS, that ties INJG to VPWR through a source of offset_mv * (2 V(OFS)/V(VPWR) - 1):
    OFS at VPWR gives +offset_mv (the sn side wins, Q = 1), at VGND -offset_mv, whatever the
    corner's VDD.  The offset is the cell's input-referred offset by definition (a series
    source on one input gate, as the sign-off's bench: versatrack/signoff/pufsim.py).
    Returns (netlist, DC netlist) paths; the wrapper's `offset_mv` is a parameter of SUB."""
    from versatrack.io import puf as pufnet
    from versatrack.io import spice
    core = base + ".core.spice"
    pufnet.gate_port(raw, sub, core, sub + "_core", "INJG")
    canonical_netlist(core, base + ".full.spice")
    net = reduced_netlist(base + ".full.spice", base + ".spice")
    dcn = dc_netlist(net, base + ".dc.spice")
    ports = spice.ports(raw, sub)
    wrap = ["* %s for the characterizer (versatrack/char/vchar.py puf_netlist): the cell and the"
            % sub, "* offset source on its sn-side input gate, set by OFS",
            ".subckt %s %s OFS offset_mv=0" % (sub, " ".join(ports)),
            "Xcore %s INJG %s_core" % (" ".join(ports), sub),
            "Bofs INJG VPWR V={offset_mv*1e-3}*(2*v(OFS,VGND)/v(VPWR,VGND)-1)",
            ".ends"]
    for path in (net, dcn):
        with open(path, "a") as f:
            f.write("\n".join(wrap) + "\n")
    return net, dcn


def run_job(job):
    t0 = time.time()
    b = Bench(job)
    inf = b.info
    part = job["part"]
    slews, loads = grid(job["grid"])
    res = {"cell": inf["cell"], "name": inf["name"], "corner": job["corner"], "part": part,
           "vdd": b.vdd, "temp": b.temp, "kind": inf["kind"], "slews": slews, "loads": loads,
           "cslews": CSLEWS, "arcs": [], "constraints": [], "caps": {}, "leakage": []}
    t_load = time.time() - t0
    d = inf.get("seq", {})
    if part.startswith("arc"):
        res["arcs"].append(b.comb_arc(inf["arcs"][int(part[3:])], slews, loads))
    elif part.startswith("clkq:"):
        res["arcs"].append(b.clkq_arc(part[5:], slews, loads))
    elif part.startswith("clear:"):
        out, clk = part.split(":")[1:3]
        res["arcs"].append(b.clear_arc(out, slews, loads, int(clk)))
    elif part == "rstpow":
        res["reset_power"] = b.reset_power(slews)
    elif part == "dpow":
        # over the seven slews: with the three constraint slews, interpolation at 0.053 ns was
        # 23 % off (hv saffsym_x1 D rise, a sense amplifier's input) by the energy check
        res["data_power"] = b.data_power(slews)
    elif part.startswith("cons:"):
        # the pin's level at the edge: 1 = setup rise and hold fall, 0 = setup fall and hold rise
        # (one reference each point)
        pin, n = part.split(":")[1:3]
        res["constraints"] = b.constraints(data=[pin], reset=False, pairs=(("setup", "rise"), ("hold", "fall"))
                                           if n == "1" else (("setup", "fall"), ("hold", "rise")))
    elif part.startswith("mpw:"):
        res["constraints"] = [b.min_pulses(part[4:])]
    elif part == "dq":
        res["dq_curve"] = b.dq_curve()
    elif part == "recrem":
        res["constraints"] = b.constraints(data=[], reset=True)
    elif part == "leak":
        # on the DC copy of the netlist (job["netlist"] is it for this part)
        if inf["kind"] == "logic":
            import itertools
            ins = inf["inputs"]
            for vals in itertools.product((0, 1), repeat=len(ins)):
                st = dict(zip(ins, vals))
                res["leakage"].append({"when": "&".join(p if v else "!" + p for p, v in st.items()),
                                       "value": b.leak(st)})
        elif inf["kind"] in ("seq", "puf"):
            res["leakage"] = b.seq_leak_states()
        else:
            # tie and physical cells: one state (outputs open)
            res["leakage"].append({"when": None, "value": b.leak({})})
    elif inf["kind"] == "logic":
        first_side = {}
        for arc in inf["arcs"]:
            first_side.setdefault(arc["related"], arc["side"])
        res["caps"] = b.pin_caps(lambda p: first_side.get(p, {}))
    elif inf["kind"] in ("seq", "puf"):
        res["clock_power"] = b.clock_power(slews)

        def side_of(p):
            s = dict(d.get("defaults", {}))
            s.pop(p, None)
            return s
        res["caps"] = b.pin_caps(side_of)
    res["tran_retries"] = getattr(b, "retries", 0)
    res["transients"] = getattr(b, "ntran", 0)
    res["time_s"] = time.time() - t0
    res["time_load_s"] = t_load
    return res


def worker_main(path):
    job = json.load(open(path))
    try:
        res = run_job(job)
    except Exception as e:  # reported to the parent
        print("vchar ERROR %s %s %s: %s" % (job["info"]["cell"], job["corner"], job["part"], e), file=sys.stderr)
        return 1
    tmp = job["out"] + ".tmp"
    with open(tmp, "w") as f:
        json.dump(res, f, indent=0)
    os.replace(tmp, job["out"])
    print("vchar %s %s %s %.1f s (model load %.1f s, %d transients)" % (
        job["info"]["cell"], job["corner"], job["part"], res["time_s"], res["time_load_s"], res["transients"]))
    return 0


# ------------------------------------------------------------------ driver
class Tokens:
    """Worker slots shared by several processes (tests/views_check.sh runs the
    library and the test flip-flop at the same time): VCHAR_TOKENS names a FIFO
    that holds one byte per slot; a worker takes a byte before it starts and
    gives it back when it ends.  Without VCHAR_TOKENS only --jobs limits."""
    def __init__(self):
        path = os.environ.get("VCHAR_TOKENS")
        self.fd = os.open(path, os.O_RDWR) if path else None

    def __enter__(self):
        if self.fd is not None:
            while not os.read(self.fd, 1):
                pass
        return self

    def __exit__(self, *exc):
        if self.fd is not None:
            os.write(self.fd, b"+")
        return False


def last_tables(path, cell):
    """{"type|pin|when|edge": [[ns]]} of one cell's setup/hold/recovery/removal and
    min_pulse_width tables (a 1-D table as one row) in a committed Liberty file (the written text: `timing ()` groups with timing_type, when and
    rise/fall_constraint values), or {} without the file.  Only where the searches start."""
    if not os.path.exists(path):
        return {}
    txt = open(path).read()
    m = re.search(r'\bcell \("[^"]*__%s"\) \{' % re.escape(cell), txt)
    if not m:
        return {}
    nxt = re.search(r'\n  cell \(', txt[m.end():])
    body = txt[m.end(): m.end() + nxt.start() if nxt else len(txt)]
    out = {}
    for pm in re.finditer(r'\n    pin \("([^"]+)"\) \{', body):
        pin = pm.group(1)
        pend = body.find('\n    pin (', pm.end())
        pb = body[pm.end(): pend if pend > 0 else len(body)]
        for tm in re.finditer(r'timing \(\) \{(.*?)\n      \}', pb, re.S):
            g = tm.group(1)
            tt = re.search(r'timing_type : (\w+);', g)
            if not tt or not tt.group(1).startswith(("setup", "hold", "recovery", "removal", "min_pulse_width")):
                continue
            w = re.search(r'when : "([^"]*)";', g)
            for e in ("rise", "fall"):
                v = re.search(r'%s_constraint \([^)]*\) \{.*?values \((.*?)\);' % e, g, re.S)
                if v:
                    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', v.group(1))]
                    out["|".join((tt.group(1), pin, w.group(1) if w else "", e))] = rows
    return out


def kv(items):
    d = {}
    for it in items or []:
        k, v = it.split("=", 1)
        d[k] = v
    return d


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--worker")
    ap.add_argument("--template", default="hd")
    ap.add_argument("--cells", default="")
    ap.add_argument("--corners", help="corner names, comma-separated (default: the template's view corners)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out")
    ap.add_argument("--netdir")
    ap.add_argument("--netlist", action="append")
    ap.add_argument("--model", action="append")
    ap.add_argument("--seq", action="append", default=[])
    ap.add_argument("--grid", type=int, default=7, choices=(7, 5, 3))
    ap.add_argument("--parts", default="",
                    help="only the parts whose names start with one of these (comma-separated; a developer's rerun)")
    ap.add_argument("--full-models", action="store_true",
                    help="load the kit's whole combined library (default: a trimmed copy, same numbers)")
    a = ap.parse_args()
    if a.worker:
        return worker_main(a.worker)
    from versatrack.char import cellinfo
    T = a.template
    if not a.corners:
        a.corners = ",".join(template.view_corners(T))
    out = a.out or os.path.join(REPO, "build", T, "char")
    netdir = a.netdir or os.path.join(REPO, "build", T, "pex")
    nl, md = kv(a.netlist), kv(a.model)
    seq = cellinfo.load_seq([os.path.join(HERE, "sequential.json")] + a.seq)
    jobs = []
    t0 = time.time()
    os.makedirs(os.path.join(out, "run"), exist_ok=True)
    nets, dcnets = {}, {}
    os.makedirs(os.path.join(out, "net"), exist_ok=True)
    for cell in a.cells.split():
        raw = nl.get(cell, os.path.join(netdir, "vtr_%s__%s.spice" % (T, cell)))
        base = os.path.join(out, "net", "vtr_%s__%s" % (T, cell))
        if cellinfo.kind_in_template(T, cell) == "puf":
            nets[cell], dcnets[cell] = puf_netlist(raw, "vtr_%s__%s" % (T, cell), base)
            continue
        canonical_netlist(raw, base + ".full.spice")
        nets[cell] = reduced_netlist(base + ".full.spice", base + ".spice")
        dcnets[cell] = dc_netlist(nets[cell], os.path.join(out, "net", "vtr_%s__%s.dc.spice" % (T, cell)))
    models = None
    if not a.full_models:
        models = trimmed_models(sorted({CORNERS[c][0] for c in a.corners.split(",")}),
                                devices_of(nets.values()), os.path.join(out, "models"))
    for cell in a.cells.split():
        net = nets[cell]
        info = cellinfo.cell_info(T, cell, net, md.get(cell), seq, os.path.join(out, "run"))
        with open(os.path.join(out, "run", cell + ".info.json"), "w") as f:
            json.dump(info, f, indent=1)
        for corner in a.corners.split(","):
            cdir = os.path.join(out, corner)
            os.makedirs(cdir, exist_ok=True)
            sel = [x for x in a.parts.split(",") if x]
            for old in os.listdir(cdir):
                if old.startswith(cell + "__") and (not sel or old[len(cell) + 2:].startswith(tuple(x.replace(":", "_") for x in sel))):
                    os.remove(os.path.join(cdir, old))
            for part in parts_of(info):
                if sel and not part.startswith(tuple(sel)):
                    continue
                tag = part.replace(":", "_")
                jp = os.path.join(out, "run", "%s_%s_%s.job.json" % (cell, corner, tag))
                last = {}
                if part.startswith(("cons:", "recrem", "mpw:")):
                    last = last_tables(os.path.join(REPO, "views", T, "vtr_%s__%s.lib" % (T, corner)), cell)
                job = {"info": info, "corner": corner, "grid": a.grid, "part": part, "last": last,
                       "netlist": dcnets[cell] if part == "leak" else net,
                       "models": models,
                       "out": os.path.join(cdir, "%s__%s.json" % (cell, tag))}
                with open(jp, "w") as f:
                    json.dump(job, f)
                # longest first: constraints, then sequential tables, then arcs
                w = 0 if part.startswith(("cons", "recrem", "dq", "mpw")) else 1 if info["kind"] in ("seq", "puf") else 2
                jobs.append((w, part == "static", jp))
    jobs.sort()

    tokens = Tokens()

    def run(jp):
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with tokens:
            r = subprocess.run([sys.executable, "-m", __spec__.name, "--worker", jp],
                               capture_output=True, text=True, env=env)
        return r.returncode, (r.stdout + r.stderr).strip()
    bad = 0
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        for rc, msg in ex.map(run, [j[2] for j in jobs]):
            print(msg, flush=True)
            bad += rc != 0
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("vchar: %d jobs on %d workers, %.1f s wall, %.0f s CPU, %d failed" % (
        len(jobs), a.jobs, time.time() - t0, ru.ru_utime + ru.ru_stime, bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
