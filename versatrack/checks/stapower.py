#!/usr/bin/env python3
"""Power as OpenSTA reads it: every cell of a Liberty, in scenarios with stated activities,
through OpenSTA's `report_power`, against an independent ngspice simulation of the extracted
cell (python3 standard library only).

Independence: nothing from char/ and nothing from vgen/ but versatrack/io/liberty.py (a plain Liberty
parser); an identity cell's offset source is placed by versatrack/io/puf.py inject (the
sign-off bench's injection).  The decks, the stimulus, the energy measurement and the Liberty
edits of the plants are written here.  Cell pins, output functions and the flip-flops' `ff` group (clocked_on,
next_state, clear) are read from the Liberty under test.

What OpenSTA 3.1 (power/Power.cc) does with a Liberty: an input pin's internal power adds
EVERY internal_power group of the pin, one without `when` at duty 1, one with `when` at the
probability of that state computed from the pins' duties as if the pins were independent,
energy (rise+fall)/2 at the pin's slew, times the pin's transition density.  An output pin's
groups are weighted by their related pin's density times a duty, normalized per related
power pin, times the output's density, energy (rise+fall)/2 at (input slew, load); the duty
is the Boolean difference of the output's FUNCTION with respect to the related pin where the
function names that pin (the group's `when` is then not read: xor2_x1's groups "A when !B"
and "A when B" each get half of every A event, whatever B is), else the `when`'s duty, else
0.5.  Switching = C_load VDD^2 / 2 times the output's density; leakage = the conditioned
leakage_power groups at their duties plus cell_leakage_power times one minus the summed
duties of the conditioned groups of nonzero power.  A sequential output's activity is
propagated from next_state (density at most one per clock period, duty of next_state)
unless set with `set_power_activity -pins`.  An ideal clock pin takes its slew from
set_clock_transition, not set_input_transition (measured: dfftg_x1's clock power moved with
the first, 5.320 / 5.274 uW at 0.01 / 1.5 ns, and not with the second); both get SLEW here.

Scenarios (per template and corner, every cell of `make views-cells` in the Liberty; one
instance per scenario, each with its own top-level ports scn<k>_<pin>, one OpenSTA run
reports all with `report_power -instances [get_cells *] -digits 8 -format json`):
- combinational cells: each input toggling once per period P (density 1/P, duty 0.5, the
  edge a quarter period into the period), the other inputs held in each of their states
  (xor2_x1: 4 scenarios); per toggling input with other inputs, one more figure: OpenSTA
  with the others at duty 0.5 against the mean of the held simulations (the figure OpenSTA's
  Boolean-difference weighting is built to give); leakage in every input state.
- flip-flops: the clock running (create_clock, period P, 50 %) with the first data pin held
  at 0 and at 1 (one clock state each), and with it following 0,0,1,1 repeated, changing a
  quarter period after each rising edge, and with it following 0,1 repeated (a toggle at every
  edge: D and Q are not independent there, Q's density carries the toggles; at the rising and
  at the falling edges of the 0,0,1,1 pattern every pair
  of data and stored value occurs equally often, as OpenSTA's independence assumes; the
  data always changes with the clock high, which OpenSTA cannot know: its D energy is the
  mean of the clock-high and clock-low states, dfftg_x1 +5.6 to +5.7 %); for every other data pin,
  the clock running with that pin held at 0 and at 1 and the other pins set so that it
  decides next_state (saffscan_x1: SCE=1, SCD deciding; and SCE=0 with SCD=1); the clock
  held low and held high with Q stored 0 and 1 (a first clock pulse stores it) while one
  data pin toggles (each in turn, the others at their inactive levels: first data pin 0,
  other data pins 0, the clear pin released), Q and Q_N set with `set_power_activity -pins`
  (OpenSTA would otherwise propagate them from next_state); a cell with a clear: the clock
  running with the first data pin at 1 and the clear pulsed once per period in the low
  phase (CLR_FALL to CLR_RISE of P), so that every rising edge stores 1 and every pulse
  clears it, Q's density and duty set with -pins from the stimulus (2/P, CLR_FALL); leakage
  in every state of (clock, first data pin, Q), 8 states.
- identity cells (template kind puf, pufsa_x1): a bit that is no function of the pins (the
  Liberty has no `function` on its outputs and no `ff` group; the cell is one clock input, the
  `clock : true` pin, and two outputs, the state output being the one the cell's `when`s name
  and the other its complement, Q_N = !Q as docs/pufsa_x1.md states).  The bit is made
  deterministic as the characterization makes it: an input-referred offset of +-char_mv
  (templates/T.tcl `puf`) as a series source on the gate of the sn side's input device
  (versatrack/io/puf.py inject: the subcircuit SUB_inj with the port INJ, in volts), a
  positive offset storing Q = 1.  Scenarios a user of the cell runs: the clock running with the bit constant
  (an instance reads the same bit at every edge), each sign of the offset; the clock running
  with the offset's sign following 0,0,1,1 repeated (Q toggles at every second edge) and 0,1
  repeated (Q toggles at every edge), the sign changed in the middle of the low phase before
  the edge that reads it; the outputs' activity told to OpenSTA with `set_power_activity
  -pins` as a user must (OpenSTA propagates nothing through a cell without function; whether
  it reads them is the experiment's second line, below): Q's
  density the toggles per ns and duty the fraction of time it is 1, Q_N's the same density
  and one minus that duty; leakage in the four states of (clock, Q), each stored by a first
  clock edge at the offset of its sign, which is then held.
- tie cells, tap, fill and decap cells: leakage in their one state.
- one "mixed" leakage figure per cell with more than one state: OpenSTA with every varying
  input (and Q) at duty 0.5 against the simulated states' mean, each state weighted by its
  probability under those duties (all equal).
Every scenario lasts WARM + MEAS periods; the power is measured over the MEAS periods after
the WARM ones (the window starts P/8 before a period's first edge).  Input ramps: the slew
SLEW (20-80 %, the Liberty's thresholds, slew_derate_from_library 1) as a linear full ramp;
OpenSTA gets the same slew, the load C_LOAD on every output (set_load) and the densities
(transitions per ns) and duties above (set_power_activity -input_ports / -pins).

Simulation (ngspice -b, a `.spiceinit` with the kit's settings and one thread, at most
MAXJOBS processes at once, each also taking a worker token where VCHAR_TOKENS names the
FIFO of tests/views_check.sh): dynamic scenarios on the extracted R+C netlists
(build/T/pex), every scenario a copy of the cell in one circuit with its own VPWR source (a
flip-flop's scenarios in decks of at most GMAX_COPIES copies, the combinational cells
together), gear, reltol 1e-5, maximum step MAXSTEP (against 5 ps on four saffscan_x1
scenarios, hd tt: 20 ps within 0.28 %, 50 ps within 0.53 %, 100 ps within 0.63 %; 50 ps
took 27 % of the 5 ps CPU); power = VDD times the charge drawn from the copy's VPWR over the
window (trapezoids over ngspice's time points), divided by the window.  Every output is
sampled 0.05 ns before each input edge and at the window's ends: it must sit within SETTLE
of a rail at the value the cell's function / next_state / clear gives (else the bench
fails: not settled, or not doing what it says; an identity cell's Q follows the sign of the
offset at each rising clock edge).  P = 10 ns on both templates: hv ss at
10 ns against 20 ns (saffsym_x1, saffscan_x1, every dynamic scenario) gave the same energy
per period within 0.5 % (the near-zero SCD events within 0.04 fJ), at 72 % of the CPU.
Leakage on the devices-only netlists (build/T/lvs), every state a copy of its cell in one
circuit per corner, established in the first nanoseconds (a clock edge stores Q; states with
the clock high keep it high after the storing edge), then held to LEAK_HOLD with growing
steps (maximum LEAK_TMAX, gmin 1e-15), VDD times I(VPWR) at the end.
An identity cell's scenarios run in decks of their own on its injected copies (of the R+C
netlist and of the devices-only one), each copy with its own INJ source, without the KLU
solver (with the offset's source in the matrix KLU stopped the sign-off bench's decks:
versatrack/signoff/pufsim.py header) and, for the dynamic ones, at the maximum step of the
sign-off bench, templates/T.tcl `puf` tmax_ps (the moment the amplifier resolves moves with
the step).  The offset source sits between the gate and the gate's own net (VPWR), so the
gate charge its changes move is drawn from VPWR as in the cell (64 mV on one gate, well
under 0.1 fJ per change).

Verdict: |OpenSTA total - simulated| <= TOL of the simulated per dynamic scenario, or for a
flip-flop the floor of its events per period if larger (EVENT_FLOOR_FJ: a data pin whose
rise and fall nearly cancel; an identity cell has no data pin and is held to TOL alone); leakage per state and mixed: |OpenSTA leakage - simulated| <=
max(TOL of the simulated, LEAK_FLOOR_S x VDD^2).  One `PASS  ...`/`FAIL  ...` line per (cell, corner,
scenario) with both figures, the error and (dynamic) the difference per period in fJ; a
missing tool, file or cell, an unreadable report, a missing instance or a crash is a FAIL;
exit 1 on any FAIL, 2 on a usage error.  A failing scenario named in KNOWN_MISS (a known miss
of the library, with its reason) is printed as an `UNMET  what | target | figure` row of the
list of unmet figures instead: neither a pass nor hidden.

Plants (--plants; OpenSTA only, the simulation is reused): copies of the Liberty under test,
each beginning with a comment that names it a deliberate test fault: (a) the clock pin of a
flip-flop given back a group without `when` holding the entry-wise max of its states;
(b) the clock group of the state held with the data at 0 removed; (c) one state's energy x2
(the clock state held with the data at 1; the combinational cell's first conditioned output
group); (d) one leakage state x2; (e) the `when` of two states of one input pin exchanged
(of the pairs that each hold alone in a scenario where the pin moves, the one whose exchange
moves a scenario most, by more than 1.5 TOL; a cell without such a pair is a row of the list
of unmet figures: its states agree within what the check resolves, saffsym_x1); (f) every
internal power table of one cell x2; (g) the internal power tables of one cell scaled by s
so that OpenSTA's total in one scenario is 1.11, 0.89 (must fail) and 1.09, 0.91 (must pass)
times the simulated (OpenSTA's power is linear in the tables: s = (target - switching -
leakage) / internal of the first report; s printed); plus the Liberty missing and garbled
(a syntax error): every scenario must fail.  A plant passes when its target scenarios (each
passing on the Liberty under test) fail, or pass for (g) 1.09/0.91, and every other cell's
figures and verdicts are as they were; it runs for every flip-flop and for the first
combinational cell whose output carries conditioned groups (no seeded pick), and for every
identity cell as for a flip-flop: its clock pin's states are those of the stored bit, the
scenarios of (b) and (c) those of the bit held at 0 and at 1, (g) the bit held at 1.  Where
the experiment finds that OpenSTA does not read an identity cell's outputs, a plant in that
cell that is not caught is a row of the list of unmet figures naming that reason.

Experiment (every run, one line): a flip-flop instance with its clock and data held and
`set_power_activity -pins` on its outputs (density 1/P, duty 0.5) must report the switching
power C_LOAD VDD^2 / 2 / P per output, and 0 without it: OpenSTA honors activity set on an
instance's output pin (the clock-held and leakage scenarios rely on it for Q's duty).  A
second line, the same on the first identity cell with its clock held: its scenarios rely on
it for Q's and Q_N's density and duty.  Measured with OpenSTA 3.1 on pufsa_x1 (hd tt): NOT
honored, switching 0 against 1.62 uW.  OpenSTA applies a pin's set activity only when its
activity propagation visits the pin; it seeds no clock pin, does not search through a
clock-to-Q arc, and queues only a cell with an ff group's outputs from a visited input pin,
so the outputs of a cell whose one input is its clock and that has no ff group are never
visited: they are read at density 0 and duty 0 (its clock's groups at "!Q", no output
internal or switching power, the leakage states of Q = 0), with the clock a clock or an
input port alike.

usage:
  stapower.py --template T --corner C --lib FILE --out DIR [--jobs N] [--plants] [--reuse]
  stapower.py --template T --all-corners --libdir DIR --out DIR [--jobs N] [--plants] [--reuse]
      (--libdir: the Liberty of corner C is DIR/vtr_T__C.lib; --jobs at most MAXJOBS)
  stapower.py ffpower --template T --corner tt --cell C --period P --d-density X --d-duty Y
              --load CL --out DIR [--lib FILE]
      the simulated power of one flip-flop at one activity (for the routed blocks): P in ns,
      X in transitions per ns (OpenSTA's -density), Y the fraction of time D is 1, CL in pF
      on every output.  D follows a fixed pattern of at most 32 periods with that density and
      duty (the closest one; printed; a density above one change per period is simulated at
      one), changing a quarter period after rising edges, the
      other data pins inactive; WARM periods, then whole patterns of at least MEAS periods
      measured.  Prints the simulated total (VPWR power) and the internal power in uW:
      total - sum over outputs of CL VDD^2 / 2 x (its transitions per second, counted in
      the waveform and required to equal the pattern's) - leakage (the 8 simulated states
      weighted by clock duty 0.5, D and Q at duty Y).  --sta-internal W (uW) adds a PASS/FAIL
      line comparing W with the simulated internal power within TOL (exit 1 on FAIL): the
      routed blocks' flip-flop power as OpenSTA reads it (tests/flow_check.sh).  --lib defaults to
      build/T/views/vtr_T__<corner>.lib, else views/T/.
  stapower.py pufpower --template T --corner tt --cell C --period P --load CL --out DIR [--lib FILE]
      the simulated power of one identity cell (template kind puf: one clock input, Q and Q_N
      without function, no ff group) in a block: the extracted R+C cell with the sign-off
      bench's offset source (versatrack/io/puf.py inject) at +char_mv and -char_mv
      (templates/T.tcl `puf`), one copy each, the clock running at period P (duty 0.5, SLEW)
      and the bit held, as an instance reads the same bit at every edge; at the template's `puf`
      tmax_ps, without KLU (pufsim.py header).  Q must be the bit and Q_N its complement, at a
      rail, before every clock edge and at the window's ends, with no transition in the window
      (switching 0).  Leakage: the devices-only injected copy in the four states (clock 0 and 1
      after a storing edge, each bit), held LEAK_HOLD.  Internal = VPWR power less the bit's
      leakage at clock duty 0.5, printed per bit; the figure is the mean of the two bits (an
      instance's bit is either, equally likely).  OpenSTA reads such a cell's outputs at
      density 0 and duty 0 (it never visits them): its clock groups `when "!Q"`.
      --sta-internal W as for ffpower (PASS/FAIL within TOL; exit 1 on FAIL).
--reuse takes the simulation results of an earlier run in the same --out folder where the
deck written now is byte-identical to the one that made them (comparing Liberty files of
the same netlists).  The last line: `stapower T C: N passed, N failed; CPU ...` with the CPU
of the child processes (os.times), of it ngspice's (os.wait4 per process)."""
import argparse
import concurrent.futures as cf
import itertools
import json
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
from versatrack import REPO  # noqa: E402
from versatrack.io import liberty  # noqa: E402
from versatrack.io import spice  # noqa: E402  (the netlists' ports)
from versatrack.io import template  # noqa: E402  (the cells' kinds, an identity cell's `puf` values)
from versatrack.io import puf as pufnet  # noqa: E402  (an identity cell's offset source)
from versatrack.sim import batch  # noqa: E402  (ngspice -b, worker slots)

