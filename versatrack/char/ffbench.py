#!/usr/bin/env python3
"""Flip-flop bench: vtr_hd saffnand_x1, saffsym_x1, saffscan_x1, dfftg_x1 and
sky130_fd_sc_hd__dfxtp_1, measured with the same decks (python3 stdlib only,
ngspice through its shared library, versatrack/sim/ngspice.py).

Usage:
  python3 -m versatrack.char.ffbench            # full: tt and ss, loads 200f and inv2, writes reports/
  python3 -m versatrack.char.ffbench --quick    # CI: tt, load inv2, writes build/ffbench/quick/ only
  options: --corners tt,ss --loads 200f,inv2 --jobs N (at most 6) --cells saffnand_x1,...
           --build DIR --netdir DIR (our extracted netlists) --full-lib
           --template hd|hv (default hd)
  python3 -m versatrack.char.ffbench --template hv   # the vtr_hv flip-flops: reports/flipflops_hv.md

Template hv (vtr_hv, 4.07 um rows, g5v0d10v5 thick-oxide devices): the same bench
with build/hv/pex/vtr_hv__<cell>.spice (else schematics/hv), loads two
vtr_hv__inv_x1 (schematics/hv/vtr_hv__inv_x1.cdl) or 200 fF, at the tt and ss corners
of templates/hv.tcl (model
sections tt / ss), widths from views/hv/widths.csv in 0.48 um sites.  No 3.3 V kit
cell library is installed here: there is no kit flip-flop on hv, and the report
puts the hd figures of the same cells (the table of reports/flipflops.md) beside
the hv ones.  Output: reports/flipflops_hv.md and reports/flipflops_hv_dq.csv, work
folder build/ffbench/hv.  Every threshold of the bench is a fraction of the
corner's VDD (50% crossings, Q within 1% of VDD of its rail, 10% / 90% levels,
pin charge x VDD), so nothing assumes 1.8 V.

Netlists
  ours:    NETDIR/vtr_hd__<cell>.spice (default build/hd/pex: Magic extraction with R
           and C) when it exists, else the schematic written from the circuit
           schematics/hd/vtr_hd__<cell>.cdl (the report says which was used).
  dfxtp_1: the kit netlist (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice)
           AND a Magic extraction (R and C) of the kit layout (libs.ref/.../mag,
           read only) made at run time in the build folder.
Decks (every cell, every point)
  combined model lib (a trimmed copy made by versatrack/char/vchar.py trimmed_models: the
  FET file cut to the subcircuits used, every line of the corner section kept,
  same numbers; --full-lib uses the kit's file), section tt or ss, .option
  versatrack/sim/options.py settings (gear, reltol 1e-5, trtol 1, 100 ps maximum step), the
  kit's .spiceinit settings (ngbehavior=hsa, ng_nomodcheck); the tt and ss corners of the
  template's data (templates/<T>.tcl).  CLK and D: linear ramps with 100 ps 20-80% (166.7 ps 0-100%).
  Loads on Q: 200 fF, or two vtr_hd__inv_x1 (schematics/hd/vtr_hd__inv_x1.cdl);
  Q_N (when the cell has it): one vtr_hd__inv_x1.  saffscan_x1: SCE=SCD=0, RESET_B=1.
How it runs
  One worker process per job (netlist x corner x load x {setup, hold} x D edge, each
  energy pattern, leakage per corner), at most --jobs at a time, longest first.  A
  worker loads the models and the netlist once (one DUT with its loads) and runs
  every point of its job with `alter` on the CLK and D sources.  Timing jobs first
  bring the flip-flop into its start state with a real clock edge (D = !v, CLK high
  1 ns for inv2 / 5 ns for 200 fF, x1.5 at ss; doubled until Q is within 1% of
  VDD of its rail)
  and load the search circuit with that state as .ic (every circuit node; the
  operating point is solved with them held, so floating stack nodes keep their
  transient values); each point then runs from there: CLK falls, stays low 2 ns
  (every point alike: some flip-flops' clock-to-Q depends on how long CLK was low), rises
  (the measured edge) and falls again halfway through the settling time.
Measurements
  clock-to-Q (CLK 50% -> Q 50%) rise/fall with D settled 1.8 ns before CLK;
  setup: D->CLK offset (50%-50%) at which clock-to-Q reaches 1.1x nominal (the kit's
  10% degradation criterion); hold: CLK->D offset of a D change back after CLK (D
  changed 1.8 ns before CLK) at which clock-to-Q reaches 1.1x nominal.  Rise/fall of
  setup and hold name the constrained D transition, as Liberty's rise_constraint /
  fall_constraint do: setup rise = D rises before CLK (captures 1); hold rise = D
  rises after CLK (D was 0 at the edge, captures 0; judged on clock-to-Q fall),
  hold fall = D falls after CLK (captures 1).  Clock-to-Q and D-Q min rise/fall
  name the Q edge.  Setup: grid
  -0.3..0.3 ns in 100 ps steps and 0.5..0.9 ns in 200 ps steps (x1.5 at ss; widened
  by a step until it starts failing and ends passing); hold: grid -0.6..0.9 ns in 300 ps steps (x1.5 at ss); then an
  Illinois/bisection search inside the last failing / first passing pair down to
  step/64 (1.6 ps tt, 2.3 ps ss) and linear interpolation between the final pair.
  D-to-Q minimum: min over the setup points of offset + clock-to-Q, refined by 4
  points at +-step/4 and +-step/2 around the best (curve written).
  Energy per cycle at 100 MHz for data activity 0 (mean of D=0 and D=1 held), 0.5
  (D 0011..) and 1 (D 0101..): supply charge (VPWR+VPB of the DUT) times VDD over
  whole periods of the pattern (1, 4 and 2 cycles) after warm-up cycles (3 for D held,
  1 otherwise), plus CLK
  and D pin energy (rising-edge charge times VDD).  C(CLK): CLK rising-edge charge /
  VDD with D held; C(D): D rising-edge charge / VDD with CLK held low (and held
  high, in the CSV).  Leakage: gmin=1e-15, 8 states CLK x D x Q, each set by a real
  clock edge and held for 1 ms (transient with growing steps, run on to 1.05 ms so that
  the reading is not at the last time step), current read at 1 ms
  (must agree with the value 0.1 ms earlier within 1%), Q checked.
  Every timing point checks that Q settled (moves < 1% VDD over the last ns, within
  10% of a rail, and held the previous value before the measured edge); a point
  that has not settled is run again with twice the settling time (and the rest of
  its search with it); still unsettled fails the bench (exit 1).
"""
import argparse
import concurrent.futures as cf
import csv
import ctypes
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