TOL = 0.10                # the relative limit of every comparison
GMIN = 1e-15              # S: the decks' gmin, a conductance ngspice puts from every node to ground
# A: the leakage floor current (times VDD): the current gmin draws at one node at VDD.  Below
# it a simulated leakage is the simulator's own conductance, not the cell's (the tie cells: no
# path between the rails and no well diodes in the extraction; hv tiehi simulates at 1.4e-17 A
# here and at 2.6e-16 A in the characterization), so two such figures are not compared.
LEAK_FLOOR_S = GMIN
# fJ per event of a flip-flop's dynamic scenario: the resolution of the characterization's
# per-event energies (the limits versatrack/checks/energycheck.py holds each event to: a clock edge 0.2 fJ,
# a data or clear pin edge 1 fJ, where a sense amplifier's floating node keeps drawing 0.5 fJ
# between windows).  A scenario's floor is the sum over its events per period: where a data
# pin's rise and fall nearly cancel (saffscan_x1's SCD with SCE 0: -2.55 and +2.65 fJ at hd
# tt) 10 % of their sum is below what any per-event figure resolves.
EVENT_FLOOR_FJ = {"clock": 0.2, "pin": 1.0}
# Scenarios whose failure is a known miss of the library, printed as a row of the list of
# unmet figures (UNMET, with the figures) instead of a FAIL, never as a pass: (cell, a part of
# the scenario's name, why).  saffscan_x1's SCD with SCE 0: the characterization measures each
# data pin edge along a walk over every state of the data pins (versatrack/char/vchar.py data_power), and
# the energy an SCD edge draws depends on what moved the sense amplifier's floating node
# before it, which no `when` can name: its rise and fall sum to +2.4 fJ per pair at hv tt
# (-17.5 and +20.0 fJ, the same with 2 or 6 ns of settling), a steady toggle of SCD alone
# dissipates about 0.1 fJ per pair, and at hv the difference is just over the floor.
KNOWN_MISS = [("dfftg_x1", "block flip-flop power",
               "OpenSTA weighs dfftg_x1's D energy by the clock's duty, half with the clock low (the master "
               "transparent: 20.2 fJ a D transition at hd tt) and half high (3.2 fJ), while D changes in the high "
               "phase after the edge in a synchronous block, as in this simulation"),
              # OpenSTA 3.1 applies activity set on a pin only where its own propagation reaches the pin,
              # which never passes a clock-to-output arc of a cell without an ff group: the identity
              # cell's Q and Q_N read density 0 and duty 0 whatever set_power_activity -pins says (the
              # experiment line), so its output power and the states with Q = 1 are never counted
              ("pufsa_x1", "Q toggles",
               "OpenSTA 3.1 reads Q and Q_N of a cell without an ff group at density 0 and duty 0 whatever "
               "set_power_activity -pins sets (the experiment line): the output tables of a change of the bit "
               "are never counted"),
              ("pufsa_x1", "Q=1",
               "OpenSTA 3.1 reads Q of a cell without an ff group at duty 0 whatever set_power_activity -pins "
               "sets (the experiment line): the leakage of the states with Q = 1 is never used"),
              ("saffscan_x1", "SCD toggles",
               "the SCD edges' energies measured along the walk over the data states sum to about +2.4 fJ per "
               "rise and fall at hv tt, a steady toggle of SCD alone dissipates about 0.1 fJ: the sense amplifier's "
               "floating node carries the history of the other pins, which no `when` names")]


def known_miss(cell, scenario):
    return next((why for c, part, why in KNOWN_MISS if c == cell and part in scenario), None)
SLEW = 0.1                # ns, 20-80 %: every input ramp, OpenSTA's input and clock transition
C_LOAD = 0.005            # pF on every output
PERIOD = {"hd": 10.0, "hv": 10.0}   # ns: every scenario's period (settling checked per edge; see the docstring)
WARM, MEAS = 2, 8         # periods: warm-up, then measured
MAXSTEP = 50e-12          # s: maximum transient step of the dynamic decks (see the docstring)
LEAK_HOLD = 1e-3          # s: a leakage state is held this long
LEAK_TMAX = 20e-6         # s: maximum step of the leakage decks
SETTLE = 0.02             # of VDD: an output before an edge must be this close to its rail
CLR_FALL, CLR_RISE = 0.6, 0.8   # of P: the clear pulse of the clear scenario (clock low from 0.5)
GMAX_COPIES = 8           # copies per dynamic deck at most (saffscan_x1 hd tt, 20 ps step: 9.0 s of CPU
                          # per copy in a deck of 19, 4.3 s in a deck of 8)
MAXJOBS = 4               # ngspice processes at once, at most
PLANT_TARGETS = ((1.11, False), (0.89, False), (1.09, True), (0.91, True))   # (sta / sim, must pass)
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


class BenchError(Exception):
    """A bench that cannot be built, run or read: a FAIL of what it should have measured."""


# ---------------------------------------------------------------- the Liberty under test
def read_lib(path):
    return liberty.read(path, BenchError)


def strip_parens(s):
    s = s.replace(" ", "")
    while s.startswith("(") and s.endswith(")"):
        depth = 0
        for i, ch in enumerate(s):
            depth += ch == "("
            depth -= ch == ")"
            if depth == 0 and i < len(s) - 1:
                return s
        s = s[1:-1]
    return s


def puf_model(cg, pv):
    """An identity cell (template kind puf) from its cell group: one input, the clock (`clock :
    true`), no `function` on its outputs and no ff/latch group (its bit is no function of its
    pins); the state output is the one output the cell's `when`s name (its clock pin's
    internal power and its leakage states), the other its complement.  PV: the template's
    `puf` values (char_mv, tmax_ps)."""
    name = cg.args[0]
    pins = [(p.args[0], p.attrs.get("direction")) for p in cg.find("pin")]
    ins = [n for n, d in pins if d == "input"]
    outs = [n for n, d in pins if d == "output"]
    if len(pins) != len(ins) + len(outs):
        raise BenchError("%s: a pin of direction other than input/output" % name)
    for kind in ("ff", "latch", "ff_bank", "statetable"):
        if cg.find(kind):
            raise BenchError("%s: an identity cell with a %s group (its bit is no function of its pins)" % (name, kind))
    if len(ins) != 1 or cg.find("pin", ins[0])[0].attrs.get("clock") != "true":
        raise BenchError("%s: an identity cell's inputs %s are not one pin with clock : true" % (name, ins))
    clk = ins[0]
    for o in outs:
        f = cg.find("pin", o)[0].attrs.get("function")
        if f:
            raise BenchError("%s: an identity cell's output %s has function %r (its bit is no function of its pins)" % (name, o, f))
    whens = [g.attrs["when"] for g in cg.find("pin", clk)[0].find("internal_power") if "when" in g.attrs]
    whens += [g.attrs["when"] for g in cg.find("leakage_power") if "when" in g.attrs]
    named = sorted({v for w in whens for v in liberty.bvars(liberty.parse_bool(w))} & set(outs))
    if len(outs) != 2 or len(named) != 1:
        raise BenchError("%s: an identity cell needs two outputs, one of them named in its whens (outputs %s, named %s)" % (
            name, outs, named))
    try:
        pm = dict(char_mv=float(pv["char_mv"]), tmax_ps=float(pv["tmax_ps"]))
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError("%s: the template's puf values lack char_mv/tmax_ps (%s)" % (name, e))
    if pm["char_mv"] <= 0 or pm["tmax_ps"] <= 0:
        raise BenchError("%s: puf char_mv %g, tmax_ps %g" % (name, pm["char_mv"], pm["tmax_ps"]))
    return dict(name=name, short=name.split("__", 1)[-1], ins=ins, outs=outs, func={o: None for o in outs},
                kind="puf", clk=clk, data=[], clear=None, q=named, qn=[o for o in outs if o not in named],
                inactive={}, puf=pm)


def cell_model(cg, puf=None):
    """Pins, functions and the flip-flop of a cell group, from the Liberty; PUF: the template's
    `puf` values where the template names the cell an identity cell (kind puf)."""
    if puf is not None:
        return puf_model(cg, puf)
    name = cg.args[0]
    pins = [(p.args[0], p.attrs.get("direction")) for p in cg.find("pin")]
    ins = [n for n, d in pins if d == "input"]
    outs = [n for n, d in pins if d == "output"]
    if any(d not in ("input", "output") for _, d in pins):
        raise BenchError("%s: a pin of direction other than input/output" % name)
    m = dict(name=name, short=name.split("__", 1)[-1], ins=ins, outs=outs,
             func={o: cg.find("pin", o)[0].attrs.get("function") for o in outs})
    if cg.find("latch") or cg.find("ff_bank") or cg.find("statetable"):
        raise BenchError("%s: latch/ff_bank/statetable not handled by this check" % name)
    ffs = cg.find("ff")
    if ffs:
        ff = ffs[0]
        iq, iqn = ff.args[0], ff.args[1]
        clk = strip_parens(ff.attrs["clocked_on"])
        if not re.fullmatch(r"\w+", clk) or clk not in ins:
            raise BenchError("%s: clocked_on %r is not one input pin" % (name, ff.attrs["clocked_on"]))
        ns = ff.attrs["next_state"]
        data = [p for p in ins if p in liberty.bvars(liberty.parse_bool(ns))]
        if not data:
            raise BenchError("%s: next_state %r names no input" % (name, ns))
        if "preset" in ff.attrs:
            raise BenchError("%s: preset not handled by this check" % name)
        clear = None
        if "clear" in ff.attrs:
            cv = sorted(liberty.bvars(liberty.parse_bool(ff.attrs["clear"])))
            if len(cv) != 1 or cv[0] not in ins:
                raise BenchError("%s: clear %r is not one input pin" % (name, ff.attrs["clear"]))
            act = [v for v in (0, 1) if liberty.evaluate(ff.attrs["clear"], {cv[0]: v})]
            if len(act) != 1:
                raise BenchError("%s: clear %r has no single active level" % (name, ff.attrs["clear"]))
            clear = (cv[0], act[0])
        qp, qn = [], []
        for o in outs:
            f = strip_parens(m["func"][o] or "")
            if f == iq:
                qp.append(o)
            elif f == iqn:
                qn.append(o)
            else:
                raise BenchError("%s: output %s function %r is neither %s nor %s" % (name, o, m["func"][o], iq, iqn))
        if not qp:
            raise BenchError("%s: no output carries %s" % (name, iq))
        other = [p for p in ins if p != clk and p not in data and (clear is None or p != clear[0])]
        if other:
            raise BenchError("%s: inputs %s are neither clock, data nor clear" % (name, other))
        m.update(kind="seq", clk=clk, ns=ns, data=data, clear=clear, q=qp, qn=qn)
        inact = {p: 0 for p in data}
        if clear:
            inact[clear[0]] = 1 - clear[1]
        m["inactive"] = inact
        for v in (0, 1):
            if int(liberty.evaluate(ns, dict(inact, **{data[0]: v}))) != v:
                raise BenchError("%s: with the other data pins inactive, next_state %r does not follow %s" % (name, ns, data[0]))
    elif ins:
        for o in outs:
            if not m["func"][o]:
                raise BenchError("%s: output %s without function" % (name, o))
        m["kind"] = "comb"
    elif outs:
        m["kind"] = "tie"
    else:
        m["kind"] = "phys"
    return m


def lib_setup(lg):
    a = lg.attrs
    if a.get("time_unit") != "1ns":
        raise BenchError("time_unit %r, this check writes ns" % a.get("time_unit"))
    cx = dict(lg.complex)
    if cx.get("capacitive_load_unit", [None, None])[1] != "pf" or float(cx["capacitive_load_unit"][0]) != 1:
        raise BenchError("capacitive_load_unit %r, this check writes pF" % (cx.get("capacitive_load_unit"),))
    return dict(vdd=float(a["nom_voltage"]), temp=float(a["nom_temperature"]),
                rr=liberty.full_ramp(lg, SLEW, "rise"), rf=liberty.full_ramp(lg, SLEW, "fall"))


# ---------------------------------------------------------------- scenarios
def cycles(P):
    """Start of period k (ns) and the number of periods."""
    T0 = 1.0
    return (lambda k: T0 + k * P), WARM + MEAS


def scenarios(cm, P):
    """Dynamic and leakage scenarios of one cell.  A scenario: name, kind (dyn/leak), waves
    {pin: (level at 0, [(ramp start ns, level), ...])}, clock (pin of a running clock or
    None), act {pin: (density per ns, duty)} for the other inputs, qset {output: (density,
    duty)} for set_power_activity -pins (or {})."""
    t, N = cycles(P)
    out = []
    ins = cm["ins"]
    if cm["kind"] == "comb":
        for p in ins:
            others = [x for x in ins if x != p]
            held = []
            for vals in itertools.product((0, 1), repeat=len(others)):
                w = {p: (0, [(t(k) + P / 4, (k + 1) % 2) for k in range(N)])}
                act = {p: (1.0 / P, 0.5)}
                for x, lv in zip(others, vals):
                    w[x] = (lv, [])
                    act[x] = (0.0, float(lv))
                nm = "%s toggles" % p + "".join(", %s=%d" % xv for xv in zip(others, vals))
                held.append(dict(name=nm, kind="dyn", waves=w, clock=None, act=act, qset={}))
            out += held
            if others:
                # OpenSTA weighs an output's groups by the Boolean difference of its function
                # (not by their `when`); with the other inputs at duty 0.5 its figure is to
                # match the mean of the held states
                act = {p: (1.0 / P, 0.5)}
                act.update({x: (0.0, 0.5) for x in others})
                out.append(dict(name="%s toggles, %s at duty 0.5 (mean of the above)" % (p, ",".join(others)), kind="mixdyn",
                                waves={}, clock=None, act=act, qset={}, parts=held))
        for vals in itertools.product((0, 1), repeat=len(ins)):
            w = {p: (v, []) for p, v in zip(ins, vals)}
            out.append(dict(name="leakage " + " ".join("%s=%d" % kv for kv in zip(ins, vals)), kind="leak",
                            waves=w, clock=None, act={p: (0.0, float(v)) for p, v in zip(ins, vals)}, qset={},
                            state=dict(zip(ins, vals))))
        return out
    if cm["kind"] in ("tie", "phys"):
        return [dict(name="leakage (one state)", kind="leak", waves={}, clock=None, act={}, qset={}, state={})]
    clk = cm["clk"]
    running = (0, [e for k in range(N) for e in ((t(k), 1), (t(k) + P / 2, 0))])
    if cm["kind"] == "puf":
        return puf_scenarios(cm, P, running)
    d0, inact = cm["data"][0], cm["inactive"]

    def base(over):
        w = {p: (v, []) for p, v in inact.items()}
        w.update(over)
        return w

    def qs(dens, duty):
        r = {o: (dens, duty) for o in cm["q"]}
        r.update({o: (dens, 1 - duty) for o in cm["qn"]})
        return r

    def held_act(w, skip):
        return {p: (0.0, float(w[p][0])) for p in w if p not in skip}

    # clock running, the first data pin held
    for v in (0, 1):
        w = base({clk: running, d0: (v, [])})
        out.append(dict(name="%s running, %s=%d (stores %d)" % (clk, d0, v, v), kind="dyn", waves=w, clock=clk,
                        act=held_act(w, (clk,)), qset={}, role=("hold", v)))
    # clock running, the first data pin 0,0,1,1 repeated, changing P/4 after rising edges
    seq = [(0, 0, 1, 1)[k % 4] for k in range(N + 1)]
    w = base({clk: running, d0: (seq[0], [(t(k - 1) + P / 4, seq[k]) for k in range(1, N + 1) if seq[k] != seq[k - 1]])})
    act = held_act(w, (clk, d0))
    act[d0] = (0.5 / P, 0.5)
    out.append(dict(name="%s running, %s 0011" % (clk, d0), kind="dyn", waves=w, clock=clk, act=act, qset={},
                    role=("seq",)))
    # clock running, the first data pin changing after every rising edge: every edge toggles Q,
    # which OpenSTA's independent pins do not see in the clock's states (D and Q at duty 0.5
    # give a toggle at half the edges); Q's own density carries it (the writer books a toggle's
    # excess on Q)
    seq = [k % 2 for k in range(N + 1)]
    w = base({clk: running, d0: (seq[0], [(t(k - 1) + P / 4, seq[k]) for k in range(1, N + 1)])})
    act = held_act(w, (clk, d0))
    act[d0] = (1.0 / P, 0.5)
    out.append(dict(name="%s running, %s 01 (a toggle at every edge)" % (clk, d0), kind="dyn", waves=w, clock=clk, act=act,
                    qset={}))
    # clock running, another data pin deciding next_state
    seen = set()
    for p in cm["data"][1:]:
        rest = [x for x in cm["data"][1:] if x != p]
        for vals in itertools.product((0, 1), repeat=len(rest)):
            env = dict(inact, **dict(zip(rest, vals)))
            if all(int(liberty.evaluate(cm["ns"], dict(env, **{p: v}))) == v for v in (0, 1)):
                for v in (0, 1):
                    key = tuple(sorted(dict(env, **{p: v}).items()))
                    if key in seen:
                        continue
                    seen.add(key)
                    w = base({clk: running})
                    for x, xv in dict(env, **{p: v}).items():
                        w[x] = (xv, [])
                    lv = dict(env, **{p: v})
                    out.append(dict(name="%s running, %s (stores %d)" % (
                        clk, " ".join("%s=%d" % (x, lv[x]) for x in cm["data"]), v), kind="dyn",
                        waves=w, clock=clk, act=held_act(w, (clk,)), qset={}))
                break
    # clock held low / high with Q stored, one data pin toggling
    for cl in (0, 1):
        cw = (0, [(t(0), 1)] + ([(t(0) + P / 2, 0)] if cl == 0 else []))
        for q in (0, 1):
            for p in cm["data"]:
                if p == d0:
                    dw = (q, [(t(k) + P / 4, (q + k) % 2) for k in range(1, N)])
                else:
                    dw = (q, [(t(0) + P / 4, 0)] if q else [])
                w = base({clk: cw, d0: dw})
                if p != d0:
                    iv = inact[p]
                    w[p] = (iv, [(t(k) + P / 4, (iv + k) % 2) for k in range(1, N)])
                act = {x: (0.0, float(w[x][1][-1][1] if w[x][1] else w[x][0])) for x in w if x != p}
                act[p] = (1.0 / P, 0.5)
                out.append(dict(name="%s held %d, Q=%d, %s toggles" % (clk, cl, q, p), kind="dyn", waves=w,
                                clock=None, act=act, qset=qs(0.0, float(q))))
    # clear pulsed in the low phase, every rising edge storing 1 before it
    if cm["clear"]:
        cp, ca = cm["clear"]
        w = base({clk: running, d0: (1, []),
                  cp: (1 - ca, [e for k in range(N) for e in ((t(k) + CLR_FALL * P, ca), (t(k) + CLR_RISE * P, 1 - ca))])})
        act = held_act(w, (clk, cp))
        act[cp] = (2.0 / P, (CLR_RISE - CLR_FALL) if ca == 1 else 1 - (CLR_RISE - CLR_FALL))
        out.append(dict(name="%s running, %s=1, %s pulsed each period" % (clk, d0, cp), kind="dyn", waves=w,
                        clock=clk, act=act, qset=qs(2.0 / P, CLR_FALL), role=("clear",)))
    # leakage: (clock, first data pin, Q), the others inactive
    for cl, dv, q in itertools.product((0, 1), repeat=3):
        cw = (0, [(t(0), 1)] + ([(t(0) + P / 2, 0)] if cl == 0 else []))
        dch = t(0) + (P / 4 if cl else 3 * P / 4)
        w = base({clk: cw, d0: (q, [(dch, dv)] if dv != q else [])})
        act = {x: (0.0, float(w[x][1][-1][1] if w[x][1] else w[x][0])) for x in w}
        out.append(dict(name="leakage %s=%d %s=%d Q=%d" % (clk, cl, d0, dv, q), kind="leak", waves=w, clock=None,
                        act=act, qset=qs(0.0, float(q)), state={clk: cl, d0: dv, "Q": q}))
    return out


def puf_scenarios(cm, P, running):
    """An identity cell's scenarios (see the module's documentation): waves holds the clock;
    inj (level at 0, [(ramp start ns, level)]) the offset's sign, 1 for +char_mv (storing Q =
    1), changed in the middle of the low phase before the edge that reads it."""
    t, N = cycles(P)
    clk, mv = cm["clk"], cm["puf"]["char_mv"]

    def qs(dens, duty):
        r = {o: (dens, duty) for o in cm["q"]}
        r.update({o: (dens, 1 - duty) for o in cm["qn"]})
        return r

    def bits_wave(bits):
        return (bits[0], [(t(k - 1) + 3 * P / 4, bits[k]) for k in range(1, N) if bits[k] != bits[k - 1]])
    out = []
    for v in (1, 0):
        out.append(dict(name="%s running, bit %d held (offset %+g mV at every edge)" % (clk, v, mv if v else -mv), kind="dyn",
                        waves={clk: running}, inj=(v, []), clock=clk, act={}, qset=qs(0.0, float(v)), role=("hold", v)))
    # Q's density: its toggles per ns (edges where the bit differs from the last), its duty
    # the fraction of time it is 1 (the measured periods hold equally many of each)
    for pat, what, role in (((0, 0, 1, 1), "0011 (Q toggles at every second edge)", None),
                            ((0, 1), "01 (Q toggles at every edge)", None)):
        bits = [pat[k % len(pat)] for k in range(N)]
        tog = sum(1 for k in range(len(pat)) if pat[k] != pat[k - 1]) / float(len(pat))
        sc = dict(name="%s running, bit %s" % (clk, what), kind="dyn", waves={clk: running}, inj=bits_wave(bits),
                  clock=clk, act={}, qset=qs(tog / P, 0.5))
        if role:
            sc["role"] = role
        out.append(sc)
    # leakage: (clock, Q), Q stored by a first edge at the offset of its sign, which is held
    for cl, q in itertools.product((0, 1), repeat=2):
        cw = (0, [(t(0), 1)] + ([(t(0) + P / 2, 0)] if cl == 0 else []))
        out.append(dict(name="leakage %s=%d Q=%d" % (clk, cl, q), kind="leak", waves={clk: cw}, inj=(q, []), clock=None,
                        act={clk: (0.0, float(cl))}, qset=qs(0.0, float(q)), state={clk: cl, "Q": q}))
    return out


def mixed(cm, scn):
    """The mixed leakage scenario: every varying input (and Q) at duty 0.5."""
    leaks = [s for s in scn if s["kind"] == "leak"]
    if len(leaks) < 2:
        return None
    vary = sorted({k for s in leaks for k in s["state"] if len({x["state"][k] for x in leaks}) > 1})
    act = {}
    for p in cm["ins"]:
        vals = {s["act"][p][1] for s in leaks}
        act[p] = (0.0, 0.5 if len(vals) > 1 else vals.pop())
    qset = {}
    if cm["kind"] in ("seq", "puf"):
        qset = {o: (0.0, 0.5) for o in cm["q"] + cm["qn"]}
    return dict(name="leakage mixed (%s at duty 0.5)" % ",".join(vary), kind="mix", waves={}, clock=None, act=act,
                qset=qset, parts=leaks)


def expected(cm, s, P, at):
    """Logic value of every output at time `at` (ns) under the scenario's waves (None where
    a flip-flop has not stored yet)."""
    lv = {p: w[0] for p, w in s["waves"].items()}
    evs = sorted((tt, p, v) for p, w in s["waves"].items() for tt, v in w[1] if tt < at)
    if cm["kind"] == "comb":
        for _, p, v in evs:
            lv[p] = v
        return {o: int(liberty.evaluate(cm["func"][o], lv)) for o in cm["outs"]}
    if cm["kind"] == "puf":
        # Q after a rising clock edge: the offset's sign at that edge
        lvl0, ievs = s["inj"]
        q, cur = None, lv[cm["clk"]]
        for tt, p, v in evs:
            if p == cm["clk"] and v == 1 and cur == 0:
                q = ([lvl0] + [x for ti, x in ievs if ti <= tt])[-1]
            cur = v
        r = {o: q for o in cm["q"]}
        r.update({o: None if q is None else 1 - q for o in cm["qn"]})
        return r
    if cm["kind"] != "seq":
        return {o: int(liberty.evaluate(cm["func"][o], {})) for o in cm["outs"]}
    q = None
    times = [e[0] for e in evs]
    if len(times) != len(set(times)):
        raise BenchError("%s %s: two input edges at one time" % (cm["short"], s["name"]))
    clr = cm["clear"]
    if clr and lv[clr[0]] == clr[1]:
        q = 0
    for _, p, v in evs:
        if p == cm["clk"] and v == 1 and lv[p] == 0 and not (clr and lv[clr[0]] == clr[1]):
            q = int(liberty.evaluate(cm["ns"], lv))
        lv[p] = v
        if clr and p == clr[0] and v == clr[1]:
            q = 0
    r = {}
    for o in cm["q"]:
        r[o] = q
    for o in cm["qn"]:
        r[o] = None if q is None else 1 - q
    return r


# ---------------------------------------------------------------- decks
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def pwl(level0, evs, vdd, su):
    if not evs:
        return "DC %g" % (vdd * level0)
    pts = ["0 %g" % (vdd * level0)]
    cur = level0
    for tt, v in evs:
        ramp = su["rr"] if v > cur else su["rf"]
        pts.append("%.6fn %g" % (tt, vdd * cur))
        pts.append("%.6fn %g" % (tt + ramp, vdd * v))
        cur = v
    return "PWL(%s)" % " ".join(pts)


def inj_pwl(level0, evs, mv, su):
    """An identity cell's offset source (V): level 1 is +MV mV, 0 is -MV mV, each change a ramp
    of the input's full ramp time."""
    if not evs:
        return "DC %g" % ((2 * level0 - 1) * mv * 1e-3)
    pts = ["0 %g" % ((2 * level0 - 1) * mv * 1e-3)]
    cur = level0
    for tt, v in evs:
        pts.append("%.6fn %g" % (tt, (2 * cur - 1) * mv * 1e-3))
        pts.append("%.6fn %g" % (tt + su["rr"], (2 * v - 1) * mv * 1e-3))
        cur = v
    return "PWL(%s)" % " ".join(pts)