from versatrack import REPO  # noqa: E402
from versatrack.sim import options as simopts  # noqa: E402  (transient accuracy shared with the characterization)
from versatrack.io import template  # noqa: E402  (templates/<T>.tcl values: the site width)
from versatrack.io import spice  # noqa: E402  (the flip-flops' subcircuits)
from versatrack.io import lef  # noqa: E402  (cell widths from the kit's and the build's LEF)
from versatrack.sim import search  # noqa: E402  (setup and hold: Illinois inside the bracket)
PDK = os.environ.get("PDK_ROOT", "")  # required: main() stops when it is not set
LIB = os.path.join(PDK, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
KIT_SPICE = os.path.join(PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT_MAG = os.path.join(PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd", "mag")
KIT_LEF = os.path.join(PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
MAGICRC = os.path.join(PDK, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
KIT = "sky130_fd_sc_hd__dfxtp_1"
OURS = ["saffnand_x1", "saffsym_x1", "saffscan_x1", "dfftg_x1"]
# per template: library prefix, corners (VDD, temperature by model section, from the
# template's data), the kit corner names of those sections, site width, kit reference
# flip-flop (None: no kit library installed)


def _corners(T):
    cs = {c["section"]: (n, c) for n, c in template.corners(T).items() if c["views"]}
    return {s: (c["vdd"], c["temp"]) for s, (n, c) in cs.items()}, {s: n for s, (n, c) in cs.items()}


TEMPLATES = {
    "hd": dict(lib="vtr_hd", corners=_corners("hd")[0], kitcorners=_corners("hd")[1],
               site=template.value("hd", "site_w") / 1000.0, kit=KIT,
               ours=OURS, report="flipflops.md", dqcsv="flipflops_dq.csv", build=""),
    "hv": dict(lib="vtr_hv", corners=_corners("hv")[0], kitcorners=_corners("hv")[1],
               site=template.value("hv", "site_w") / 1000.0, kit=None,
               ours=["saffnand_x1", "dfftg_x1", "saffsym_x1", "saffscan_x1"],
               report="flipflops_hv.md", dqcsv="flipflops_hv_dq.csv", build="hv"),
}
TEMPLATE = "hd"
TFMT = "%.6g"      # source values given to `alter` (see use_template)
CORNERS = TEMPLATES["hd"]["corners"]
LOADS = {"200f": "200 fF", "inv2": "2 x vtr_hd__inv_x1"}
TMAX = simopts.TMAX           # versatrack/sim/options.py
RAMP = 100e-12 / 0.6          # 0-100% of a linear edge with 100 ps 20-80%
TIES = {"SCD": "0", "SCE": "0", "RESET_B": "VPWR"}
NOM_OFF = 1.8e-9              # D settled this long before CLK for the nominal clock-to-Q
DEGRADE = 1.10
SETTLE = {"200f": 7e-9, "inv2": 2.5e-9}  # time allowed for Q to settle after the measured CLK edge (tt)
SS_STRETCH = {"200f": 1.5, "inv2": 1.2}  # the same at ss
HIGH = {"200f": 5e-9, "inv2": 1e-9}      # CLK high after the edge that sets the start state (tt)
LOW = 2e-9                    # CLK low phase before the measured edge (ramp start to ramp start)
TF0 = 0.05e-9                 # a timing run starts with CLK high; it falls TF0 into the run
RES_DIV = 64                  # setup/hold searched to the coarse step / 64, then interpolated
MAX_JOBS = 6                  # at most this many ngspice workers (shared machine)
# the Definitions sentence on rise/fall of setup and hold, in both reports; the hv report
# reads the hold columns of reports/flipflops.md only when that report carries it
EDGE_NAMES = ("rise/fall of setup and hold name the D transition that is constrained, as Liberty's "
              "rise_constraint/fall_constraint do: for setup the D edge before CLK (setup rise: D rises "
              "before CLK, Q rises), for hold the D edge after CLK (hold rise: D was 0 at the CLK edge, Q "
              "falls to 0, then D rises; hold fall: D was 1 at the edge, Q rises to 1, then D falls; each is "
              "judged on the clock-to-Q of the value captured); clock-to-Q and D-Q min rise/fall name the "
              "Q edge")
FREQ = 100e6
LEAK_STOP = 1.05e-3           # leakage transient stop; the current is read at 1 ms, before the last step
SITE = TEMPLATES["hd"]["site"]


def use_template(name):
    """Point the module-level settings at template name (the parent and every worker)."""
    global TEMPLATE, CORNERS, LOADS, SITE, TFMT
    t = TEMPLATES[name]
    # hv: full precision for the altered source times.  With 6 digits the end of the CLK
    # ramp (PWL corner 2.21667 ns) and of a D ramp started at the same time (PULSE
    # 2.05 ns + 0.166667 ns) are two breakpoints 3 fs apart, and the thick-oxide decks
    # stopped there with "timestep too small" (saffnand_x1 tt inv2 setup at offset 0).
    # hd keeps 6 digits so that its figures stay those of reports/flipflops.md.
    TFMT = "%.6g" if name == "hd" else "%.15g"
    TEMPLATE = name
    CORNERS = t["corners"]
    LOADS = {"200f": "200 fF", "inv2": "2 x %s__inv_x1" % t["lib"]}
    SITE = t["site"]


def inv_cell():
    return "%s__inv_x1" % TEMPLATES[TEMPLATE]["lib"]


def inv_file():
    return os.path.join(REPO, "schematics", TEMPLATE, inv_cell() + ".cdl")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------- netlists
def subckt_of(path, name):
    """The lines (as written) and the ports of .subckt NAME; BenchError where there is none."""
    try:
        return spice.subckt_lines(path, name), spice.ports(path, name)
    except spice.SpiceError as e:
        raise BenchError(str(e))


def extract_kit(bdir, log):
    """Magic R+C extraction of the kit dfxtp_1 layout (kit .mag read only)."""
    d = os.path.join(bdir, "kitext")
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    out = os.path.join(d, KIT + ".spice")
    tcl = os.path.join(d, "pex.tcl")
    with open(tcl, "w") as f:
        f.write("\n".join([
            "addpath %s" % KIT_MAG, "load %s -silent" % KIT, "cd %s" % d,
            "extract do local", "extract do capacitance", "extract do coupling",
            "extract do resistance", "extract do adjust", "extract all",
            "ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all",
            "ext2spice format ngspice", "ext2spice subcircuit top on", "ext2spice short resistor",
            "ext2spice extresist on", "ext2spice cthresh 0", "ext2spice rthresh 0",
            "ext2spice -o %s" % out, "quit -noprompt"]) + "\n")
    t0 = time.time()
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=d)
    with open(os.path.join(d, "pex.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if not os.path.exists(out) or os.path.getsize(out) == 0:
        raise BenchError("kit extraction made no netlist (see %s/pex.log)" % d)
    txt = open(out).read()
    nr = len(re.findall(r"(?m)^R", txt))
    nc = len(re.findall(r"(?m)^C", txt))
    nx = len(re.findall(r"(?m)^X", txt))
    if nx != 24 or nr == 0 or nc == 0:
        raise BenchError("kit extraction: %d devices (expected 24), %d R, %d C" % (nx, nr, nc))
    log("kit layout extracted in %.2f s: %d devices, %d R, %d C -> %s" %
        (time.time() - t0, nx, nr, nc, os.path.relpath(out, REPO)))
    return out


def netlists(cells, bdir, log, netdir):
    """list of dicts: key, flop, label, sub, file (path with the subckt only), ports, source"""
    nd = os.path.join(bdir, "netlists")
    os.makedirs(nd, exist_ok=True)
    res = []
    for c in cells:
        if c == KIT:
            srcs = [("kit netlist", KIT_SPICE, "kitnet"), ("kit layout, Magic R+C", extract_kit(bdir, log), "kitext")]
            for label, path, tag in srcs:
                lines, ports = subckt_of(path, KIT)
                f = os.path.join(nd, "%s.%s.spice" % (KIT, tag))
                with open(f, "w") as fh:
                    fh.write("\n".join(lines) + "\n")
                res.append(dict(key="dfxtp_1/" + tag, flop="sky130_fd_sc_hd__dfxtp_1", label=label,
                                sub=KIT, file=f, ports=ports, src=path))
            continue
        sub = TEMPLATES[TEMPLATE]["lib"] + "__" + c
        pex = os.path.join(netdir, sub + ".spice")
        sch = os.path.join(REPO, "schematics", TEMPLATE, sub + ".cdl")
        if os.path.exists(pex):
            path, label, tag = pex, "extracted (Magic R+C)", "pex"
        else:
            path, label, tag = sch, "schematic (no layout yet)", "sch"
        lines, ports = subckt_of(path, sub)
        f = os.path.join(nd, "%s.%s.spice" % (sub, tag))
        with open(f, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        res.append(dict(key=c + "/" + tag, flop=sub, label=label, sub=sub, file=f,
                        ports=ports, src=path))
    return res


def lef_sites(path, macro):
    """Width in sites of MACRO in a LEF (None: no such macro or no SIZE)."""
    m = lef.read(path).macros.get(macro)
    return int(round(m.size[0] / SITE)) if m and m.size else None


def kit_width_sites():
    return lef_sites(KIT_LEF, KIT)


def our_widths():
    p = os.path.join(REPO, "views", TEMPLATE, "widths.csv")
    w = {}
    if os.path.exists(p):
        for row in csv.DictReader(open(p)):
            w[row["cell"]] = row.get("compacted_sites")
    return w


def lef_width_sites(sub):
    p = os.path.join(REPO, "build", TEMPLATE, "lef", sub + ".lef")
    return lef_sites(p, sub) if os.path.exists(p) else None


# ----------------------------------------------------------------- decks
def model_lib(corners, nls, bdir, log):
    """A trimmed copy of the combined model library (versatrack/char/vchar.py trimmed_models:
    models_fet.spice cut to the subcircuits the netlists use, every other line
    unchanged; ngspice starts in about 0.3 s instead of 3-7 s, same numbers).
    --full-lib (or a failure to make the copy) uses the kit's file itself."""
    try:
        from versatrack.char import vchar
        inv = inv_file()
        dev = vchar.devices_of([nl["file"] for nl in nls] + [inv])
        p = vchar.trimmed_models(sorted(set(corners)), dev, os.path.join(bdir, "models"))
        log("model library: trimmed copy %s (%s)" % (os.path.relpath(p, REPO) if p.startswith(REPO) else p,
                                                      " ".join(sorted(dev))))
        return p
    except Exception as e:  # noqa: BLE001 - any failure: use the whole library
        log("model library: trimmed copy failed (%s), using %s" % (e, LIB))
        return LIB


def header(job, extra=()):
    vdd, temp = CORNERS[job["corner"]]
    inv = inv_file()
    return ["* ffbench %s %s %s" % (job["nl"]["key"], job["corner"], job["what"]),
            ".lib %s %s" % (job["lib"], job["corner"]),
            ".include %s" % job["nl"]["file"],
            ".include %s" % inv,
            ".option " + simopts.OPTIONS + "".join(" " + e for e in extra),
            ".temp %g" % temp,
            "VVGND VGND 0 DC 0", "VVNB VNB 0 DC 0"]


def pwl_vals(points, vdd):
    """The same as pwl(): flat list t0 v0 t1 v1 ... (seconds, volts), for alter."""
    pts = [(0.0, points[0][1] * vdd)]
    for t, v in points[1:]:
        pts.append((t, pts[-1][1]))
        pts.append((t + RAMP, v * vdd))
    return [x for tv in pts for x in tv]


def pwl(points, vdd):
    """points: list of (t_start, level 0/1) edges; start level = points[0][1] at t=0."""
    pts = [(0.0, points[0][1] * vdd)]
    for t, v in points[1:]:
        pts.append((t, pts[-1][1]))
        pts.append((t + RAMP, v * vdd))
    return "PWL(%s)" % " ".join("%.5fn %.5g" % (t * 1e9, v) for t, v in pts)


def pulse(v1, v2, td, pw=1.0, per=2.0):
    """One linear edge v1 -> v2 starting at td (pw/per long: no second edge in a run)."""
    return "PULSE(%.6g %.6g %.6g %.6g %.6g %.6g %.6g)" % (v1, v2, td, RAMP, RAMP, pw, per)


def dut(nl, i, pins, supply="VPWR", vpb="VPB"):
    """Instance line; pins: map of signal pin -> net."""
    nets = []
    for p in nl["ports"]:
        P = p.upper()
        if P in pins:
            nets.append(pins[P])
        elif P in TIES:
            nets.append(TIES[P] if TIES[P] != "VPWR" else supply)
        elif P == "VPWR":
            nets.append(supply)
        elif P == "VPB":
            nets.append(vpb)
        elif P in ("VGND", "VNB"):
            nets.append(P)
        else:
            raise BenchError("%s: unexpected port %s" % (nl["key"], p))
    return "Xd%d %s %s" % (i, " ".join(nets), nl["sub"])


def loads(nl, i, load, lsup="VPWR"):
    L = []
    if load == "200f":
        L.append("Cq%d q%d 0 200f" % (i, i))
    else:
        for k in "ab":
            L.append("Xl%d%s q%d VGND VNB %s %s yl%d%s %s" % (i, k, i, lsup, lsup, i, k, inv_cell()))
    if "Q_N" in [p.upper() for p in nl["ports"]]:
        L.append("Xn%d qn%d VGND VNB %s %s yn%d %s" % (i, i, lsup, lsup, i, inv_cell()))
    return L


class Sim:
    """One libngspice instance in a worker process (one circuit, see versatrack/sim/ngspice.py)."""
    def __init__(self):
        from versatrack.sim import ngspice as ngs
        self.ngs = ngs
        self.ng = ngs.NgSpice()
        self.ntran = 0
        self.tsim = 0.0
        self.retries = []

    def load(self, lines):
        self.ng.load(lines)

    def tran(self, stop, tmax=TMAX, step=None):
        """Transient with an explicit maximum step.  A run that stops with
        'timestep too small' is run again with a smaller maximum step (5 ps,
        then 1 ps: only more accurate); a third failure fails the bench."""
        err = None
        for tm in ((tmax, 5e-12, 1e-12) if tmax <= TMAX else (tmax,)):
            t0 = time.time()
            try:
                self.ntran += 1
                self.ng.tran(step or tm, stop, tm)
                self.tsim += time.time() - t0
                return
            except self.ngs.NgError as e:
                self.tsim += time.time() - t0
                err = e
                self.retries.append("tran to %.3g s failed with max step %.3g s, rerun smaller" % (stop, tm))
                self.ng.cmd("destroy all")
        raise BenchError(str(err))

    def m(self, spec):
        return self.ng.meas(spec)

    def alter(self, src, vals):
        self.ng.cmd("alter @%s[pulse] = [ %s ]" % (src, " ".join(TFMT % x for x in vals)))

    def done(self):
        self.ng.cmd("destroy all")


# ----------------------------------------------------------------- timing worker
class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


def last_values(sim):
    """(names, values at the last time point) of every vector of the current plot,
    read through the shared library's vector interface."""
    lib = sim.ng.lib
    lib.ngSpice_CurPlot.restype = ctypes.c_char_p
    lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
    lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    plot = lib.ngSpice_CurPlot()
    arr = lib.ngSpice_AllVecs(plot)
    names, vals = [], []
    k = 0
    while arr[k]:
        nm = arr[k].decode()
        k += 1
        info = lib.ngGet_Vec_Info(("%s.%s" % (plot.decode(), nm)).encode())
        if not info or not info.contents.vrealdata or info.contents.vlength < 1:
            continue
        vi = info.contents
        names.append(nm)
        vals.append(vi.vrealdata[vi.vlength - 1])
    if "time" not in names:
        raise BenchError("prefix run: no time vector in plot %s" % plot)
    return names, vals


def timing_prefix(sim, job, vdd, v, H):
    """Bring the flip-flop into the start state of the job (CLK high for H, or
    2x, 4x, 8x H until Q is within 1% of VDD of its rail, after a real rising
    edge that captured D = !v, so Q = !v) and return the node
    voltages at that moment as .ic lines for the search circuit (its operating
    point is solved with every circuit node held at these values, so that each
    point's transient starts from the state the clock edge left, floating stack
    nodes included)."""
    nl, load = job["nl"], job["load"]
    t1 = 0.2e-9
    tend = t1 + H - TF0           # CLK starts falling TF0 into each point's run
    d = header(job)
    d += ["VVPWR VPWR 0 DC %g" % vdd, "VVPB VPB 0 DC %g" % vdd,
          "VCLK CLK 0 %s" % pwl([(0, 0), (t1, 1)], vdd)]
    d.append("VD0 d0 0 DC %g" % ((1 - v) * vdd))
    d.append(dut(nl, 0, {"CLK": "CLK", "D": "d0", "Q": "q0", "Q_N": "qn0"}))
    d += loads(nl, 0, load)
    sim.load(d)
    want = 0.0 if v else vdd
    for k in range(4):
        sim.tran(tend)
        qe = sim.m("qe find v(q0) at=%.6g" % (tend - 1e-12))
        if qe is not None and abs(qe - want) <= 0.01 * vdd:
            break
        if k == 3:
            raise BenchError("%s %s %s: start state not reached (Q %s V after %.1f ns of CLK high, want %.2f)" %
                             (nl["key"], job["corner"], job["load"], qe, (tend - t1) * 1e9, want))
        # Q not yet within 1% of its rail: a longer high phase
        sim.retries.append("%s %s %s %s: start state: Q %.4f V after %.1f ns of CLK high, run %.1f ns" %
                           (nl["key"], job["corner"], job["load"], job["what"], qe, (tend - t1) * 1e9,
                            2 * (tend - t1) * 1e9))
        sim.ng.cmd("destroy all")
        tend = t1 + 2 * (tend - t1)
    names, last = last_values(sim)
    ns = []
    skip = {"v(clk)", "v(d0)", "v(vpwr)", "v(vpb)", "v(vgnd)", "v(vnb)"}
    for nm, val in zip(names, last):
        nm = nm.lower()
        if nm.startswith("v("):
            nm = nm[2:-1]
        if nm in ("time",) or nm.startswith("i(") or "#branch" in nm or nm.startswith("m.") or \
                "v(%s)" % nm in skip:
            continue
        ns.append(".ic v(%s)=%.12g" % (nm, val))
    if not any(l.startswith(".ic v(q0)=") for l in ns):
        raise BenchError("%s: no node q0 in the prefix run" % nl["key"])
    sim.ng.cmd("remcirc")
    return ns


def d_edge(kind, v):
    """The constrained D transition of a setup or hold job, named as Liberty names
    the arcs (rise_constraint / fall_constraint follow the constrained pin).  v is
    the value captured at the measured edge (1: Q rises).  Setup: D goes to v
    before CLK, so v=1 is D rising.  Hold: D is v at the edge and goes back to !v
    after it, so v=1 is D FALLING."""
    if kind == "setup":
        return "rise" if v else "fall"
    return "fall" if v else "rise"


def timing_worker(job):
    """kind setup or hold, captured value v (1: Q rises; the constrained D edge
    is d_edge(kind, v): setup v=1 D rises before CLK, hold v=1 D falls after it).  One circuit (one DUT
    with its loads) loaded once with the start state as .ic; each point
    alters the CLK and D sources and runs one transient: CLK falls TF0 into
    it, rises LOW later (the measured edge) and falls again halfway through
    the settling time."""
    nl, corner, load, kind, v = job["nl"], job["corner"], job["load"], job["kind"], job["v"]
    vdd, _ = CORNERS[corner]
    k = 1.0 if corner == "tt" else SS_STRETCH[load]
    S = SETTLE[load] * k
    sim = Sim()
    ns = timing_prefix(sim, job, vdd, v, HIGH[load] * k)
    t2 = TF0 + LOW                    # every point: CLK falls at TF0, rises LOW later

    def clk(SS):
        return pwl([(0, 1), (TF0, 0), (t2, 1), (t2 + SS / 2, 0)], vdd)
    d = header(job)
    d += ["VVPWR VPWR 0 DC %g" % vdd, "VVPB VPB 0 DC %g" % vdd,
          "VCLK CLK 0 %s" % clk(S),
          "VD0 d0 0 %s" % pulse((1 - v) * vdd, v * vdd, 1.0)]
    d.append(dut(nl, 0, {"CLK": "CLK", "D": "d0", "Q": "q0", "Q_N": "qn0"}))
    d += loads(nl, 0, load)
    d += ns
    sim.load(d)
    st = dict(stretch=1)
    pts = []
    v1, v2 = (1 - v) * vdd, v * vdd

    def point(off, nominal=False):
        for stretch in sorted({st["stretch"], 2}):
            if stretch < st["stretch"]:
                continue
            SS = S * stretch
            if kind == "setup" or nominal:
                tD = t2 - off                 # 50% of D = 50% of CLK - off
                pw = 1.0
            else:
                # D goes to v NOM_OFF before CLK (50%-50%) and back to !v off after it
                tD = t2 - NOM_OFF
                pw = NOM_OFF + off - RAMP
            if tD < TF0 or pw <= 0:
                raise BenchError("%s %s %s: %s offset %.1f ps outside the deck's range" %
                                 (nl["key"], corner, load, kind, off * 1e12))
            tend = t2 + SS
            sim.ng.cmd("alter @vclk[pwl] = [ %s ]" % " ".join(TFMT % x for x in pwl_vals(
                [(0, 1), (TF0, 0), (t2, 1), (t2 + SS / 2, 0)], vdd)))
            sim.alter("vd0", [v1, v2, tD, RAMP, RAMP, pw, 2.0])
            sim.tran(tend + 0.02e-9)
            c50 = t2 + RAMP / 2
            tc = sim.m("tc when v(clk)=%g rise=1" % (vdd / 2))
            if tc is None or abs(tc - c50) > 1e-13:
                raise BenchError("%s: CLK source not where the deck put it (%s vs %.4g s)" % (nl["key"], tc, c50))
            tq = sim.m("tq when v(q0)=%g td=%.6g %s=1" % (vdd / 2, t2, "rise" if v else "fall"))
            qa = sim.m("qa find v(q0) at=%.6g" % (t2 - 0.02e-9))
            qe = sim.m("qe find v(q0) at=%.6g" % tend)
            qf = sim.m("qf find v(q0) at=%.6g" % (tend - 1e-9))
            sim.ng.cmd("destroy all")
            if qa is None or qe is None or qf is None:
                raise BenchError("%s %s %s: missing level measurements at %s %.1f ps" %
                                 (nl["key"], corner, load, kind, off * 1e12))
            init_ok = (qa < 0.1 * vdd) if v else (qa > 0.9 * vdd)
            if not init_ok:
                raise BenchError("%s %s %s: Q not settled at %s before the measured edge (%.3f V) %s %.1f ps" %
                                 (nl["key"], corner, load, "0" if v else "1", qa, kind, off * 1e12))
            if abs(qe - qf) > 0.01 * vdd or not (qe < 0.1 * vdd or qe > 0.9 * vdd):
                msg = "%s %s %s %s %s off %.1f ps: Q not settled at the end (%.4f V -> %.4f V)" % (
                    nl["key"], corner, load, kind, d_edge(kind, v), off * 1e12, qf, qe)
                if stretch > 1:
                    raise BenchError(msg + " with 2x settling time")
                st["stretch"] = 2
                sim.retries.append(msg + "; this and the next points of the search run with 2x settling time")
                continue
            captured = (qe > 0.9 * vdd) if v else (qe < 0.1 * vdd)
            dl = (tq - c50) if (captured and tq is not None) else math.inf
            if not nominal:
                pts.append(dict(off=off, d=dl))
            return dl
        raise BenchError("unreachable")

    sc = 1.0 if corner == "tt" else 1.5
    step = 0.1e-9 * sc
    nom = point(NOM_OFF, nominal=True)         # the same deck in the setup and the hold job
    if math.isinf(nom):
        raise BenchError("%s %s %s: no capture with D settled long before CLK" % (nl["key"], corner, load))
    thr = DEGRADE * nom
    res = dict(nom=nom, thr=thr)
    if kind == "setup":
        offs = grid(-0.3e-9 * sc, 0.3e-9 * sc, step) + grid(0.5e-9 * sc, 0.9e-9 * sc, 2 * step)
    else:
        offs = grid(-0.6e-9 * sc, 0.9e-9 * sc, 3 * step)
    for o in offs:
        point(o)
    # the sweep must start failing and end passing; widen it by a step until it does
    for _ in range(12):
        s = sorted(pts, key=lambda p: p["off"])
        if s[0]["d"] <= thr:
            point(s[0]["off"] - step)
        elif s[-1]["d"] > thr:
            point(s[-1]["off"] + step)
        else:
            break
    br, why = bracket(pts, thr)
    if br is None:
        raise BenchError("%s %s %s %s %s: %s" % (nl["key"], corner, load, kind, d_edge(kind, v), why))
    a, b = br
    # Illinois false position inside the bracket (versatrack.sim.search: halving while an end
    # is inf or when two steps did not halve it), to RES_DIV finer than the coarse step
    at = {a["off"]: a, b["off"]: b}

    def excess(off):
        d = point(off)
        at[off] = pts[-1]
        return d - thr
    lo, hi = search.illinois(excess, a["off"], a["d"] - thr, b["off"], b["d"] - thr, step / RES_DIV)
    a, b = at[lo], at[hi]
    # the boundary: linear interpolation between the final bracketing points
    res["bound"] = interp(a, b, thr)
    res["res"] = b["off"] - a["off"]
    if kind == "setup":
        cap = [p for p in pts if not math.isinf(p["d"])]
        best = min(cap, key=lambda p: p["off"] + p["d"])
        for j in (-2, -1, 1, 2):
            point(best["off"] + step * j / 4.0)
        cap = [p for p in pts if not math.isinf(p["d"])]
        bestp = min(cap, key=lambda p: p["off"] + p["d"])
        res["dq"] = bestp["off"] + bestp["d"]
        res["dq_off"] = bestp["off"]
    res["pts"] = [(p["off"], p["d"]) for p in pts]
    res["retries"] = sim.retries
    res["ntran"] = sim.ntran
    res["tsim"] = sim.tsim
    return res


def grid(lo, hi, step):
    n = int(round((hi - lo) / step))
    return [lo + k * step for k in range(n + 1)]


def bracket(pts, thr):
    """pts sorted by off; failing (d>thr) at low offsets. Returns (a, b) with a failing,
    b passing and every point above b passing."""
    s = sorted(pts, key=lambda p: p["off"])
    last_fail = None
    for k, p in enumerate(s):
        if p["d"] > thr:
            last_fail = k
    if last_fail is None:
        return None, "no failing point (boundary below the sweep)"
    if last_fail == len(s) - 1:
        return None, "no passing point above the last failure"
    return (s[last_fail], s[last_fail + 1]), None


def interp(a, b, thr):
    if math.isinf(a["d"]):
        return b["off"]
    return a["off"] + (thr - a["d"]) * (b["off"] - a["off"]) / (b["d"] - a["d"])


# ----------------------------------------------------------------- energy, pin caps
PARTS = ("a0l", "a0h", "a05", "a1", "dcap")
# pattern: (D of cycle k, measured cycles (one period of the pattern), warm-up cycles).
# D held: Q is set once by the first edges and, with 200 fF, still creeps towards its
# rail for tens of ns; three warm-up cycles let that tail die out before the measured one.
PATS = {"a0l": (lambda k: 0, 1, 3), "a0h": (lambda k: 1, 1, 3),
        "a05": (lambda k: (k // 2) % 2, 4, 1), "a1": (lambda k: k % 2, 2, 1)}


def energy_worker(job):
    """part a0l|a0h|a05|a1: one warm cycle, then whole periods of the pattern
    (1, 1, 4 and 2 cycles); part dcap: D toggling with CLK held low and high."""
    nl, corner, load, part = job["nl"], job["corner"], job["load"], job["part"]
    vdd, _ = CORNERS[corner]
    P = 1.0 / FREQ
    d = header(job)
    d += ["VVPWRL VPWRL 0 DC %g" % vdd]
    r = {}
    sim = Sim()
    if part != "dcap":
        fn, nmeas, nwarm = PATS[part]
        ncyc = nwarm + nmeas
        pat = [fn(k) for k in range(ncyc + 1)]
        t0c = 0.5e-9
        tend = t0c + ncyc * P + 1e-9
        clk_edges = [(0, 0)]
        for k in range(ncyc):
            clk_edges += [(t0c + k * P, 1), (t0c + k * P + P / 2, 0)]
        wa, wb = t0c + nwarm * P - 0.4 * P, t0c + ncyc * P - 0.4 * P
        ed = [(0, pat[0])]
        for k in range(1, ncyc):
            if pat[k] != pat[k - 1]:
                ed.append((t0c + k * P - 0.3 * P, pat[k]))
        d += ["VP0 vp0 0 DC %g" % vdd, "VB0 vb0 0 DC %g" % vdd,
              "VC0 c0 0 %s" % pwl(clk_edges, vdd), "VD0 d0 0 %s" % pwl(ed, vdd)]
        d.append(dut(nl, 0, {"CLK": "c0", "D": "d0", "Q": "q0", "Q_N": "qn0"}, supply="vp0", vpb="vb0"))
        d += loads(nl, 0, load, lsup="VPWRL")
        sim.load(d)
        sim.tran(tend)

        def g(spec):
            x = sim.m(spec)
            if x is None:
                raise BenchError("%s %s %s energy %s: measurement failed: %s" % (nl["key"], corner, load, part, spec))
            return x
        for k in range(nwarm, ncyc + 1):
            t = (t0c + k * P - 0.05e-9) if k < ncyc else (tend - 0.05e-9)
            q = g("qv find v(q0) at=%.6g" % t)
            exp = pat[k - 1]
            if not ((q > 0.9 * vdd) if exp else (q < 0.1 * vdd)):
                raise BenchError("%s %s %s energy run %s: Q=%.3f V before edge %d, expected %d (not settled or wrong)" %
                                 (nl["key"], corner, load, part, q, k, exp))
        sup = -(g("ip integ i(VP0) from=%.6g to=%.6g" % (wa, wb)) + g("ib integ i(VB0) from=%.6g to=%.6g" % (wa, wb))) * vdd
        qc = [-g("qc integ i(VC0) from=%.6g to=%.6g" % (t0c + k * P, t0c + k * P + P / 2)) for k in range(nwarm, ncyc)]
        rises = [(t, k) for k, (t, lv) in enumerate(ed) if lv == 1 and t > 0 and wa <= t < wb]
        qd = []
        for t, k in rises:
            tnext = ed[k + 1][0] if k + 1 < len(ed) else wb
            qd.append(-g("qd integ i(VD0) from=%.6g to=%.6g" % (t, min(tnext, wb))))
        r["E"] = (sup + vdd * (sum(qc) + sum(qd))) / nmeas
        r["Esup"] = sup / nmeas
        r["Eclk"] = vdd * sum(qc) / nmeas
        r["Ed"] = vdd * sum(qd) / nmeas
        r["qclk"] = qc
    else:
        # D pin capacitance: CLK held low (instance 0) and high (instance 1), D rises twice
        ed = [(0, 0), (1e-9, 1), (3e-9, 0), (5e-9, 1)]
        for i, clkv in enumerate((0, 1)):
            d += ["VP%d vp%d 0 DC %g" % (i, i, vdd), "VB%d vb%d 0 DC %g" % (i, i, vdd),
                  "VC%d c%d 0 DC %g" % (i, i, clkv * vdd), "VD%d d%d 0 %s" % (i, i, pwl(ed, vdd))]
            d.append(dut(nl, i, {"CLK": "c%d" % i, "D": "d%d" % i, "Q": "q%d" % i, "Q_N": "qn%d" % i},
                         supply="vp%d" % i, vpb="vb%d" % i))
            d += loads(nl, i, load, lsup="VPWRL")
        sim.load(d)
        sim.tran(7e-9)
        for i, lab in enumerate(("CdL", "CdH")):
            qs = []
            for t in (1e-9, 5e-9):
                x = sim.m("qdc integ i(VD%d) from=%.6g to=%.6g" % (i, t, t + 2e-9))
                if x is None:
                    raise BenchError("%s %s %s: D charge measurement failed" % (nl["key"], corner, load))
                qs.append(-x)
            r[lab] = sum(qs) / len(qs) / vdd
    r["retries"] = sim.retries
    r["ntran"] = sim.ntran
    r["tsim"] = sim.tsim
    return r


# ----------------------------------------------------------------- leakage worker
def leak_worker(job):
    """8 states CLK x D x Q.  Q is stored by a real clock edge (D = Q at 100 us),
    then CLK goes to its state (falls at 200 us when CLK = 0) and D to its
    state (at 300 us); the transient runs to LEAK_STOP (1.05 ms) with growing steps
    so that every internal node settles (gmin 1e-15).  The current is read at 1 ms
    (and 0.9 ms for the settling check), away from the last time point, where the
    supply current was seen off (vtr_hv saffscan_x1 ss, CLK=0 D=1 Q=0: 0.757 nW at
    a 1 ms stop against 0.745 nW at 0.5..0.95 ms and at 1 ms inside a longer run,
    which failed the 1% check; the last point of a 1.05 ms run is off by up to 0.2%).  The state must have held (Q at its rail)."""
    nl, corner = job["nl"], job["corner"]
    vdd, _ = CORNERS[corner]
    d = header(job, extra=("gmin=1e-15",))
    d += ["VP0 vp0 0 DC %g" % vdd, "VB0 vb0 0 DC %g" % vdd,
          "VC0 c0 0 PULSE(0 %g 100u 1n 1n 100u 1)" % vdd, "VD0 d0 0 PULSE(0 %g 300u 1n 1n 1 2)" % vdd]
    d.append(dut(nl, 0, {"CLK": "c0", "D": "d0", "Q": "q0", "Q_N": "qn0"}, supply="vp0", vpb="vb0"))
    sim = Sim()
    sim.load(d)
    per = []
    for c in (0, 1):
        for dv in (0, 1):
            for q in (0, 1):
                sim.alter("vc0", [0, vdd, 100e-6, 1e-9, 1e-9, 100e-6 if c == 0 else 1.0, 2.0])
                sim.alter("vd0", [q * vdd, dv * vdd, 300e-6, 1e-9, 1e-9, 1.0, 2.0])
                sim.tran(LEAK_STOP, tmax=10e-6, step=10e-6)
                ip = sim.m("ip find i(VP0) at=1m")
                ib = sim.m("ib find i(VB0) at=1m")
                vq = sim.m("vq find v(q0) at=1m")
                # settled: the current 100 us earlier within 1% (or 1 pA)
                ip2 = sim.m("ip2 find i(VP0) at=0.9m")
                sim.ng.cmd("destroy all")
                if None in (ip, ib, vq, ip2):
                    raise BenchError("%s %s: leakage measurement failed" % (nl["key"], corner))
                held = (vq > 0.9 * vdd) if q else (vq < 0.1 * vdd)
                settled = abs(ip - ip2) <= max(0.01 * abs(ip), 1e-12)
                per.append(dict(CLK=c, D=dv, Q=q, held=held, settled=settled, vq=vq, P=-(ip + ib) * vdd))
    bad = [p for p in per if not p["settled"]]
    if bad:
        raise BenchError("%s %s: leakage current not settled at 1 ms: %s" % (nl["key"], corner, bad))
    ok = [p for p in per if p["held"]]
    if not ok:
        raise BenchError("%s %s: no leakage state held" % (nl["key"], corner))
    return dict(leak=sum(p["P"] for p in ok) / len(ok), leak_n=len(ok), leak_states=per,
                retries=sim.retries, ntran=sim.ntran, tsim=sim.tsim)


def worker_main(path):
    job = json.load(open(path))
    use_template(job.get("template", "hd"))
    t0 = time.time()
    c0 = time.process_time()
    try:
        fn = {"timing": timing_worker, "energy": energy_worker, "leak": leak_worker}[job["type"]]
        res = fn(job)
        res["ok"] = True
    except Exception as e:  # noqa: BLE001 - reported to the parent
        res = dict(ok=False, error="%s: %s" % (type(e).__name__, e))
    res["wall"] = time.time() - t0
    res["cpu"] = time.process_time() - c0
    with open(path + ".tmp", "w") as f:
        json.dump(res, f)
    os.replace(path + ".tmp", job["out"])
    return 0 if res["ok"] else 1


def run_job(job, bdir):
    d = job["dir"] = os.path.join(bdir, "runs", job["corner"], job.get("load") or "leak", job["nl"]["key"].replace("/", "_"))
    os.makedirs(d, exist_ok=True)
    job["template"] = TEMPLATE
    name = "%s%s" % (job["what"], "")
    jp = os.path.join(d, name + ".json")
    job["out"] = os.path.join(d, name + ".out.json")
    if os.path.exists(job["out"]):
        os.remove(job["out"])
    with open(jp, "w") as f:
        json.dump(job, f)
    r = subprocess.run([sys.executable, "-m", __spec__.name, "--worker", jp], capture_output=True, text=True)
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if not os.path.exists(job["out"]):
        raise BenchError("worker %s %s died (rc %d): %s" % (job["nl"]["key"], job["what"], r.returncode,
                                                            (r.stdout + r.stderr)[-600:]))
    res = json.load(open(job["out"]))
    if not res["ok"]:
        raise BenchError("%s %s %s: %s" % (job["nl"]["key"], job["corner"], job["what"], res["error"]))
    if "pts" in res:
        res["pts"] = [tuple(p) for p in res["pts"]]
    return res



# ----------------------------------------------------------------- report
def fmt(x, scale, nd=0):
    if x is None or (isinstance(x, float) and (math.isnan(x) or math.isinf(x))):
        return "-"
    return ("%%.%df" % nd) % (x * scale)


def svg_plot(path, title, curves):
    """curves: list of (label, [(x_ps, y_ps)]). Plain SVG, no packages."""
    W, H_, ml, mr, mt, mb = 720, 440, 60, 190, 30, 45
    xs = [x for _, c in curves for x, _ in c]
    ys = [y for _, c in curves for _, y in c]
    if not xs:
        return
    x0, x1 = min(xs), max(xs)
    y0, y1 = 0.0, max(ys) * 1.05
    def X(x): return ml + (x - x0) / (x1 - x0 or 1) * (W - ml - mr)
    def Y(y): return H_ - mb - (y - y0) / (y1 - y0 or 1) * (H_ - mt - mb)
    cols = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf", "#7f7f7f",
            "#bcbd22", "#e377c2", "#393b79", "#637939"]
    s = ['<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif" font-size="11">' % (W, H_),
         '<rect width="100%" height="100%" fill="white"/>',
         '<text x="%d" y="18" font-size="13">%s</text>' % (ml, title)]
    s.append('<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>' % (ml, H_ - mb, W - mr, H_ - mb))
    s.append('<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>' % (ml, mt, ml, H_ - mb))
    for k in range(6):
        xv = x0 + (x1 - x0) * k / 5
        yv = y0 + (y1 - y0) * k / 5
        s.append('<text x="%.1f" y="%d" text-anchor="middle">%.0f</text>' % (X(xv), H_ - mb + 15, xv))
        s.append('<text x="%d" y="%.1f" text-anchor="end">%.0f</text>' % (ml - 5, Y(yv) + 4, yv))
    s.append('<text x="%d" y="%d" text-anchor="middle">D-to-CLK offset (ps)</text>' % ((ml + W - mr) / 2, H_ - 8))
    s.append('<text x="14" y="%d" transform="rotate(-90 14 %d)" text-anchor="middle">D-to-Q = offset + clock-to-Q (ps)</text>' %
             ((mt + H_ - mb) / 2, (mt + H_ - mb) / 2))
    for k, (lab, c) in enumerate(curves):
        col = cols[k % len(cols)]
        pts = " ".join("%.1f,%.1f" % (X(x), Y(y)) for x, y in c)
        s.append('<polyline fill="none" stroke="%s" stroke-width="1.5" points="%s"/>' % (col, pts))
        s.append('<text x="%d" y="%d" fill="%s">%s</text>' % (W - mr + 8, mt + 14 * k + 10, col, lab))
    s.append("</svg>")
    with open(path, "w") as f:
        f.write("\n".join(s) + "\n")


def default_jobs():
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(MAX_JOBS, n))


def make_jobs(nls, corners, lds, lib):
    jobs = []
    for nl in nls:
        size = max(1.0, os.path.getsize(nl["file"]) / 10000.0)
        for c in corners:
            jobs.append(dict(type="leak", what="leak", nl=nl, corner=c, load=None, lib=lib, cost=20 * size))
            for l in lds:
                S = SETTLE[l] * (1.0 if c == "tt" else SS_STRETCH[l]) * 1e9
                for v in (1, 0):
                    for kind in ("setup", "hold"):
                        n = 32 if kind == "setup" else 16
                        jobs.append(dict(type="timing", what="%s_%s" % (kind, d_edge(kind, v)[0]), kind=kind, v=v,
                                         nl=nl, corner=c, load=l, lib=lib, cost=n * (S + 0.6) * size))
                for part in PARTS:
                    ncyc = PATS[part][1] + PATS[part][2] if part in PATS else 0.7
                    jobs.append(dict(type="energy", what="e_" + part, part=part, nl=nl, corner=c, load=l,
                                     lib=lib, cost=ncyc * 10 * size))
    jobs.sort(key=lambda j: -j["cost"])
    return jobs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--quick", action="store_true", help="tt and load inv2 only; output in BUILD/quick")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--loads", default="200f,inv2")
    ap.add_argument("--template", default="hd", choices=sorted(TEMPLATES),
                    help="hd (default: vtr_hd and the kit dfxtp_1) or hv (vtr_hv at 3.3 V, no kit flip-flop)")
    ap.add_argument("--cells", default=None, help="default: every flip-flop of the template (hd: and %s)" % KIT)
    ap.add_argument("--jobs", type=int, default=default_jobs(),
                    help="parallel ngspice workers (default: CPUs usable, at most %d)" % MAX_JOBS)
    ap.add_argument("--build", default=None, help="default build/ffbench (hd), build/ffbench/hv (hv)")
    ap.add_argument("--reports", default=os.path.join(REPO, "reports"))
    ap.add_argument("--netdir", default=None,
                    help="folder of our extracted netlists (default build/<template>/pex: <lib>__<cell>.spice)")
    ap.add_argument("--full-lib", action="store_true", help="load the kit's whole combined model library")
    ap.add_argument("--worker", help=argparse.SUPPRESS)
    a = ap.parse_args()
    if not PDK:
        sys.exit("ffbench: PDK_ROOT is not set (the folder that holds the sky130A kit)")
    if a.worker:
        return worker_main(a.worker)
    use_template(a.template)
    tpl = TEMPLATES[a.template]
    if a.cells is None:
        a.cells = ",".join(tpl["ours"] + ([tpl["kit"]] if tpl["kit"] else []))
    if a.build is None:
        a.build = os.path.join(REPO, "build", "ffbench", tpl["build"]) if tpl["build"] else \
            os.path.join(REPO, "build", "ffbench")
    if a.netdir is None:
        a.netdir = os.path.join(REPO, "build", a.template, "pex")
    if not tpl["kit"] and KIT in a.cells.split(","):
        sys.exit("template %s: no kit flip-flop (the kit's library for it is not installed)" % a.template)
    if a.quick:
        a.corners, a.loads = "tt", "inv2"
        a.build = os.path.join(a.build, "quick")
    corners = a.corners.split(",")
    lds = a.loads.split(",")
    for c in corners:
        if c not in CORNERS:
            sys.exit("unknown corner %s" % c)
    for l in lds:
        if l not in LOADS:
            sys.exit("unknown load %s" % l)
    if a.jobs > MAX_JOBS:
        log_cap = "--jobs %d capped to %d" % (a.jobs, MAX_JOBS)
        a.jobs = MAX_JOBS
    else:
        log_cap = None
    T0 = time.time()
    os.makedirs(a.build, exist_ok=True)
    logl = []

    def log(s):
        print(s, flush=True)
        logl.append(s)
    if log_cap:
        log(log_cap)
    rc = 0
    try:
        for tool in ("magic",):
            if not shutil.which(tool):
                raise BenchError("%s not on PATH" % tool)
        if not os.path.exists(LIB):
            raise BenchError("model library not found: " + LIB)
        cells = a.cells.split(",")
        log("ffbench: cells %s, corners %s, loads %s, %d jobs" % (",".join(cells), ",".join(corners), ",".join(lds), a.jobs))
        nls = netlists(cells, a.build, log, a.netdir)
        for nl in nls:
            log("  %-18s %-28s %s" % (nl["key"], nl["label"], os.path.relpath(nl["src"], REPO) if nl["src"].startswith(REPO) else nl["src"]))
        lib = LIB if a.full_lib else model_lib(corners, nls, a.build, log)
        jobs = make_jobs(nls, corners, lds, lib)
        stats = dict(decks=0, ntran=0, cpu=0.0, retries=[])
        out = {}
        with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
            futs = [(j, ex.submit(run_job, j, a.build)) for j in jobs]
            errs = []
            for j, f in futs:
                try:
                    r = f.result()
                except BenchError as e:
                    errs.append(str(e))
                    continue
                out[(j["nl"]["key"], j["corner"], j["load"], j["what"])] = r
                stats["decks"] += 1
                stats["ntran"] += r["ntran"]
                stats["cpu"] += r["wall"]
                stats["proc"] = stats.get("proc", 0.0) + r.get("cpu", 0.0)
                stats["retries"] += ["%s %s: %s" % (j["corner"], j["load"] or "", x) for x in r["retries"]]
            if errs:
                raise BenchError("; ".join(errs))
        results, allcurves = {}, {}
        for nl in nls:
            k = nl["key"]
            for c in corners:
                lk = out[(k, c, None, "leak")]
                for l in lds:
                    r = results[(k, c, l)] = {}
                    for v in (1, 0):
                        e = "r" if v else "f"
                        # v: value captured (Q edge); setup keys by v (= its D edge), hold by
                        # its D edge d_edge("hold", v): the v=1 hold job constrains D falling
                        he = d_edge("hold", v)
                        su, ho = out[(k, c, l, "setup_" + d_edge("setup", v)[0])], out[(k, c, l, "hold_" + he[0])]
                        r["c2q", v] = su["nom"]
                        r["c2q_holdjob", v] = ho["nom"]
                        r["setup", v], r["setup_res", v] = su["bound"], su["res"]
                        r["hold", he], r["hold_res", he] = ho["bound"], ho["res"]
                        r["dq", v], r["dq_off", v] = su["dq"], su["dq_off"]
                        allcurves[(k, c, l, v)] = sorted(set((o, dl) for o, dl in su["pts"] if not math.isinf(dl)))
                        if abs(su["nom"] - ho["nom"]) > 0.5e-12:
                            log("  note: %s %s %s %s clock-to-Q %.2f ps (D 1.8 ns ahead) vs %.2f ps (D static)" %
                                (k, c, l, e, su["nom"] * 1e12, ho["nom"] * 1e12))
                    E = {p: out[(k, c, l, "e_" + p)] for p in PARTS}
                    for p in PATS:
                        r["E_" + p] = E[p]["E"]
                        r["Esup_" + p] = E[p]["Esup"]
                        r["Eclk_" + p] = E[p]["Eclk"]
                        r["Ed_" + p] = E[p]["Ed"]
                    r["E0"] = (r["E_a0l"] + r["E_a0h"]) / 2
                    r["E05"] = r["E_a05"]
                    r["E1"] = r["E_a1"]
                    qclk = E["a0l"]["qclk"] + E["a0h"]["qclk"]
                    r["Cclk"] = sum(qclk) / len(qclk) / CORNERS[c][0]
                    r["CdL"], r["CdH"] = E["dcap"]["CdL"], E["dcap"]["CdH"]
                    r.update(leak=lk["leak"], leak_n=lk["leak_n"], leak_states=lk["leak_states"])
        wall = time.time() - T0
        try:
            la = "%.1f" % os.getloadavg()[0]
        except OSError:
            la = "?"
        stats["load"] = la
        log("done: %d worker jobs (one model+netlist load each), %d transients, %.0f s worker wall time, "
            "%.0f s worker CPU time, %.1f s wall with %d jobs (load average %s)" %
            (stats["decks"], stats["ntran"], stats["cpu"], stats.get("proc", 0.0), wall, a.jobs, la))
        for r in stats["retries"]:
            log("  retry: " + r)
        write_outputs(a, nls, corners, lds, results, allcurves, wall, stats, log)
    except BenchError as e:
        log("ERROR: %s" % e)
        log("FAIL")
        rc = 1
    with open(os.path.join(a.build, "ffbench.log"), "w") as f:
        f.write("\n".join(logl) + "\n")
    return rc


def write_outputs(a, nls, corners, lds, results, curves, wall, stats, log):
    ow = our_widths()
    kw = kit_width_sites()
    rows = []
    for nl in nls:
        if nl["sub"] == KIT:
            width = "%s (kit LEF)" % kw if kw else "-"
        else:
            w = ow.get(nl["sub"])
            lw = lef_width_sites(nl["sub"])
            if w and lw and str(lw) != str(w):
                width = "%s (build LEF: %d)" % (w, lw)
            elif w:
                width = w
            elif lw:
                width = "%d (build LEF; not in widths.csv)" % lw
            else:
                width = "- (no layout yet)"
        for c in corners:
            for l in lds:
                r = results[(nl["key"], c, l)]
                rows.append((nl, c, l, r, width))
    hdr = ["flip-flop", "netlist", "width (sites)", "corner", "load Q",
           "clk-Q rise (ps)", "clk-Q fall (ps)", "setup rise (ps)", "setup fall (ps)",
           "hold rise (ps)", "hold fall (ps)", "D-Q min rise (ps)", "D-Q min fall (ps)",
           "E a=0 (fJ)", "E a=0.5 (fJ)", "E a=1 (fJ)", "C CLK (fF)", "C D (fF)", "leakage (nW, states held)"]
    lines = ["| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
    csvrows = []
    for nl, c, l, r, width in rows:
        vals = [fmt(r["c2q", 1], 1e12), fmt(r["c2q", 0], 1e12), fmt(r["setup", 1], 1e12), fmt(r["setup", 0], 1e12),
                fmt(r["hold", "rise"], 1e12), fmt(r["hold", "fall"], 1e12), fmt(r["dq", 1], 1e12), fmt(r["dq", 0], 1e12),
                fmt(r["E0"], 1e15, 1), fmt(r["E05"], 1e15, 1), fmt(r["E1"], 1e15, 1),
                fmt(r["Cclk"], 1e15, 2), fmt(r["CdL"], 1e15, 2),
                "%s (%d/8)" % (fmt(r["leak"], 1e9, 3), r["leak_n"])]
        lines.append("| " + " | ".join([nl["flop"], nl["label"], str(width), c, LOADS[l]] + vals) + " |")
        csvrows.append(dict(flop=nl["flop"], netlist=nl["label"], corner=c, load=l,
                            c2q_rise_ps=r["c2q", 1] * 1e12, c2q_fall_ps=r["c2q", 0] * 1e12,
                            setup_rise_ps=r["setup", 1] * 1e12, setup_fall_ps=r["setup", 0] * 1e12,
                            setup_res_ps=max(r["setup_res", 1], r["setup_res", 0]) * 1e12,
                            hold_rise_ps=r["hold", "rise"] * 1e12, hold_fall_ps=r["hold", "fall"] * 1e12,
                            hold_res_ps=max(r["hold_res", "rise"], r["hold_res", "fall"]) * 1e12,
                            dq_rise_ps=r["dq", 1] * 1e12, dq_fall_ps=r["dq", 0] * 1e12,
                            dq_rise_at_offset_ps=r["dq_off", 1] * 1e12, dq_fall_at_offset_ps=r["dq_off", 0] * 1e12,
                            E0_fJ=r["E0"] * 1e15, E05_fJ=r["E05"] * 1e15, E1_fJ=r["E1"] * 1e15,
                            E0_supply_fJ=(r["Esup_a0l"] + r["Esup_a0h"]) / 2 * 1e15,
                            E1_supply_fJ=r["Esup_a1"] * 1e15, E1_clkpin_fJ=r["Eclk_a1"] * 1e15,
                            E1_dpin_fJ=r["Ed_a1"] * 1e15,
                            Cclk_fF=r["Cclk"] * 1e15, Cd_clklow_fF=r["CdL"] * 1e15, Cd_clkhigh_fF=r["CdH"] * 1e15,
                            leak_nW=r["leak"] * 1e9, leak_states_held=r["leak_n"],
                            leak_min_nW=min(p["P"] for p in r["leak_states"] if p["held"]) * 1e9,
                            leak_max_nW=max(p["P"] for p in r["leak_states"] if p["held"]) * 1e9))
    outdir = a.build if a.quick else a.reports
    os.makedirs(outdir, exist_ok=True)
    # full CSV in build, D-to-Q curves CSV next to the report
    with open(os.path.join(a.build, "flipflops_all.csv"), "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(csvrows[0].keys()))
        w.writeheader()
        w.writerows(csvrows)
    dqcsv = os.path.join(outdir, TEMPLATES[TEMPLATE]["dqcsv"])
    with open(dqcsv, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["flop", "netlist", "corner", "load", "d_edge", "offset_ps", "clk_to_q_ps", "d_to_q_ps"])
        for (k, c, l, v), cv in sorted(curves.items()):
            nl = [n for n in nls if n["key"] == k][0]
            for off, d in cv:
                if math.isinf(d) or off < -0.3e-9 or off > 0.9e-9 * (1 if c == "tt" else 1.5):
                    continue
                w.writerow([nl["flop"], nl["key"].split("/")[1], c, l, "rise" if v else "fall",
                            "%.1f" % (off * 1e12), "%.1f" % (d * 1e12), "%.1f" % ((off + d) * 1e12)])
    # plots at build time
    for c in corners:
        for l in lds:
            cs = []
            for nl in nls:
                for v in (1, 0):
                    cv = [(o * 1e12, (o + d) * 1e12) for o, d in curves[(nl["key"], c, l, v)]
                          if not math.isinf(d) and -0.3e-9 <= o <= 0.9e-9 * (1 if c == "tt" else 1.5)]
                    cs.append(("%s %s %s" % (nl["flop"].replace("sky130_fd_sc_hd__", "").replace("vtr_hd__", "").replace("vtr_hv__", ""),
                                             nl["key"].split("/")[1], "r" if v else "f"), cv))
            svg_plot(os.path.join(a.build, "flipflops_dq_%s_%s.svg" % (c, l)),
                     "D-to-Q vs D-to-CLK offset, %s, load %s" % (c, LOADS[l]), cs)
    md = os.path.join(outdir, TEMPLATES[TEMPLATE]["report"])
    if TEMPLATE != "hd":
        write_md_other(a, md, nls, corners, lds, results, lines, dqcsv, wall, stats, log)
        return
    ourlab = sorted(set(nl["label"] for nl in nls if nl["sub"] != KIT))
    L = ["# Flip-flops of vtr_hd against sky130_fd_sc_hd__dfxtp_1",
         "",
         "Made by `python3 char/ffbench.py%s` (%s); %d worker jobs, %d transients, %.0f s wall on %d jobs "
         "(%.0f s worker CPU time; load average %s at the end, the machine is shared)." %
         (" --quick" if a.quick else "", time.strftime("%Y-%m-%d"), stats["decks"], stats["ntran"], wall, a.jobs,
          stats.get("proc", 0.0), stats.get("load", "?")),
         "",
         "Netlists: our cells: %s; dfxtp_1: the kit netlist and a Magic R+C extraction of the kit layout "
         "made at run time in build/." % "; ".join(ourlab),
         "Decks: combined model library, %s, %g ps maximum step (char/simopts.py), ngbehavior=hsa; "
         "tt = %.2f V %d C, ss = %.2f V %d C; CLK and D edges 100 ps 20-80%%; Q_N loaded with one "
         "vtr_hd__inv_x1; saffscan_x1 with SCE=SCD=0, RESET_B=1 (its setup and hold in every state of "
         "SCD, SCE and D: the Liberty's tables per state, views/hd/datasheets/saffscan_x1.md)." % (
             simopts.OPTIONS, simopts.TMAX * 1e12, CORNERS["tt"][0], CORNERS["tt"][1], CORNERS["ss"][0], CORNERS["ss"][1]),
         "Definitions: clock-to-Q 50%%-50%% with D 1.8 ns ahead; setup/hold: offset (50%%-50%%) at which "
         "clock-to-Q is 1.1x nominal (hold: D changed 1.8 ns before CLK and changed back after it), "
         "searched to 1/64 of the grid step (1.6 ps tt, 2.3 ps ss) and interpolated; %s; "
         "D-Q min = min over the setup points of offset + clock-to-Q. "
         "Energy per cycle at %.0f MHz over whole periods of the pattern after warm-up cycles (3 for a=0, 1 otherwise): supply "
         "(VPWR+VPB of the flip-flop, which also charges the load) plus CLK and D pin energy (rising-edge "
         "charge x VDD); a=0 is the mean of D held 0 and held 1. "
         "C CLK: CLK rising-edge charge/VDD with D held; C D: with CLK held low (held-high value in "
         "build/ffbench/flipflops_all.csv). Leakage: gmin 1e-15, each of the 8 states CLK x D x Q set by a "
         "real clock edge and held 1 ms (transient), mean over the states that hold (count in brackets)." % (EDGE_NAMES, FREQ / 1e6),
         "Widths: compacted sites from views/hd/widths.csv; dfxtp_1 from the kit LEF.",
         "Settling: %s." % ("; ".join(stats.get("retries", [])) or "every point settled in the first run"),
         "",
         ] + lines + [
         "",
         "D-to-Q curves: `%s` (grid points with capture); plots made at build time in "
         "`build/ffbench/flipflops_dq_<corner>_<load>.svg` (not committed)." % os.path.relpath(dqcsv, REPO),
         "",
         "Context: the paper's own figures for its flip-flops (its process, simulated and measured) are in "
         "TP 16.5 Sense Amplifier-Based Flip-Flop, Table 16.5.1; they are not repeated here.  That table gives "
         "one setup and one hold figure per flip-flop, without naming the D edge.",
         ""]
    write_report(md, L, dqcsv, a.build, lines, log)


def write_report(md, L, dqcsv, build, lines, log):
    """The Markdown report and the log lines of a bench run."""
    with open(md, "w") as f:
        f.write("\n".join(L))
    log("wrote %s, %s, %s" % (os.path.relpath(md, REPO), os.path.relpath(dqcsv, REPO),
                              os.path.relpath(os.path.join(build, "flipflops_all.csv"), REPO)))
    for l in lines:
        log(l)


def hd_report_rows(path):
    """The main table of the hd report (reports/flipflops.md): {(flop, corner, load label): {column: text}}."""
    rows, hdr = {}, None
    if not os.path.exists(path):
        return rows
    for line in open(path):
        if not line.startswith("|"):
            if hdr and rows:
                break
            continue
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if cells[0] == "flip-flop":
            hdr = cells
            continue
        if hdr and len(cells) == len(hdr) and not cells[0].startswith("-"):
            r = dict(zip(hdr, cells))
            rows[(r["flip-flop"], r["corner"], r["load Q"])] = r
    return rows


def write_md_other(a, md, nls, corners, lds, results, lines, dqcsv, wall, stats, log):
    """Report of a template without a kit flip-flop (hv): our cells, and the hd
    figures of the same cells (reports/flipflops.md) beside them."""
    tpl = TEMPLATES[TEMPLATE]
    refdir = os.path.join(PDK, "sky130A", "libs.ref")
    try:
        cpus = sorted(os.sched_getaffinity(0))
        cores = "%d cores usable (CPUs %s)" % (len(cpus), ",".join(str(c) for c in cpus))
    except AttributeError:
        cores = "%d cores" % (os.cpu_count() or 0)
    ourlab = sorted(set(nl["label"] for nl in nls))
    srcs = []
    for nl in nls:
        st = os.stat(nl["src"])
        srcs.append("%s: `%s` (%d bytes, %s)" % (nl["sub"], os.path.relpath(nl["src"], REPO) if nl["src"].startswith(REPO)
                                               else nl["src"], st.st_size,
                                               time.strftime("%Y-%m-%d %H:%M", time.gmtime(st.st_mtime))))
    missing = [c for c in tpl["ours"] if not any(nl["sub"] == tpl["lib"] + "__" + c for nl in nls)]
    cdesc = ", ".join("%s = %.2f V %g C (kit corner %s, model section %s)" %
                      (c, CORNERS[c][0], CORNERS[c][1], tpl["kitcorners"][c], c) for c in corners)
    L = ["# Flip-flops of %s at %.1f V (thick oxide), beside the same cells of vtr_hd" % (tpl["lib"], CORNERS["tt"][0]),
         "",
         "Made by `python3 char/ffbench.py --template %s%s` (%s); %d worker jobs, %d transients, %.0f s wall "
         "on %d jobs, %s (%.0f s worker CPU time; load average %s at the end, the machine is shared)." %
         (TEMPLATE, " --quick" if a.quick else "", time.strftime("%Y-%m-%d"), stats["decks"], stats["ntran"], wall,
          a.jobs, cores, stats.get("proc", 0.0), stats.get("load", "?")),
         "",
         "No kit reference: no 3.3 V kit cell library is installed here (%s holds %s), so there is no kit "
         "flip-flop to simulate on this template; the hd figures of the same cells are put beside ours "
         "instead (second table)." % (os.path.relpath(refdir, PDK), ", ".join(sorted(os.listdir(refdir)))),
         "",
         "Netlists: %s. %s.%s" % ("; ".join(ourlab), "; ".join(srcs),
                                  (" Not benched (no netlist or not asked for): %s." % ", ".join(missing)) if missing else ""),
         "Decks: combined model library, %s, %g ps maximum step (char/simopts.py), ngbehavior=hsa; %s; "
         "CLK and D edges 100 ps 20-80%%; Q_N loaded with one %s; saffscan_x1 with SCE=SCD=0, RESET_B=VPWR "
         "(its setup and hold in every state of SCD, SCE and D: views/hv/datasheets/saffscan_x1.md)."
         % (simopts.OPTIONS, simopts.TMAX * 1e12, cdesc, inv_cell()),
         "Definitions (as in reports/flipflops.md): clock-to-Q 50%%-50%% with D 1.8 ns ahead; setup/hold: offset "
         "(50%%-50%%) at which clock-to-Q is 1.1x nominal (hold: D changed 1.8 ns before CLK and changed back after "
         "it), searched to 1/64 of the grid step (1.6 ps tt, 2.3 ps ss) and interpolated; %s; "
         "D-Q min = min over the setup points of offset + clock-to-Q. Energy per cycle at %.0f MHz over whole periods of the "
         "pattern after warm-up cycles: supply (VPWR+VPB of the flip-flop, which also charges the load) plus CLK and "
         "D pin energy (rising-edge charge x VDD); a=0 is the mean of D held 0 and held 1. C CLK: CLK rising-edge "
         "charge/VDD with D held; C D: with CLK held low (held-high value in %s/flipflops_all.csv). "
         "Leakage: gmin 1e-15, each of the 8 states CLK x D x Q set by a real clock edge and held 1 ms, mean over the "
         "states that hold (count in brackets). Levels and settling checks are fractions of the corner's VDD."
         % (EDGE_NAMES, FREQ / 1e6, os.path.relpath(a.build, REPO)),
         "Widths: compacted sites (%.2f um) from views/%s/widths.csv." % (SITE, TEMPLATE),
         "Settling: %s." % ("; ".join(stats.get("retries", [])) or "every point settled in the first run"),
         "",
         ] + lines + [""]
    hdp = os.path.join(a.reports, "flipflops.md")
    hd = hd_report_rows(hdp)
    hdline = ""
    oldhold = False
    if os.path.exists(hdp):
        hdtext = open(hdp).read()
        m = re.search(r"Made by .*?\((\d{4}-\d\d-\d\d)\)", hdtext)
        hdline = " (run of %s)" % m.group(1) if m else ""
        # an hd report without the EDGE_NAMES sentence names hold rise/fall by the value
        # captured (swapped against ours): do not put its hold figures beside ours
        oldhold = bool(hd) and EDGE_NAMES not in hdtext
        if oldhold:
            log("  note: %s names hold rise/fall by the value captured; its hold columns are left out"
                % os.path.relpath(hdp, REPO))
    cols = [("width (sites)", "width"), ("clk-Q rise (ps)", "c2q r"), ("clk-Q fall (ps)", "c2q f"),
            ("setup rise (ps)", "setup r"), ("setup fall (ps)", "setup f"), ("hold rise (ps)", "hold r"),
            ("hold fall (ps)", "hold f"), ("D-Q min rise (ps)", "DQ r"), ("D-Q min fall (ps)", "DQ f"),
            ("E a=0 (fJ)", "E0 (fJ)"), ("E a=0.5 (fJ)", "E0.5 (fJ)"), ("E a=1 (fJ)", "E1 (fJ)"),
            ("C CLK (fF)", "C CLK (fF)"), ("C D (fF)", "C D (fF)"), ("leakage (nW, states held)", "leak (nW)")]
    L += ["## %s next to vtr_hd (same cells, same bench)" % tpl["lib"],
          "",
          "Each cell: `%s / hd`; %s figures from this run, hd figures from the table of `reports/flipflops.md`%s "
          "(extracted netlists, hd tt = %.2f V %d C, ss = %.2f V %d C, loads 200 fF or two vtr_hd__inv_x1). "
          "Widths in each template's own sites (hv 0.48 um, hd 0.46 um). '-' where the hd report has no row.%s"
          % ((TEMPLATE, TEMPLATE, hdline) + TEMPLATES["hd"]["corners"]["tt"] + TEMPLATES["hd"]["corners"]["ss"] + (
             " Hold: 'n/a' on the hd side, because that hd report names hold rise/fall by the value captured "
             "(swapped against the Liberty naming used here); run the hd bench again." if oldhold else "",)),
          "",
          "| cell | corner | load | " + " | ".join(c[1] for c in cols) + " |",
          "|" + "---|" * (3 + len(cols))]
    mine = hd_report_rows_from_lines(lines)
    for nl in nls:
        cell = nl["sub"].split("__", 1)[1]
        for c in corners:
            for l in lds:
                r = mine[(nl["flop"], c, LOADS[l])]
                h = hd.get(("vtr_hd__" + cell, c, "200 fF" if l == "200f" else "2 x vtr_hd__inv_x1"))
                vals = []
                for k, _ in cols:
                    hv_v = r[k].split(" (")[0] if k != "leakage (nW, states held)" else r[k]
                    hd_v = (h[k].split(" (")[0] if k != "leakage (nW, states held)" else h[k]) if h else "-"
                    if oldhold and k.startswith("hold "):
                        hd_v = "n/a"
                    vals.append("%s / %s" % (hv_v, hd_v))
                L.append("| %s | %s | %s | %s |" % (cell, c, "200 fF" if l == "200f" else "2 x inv_x1", " | ".join(vals)))
    L += ["",
          "D-to-Q curves: `%s` (grid points with capture); plots made at build time in `%s/flipflops_dq_<corner>_<load>.svg` "
          "(not committed)." % (os.path.relpath(dqcsv, REPO), os.path.relpath(a.build, REPO)),
          ""]
    write_report(md, L, dqcsv, a.build, lines, log)


def hd_report_rows_from_lines(lines):
    hdr = [x.strip() for x in lines[0].strip().strip("|").split("|")]
    out = {}
    for line in lines[2:]:
        r = dict(zip(hdr, [x.strip() for x in line.strip().strip("|").split("|")]))
        out[(r["flip-flop"], r["corner"], r["load Q"])] = r
    return out


if __name__ == "__main__":
    sys.exit(main())