def deck(tag, items, su, corner, kind, tstop):
    """One circuit holding every (cell model, scenario, netlist) of ITEMS as a copy with its
    own VPWR source; writes the supply currents and outputs with wrdata.  An identity cell's
    netlist is its injected copy (subcircuit NAME_inj, the port INJ driven by the scenario's
    offset); a deck of identity cells runs without KLU and, dynamic, at their `puf` tmax_ps."""
    vdd = su["vdd"]
    pufs = [cm for cm, _, _ in items if cm["kind"] == "puf"]
    if pufs and len(pufs) != len(items):
        raise BenchError("%s: identity cells and other cells in one deck" % tag)
    L = ["* stapower %s %s" % (tag, corner),
         ".lib %s %s" % (MODELS, corner[:2]),
         ".temp %g" % su["temp"],
         ".option method=gear reltol=1e-5 gmin=%g%s" % (GMIN, "" if pufs else " klu")]
    incl = []
    for cm, s, net in items:
        if net not in incl:
            incl.append(net)
    L += [".include %s" % os.path.abspath(n) for n in incl]
    vecs = []
    for k, (cm, s, net) in enumerate(items):
        sub = cm["name"] + ("_inj" if cm["kind"] == "puf" else "")
        try:
            P = spice.ports(net, sub)
        except OSError as e:
            raise BenchError("cannot read %s: %s" % (net, e.strerror or e))
        except spice.SpiceError as e:
            raise BenchError(str(e))
        if cm["kind"] == "puf":
            if P[-1:] != ["INJ"]:
                raise BenchError("%s: the injected copy's ports %s do not end with INJ" % (net, P))
            P = P[:-1]
        pins = set(cm["ins"]) | set(cm["outs"])
        for p in P:
            if p not in SUPPLY and p not in pins:
                raise BenchError("%s: netlist port %s is not a Liberty pin" % (cm["short"], p))
        for p in pins:
            if p not in P:
                raise BenchError("%s: Liberty pin %s is not a port of %s" % (cm["short"], p, net))
        nodes = {p: ("s%d_vdd" % k if SUPPLY[p] == "vdd" else "0") if p in SUPPLY else "s%d_%s" % (k, p.lower())
                 for p in P}
        if cm["kind"] == "puf":
            L.append("X%d %s s%d_inj %s" % (k, " ".join(nodes[p] for p in P), k, sub))
            L.append("Vinj%d s%d_inj 0 %s" % (k, k, inj_pwl(s["inj"][0], s["inj"][1], cm["puf"]["char_mv"], su)))
        else:
            L.append("X%d %s %s" % (k, " ".join(nodes[p] for p in P), sub))
        L.append("Vdd%d s%d_vdd 0 DC %g" % (k, k, vdd))
        vecs.append("vdd%d#branch" % k)
        for p in cm["ins"]:
            lvl, evs = s["waves"][p]
            L.append("Vin%d_%s s%d_%s 0 %s" % (k, p.lower(), k, p.lower(), pwl(lvl, evs, vdd, su)))
        for o in cm["outs"]:
            L.append("Cl%d_%s s%d_%s 0 %gp" % (k, o.lower(), k, o.lower(), C_LOAD))
            vecs.append("v(s%d_%s)" % (k, o.lower()))
    tmax = MAXSTEP if kind == "dyn" else LEAK_TMAX
    if pufs and kind == "dyn":
        tmax = min([tmax] + [cm["puf"]["tmax_ps"] * 1e-12 for cm in pufs])
    L += [".control", "set num_threads=1",
          "tran %g %g 0 %g" % (tmax, tstop, tmax),
          "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          "wrdata %s.dat %s" % (tag, " ".join(vecs)),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs


CPU = {}                  # s of CPU per ngspice process run here (os.wait4)


def run_deck(folder, tag, text, slots, reuse):
    """The .dat of one deck run by versatrack.sim.batch in SLOTS (batch.Slots: at most n at once,
    each with a worker token where VCHAR_TOKENS names a FIFO), or reused; a nonzero exit status,
    no .dat, or a timestep too small or singular matrix line fails."""
    os.makedirs(folder, exist_ok=True)
    dk, dat = os.path.join(folder, tag + ".sp"), os.path.join(folder, tag + ".dat")
    if reuse and os.path.exists(dk) and os.path.exists(dat) and open(dk).read() == text:
        return dat, True
    for f in (dk, dat):
        if os.path.exists(f):
            os.remove(f)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    r = batch.run(folder, tag, text, slots)
    CPU[tag + "@" + folder] = r.cpu
    bad = r.error(r"(?im)^.*(timestep too small|singular matrix).*$")
    if r.rc != 0 or not os.path.exists(dat) or bad:
        raise BenchError("ngspice %s failed (exit %d%s; %s)" % (tag, r.rc, ", " + bad if bad else "", r.log))
    return dat, False


def read_dat(path, vecs):
    with open(path) as f:
        head = f.readline().split()
        rows = [[float(x) for x in line.split()] for line in f if line.strip()]
    want = ["time"] + vecs
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise BenchError("%s: columns %s, expected %s" % (path, head[:4], want[:4]))
    if not rows:
        raise BenchError("%s: no data" % path)
    cols = list(zip(*rows))
    return cols[0], {v: cols[i + 1] for i, v in enumerate(vecs)}


def integ(ts, ys, a, b):
    """Trapezoidal integral of the sampled ys over [a, b] (s), samples interpolated at the ends."""
    tot = 0.0
    for i in range(len(ts) - 1):
        t0, t1 = ts[i], ts[i + 1]
        if t1 <= a or t0 >= b or t1 == t0:
            continue
        y0, y1 = ys[i], ys[i + 1]
        lo, hi = max(t0, a), min(t1, b)
        f0, f1 = (lo - t0) / (t1 - t0), (hi - t0) / (t1 - t0)
        tot += (hi - lo) * (y0 + (y1 - y0) * (f0 + f1) / 2)
    return tot


def at(ts, ys, x):
    lo, hi = 0, len(ts) - 1
    if x <= ts[0]:
        return ys[0]
    if x >= ts[-1]:
        return ys[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= x:
            lo = mid
        else:
            hi = mid
    f = (x - ts[lo]) / (ts[hi] - ts[lo])
    return ys[lo] + (ys[hi] - ys[lo]) * f


def crossings(ts, ys, level, a, b):
    n, prev = 0, None
    for tt, y in zip(ts, ys):
        if tt < a or tt > b:
            continue
        s = y > level
        if prev is not None and s != prev:
            n += 1
        prev = s
    return n


def settled(cm, s, P, ts, vals, k, vdd, when_list):
    """Problems of copy k: every output just before each input edge (and at the end) within
    SETTLE of the rail of its expected value."""
    probs = []
    for x in when_list:
        exp = expected(cm, s, P, x)
        for o in cm["outs"]:
            v = at(ts, vals["v(s%d_%s)" % (k, o.lower())], x * 1e-9)
            e = exp[o]
            if min(abs(v), abs(v - vdd)) > SETTLE * vdd:
                probs.append("%s at %.3f ns is %.3f V (not settled)" % (o, x, v))
            elif e is not None and (v > vdd / 2) != bool(e):
                probs.append("%s at %.3f ns is %.3f V, expected %d" % (o, x, v, e))
    return probs[:3]


# ---------------------------------------------------------------- simulation of one corner
def plan(cells, P):
    """Scenarios of every cell (cell order), with the instance index of each."""
    out = []
    for cm in cells:
        scn = scenarios(cm, P)
        mx = mixed(cm, scn)
        out.append((cm, scn + ([mx] if mx else [])))
    return out


def simulate(T, corner, su, planned, out, jobs, reuse, slots):
    """Runs the decks of one corner; returns {(cell, scenario name): result} where a result is
    dict(sim=W, ...) or dict(error=text)."""
    P = PERIOD[T]
    t, N = cycles(P)
    w0, w1 = t(WARM) - P / 8, t(WARM + MEAS) - P / 8
    tstop = t(N)
    pex = os.path.join(REPO, "build", T, "pex")
    lvs = os.path.join(REPO, "build", T, "lvs")
    folder = os.path.join(out, "sim_%s" % corner)
    os.makedirs(folder, exist_ok=True)
    res = {}
    # an identity cell's injected copies (pufnet.inject) of its R+C and devices-only netlists
    nets = {}
    for cm, scn in planned:
        for d in (pex, lvs):
            nets[(cm["name"], d)] = os.path.join(d, cm["name"] + ".spice")
        if cm["kind"] != "puf":
            continue
        try:
            for d, what in ((pex, "pex"), (lvs, "lvs")):
                cp = os.path.join(folder, "%s_inj_%s.spice" % (cm["name"], what))
                pufnet.inject(nets[(cm["name"], d)], cm["name"], cp)
                nets[(cm["name"], d)] = cp
        except (OSError, spice.SpiceError, pufnet.PufError) as e:
            for s in scn:
                res[(cm["short"], s["name"])] = dict(error="offset injection: %s" % e)
    planned = [(cm, scn) for cm, scn in planned if (cm["short"], scn[0]["name"]) not in res]
    groups, cur = [], []
    for cm, scn in planned:
        dyn = [s for s in scn if s["kind"] == "dyn"]
        if not dyn:
            continue
        net = nets[(cm["name"], pex)]
        items = [(cm, s, net) for s in dyn]
        if cm["kind"] in ("seq", "puf"):
            nd = -(-len(items) // GMAX_COPIES)
            for i in range(nd):
                groups.append(("dyn_%s_%d" % (cm["short"], i), items[i::nd]))
        else:
            cur += items
    if cur:
        nd = -(-len(cur) // (2 * GMAX_COPIES))
        for i in range(nd):
            groups.insert(0, ("dyn_comb_%d" % i, cur[i::nd]))
    leak_items = [(cm, s, nets[(cm["name"], lvs)]) for cm, scn in planned for s in scn
                  if s["kind"] == "leak" and cm["kind"] != "puf"]
    for cm, scn in planned:
        # an identity cell's leakage states: a deck of its own (without KLU: deck())
        pl = [(cm, s, nets[(cm["name"], lvs)]) for s in scn if s["kind"] == "leak" and cm["kind"] == "puf"]
        if pl:
            groups.insert(0, ("leak_%s" % cm["short"], pl))
    if leak_items:
        groups.insert(0, ("leak", leak_items))

    def one(tag, items):
        kind = "leak" if tag.startswith("leak") else "dyn"
        try:
            text, vecs = deck(tag, items, su, corner, kind, LEAK_HOLD if kind == "leak" else tstop * 1e-9)
            dat, reused = run_deck(folder, tag, text, slots, reuse)
            ts, vals = read_dat(dat, vecs)
        except BenchError as e:
            return {(cm["short"], s["name"]): dict(error=str(e)) for cm, s, _ in items}
        r = {}
        vdd = su["vdd"]
        if ts[-1] < (LEAK_HOLD if kind == "leak" else tstop * 1e-9) * (1 - 1e-9):
            return {(cm["short"], s["name"]): dict(error="%s ended at %g s" % (tag, ts[-1])) for cm, s, _ in items}
        for k, (cm, s, _) in enumerate(items):
            cur_ = vals["vdd%d#branch" % k]
            try:
                if kind == "leak":
                    probs = settled(cm, s, P, ts, vals, k, vdd, [LEAK_HOLD * 1e9])
                else:
                    edges = sorted({tt for w in s["waves"].values() for tt, _ in w[1] if tt > t(1) - P / 8})
                    probs = settled(cm, s, P, ts, vals, k, vdd, [x - 0.05 for x in edges] + [w0, w1, tstop - 0.01])
            except BenchError as e:
                r[(cm["short"], s["name"])] = dict(error=str(e))
                continue
            if kind == "leak":
                pw = -vdd * cur_[-1]
                r[(cm["short"], s["name"])] = dict(sim=pw, probs=probs, reused=reused)
            else:
                e = -vdd * integ(ts, cur_, w0 * 1e-9, w1 * 1e-9)
                tr = {o: crossings(ts, vals["v(s%d_%s)" % (k, o.lower())], vdd / 2, w0 * 1e-9, w1 * 1e-9) for o in cm["outs"]}
                r[(cm["short"], s["name"])] = dict(sim=e / ((w1 - w0) * 1e-9), energy=e, probs=probs, trans=tr, reused=reused)
        return r
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(one, tag, items) for tag, items in groups]
        for f in futs:
            res.update(f.result())
    # mixed leakage: the states' mean, weighted by their probability (every duty 0.5: equal)
    for cm, scn in planned:
        for s in scn:
            if s["kind"] in ("mix", "mixdyn"):
                parts = [res.get((cm["short"], x["name"]), dict(error="no result")) for x in s["parts"]]
                errs = [x["error"] for x in parts if "error" in x]
                if errs:
                    res[(cm["short"], s["name"])] = dict(error=errs[0])
                else:
                    res[(cm["short"], s["name"])] = dict(sim=sum(x["sim"] for x in parts) / len(parts), probs=[])
    return res


# ---------------------------------------------------------------- OpenSTA
def sta_files(T, corner, su, planned, folder):
    """Verilog netlist and Tcl script of one corner (the Liberty path is a placeholder)."""
    P = PERIOD[T]
    ports, insts, tcl_act, clocks, qpins = [], [], [], [], []
    index = []
    k = 0
    entries = [(cm, s) for cm, scn in planned for s in scn]
    # the experiment on the first flip-flop and on the first identity cell
    for kind, pre in (("seq", "exp"), ("puf", "exp_puf")):
        exp_cell = next((cm for cm, _ in planned if cm["kind"] == kind), None)
        if not exp_cell:
            continue
        for tag, withq in ((pre + "_pins_set", True), (pre + "_pins_unset", False)):
            w = {p: (v, []) for p, v in exp_cell["inactive"].items()}
            w[exp_cell["clk"]] = (0, [])
            s = dict(name=tag, kind="exp", waves=w, clock=None, act={p: (0.0, float(v[0])) for p, v in w.items()},
                     qset={o: (1.0 / P, 0.5) for o in exp_cell["q"] + exp_cell["qn"]} if withq else {})
            entries.append((exp_cell, s))
    for cm, s in entries:
        inst = "scn%d" % k
        conns = []
        for p in cm["ins"] + cm["outs"]:
            port = "%s_%s" % (inst, p)
            ports.append(("input" if p in cm["ins"] else "output", port))
            conns.append(".%s(%s)" % (p, port))
            if p in cm["ins"]:
                if s["clock"] == p:
                    clocks.append(port)
                else:
                    d, u = s["act"][p]
                    tcl_act.append("set_power_activity -input_ports [get_ports %s] -density %.10g -duty %.10g" % (port, d, u))
        for o, (d, u) in s["qset"].items():
            qpins.append("set_power_activity -pins [get_pins %s/%s] -density %.10g -duty %.10g" % (inst, o, d, u))
        insts.append("  %s %s (%s);" % (cm["name"], inst, ", ".join(conns)))
        index.append((inst, cm, s))
        k += 1
    v = ["// stapower scenarios, %s %s: one instance per scenario" % (T, corner),
         "module stapower_top (%s);" % ", ".join(p for _, p in ports)]
    v += ["  %s %s;" % (d, p) for d, p in ports]
    v += insts + ["endmodule", ""]
    with open(os.path.join(folder, "scenarios.v"), "w") as f:
        f.write("\n".join(v))
    tcl = ["read_liberty @LIB@",
           "read_verilog %s" % os.path.abspath(os.path.join(folder, "scenarios.v")),
           "link_design stapower_top"]
    if clocks:
        tcl.append("create_clock -name clk -period %g -waveform {0 %g} [get_ports {%s}]" % (P, P / 2, " ".join(clocks)))
        tcl.append("set_clock_transition %g [get_clocks clk]" % SLEW)
    tcl += ["set_input_transition %g [all_inputs]" % SLEW,
            "set_load %g [all_outputs]" % C_LOAD]
    tcl += tcl_act + qpins
    tcl += ['puts "STAPOWER-BEGIN"', "report_power -instances [get_cells *] -digits 8 -format json",
            'puts "STAPOWER-END"']
    return "\n".join(tcl) + "\n", index


def run_sta(script, lib, folder, tag):
    if shutil.which("sta") is None:
        raise BenchError("sta (OpenSTA) not found")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, tag + ".tcl")
    with open(path, "w") as f:
        f.write(script.replace("@LIB@", "{%s}" % os.path.abspath(lib)))
    r = subprocess.run(["sta", "-no_init", "-exit", path], capture_output=True, text=True, cwd=folder)
    out = r.stdout + r.stderr
    with open(os.path.join(folder, tag + ".log"), "w") as f:
        f.write(out)
    m = re.search(r"STAPOWER-BEGIN\n(.*)STAPOWER-END", out, re.S)
    errs = [l for l in out.splitlines() if re.match(r"\s*(Error|\[ERROR)", l)]
    if r.returncode != 0 or not m or errs:
        raise BenchError("sta %s: exit %d, %s" % (tag, r.returncode, (errs or ["no power report"])[0][:160]))
    try:
        rep = json.loads(m.group(1))
    except ValueError as e:
        raise BenchError("sta %s: report does not parse as JSON (%s)" % (tag, e))
    got = {}
    for x in rep:
        try:
            got[x["name"]] = {k: float(x[k]) for k in ("internal", "switching", "leakage", "total")}
        except (KeyError, TypeError, ValueError):
            raise BenchError("sta %s: unreadable report entry %r" % (tag, x))
    return got


# ---------------------------------------------------------------- verdicts
def event_floor(T, cm, s):
    """W: a flip-flop scenario's floor, EVENT_FLOOR_FJ summed over its events per period (the
    clock's two edges when it runs, every other input's transitions); 0 for other cells."""
    if cm["kind"] != "seq" or s["kind"] != "dyn":
        return 0.0
    P = PERIOD[T]
    fj = EVENT_FLOOR_FJ["clock"] * (2 if s.get("clock") else 0)
    fj += EVENT_FLOOR_FJ["pin"] * sum(dn * P for p, (dn, _) in s["act"].items() if p != s.get("clock"))
    return fj * 1e-15 / (P * 1e-9)


def verdicts(T, corner, su, index, sim, sta, sta_err=None):
    """[(ok, key, line, figures)] for every scenario of the index."""
    out = []
    floor = LEAK_FLOOR_S * su["vdd"] ** 2
    for inst, cm, s in index:
        if s["kind"] == "exp":
            continue
        key = (cm["short"], s["name"])
        head = "stapower %s %s %s %s:" % (T, corner, cm["short"], s["name"])
        r = sim.get(key, dict(error="not simulated"))
        if sta_err:
            out.append((False, key, "%s OpenSTA: %s" % (head, sta_err), None))
            continue
        if "error" in r:
            out.append((False, key, "%s simulation: %s" % (head, r["error"]), None))
            continue
        if r.get("probs"):
            out.append((False, key, "%s bench: %s" % (head, "; ".join(r["probs"])), None))
            continue
        if inst not in sta:
            out.append((False, key, "%s OpenSTA reported no instance %s" % (head, inst), None))
            continue
        g = sta[inst]
        if s["kind"] in ("dyn", "mixdyn"):
            a, b = g["total"], r["sim"]
            fl = event_floor(T, cm, s)
            ok = abs(a - b) <= max(TOL * abs(b), fl)
            line = "%s OpenSTA %.5f uW (internal %.5f, switching %.5f, leakage %.3g) sim %.5f uW err %+.1f %% (%+.3f fJ per period)%s" % (
                head, a * 1e6, g["internal"] * 1e6, g["switching"] * 1e6, g["leakage"] * 1e6, b * 1e6, 100 * (a - b) / b,
                (a - b) * PERIOD[T] * 1e-9 * 1e15,
                " (within the floor of its events, %.2f fJ per period)" % (fl * PERIOD[T] * 1e-9 * 1e15)
                if ok and abs(a - b) > TOL * abs(b) else "")
        else:
            a, b = g["leakage"], r["sim"]
            ok = abs(a - b) <= max(TOL * abs(b), floor)
            err = "err %+.1f %%" % (100 * (a - b) / b) if b else "err n/a"
            line = "%s OpenSTA leakage %.5g nW sim %.5g nW %s%s" % (
                head, a * 1e9, b * 1e9, err, " (within the floor %.2g nW)" % (floor * 1e9) if ok and abs(a - b) > TOL * abs(b) else "")
        out.append((ok, key, line, dict(sta=g, sim=b)))
    return out


def experiment(T, su, index, sta):
    """set_power_activity -pins on an instance's output: honored?"""
    P = PERIOD[T]
    got = {s["name"]: (inst, cm, s) for inst, cm, s in index if s["kind"] == "exp"}
    if "exp_pins_set" not in got:
        out = [(True, "experiment: no flip-flop in the library, set_power_activity -pins not tried")]
    else:
        out = []
    # on the first flip-flop (clock and data held) and on the first identity cell (clock held:
    # the identity cells' scenarios rely on it for Q's density and duty)
    for pre, what in (("exp", "clock and data held"), ("exp_puf", "clock held")):
        if pre + "_pins_set" not in got:
            continue
        inst1, cm, s = got[pre + "_pins_set"]
        inst0 = got[pre + "_pins_unset"][0]
        if inst1 not in sta or inst0 not in sta:
            out.append((False, "experiment: OpenSTA reported no experiment instance on %s" % cm["short"]))
            continue
        nout = len(cm["q"]) + len(cm["qn"])
        want = nout * 0.5 * C_LOAD * 1e-12 * su["vdd"] ** 2 / (P * 1e-9)
        a, b = sta[inst1]["switching"], sta[inst0]["switching"]
        ok = abs(a - want) <= 1e-6 * want and b == 0
        if pre == "exp_puf" and not ok:
            # the identity cell's outputs not read: a row of the list of unmet figures (a user of
            # this OpenSTA gets no output power of the cell), the scenarios it affects rows too
            ok = None
        out.append((ok, "experiment: set_power_activity -pins %s/{%s} -density 1/P -duty 0.5 on %s (%s): "
                    "switching %.6g uW, C V^2/2/P x %d outputs = %.6g uW; without -pins %.6g uW: %s" % (
                        inst1, ",".join(cm["q"] + cm["qn"]), cm["short"], what, a * 1e6, nout, want * 1e6, b * 1e6,
                        "honored" if ok else "NOT honored")))
    return out


# ---------------------------------------------------------------- Liberty text edits (plants)
_TT = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|\{|\}|(\w+)\s*\(([^(){};]*)\)\s*(?=\{)', re.S)


class TNode:
    def __init__(self, kind, args, start, body):
        self.kind, self.args, self.start, self.body = kind, args, start, body
        self.end, self.kids = None, []

    def find(self, kind, arg=None):
        return [k for k in self.kids if k.kind == kind and (arg is None or (k.args and k.args[0] == arg))]


def text_tree(text):
    root = TNode("root", [], 0, 0)
    stack, pend = [root], None
    for m in _TT.finditer(text):
        tok = m.group(0)
        if m.group(1):
            pend = (m.group(1), [a.strip().strip('"') for a in m.group(2).split(",") if a.strip()], m.start())
        elif tok == "{":
            kind, args, st = pend if pend else ("?", [], m.start())
            n = TNode(kind, args, st, m.end())
            stack[-1].kids.append(n)
            stack.append(n)
            pend = None
        elif tok == "}":
            if len(stack) < 2:
                raise BenchError("unbalanced } at %d" % m.start())
            stack.pop().end = m.end()
    if len(stack) != 1:
        raise BenchError("unbalanced { in the Liberty")
    return root


def own_attr(text, node, name):
    """(value, start, end of the value) of a simple attribute of NODE itself (not its kids)."""
    spans, pos = [], node.body
    for k in node.kids:
        spans.append((pos, k.start))
        pos = k.end
    spans.append((pos, node.end - 1))
    for a, b in spans:
        m = re.search(r'\b%s\s*:\s*"([^"]*)"\s*;' % re.escape(name), text[a:b])
        if m:
            return m.group(1), a + m.start(1), a + m.end(1)
        m = re.search(r'\b%s\s*:\s*([^;"]*?)\s*;' % re.escape(name), text[a:b])
        if m:
            return m.group(1), a + m.start(1), a + m.end(1)
    return None


def values_span(text, node):
    m = re.compile(r"values\s*\((.*?)\)\s*;", re.S).search(text, node.body, node.end)
    if not m:
        raise BenchError("table without values at %d" % node.start)
    return m.start(1), m.end(1)


def scaled(s, f):
    return re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: "%.9g" % (float(n.group(0)) * f), s)


def lib_cell(tree, name):
    lib = tree.kids[0]
    c = lib.find("cell", name)
    if len(c) != 1:
        raise BenchError("cell %s found %d times" % (name, len(c)))
    return c[0]


def power_groups(text, pin):
    return [(g, (own_attr(text, g, "when") or (None,))[0]) for g in pin.find("internal_power")]


def apply(text, edits):
    for a, b, s in sorted(edits, key=lambda e: -e[0]):
        text = text[:a] + s + text[b:]
    return text


def env_of(cm, s, q):
    """Every input's held level in scenario S and Q's level."""
    env = {p: int(s["act"][p][1]) for p in s["act"] if s["act"][p][0] == 0 and s["act"][p][1] in (0.0, 1.0)}
    for o in cm["q"]:
        env[o] = q
    for o in cm["qn"]:
        env[o] = 1 - q
    return env


def clock_groups(text, tree, cm):
    cn = lib_cell(tree, cm["name"])
    pin = cn.find("pin", cm["clk"])[0]
    return [(g, w) for g, w in power_groups(text, pin)]


def group_energy(text, g):
    tot = 0.0
    for tb in g.kids:
        if tb.kind in ("rise_power", "fall_power"):
            a, b = values_span(text, tb)
            nums = [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text[a:b])]
            tot += nums[0] if nums else 0.0
    return tot


def internal_tables(text, cell_node):
    """Value spans of every internal power table of a cell."""
    eds = []

    def walk(n):
        for k in n.kids:
            if k.kind in ("rise_power", "fall_power", "power"):
                eds.append(values_span(text, k))
            else:
                walk(k)
    for pn in cell_node.find("pin"):
        for g in pn.find("internal_power"):
            walk(g)
    return eds


def plants_for(text, tree, cm, scn, base, vdd, P):
    """[(label, new text, [(target scenario name, must pass)] or "f")] for one cell; "f":
    the targets are chosen from the first report (scenarios passing with a large internal
    share)."""
    out = []
    byname = {s["name"]: s for s in scn}
    if cm["kind"] in ("seq", "puf"):
        # an identity cell as a flip-flop: its hold scenarios keep the bit 0 and 1
        hold = {v: next(s for s in scn if s.get("role") == ("hold", v)) for v in (0, 1)}
        cg = clock_groups(text, tree, cm)
        conds = [(g, w) for g, w in cg if w]
        # (a) a group without `when` holding the entry-wise max of the states
        if conds:
            tabs = {}
            for g, _ in conds:
                for tb in g.kids:
                    if tb.kind in ("rise_power", "fall_power"):
                        a, b = values_span(text, tb)
                        nums = [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text[a:b])]
                        hdr = text[tb.start:tb.body]
                        old = tabs.get(tb.kind)
                        tabs[tb.kind] = (hdr, [max(x, y) for x, y in zip(old[1], nums)] if old else nums,
                                         re.search(r"index_1\s*\([^)]*\)\s*;", text[tb.body:tb.end]))
            g0 = conds[0][0]
            ind = " " * (g0.start - text.rfind("\n", 0, g0.start) - 1)
            body = ["internal_power () {"]
            for kind in ("rise_power", "fall_power"):
                if kind in tabs:
                    hdr, nums, idx = tabs[kind]
                    body.append("  " + hdr.strip().rstrip("{").strip() + " {")
                    if idx:
                        body.append("    " + idx.group(0))
                    body.append('    values ("%s");' % ", ".join("%.9g" % x for x in nums))
                    body.append("  }")
            body.append("}")
            new = ("\n" + ind).join(body) + "\n" + ind
            out.append(("(a) %s: %s clock pin given back a group without when (entry-wise max of its %d states)" % (
                cm["short"], cm["clk"], len(conds)), apply(text, [(g0.start, g0.start, new)]),
                [(hold[0]["name"], False), (hold[1]["name"], False)]))
        # (b) the clock state held with the data at 0 removed
        e0 = env_of(cm, hold[0], 0)
        hit = [(g, w) for g, w in conds if liberty.holds(w, e0)]
        if len(hit) == 1:
            g, w = hit[0]
            out.append(("(b) %s: %s clock group when \"%s\" removed" % (cm["short"], cm["clk"], w),
                        apply(text, [(g.start, g.end, "")]), [(hold[0]["name"], False)]))
        else:
            out.append(("(b) %s: no single clock state holds in %s" % (cm["short"], hold[0]["name"]), None, []))
        # (c) one state's energy x2: the clock state held with the data at 1
        e1 = env_of(cm, hold[1], 1)
        hit = [(g, w) for g, w in conds if liberty.holds(w, e1)]
        if len(hit) == 1:
            g, w = hit[0]
            ed = [values_span(text, tb) for tb in g.kids if tb.kind in ("rise_power", "fall_power")]
            out.append(("(c) %s: %s clock group when \"%s\" x2" % (cm["short"], cm["clk"], w),
                        apply(text, [(a, b, scaled(text[a:b], 2.0)) for a, b in ed]), [(hold[1]["name"], False)]))
        else:
            out.append(("(c) %s: no single clock state holds in %s" % (cm["short"], hold[1]["name"]), None, []))
        # (e) the `when` of two states of one input pin exchanged: of the pairs of conditioned
        # groups of any input pin that each hold alone in a scenario where that pin moves, the
        # pair whose energies differ most (the clock's next_state groups where they differ,
        # else a data pin's clock-high and clock-low states: dfftg_x1's clock holds 0 and 1
        # alike); target: the scenarios where either holds
        cn = lib_cell(tree, cm["name"])
        best, most = None, 0.0
        for pin in [cm["clk"]] + [x for x in cm["ins"] if x != cm["clk"]]:
            groups = [(g, w) for g, w in power_groups(text, cn.find("pin", pin)[0]) if w]
            movers = [x for x in scn if x["kind"] == "dyn" and (x.get("clock") == pin if pin == cm["clk"]
                                                                 else x["act"].get(pin, (0,))[0] > 0)]

            def env_s(x):
                q = int(x["qset"][cm["q"][0]][1]) if x.get("qset") and cm["q"] and x["qset"][cm["q"][0]][0] == 0 else (
                    x["role"][1] if x.get("role", (None,))[0] == "hold" else None)
                env = env_of(cm, x, q if q is not None else 0)
                if q is None:
                    for o in cm["q"] + cm["qn"]:
                        env.pop(o, None)
                return env
            where = {}
            for g, w in groups:
                where[id(g)] = [x for x in movers if liberty.holds(w, env_s(x))
                                and sum(1 for g2, w2 in groups if liberty.holds(w2, env_s(x))) == 1]
            def dens(x):    # the pin's transitions per ns in scenario x
                return 2.0 / P if pin == cm["clk"] else x["act"][pin][0]
            for i in range(len(groups)):
                for j in range(i + 1, len(groups)):
                    (g1, w1), (g2, w2) = groups[i], groups[j]
                    # OpenSTA's change in each scenario where one of them holds: the other's
                    # (rise+fall)/2 instead (pJ, first slew) times the pin's density (mW), of
                    # the simulated power; a target must move by more than 1.5 TOL and pass
                    # on the Liberty under test (not a known miss)
                    de = (group_energy(text, g2) - group_energy(text, g1)) / 2
                    tg = [(x, abs(de) * dens(x) * 1e-3 / abs(base.get(x["name"]) or 1e-30))
                          for x in where[id(g1)] + where[id(g2)] if not known_miss(cm["short"], x["name"])]
                    most = max([most] + [r for _, r in tg])
                    tg = [(x, r) for x, r in tg if r > 1.5 * TOL]
                    if tg and (best is None or max(r for _, r in tg) > best[0]):
                        best = (max(r for _, r in tg), pin, (g1, w1), (g2, w2), [x for x, _ in tg])
        if best:
            d, pin, (g1, w1), (g2, w2), tg = best
            a1, a2 = own_attr(text, g1, "when"), own_attr(text, g2, "when")
            out.append(("(e) %s: %s whens \"%s\" and \"%s\" exchanged (moves a scenario by about %.0f %%)" % (
                cm["short"], pin, w1, w2, 100 * d),
                apply(text, [(a1[1], a1[2], a2[0]), (a2[1], a2[2], a1[0])]), [(x["name"], False) for x in tg]))
        else:
            # no two states differ enough for any exchange to pass the tolerance: nothing a
            # 10 % check could catch, a row of the unmet list (the other flip-flops carry the plant)
            out.append(("(e) %s: no two states of an input pin whose exchange would move a scenario by more than %g %% "
                        "(at most about %.1f %%): not planted in this cell" % (cm["short"], 150 * TOL, 100 * most), "", "note"))
    else:
        # (c) the first conditioned output group x2, target: a scenario in which it holds; OpenSTA
        # weighs the groups of an output by the Boolean difference of its function, not by
        # `when`: the related pin's scenario with the other inputs at duty 0.5 where there is
        # one.  Else the first conditioned group of an input pin (the state's share of an arc
        # whose output groups hold the mean of the states, writers/libwrite.py
        # comb_state_power): the pin's scenario with the other inputs held in that state
        cn = lib_cell(tree, cm["name"])

        def held(sc):
            return {p: int(u) for p, (dd, u) in sc["act"].items() if dd == 0 and u in (0.0, 1.0)}
        cands = []
        for o in cm["outs"]:
            for g, w in power_groups(text, cn.find("pin", o)[0]):
                rel = own_attr(text, g, "related_pin")
                if w and rel:
                    scs = [x for k in ("mixdyn", "dyn") for x in scn if x["kind"] == k and x["act"].get(rel[0], (0,))[0] > 0]
                    cands += [("%s internal_power related %s when \"%s\"" % (o, rel[0], w), g, x)
                              for x in scs if x["kind"] == "mixdyn" or liberty.holds(w, held(x))]
        for ip in cm["ins"]:
            for g, w in power_groups(text, cn.find("pin", ip)[0]):
                if w:
                    cands += [("input %s internal_power when \"%s\"" % (ip, w), g, x) for x in scn
                              if x["kind"] == "dyn" and x["act"].get(ip, (0,))[0] > 0 and liberty.holds(w, held(x))]
        if cands:
            what, g, x = cands[0]
            ed = [values_span(text, tb) for tb in g.kids if tb.kind in ("rise_power", "fall_power")]
            out.append(("(c) %s: %s x2" % (cm["short"], what), apply(text, [(a, b, scaled(text[a:b], 2.0)) for a, b in ed]),
                        [(x["name"], False)]))
    # (d) one leakage state x2 (the first conditioned group of nonzero power above the floor)
    cn = lib_cell(tree, cm["name"])
    leaks = [s for s in scn if s["kind"] == "leak"]
    for g in cn.find("leakage_power"):
        w = own_attr(text, g, "when")
        v = own_attr(text, g, "value")
        if not w or not v:
            continue
        env_s = [s for s in leaks if liberty.holds(w[0], dict({p: int(u) for p, (dd, u) in s["act"].items()},
                                                               **{o: int(s["qset"][o][1]) for o in s["qset"]}))]
        if env_s and float(v[0]) > 0 and base.get(env_s[0]["name"], 0) > 10 * LEAK_FLOOR_S * vdd ** 2:
            out.append(("(d) %s: leakage_power when \"%s\" x2" % (cm["short"], w[0]),
                        apply(text, [(v[1], v[2], "%.9g" % (2 * float(v[0])))]),
                        [(s["name"], False) for s in env_s]))
            break
    # (f) every internal power table of the cell x2
    eds = internal_tables(text, cn)
    if eds:
        out.append(("(f) %s: every internal power table x2" % cm["short"], apply(text, [(a, b, scaled(text[a:b], 2.0)) for a, b in eds]),
                    "f"))
    return out


def write_plant(path, label, text):
    with open(path, "w") as f:
        f.write("/* stapower plant: a deliberate test fault, not a library to use.\n   %s */\n" % label.replace("*/", "* /"))
        f.write(text)


def run_plants(T, corner, su, lib_path, planned, index, sim, base_v, script, folder, puf_read=True):
    """Lines (ok, text) of every plant of one corner.  puf_read False (the experiment found that
    OpenSTA does not read an identity cell's outputs): a plant in an identity cell that is not
    caught is a row (ok None) naming that reason, not a pass."""
    lines = []

    def keep(item, cm):
        if cm["kind"] == "puf" and not puf_read and item[0] is False:
            item = (None, item[1] + "; not judged: OpenSTA 3.1 does not read this cell's Q and Q_N (the experiment "
                    "line), so the groups of the stored bit 1 and the output tables are never weighted")
        lines.append(item)
    text = open(lib_path).read()
    tree = text_tree(text)
    bykey = {v[1]: v for v in base_v}
    pdir = os.path.join(folder, "plants")
    os.makedirs(pdir, exist_ok=True)
    combs = []
    for cm, scn in planned:
        if cm["kind"] == "comb":
            cn = lib_cell(tree, cm["name"])
            if any(own_attr(text, g, "when") for o in cm["outs"] + cm["ins"] for g in cn.find("pin", o)[0].find("internal_power")):
                combs.append(cm["short"])
    chosen = ([cm for cm, _ in planned if cm["kind"] in ("seq", "puf")]
              + [cm for cm, _ in planned if cm["short"] in combs[:1]])
    if not any(cm["kind"] == "seq" for cm in chosen) or not combs:
        lines.append((False, "plants: the library lacks a flip-flop or a combinational cell with conditioned groups to plant in"))
    n = 0

    def judge(label, ptext, targets, cell):
        nonlocal n
        n += 1
        path = os.path.join(pdir, "plant%02d.lib" % n)
        write_plant(path, label, ptext)
        try:
            got = run_sta(script, path, pdir, "plant%02d" % n)
            vs = verdicts(T, corner, su, index, sim, got)
        except BenchError as e:
            return (False, "plant %s: OpenSTA did not run on the copy (%s)" % (label, e))
        res = {v[1]: v for v in vs}
        probs = []
        for nm, _ in targets:
            if not bykey.get((cell, nm), (False,))[0]:
                probs.append("target %s fails on the Liberty under test already (the plant proves nothing)" % nm)
        for nm, must_pass in targets:
            v = res.get((cell, nm))
            if v is None or v[3] is None:
                probs.append("target %s has no figures" % nm)
            elif v[0] != must_pass:
                probs.append("target %s %s" % (nm, "failed" if not v[0] else "passed"))
        moved = []
        for key, v in res.items():
            if key[0] == cell:
                continue
            b = bykey.get(key)
            if b is None or b[3] is None or v[3] is None:
                continue
            if b[0] != v[0] or b[3]["sta"] != v[3]["sta"]:
                moved.append("%s %s" % key)
        if moved:
            probs.append("other cells moved: %s" % ", ".join(moved[:4]))
        nf = sum(1 for key, v in res.items() if key[0] == cell and not v[0])
        nt = sum(1 for key in res if key[0] == cell)
        tg = "; ".join("%s: %s" % (nm, res[(cell, nm)][2].split(": ", 1)[1] if (cell, nm) in res else "?") for nm, _ in targets)
        ok = not probs and bool(targets)
        if ok:
            os.remove(path)
        return (ok, "plant %s: %s (%d of %d scenarios of %s fail, other cells unchanged%s) [%s]" % (
            label, "; ".join(probs) if probs else "%s as required" % ("caught" if not targets[0][1] else "passes"),
            nf, nt, cell, "" if not moved else " NOT", tg))

    for cm in chosen:
        scn = next(s for c, s in planned if c is cm)
        base = {s["name"]: sim.get((cm["short"], s["name"]), {}).get("sim", 0) for s in scn}
        for label, ptext, targets in plants_for(text, tree, cm, scn, base, su["vdd"], PERIOD[T]):
            if targets == "note":
                lines.append((None, "plant %s" % label))
                continue
            if ptext is None:
                lines.append((False, "plant %s: cannot plant" % label))
                continue
            if targets == "f":
                targets = []
                for s in scn:
                    key = (cm["short"], s["name"])
                    b = bykey.get(key)
                    # a scenario held by the floor of its events rather than by TOL (a data pin
                    # whose edges nearly cancel) cannot show a factor: not a target
                    if (s["kind"] in ("dyn", "mixdyn") and b and b[0] and b[3] and b[3]["sta"]["internal"] >= 0.25 * b[3]["sim"]
                            and event_floor(T, cm, s) <= TOL * abs(b[3]["sim"])):
                        targets.append((s["name"], False))
                if not targets:
                    lines.append((False, "plant %s: no scenario of %s passing with internal power >= 25 %% of the simulated" % (label, cm["short"])))
                    continue
            keep(judge(label, ptext, targets, cm["short"]), cm)
        # (g) internal tables scaled by s: OpenSTA's total at target x the simulated in one scenario
        gs = (next((s for s in scn if s.get("role") == ("seq",)), None) or next((s for s in scn if s["kind"] == "mixdyn"), None)
              or next((s for s in scn if s["kind"] == "dyn"), None))
        b = bykey.get((cm["short"], gs["name"])) if gs else None
        if not b or not b[3] or b[3]["sta"]["internal"] <= 0:
            lines.append((False, "plant (g) %s: no scenario with internal power to scale" % cm["short"]))
            continue
        eds = internal_tables(text, lib_cell(tree, cm["name"]))
        g = b[3]["sta"]
        for target, must_pass in PLANT_TARGETS:
            sf = (target * b[3]["sim"] - g["switching"] - g["leakage"]) / g["internal"]
            label = "(g) %s: internal power tables x%.6f (s) so that OpenSTA's total in \"%s\" is %.2f x the simulated" % (
                cm["short"], sf, gs["name"], target)
            keep(judge(label, apply(text, [(a, b_, scaled(text[a:b_], sf)) for a, b_ in eds]),
                       [(gs["name"], must_pass)], cm["short"]), cm)
    # the Liberty missing, and garbled
    for label, make in (("missing Liberty", None), ("garbled Liberty (a syntax error)", "garble")):
        path = os.path.join(pdir, "missing.lib" if make is None else "garbled.lib")
        if make:
            m = re.search(r"cell_rise \(", text) or re.search(r"cell \(", text)
            write_plant(path, label, text[:m.start()] + "cell_rise ((" + text[m.end():])
        elif os.path.exists(path):
            os.remove(path)
        try:
            got = run_sta(script, path, pdir, "missing" if make is None else "garbled")
            vs = verdicts(T, corner, su, index, sim, got)
        except BenchError as e:
            vs = verdicts(T, corner, su, index, sim, {}, sta_err=str(e))
        nf = sum(1 for v in vs if not v[0])
        ok = nf == len(vs) and vs
        lines.append((ok, "plant %s: %d of %d scenarios fail%s" % (label, nf, len(vs), "" if ok else " (all must)")))
    return lines


# ---------------------------------------------------------------- one corner
def views_list(what, T):
    r = subprocess.run(["make", "-s", "--no-print-directory", "T=%s" % T, what], cwd=REPO, capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.split():
        raise BenchError("make %s T=%s failed: %s" % (what, T, (r.stderr or r.stdout).strip()[:200]))
    return r.stdout.split()


def check_corner(T, corner, lib_path, out, jobs, plants, reuse, slots, say):
    """Runs one corner; says (ok, line) per result."""
    folder = os.path.join(out, corner)
    os.makedirs(folder, exist_ok=True)
    try:
        names = views_list("views-cells", T)
        lg = read_lib(lib_path)
        su = lib_setup(lg)
        if not lg.args or not lg.args[0].endswith("__" + corner):
            raise BenchError("%s is the library %s, not of corner %s" % (lib_path, lg.args, corner))
        prefix = "vtr_%s__" % T
        try:
            kinds = {c["name"]: c["kind"] for c in template.cells(T)}
        except (KeyError, OSError, ValueError, TypeError) as e:
            raise BenchError("the cells' kinds of templates/%s.tcl: %s: %s" % (T, type(e).__name__, e))
        cells = []
        for nm in names:
            cg = lg.find("cell", prefix + nm)
            if len(cg) != 1:
                say(False, "stapower %s %s %s: cell %s%s found %d times in %s" % (T, corner, nm, prefix, nm, len(cg), lib_path))
                continue
            try:
                pv = None
                if kinds.get(nm) == "puf":
                    try:
                        pv = template.puf(T)
                    except (KeyError, OSError, ValueError) as e:
                        raise BenchError("an identity cell without the template's puf values: %s" % e)
                cells.append(cell_model(cg[0], puf=pv))
            except (BenchError, KeyError, ValueError) as e:
                say(False, "stapower %s %s %s: %s" % (T, corner, nm, e))
        planned = plan(cells, PERIOD[T])
    except BenchError as e:
        say(False, "stapower %s %s: %s" % (T, corner, e))
        return None
    sim = simulate(T, corner, su, planned, out, jobs, reuse, slots)
    script, index = sta_files(T, corner, su, planned, folder)
    try:
        sta = run_sta(script, lib_path, folder, "sta")
        err = None
    except BenchError as e:
        sta, err = {}, str(e)
    vs = verdicts(T, corner, su, index, sim, sta, err)
    for ok, key, line, fig in vs:
        why = known_miss(*key) if not ok and fig is not None else None
        if why:
            # a row of the list of unmet figures: what | target | figure
            print("UNMET  %s | OpenSTA's power within %g %% of the simulated, or the floor of its events | %s; %s" % (
                line.split(":")[0], 100 * TOL, line.split(": ", 1)[1], why), flush=True)
        else:
            say(ok, line)
    honored = True
    if not err:
        for ok, line in experiment(T, su, index, sta):
            if ok is None:
                honored = False
                print("UNMET  stapower %s %s experiment on the identity cell | OpenSTA counts the power of an identity "
                      "cell's outputs as set by set_power_activity -pins | %s" % (T, corner, line.split(": ", 1)[1]), flush=True)
            else:
                say(ok, "stapower %s %s %s" % (T, corner, line))
    if plants:
        if err:
            say(False, "stapower %s %s plants: not run (the Liberty under test does not read)" % (T, corner))
        else:
            try:
                for ok, line in run_plants(T, corner, su, lib_path, planned, index, sim, vs, script, folder, honored):
                    if ok is None:
                        # a plant this cell cannot carry: a row of the list of unmet figures
                        print("UNMET  stapower %s %s %s | the planted fault placed and caught | %s" % (
                            T, corner, line.split(":")[0], line.split(": ", 1)[1]), flush=True)
                    else:
                        say(ok, "stapower %s %s %s" % (T, corner, line))
            except (BenchError, KeyError, ValueError, IndexError, StopIteration) as e:
                say(False, "stapower %s %s plants: stopped: %s: %s" % (T, corner, type(e).__name__, e))
    return su, planned, sim, vs


def cpu_children():
    t = os.times()
    return t.children_user + t.children_system


def main_check(argv):
    ap = argparse.ArgumentParser(description="power as OpenSTA reads it, against ngspice")
    ap.add_argument("--template", required=True)
    ap.add_argument("--corner")
    ap.add_argument("--lib")
    ap.add_argument("--all-corners", action="store_true")
    ap.add_argument("--libdir")
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=MAXJOBS)
    ap.add_argument("--plants", action="store_true")
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args(argv)
    if a.template not in PERIOD:
        ap.error("template %s: no period defined (PERIOD)" % a.template)
    if a.all_corners == bool(a.corner or a.lib) or (a.all_corners and not a.libdir) or (not a.all_corners and not (a.corner and a.lib)):
        ap.error("give --corner and --lib, or --all-corners and --libdir")
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")
    jobs = min(a.jobs, MAXJOBS)
    slots = batch.Slots(jobs)
    count = [0, 0]
    a.out = os.path.abspath(a.out)    # the simulations and OpenSTA run in folders of their own
    a.lib = a.lib and os.path.abspath(a.lib)
    a.libdir = a.libdir and os.path.abspath(a.libdir)

    def say(ok, text):
        count[0 if ok else 1] += 1
        print(("PASS  " if ok else "FAIL  ") + text, flush=True)
    if a.all_corners:
        try:
            corners = views_list("views-corners", a.template)
        except BenchError as e:
            say(False, "stapower %s: %s" % (a.template, e))
            print("stapower %s all: %d passed, %d failed" % (a.template, count[0], count[1]))
            return 1
        runs = [(c, os.path.join(a.libdir, "vtr_%s__%s.lib" % (a.template, c))) for c in corners]
    else:
        runs = [(a.corner, a.lib)]
    cpu0 = cpu_children()
    for c, lib in runs:
        try:
            check_corner(a.template, c, lib, a.out, jobs, a.plants, a.reuse, slots, say)
        except Exception as e:  # a crash is a FAIL, never a pass
            import traceback
            traceback.print_exc()
            say(False, "stapower %s %s: crashed: %s: %s" % (a.template, c, type(e).__name__, e))
    tot_p, tot_f = count
    cpu = cpu_children() - cpu0
    ng = sum(CPU.values())
    print("stapower %s %s: %d passed, %d failed; CPU %.1f s: ngspice %.1f s (%d processes), OpenSTA and make %.1f s" % (
        a.template, "+".join(c for c, _ in runs), tot_p, tot_f, cpu, ng, len(CPU), cpu - ng))
    return 0 if tot_f == 0 else 1


def main():
    argv = sys.argv[1:]
    if argv and argv[0] == "ffpower":
        return main_ffpower(argv[1:])
    if argv and argv[0] == "pufpower":
        return main_pufpower(argv[1:])
    return main_check(argv)


def d_pattern(P, dens, duty, nmax=32):
    """The cyclic pattern of at most NMAX periods (one value per period) whose density
    (transitions per ns) and duty come closest to DENS and DUTY: (bits, transitions)."""
    best = None
    for n in range(1, nmax + 1):
        for h in range(n + 1):
            tmax = 0 if h in (0, n) else 2 * min(h, n - h)
            for tr in range(0 if h in (0, n) else 2, tmax + 1, 2):
                score = abs(tr / (n * P) - dens) * P + abs(h / n - duty)
                if best is None or score < best[0] - 1e-12:
                    best = (score, n, h, tr)
    _, n, h, tr = best
    if tr == 0:
        return [1 if h else 0] * n, 0
    k = tr // 2
    ones = [h // k + (1 if i < h % k else 0) for i in range(k)]
    zeros = [(n - h) // k + (1 if i < (n - h) % k else 0) for i in range(k)]
    bits = []
    for a, z in zip(ones, zeros):
        bits += [1] * a + [0] * z
    return bits, tr


def block_corner_lib(T, corner_arg, lib_arg):
    """(corner, Liberty path, parsed Liberty, its setup) of a block's power run (ffpower,
    pufpower): the view corner whose name is corner_arg or starts with it, and lib_arg or the
    regenerated Liberty of that corner (build/T/views), else the committed one (views/T)."""
    corners = views_list("views-corners", T)
    cn = [c for c in corners if c == corner_arg or c.startswith(corner_arg + "_")]
    if len(cn) != 1:
        raise BenchError("corner %s: not one of %s" % (corner_arg, " ".join(corners)))
    corner = cn[0]
    lib = lib_arg or next((x for x in (os.path.join(REPO, "build", T, "views", "vtr_%s__%s.lib" % (T, corner)),
                                       os.path.join(REPO, "views", T, "vtr_%s__%s.lib" % (T, corner))) if os.path.exists(x)), None)
    if not lib:
        raise BenchError("no Liberty of %s %s" % (T, corner))
    lg = read_lib(lib)
    return corner, lib, lg, lib_setup(lg)


def main_ffpower(argv):
    global MEAS, C_LOAD
    ap = argparse.ArgumentParser(prog="stapower.py ffpower", description="simulated power of one flip-flop at one activity")
    ap.add_argument("--template", required=True)
    ap.add_argument("--corner", required=True, help="a corner name or its first letters (tt)")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--period", type=float, required=True, help="ns")
    ap.add_argument("--d-density", type=float, required=True, help="transitions per ns")
    ap.add_argument("--d-duty", type=float, required=True)
    ap.add_argument("--load", type=float, required=True, help="pF on every output")
    ap.add_argument("--out", required=True)
    ap.add_argument("--lib")
    ap.add_argument("--reuse", action="store_true", help="take the results of an earlier run in --out where the deck is byte-identical")
    ap.add_argument("--plant", action="store_true", help="--sta-internal is a planted figure: judged, never a known miss")
    ap.add_argument("--sta-internal", type=float,
                    help="uW: OpenSTA's internal power of this flip-flop at this activity; a PASS/FAIL line "
                         "compares it with the simulated internal power (TOL) and the exit says which")
    a = ap.parse_args(argv)
    if a.period <= 0 or a.load < 0 or not 0 <= a.d_duty <= 1 or a.d_density < 0:
        ap.error("need period > 0, load >= 0, 0 <= duty <= 1, density >= 0")
    asked = a.d_density
    if a.d_density > 1 / a.period:
        # a propagated density can exceed one change per period (OpenSTA adds the densities of
        # an xor's inputs); the stimulus changes D at most once a period
        a.d_density = 1 / a.period
        print("ffpower: D density %.6g /ns asked, above one change per period: simulated at %.6g /ns" % (asked, a.d_density))
    T = a.template
    a.out = os.path.abspath(a.out)
    a.lib = a.lib and os.path.abspath(a.lib)
    try:
        corner, lib, lg, su = block_corner_lib(T, a.corner, a.lib)
        cg = lg.find("cell", "vtr_%s__%s" % (T, a.cell))
        if len(cg) != 1:
            raise BenchError("%s: no cell %s" % (lib, a.cell))
        cm = cell_model(cg[0])
        if cm["kind"] != "seq":
            raise BenchError("%s is not a flip-flop" % a.cell)
        P = a.period
        bits, tr = d_pattern(P, a.d_density, a.d_duty)
        n = len(bits)
        MEAS = n * -(-8 // n)
        C_LOAD = a.load
        PERIOD[T] = P
        t, N = cycles(P)
        clk, d0, inact = cm["clk"], cm["data"][0], cm["inactive"]
        seq = [bits[k % n] for k in range(N + 1)]
        w = {p: (v, []) for p, v in inact.items()}
        w[clk] = (0, [e for k in range(N) for e in ((t(k), 1), (t(k) + P / 2, 0))])
        w[d0] = (seq[0], [(t(k - 1) + P / 4, seq[k]) for k in range(1, N + 1) if seq[k] != seq[k - 1]])
        s = dict(name="ffpower", kind="dyn", waves=w, clock=clk, act={}, qset={})
        leaks = [x for x in scenarios(cm, P) if x["kind"] == "leak"]
        print("ffpower %s %s %s (%s): P %g ns, %s following %s repeated (%d periods: density %.6g /ns, duty %.6g; asked %.6g, %.6g), "
              "load %g pF, %d + %d periods" % (T, corner, a.cell, lib, P, d0, "".join(map(str, bits)), n, tr / (n * P), sum(bits) / n,
                                               a.d_density, a.d_duty, a.load, WARM, MEAS), flush=True)
        cpu0 = cpu_children()
        sim = simulate(T, corner, su, [(cm, [s] + leaks)], a.out, 2, a.reuse, batch.Slots(2))
        r = sim[(cm["short"], "ffpower")]
        if "error" in r or r.get("probs"):
            raise BenchError(r.get("error") or "; ".join(r["probs"]))
        lk = 0.0
        for x in leaks:
            rr = sim[(cm["short"], x["name"])]
            if "error" in rr or rr.get("probs"):
                raise BenchError(rr.get("error") or "; ".join(rr["probs"]))
            st = x["state"]
            wgt = 0.5 * (a.d_duty if st[d0] else 1 - a.d_duty) * (a.d_duty if st["Q"] else 1 - a.d_duty)
            lk += wgt * rr["sim"]
        win = MEAS * P * 1e-9
        want = tr * MEAS // n
        sw = 0.0
        for o in cm["outs"]:
            if r["trans"][o] != want:
                raise BenchError("%s made %d transitions in the window, the pattern %d" % (o, r["trans"][o], want))
            sw += 0.5 * a.load * 1e-12 * su["vdd"] ** 2 * r["trans"][o] / win
        total = r["sim"]
        print("ffpower %s %s %s: total (VPWR) %.6f uW, switching %.6f uW (%s: %d transitions each in %g ns), "
              "leakage %.6g uW, internal %.6f uW; ngspice CPU %.1f s" % (
                  T, corner, a.cell, total * 1e6, sw * 1e6, ",".join(cm["outs"]), want, win * 1e9, lk * 1e6,
                  (total - sw - lk) * 1e6, cpu_children() - cpu0))
        if a.sta_internal is not None:
            sim_int = (total - sw - lk) * 1e6
            ok = abs(a.sta_internal - sim_int) <= TOL * abs(sim_int)
            fig = "OpenSTA internal %.6f uW, simulated %.6f uW, err %+.1f %% (limit %g %%)" % (
                a.sta_internal, sim_int, 100 * (a.sta_internal - sim_int) / sim_int, 100 * TOL)
            why = None if ok or a.plant else known_miss(a.cell, "block flip-flop power")
            if why:
                print("UNMET  ffpower %s %s %s: block flip-flop power | OpenSTA's internal power within %g %% of the "
                      "simulated | %s; %s" % (T, corner, a.cell, 100 * TOL, fig, why))
                return 0
            print("%s  ffpower %s %s %s: %s" % ("PASS" if ok else "FAIL", T, corner, a.cell, fig))
            return 0 if ok else 1
        return 0
    except BenchError as e:
        print("ffpower FAIL: %s" % e)
        return 1


def puf_pins(cg, T, cell):
    """An identity cell's clock and its state output Q and complement QN from its Liberty group:
    one input, `clock : true`; two outputs without `function`; no ff/latch group; Q the output
    that the clock pin's `when`s name (the stored bit)."""
    from versatrack.io import template
    name = cg.args[0]
    kinds = {c["name"]: c.get("kind") for c in template.cells(T)}
    if kinds.get(cell) != "puf":
        raise BenchError("%s is not an identity cell (templates/%s.tcl kind %s)" % (cell, T, kinds.get(cell)))
    for g in ("ff", "latch", "ff_bank", "statetable"):
        if cg.find(g):
            raise BenchError("%s: an identity cell with a %s group" % (name, g))
    pins = [(x.args[0], x.attrs.get("direction")) for x in cg.find("pin")]
    ins = [n for n, d in pins if d == "input"]
    outs = [n for n, d in pins if d == "output"]
    if len(ins) != 1 or cg.find("pin", ins[0])[0].attrs.get("clock") != "true":
        raise BenchError("%s: the inputs %s are not one pin with clock : true" % (name, ins))
    for o in outs:
        if cg.find("pin", o)[0].attrs.get("function"):
            raise BenchError("%s: output %s has a function" % (name, o))
    whens = [g.attrs["when"] for g in cg.find("pin", ins[0])[0].find("internal_power") if "when" in g.attrs]
    named = sorted({v for w in whens for v in liberty.bvars(liberty.parse_bool(w))} & set(outs))
    if len(outs) != 2 or len(named) != 1:
        raise BenchError("%s: two outputs, one named in the clock's whens, expected (outputs %s, named %s)" % (name, outs, named))
    return ins[0], named[0], [o for o in outs if o != named[0]][0]


def main_pufpower(argv):
    """stapower.py pufpower: the simulated power of one identity cell in the routed block."""
    from versatrack.io import puf as pufnet   # the offset's source (the injected copy)
    ap = argparse.ArgumentParser(prog="stapower.py pufpower", description="simulated power of one identity cell at the block's clock")
    ap.add_argument("--template", required=True)
    ap.add_argument("--corner", required=True, help="a corner name or its first letters (tt)")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--period", type=float, required=True, help="ns")
    ap.add_argument("--load", type=float, required=True, help="pF on every output")
    ap.add_argument("--out", required=True)
    ap.add_argument("--lib")
    ap.add_argument("--reuse", action="store_true", help="take the results of an earlier run in --out where the deck is byte-identical")
    ap.add_argument("--plant", action="store_true", help="--sta-internal is a planted figure")
    ap.add_argument("--sta-internal", type=float,
                    help="uW: OpenSTA's internal power of this cell in the block; a PASS/FAIL line compares it "
                         "with the simulated internal power (TOL) and the exit says which")
    a = ap.parse_args(argv)
    if a.period <= 0 or a.load < 0:
        ap.error("need period > 0, load >= 0")
    T = a.template
    a.out = os.path.abspath(a.out)
    a.lib = a.lib and os.path.abspath(a.lib)
    try:
        corner, lib, lg, su = block_corner_lib(T, a.corner, a.lib)
        name = "vtr_%s__%s" % (T, a.cell)
        cg = lg.find("cell", name)
        if len(cg) != 1:
            raise BenchError("%s: no cell %s" % (lib, a.cell))
        clk, q, qn = puf_pins(cg[0], T, a.cell)
        from versatrack.io import template
        try:
            pv = template.puf(T)
            mv, tmax = float(pv["char_mv"]), float(pv["tmax_ps"]) * 1e-12
        except (KeyError, TypeError, ValueError) as e:
            raise BenchError("templates/%s.tcl `puf`: no char_mv/tmax_ps (%s)" % (T, e))
        os.makedirs(a.out, exist_ok=True)
        nets = {}
        for what in ("pex", "lvs"):
            src = os.path.join(REPO, "build", T, what, name + ".spice")
            nets[what] = os.path.join(a.out, "%s_inj_%s.spice" % (name, what))
            try:
                pufnet.inject(src, name, nets[what])
            except (OSError, spice.SpiceError, pufnet.PufError) as e:
                raise BenchError("offset injection into %s: %s" % (src, e))
        P, vdd = a.period, su["vdd"]
        t, N = cycles(P)
        w0, w1 = t(WARM) - P / 8, t(WARM + MEAS) - P / 8
        tstop = t(N)

        def one(tag, net, rows, kind):
            """rows: (clock wave, bit); returns per row (VPWR power W, problems, transitions)."""
            sub = name + "_inj"
            ports = spice.ports(net, sub)
            if ports[-1:] != ["INJ"] or sorted(x for x in ports[:-1] if x not in SUPPLY) != sorted([clk, q, qn]):
                raise BenchError("%s: ports %s, expected the Liberty pins, the supplies and INJ last" % (net, ports))
            L = ["* stapower pufpower %s %s %s: %s (the offset's source INJ at +-%g mV; no KLU, see "
                 "versatrack/signoff/pufsim.py header)" % (T, corner, a.cell, tag, mv),
                 ".lib %s %s" % (MODELS, corner[:2]), ".temp %g" % su["temp"],
                 ".option method=gear reltol=1e-5 gmin=%g" % GMIN, ".include %s" % net]
            vecs = []
            for k, (cw, b) in enumerate(rows):
                nodes = [("s%d_vdd" % k if SUPPLY[x] == "vdd" else "0") if x in SUPPLY else "s%d_%s" % (k, x.lower())
                         for x in ports[:-1]]
                L.append("X%d %s s%d_inj %s" % (k, " ".join(nodes), k, sub))
                L.append("Vinj%d s%d_inj 0 DC %g" % (k, k, (mv if b else -mv) * 1e-3))
                L.append("Vdd%d s%d_vdd 0 DC %g" % (k, k, vdd))
                L.append("Vin%d s%d_%s 0 %s" % (k, k, clk.lower(), pwl(cw[0], cw[1], vdd, su)))
                vecs.append("vdd%d#branch" % k)
                for o in (q, qn):
                    L.append("Cl%d_%s s%d_%s 0 %gp" % (k, o.lower(), k, o.lower(), a.load))
                    vecs.append("v(s%d_%s)" % (k, o.lower()))
            h = tmax if kind == "dyn" else LEAK_TMAX
            stop = tstop * 1e-9 if kind == "dyn" else LEAK_HOLD
            L += [".control", "set num_threads=1", "tran %g %g 0 %g" % (h, stop, h),
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  "wrdata %s.dat %s" % (tag, " ".join(vecs)), "quit", ".endc", ".end"]
            dat, _ = run_deck(a.out, tag, "\n".join(L) + "\n", batch.Slots(2), a.reuse)
            ts, vals = read_dat(dat, vecs)
            if ts[-1] < stop * (1 - 1e-9):
                raise BenchError("%s ended at %g s" % (tag, ts[-1]))
            res = []
            for k, (cw, b) in enumerate(rows):
                cur = vals["vdd%d#branch" % k]
                # Q = the bit, Q_N its complement, at a rail before every clock edge after the first
                # rise and at the window's ends (dynamic), at the end (leakage)
                when = ([x - 0.05 for x, _ in cw[1] if x > t(1) - P / 8] + [w0, w1, tstop - 0.01]) if kind == "dyn" \
                    else [LEAK_HOLD * 1e9]
                probs = []
                for x in when:
                    for o, e in ((q, b), (qn, 1 - b)):
                        v = at(ts, vals["v(s%d_%s)" % (k, o.lower())], x * 1e-9)
                        if min(abs(v), abs(v - vdd)) > SETTLE * vdd:
                            probs.append("%s at %.3f ns is %.3f V (not settled)" % (o, x, v))
                        elif (v > vdd / 2) != bool(e):
                            probs.append("%s at %.3f ns is %.3f V, the bit is %d" % (o, x, v, b))
                if kind == "dyn":
                    pw = -vdd * integ(ts, cur, w0 * 1e-9, w1 * 1e-9) / ((w1 - w0) * 1e-9)
                    tr = {o: crossings(ts, vals["v(s%d_%s)" % (k, o.lower())], vdd / 2, w0 * 1e-9, w1 * 1e-9) for o in (q, qn)}
                else:
                    pw, tr = -vdd * cur[-1], {}
                res.append((pw, probs[:3], tr))
            return res
        running = (0, [e for k in range(N) for e in ((t(k), 1), (t(k) + P / 2, 0))])
        print("pufpower %s %s %s (%s): P %g ns, the clock running, the bit held (offset %+g and %+g mV), load %g pF on %s and %s, "
              "%d + %d periods, maximum step %g ps" % (T, corner, a.cell, lib, P, mv, -mv, a.load, q, qn, WARM, MEAS, tmax * 1e12),
              flush=True)
        cpu0 = cpu_children()
        dyn = one("pufpower_dyn", nets["pex"], [(running, 1), (running, 0)], "dyn")
        # leakage: (clock, bit), the bit stored by a first rising edge, the clock then held
        lrows = [((0, [(t(0), 1)] + ([(t(0) + P / 2, 0)] if c == 0 else [])), b) for c in (0, 1) for b in (1, 0)]
        leak = one("pufpower_leak", nets["lvs"], lrows, "leak")
        figs = []
        for i, b in enumerate((1, 0)):
            pw, probs, tr = dyn[i]
            if probs:
                raise BenchError("bit %d, clock running: %s" % (b, "; ".join(probs)))
            if any(tr.values()):
                raise BenchError("bit %d, clock running: %s made %s transitions in the window (the bit is held)" % (
                    b, "/".join(tr), "/".join(str(v) for v in tr.values())))
            lk = []
            for j, ((cw, lb), (lp, lprobs, _)) in enumerate(zip(lrows, leak)):
                if lb != b:
                    continue
                if lprobs:
                    raise BenchError("leakage, bit %d: %s" % (b, "; ".join(lprobs)))
                lk.append(lp)
            lkb = sum(lk) / len(lk)     # the clock at duty 0.5
            figs.append((b, pw, lkb, pw - lkb))
            print("pufpower %s %s %s: bit %d: total (VPWR) %.6f uW, switching 0 (%s and %s held), leakage %.6g uW, "
                  "internal %.6f uW" % (T, corner, a.cell, b, pw * 1e6, q, qn, lkb * 1e6, (pw - lkb) * 1e6))
        sim_int = sum(f[3] for f in figs) / len(figs) * 1e6
        print("pufpower %s %s %s: the mean of the two bits, internal %.6f uW; ngspice CPU %.1f s" % (
            T, corner, a.cell, sim_int, cpu_children() - cpu0))
        if a.sta_internal is not None:
            ok = abs(a.sta_internal - sim_int) <= TOL * abs(sim_int)
            print("%s  pufpower %s %s %s: OpenSTA internal %.6f uW, simulated %.6f uW (bits 1 / 0: %s uW), err %+.1f %% (limit %g %%)" % (
                "PASS" if ok else "FAIL", T, corner, a.cell, a.sta_internal, sim_int,
                " / ".join("%.6f" % (f[3] * 1e6) for f in figs), 100 * (a.sta_internal - sim_int) / sim_int, 100 * TOL))
            return 0 if ok else 1
        return 0
    except (BenchError, spice.SpiceError, OSError) as e:
        print("pufpower FAIL: %s" % e)
        return 1


if __name__ == "__main__":
    sys.exit(main())
