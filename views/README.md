# views/ — the library views of every template

Generated from the sources by `make views T=<T>` (rules in `mk/views.mk`), committed where small.
`make views-build` writes the same files into `build/<T>/views/` only; `tests/views_check.sh <T>`
regenerates them there and compares them with the committed ones.

| file (views/hd/) | what | made by |
|---|---|---|
| `vtr_hd.lef` | library LEF: Magic's cell LEFs (`build/hd/lef`, written by `retarget/views.tcl`) assembled; CLASS CORE / CORE WELLTAP / CORE SPACER, SITE unithd (defined in the kit's tech LEF), SYMMETRY, pins with DIRECTION, USE, ANTENNA*AREA, OBS; each cell's own cuts (mcon, via, via2 of its GDS) as OBS on those cut layers, so a router keeps its vias off them (mcon.2) | `versatrack/writers/lef_lib.py` |
| `vtr_hd__tt_025C_1v80.lib`, `__ss_100C_1v60.lib` | Liberty, NLDM 7x7, from our own ngspice runs on `build/hd/pex` (Magic extraction with R and C); ff_n40C_1v95 is supported (`VIEWS_CORNERS`) but not generated: with it the hd characterization does not fit the 60-minute CI on 2 cores | `versatrack/char/vchar.py` (and its measurement modules), `versatrack/writers/libwrite.py` |
| `vtr_hd.v`, `vtr_hd_blackbox.v` | functional models (`models/<cell>.v`, kept as `<cell>__func`) in wrappers with specify blocks whose paths are the Liberty's arcs; black boxes | `versatrack/writers/verilog.py` |
| `vtr_hd.cdl`, `vtr_hd.spice` | the schematics written from the circuit, not extracted (`schematics/hd`; every cell with views): CDL with `*.PININFO`, SPICE with `sky130_fd_pr__` subcircuits (W/L in um for the combined models' scale=1u) | `versatrack/writers/cdl.py` |
| `datasheets/<cell>.md` | one page per cell: function, pins with capacitances, width beside the kit cell, layout picture (`build/hd/pic/<cell>.png`, made at build time with `klayout -b -r vgen/gds_png.py`), delays, energy and leakage at tt and ss | `versatrack/writers/datasheet.py` |
| `widths.csv` | width report (main Makefile, `versatrack/writers/widths.py`) | |

## Characterization (`versatrack/char/vchar.py`)

`vchar.py` is the command line and the job runner; the rest is split by measurement (its module
docstring has the map): `netprep.py` (model library, canonical, reduced and DC netlists),
`bench.py` (the Bench: sources, transient, measurements), `comb.py` (combinational arcs, pin
capacitance, leakage), `seqarcs.py` (clock-to-Q and clear arcs, states), `constraints.py`
(setup/hold, recovery/removal, minimum pulse width), `power.py` (clock, clear and data pin power,
flip-flop leakage states) and `conventions.py` (corners, indices, thresholds), all in
`versatrack/char/`.

Own benches, no package from a registry: python3 standard library only, ngspice through its shared
library (`versatrack/sim/ngspice.py`, ctypes).  Reason: the kit's measurement conventions (20–80 % slews with derate
1, 50 % delays, the 10 % clock-to-output degradation criterion for constraints, its internal-power
split) and our extracted netlists are simple to drive directly; a characterization package would add
an installed dependency and its own conventions to verify, for about the same amount of code as the
benches.  The Liberty writer (`versatrack/writers/libwrite.py`) is our own for the same reason; the checks read
Liberty with a separate small parser (`versatrack/io/liberty.py`), not with the writer's data.

* Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section tt/ss/ff; transient
  settings from `versatrack/sim/options.py` (shared with the functional benches and the flip-flop bench):
  `method=gear reltol=1e-5 trtol=1 klu`, maximum step 100 ps, `gmin=1e-15`.  Against a fixed
  5 ps step with trtol 7, measured on saffnand_x1 (tt): every clock-to-Q delay and transition within
  0.25 %, setup/hold within 1.7 ps, at 3.3x less CPU; KLU saves another 27 % (results within
  0.1 ps).  The re-simulation check uses the fixed 5 ps step, so every table is compared with the
  tighter setting (worst 3.6 %, inv_x4 fall).  The kit's `.spiceinit` settings
  (`ngbehavior=hsa`, `ng_nomodcheck`) are issued as commands before the circuit is loaded, and
  `num_threads=1`: ngspice's own OpenMP threads spin and, with one worker per core, oversubscribed
  the cores (a worker took minutes instead of seconds on 2 cores); the numbers are the same.
  The extracted netlists are characterized as canonical copies (`build/T/char/net`: element
  lines sorted and renamed, the two nodes of every R and C in sorted order), because Magic writes
  the same elements in a varying order and a coupling capacitor as "A B" or "B A" from run to run,
  which moved energies and delays in the 5th–6th digit (sorting the lines alone is not enough: with
  the two nodes unsorted a fresh extraction of xor2_x1 changed the Liberty; six extractions give
  identical canonical copies).  The characterized copy is then reduced (`versatrack/char/rcreduce.py`): resistors below 1 ohm
  joined, then quick nodes (time constant below 0.05 ps, at most 4 resistor neighbours, no device
  or port on them) eliminated TICER-style, exact at DC; on saffscan_x1 434 -> 182 resistors, half
  the CPU, clock-to-Q delay/transition/energy within 0.26 %, setup within 0.2 ps.  A run
  that stops with "timestep too small" is repeated with a maximum step of 5 ps, then 1 ps, then with gmin 1e-12 (counted as `tran_retries`
  in the result files).
* Model load: an ngspice start spent 3–7 s parsing the combined library, almost all of it in
  `continuous/models_fet.spice` (2 MB, every FET of the kit).  The characterizer writes a trimmed
  copy (`build/T/char/models/`): the same sections with every include unchanged (absolute paths)
  except models_fet, cut to the subcircuits the netlists instantiate (and those they call), copied
  byte for byte.  A load takes 0.2–0.5 s; the results are bit-identical to the full library's
  (all 54 hd result files compared, every float equal; `--full-models` loads the full library).
  The re-simulation check (`versatrack/checks/resim.py`) keeps using the full library.
* Batching: one worker process per (cell, corner, arc) — per (cell, corner, output) for clock-to-Q
  and clear arcs, per (cell, corner, data pin, check, edge) for constraints (a whole 3x3 table, so
  that each point's search starts from a bracket predicted by the points already found) — loads
  the models and the netlist once and runs every point of its piece with `alter` (one circuit per
  process); `versatrack/writers/libwrite.py` joins the pieces (and fails on a missing or doubled row).  Workers
  run in parallel (`--jobs`, default: the CPUs the process may use; `VIEWS_JOBS` in make).
  `VCHAR_TOKENS` (a FIFO of one byte per worker slot) lets several characterizations and the
  re-simulations share one budget: `tests/views_check.sh` runs the test flip-flop in the
  background from its start, beside the library.  Measured times: below (`reports/char_times_hd.txt`,
  `make views-times`, measured without the trimmed models).
* Tables: input slew 0.01 … 1.5 ns (the kit's index), load 0.5 fF … 200 fF (7 points, geometric);
  max_transition (inputs) = 1.5 ns; max_capacitance per output pin and corner (`limit_caps` in
  `versatrack/writers/libwrite.py`): the largest load at which every transition table of the pin at that
  corner, at every input slew up to max_transition, stays within max_transition, linear between
  load points as STA interpolates, never beyond 200 fF.  Each corner's file carries its own
  limit, as the kit's files do: a user of the tt file alone is not limited by the ss
  transitions, and STA checks each corner against its own file.  At a flat 200 fF no output
  but inv_x4's (and buf_x2's at tt) would stay within 1.5 ns; `versatrack/checks/libaudit.py maxcap` checks
  the limits.  A point whose output has not settled to 2 % of VDD at the end of its window is
  run again with the whole window twice as long (lengthening only its load term repeats the same
  run at 0.5 fF, where saffsym_x1 and saffscan_x1 at ss need the longer window).  Flip-flop
  clock half period: 1.5 ns + slew and load terms; with 0.5 ns the sense-amplifier flip-flops do
  not finish precharging and their clock-to-Q falls with the load (saffsym_x1 Q fall 0.470,
  0.437, 0.369 ns at 0.5, 1.4, 3.7 fF), which the Liberty check's monotonicity rule rejects.
* Delay 50→50 %, transition 20→80 %; internal energy of an output edge = VDD × charge drawn from
  VPWR (VPB tied to it) over that edge's window − C_load·VDD²/2 (the kit's split: fall energies are
  negative near −C·VDD²/2, as in the kit's Liberty).
* Pin capacitance: charge from the input source over a 0.053 ns edge, other inputs at the values
  that sensitize the first arc; rise and fall separately.
* Leakage: VDD × I(VPWR) after 1 ms, for every input state (`when`; flip-flops: the clock low
  and high, the first data pin and the stored state), tie and physical cells one state;
  cell_leakage_power = mean of the states.  Simulated on a DC copy of the netlist
  (`*.dc.spice`: nodes joined by resistors merged, capacitors left out; its own worker, part
  `leak`): on the R+C netlist, currents of 1e-15 … 1e-11 A through milliohm extraction resistors
  are at the limit of double precision — the same elements in another order gave inv_x4 leakage 4 %
  apart and the tie cells a value of either sign (the stale tiehi/tielo datasheets).  A current
  below 1e-16 A (the solver's rounding; tie cells about 2e-18 A, no off transistor between the rails
  and no well diodes in the extraction) is written as 0.
* Arcs come from the model's truth table (iverilog): one arc per input/output pair when every
  sensitizing side assignment gives the same sense, else one conditional arc (`when`, `sdf_cond`)
  per assignment (xor2_x1: A→X when !B positive, when B negative, and the same for B).
* Sequential cells are recognised from `models/<cell>.v` (`always @(posedge CLK ...)`): next_state,
  asynchronous clear/preset and which output is IQ or IQN come from iverilog runs of the model
  (`versatrack/char/cellinfo.py`; `versatrack/char/sequential.json` may override).  Characterized: CLK→Q/Q_N
  (rising_edge, three clock edges per point), clear arcs, setup/hold per data pin (rise and fall
  constraint, 3×3 over clock slew × data slew) in every state of the other data inputs in which
  the pin decides next_state (saffscan_x1: D with SCD 0 and 1; SCD with D 0 and 1; SCE with D 1,
  SCD 0, where SCE rising captures 0, and with D 0, SCD 1: the two differ by up to 0.2 ns), each
  a group with `when` over the other inputs and `sdf_cond`, and first a group without condition
  holding the worst (largest) entry of them, the one an STA without conditions uses (a pin with
  one state has only that); recovery/removal for an active-low asynchronous pin.  Each point is
  the lowest passing point of a fixed grid of 2^11 steps over -1.5..2.5 ns (1.95 ps;
  `grid_search`): the result does not depend on where the search starts.  It starts at the
  committed Liberty's value of the point (`last_tables`), else at a prediction from the points
  already found (the point above shifted as its left neighbour moved, else half the row's
  linear trend, else the neighbour; the first point of a table at the same point of the pin's
  previous state, else 0), with steps widened 4x until the bracket holds, then straight-line
  steps rounded to the grid and halving; a regeneration that finds the committed value again
  takes three runs a point.  Minimum pulse widths use a 1 ps grid the same way.  Each point
  has a reference capture with the point's own waveforms, shared by the setup and hold search
  of the same pin level at the edge (one job) and by recovery and removal: a fast storing
  clock pulse (3 ns high), then the table's clock ramps with a low phase of 3 ns
  (`HALF_CONS`) plus twice the slower ramp, so that the sense-amplifier flip-flops finish their
  precharge (with 1.5 ns, hv saffsym_x1 at ss and CLK slew 0.01 ns had not, and its setup came
  out up to 163 ps below the independent deck's); every run ends 3 ns after its last ramp;
  the reference's pin ramp starting 0.2 ns after the clock's falling ramp before the edge, a
  hold trial's pin at its level from the clock's fall; on the kit's criterion: the offset at which
  clock-to-output degrades by 10 % against the same capture with the data settled long before;
  removal: the latest release that still lets the clock edge pass without Q rising above 10 % VDD.
  Constraint tables are named by the CONSTRAINED pin's transition, as Liberty defines them
  and the kit's dfxtp_1 has them: hold rise_constraint = the data pin rises after the edge (the
  edge captured 0); `versatrack/checks/conscheck.py` simulates setup and hold with a deck of its own at every
  table corner of every flip-flop, pin and state, and compares them with the group of that name
  and state; `versatrack/checks/libaudit.py when` checks that the states present are exactly those in which
  the pin decides next_state and that the unconditioned group is their worst.
  Clear arcs are characterized with the clock held high and low, one arc each with `when`
  ("CLK", "!CLK"), and an arc without a condition holding the worst entry of them.
  Energy is counted once per event: the clock pin's rise_power and fall_power one group per
  value of next_state (`when` "!D" / "D"; saffscan_x1 `!((SCD&SCE)|(D&!SCE))` /
  `((SCD&SCE)|(D&!SCE))`), each holding the clock's rise and fall of the holding cycle (the
  edge stores the value already stored; `clock_power`, one transient per clock slew, every
  output at 0.5 fF, the data changing in the middle of a high phase and its own energy left
  out); the stored state is not in the clock's conditions.  The state output Q's tables
  related CLK hold what a toggle adds to the cycle: rise_power (fall_power) is the clock-to-Q
  arc's energy of the edge that stores 1 (0) less the holding rise and fall plus the toggling
  fall, i.e. the load's increment plus X = (toggling rise + toggling fall) − (holding rise +
  holding fall) of the clock, per clock slew; the toggling fall is the fall measured with the
  data changed in the high phase before it (dfftg_x1 hd tt: 49.3 fJ where the next edge stores
  0 over a stored 1, 27.7 fJ holding 0: its master latch takes the new data at that fall).
  Q_N, where present, holds only its load's increment (its table less the toggling rise).
  OpenSTA weighs an output's internal power by the output's own transition density, so the
  toggle's energy is counted at every real toggle; with the clock's power per (D, Q) state it
  took D and Q as independent and read a flip-flop whose D changes every cycle 12–20 % low in
  a routed block.  The clear pin's rise_power and fall_power per state of the clock, the data
  pins and the state (`reset_power`: the selected data value moves saffscan_x1's clear by 17 fJ
  of 42 at tt; a data pin that does not matter is left out of the conditions), each data pin's
  own rise and fall per state of the clock, the stored state and the other data pins where
  they differ (`data_power`, nothing toggles; a state variable is left out of the conditions
  where its states agree within 5 % or 0.1 fJ).  An input pin's internal power is either one
  group without `when` (a pin measured in one state) or one group per state whose conditions
  cover every state once, never both: OpenSTA adds every internal_power group of an input pin,
  an unconditioned one at duty 1 and each conditioned one at its state's probability
  (`Power::findInputInternalPower`), so a worst state without `when` beside the states counted
  the pin about twice (a routed design's flip-flop internal power read 5.58 mW with both kinds,
  2.38 mW with the unconditioned groups removed).  Literals of inputs held at one level in every
  measured state are left out, so that the states cover the pins that vary; the clear pin's
  groups with the stored state at 1 carry the release of their neighbour at 0 (a release happens
  only from the cleared state, but a tool weighs the groups by the stored state's mean duty).
  The clear arcs (`CLK`, `!CLK` and their worst without `when`) carry timing; their output
  power is one group per related pin without `when`, the entry-wise mean of the `CLK` and
  `!CLK` states' load increments (OpenSTA normalizes an output's groups over all of them, so a
  related pin with two groups would weigh twice).  `versatrack/checks/libaudit.py when` checks the rule;
  `versatrack/checks/energycheck.py` simulates every supply event of every flip-flop (clock edges in each
  state, each data pin's rise and fall in each state, the clear pin's edges with the clock high
  and low) with decks of its own and compares it with the sum a power tool forms from these
  groups (clock events within 10 % or 0.2 fJ, data and clear pin events within 10 % or 1 fJ; a
  toggling clock rise together with the clock fall after it, within their two limits added).
  Flip-flop leakage in 8 states: the clock low and high, the first data pin, the stored state
  (with the clock high hd saffnand_x1 leaks
  0.0137–0.0163 nW at tt against 0.0059–0.0086 nW with it low, so a clock-low mean would be half
  of it).  The library's
  four flip-flops (saffscan_x1 with scan and asynchronous reset) are characterized at tt and ss;
  `tests/views_seqtest.sh` (`make views-seqtest`, `VIEWS_SEQTEST=1` in the check) runs the
  same code on the schematic test flip-flop `tests/cases/vtr_hd__tdffr_x1.cdl`, outside the CI gate.
  Minimum pulse widths (`min_pulse` in `versatrack/char/constraints.py`, parts `mpw:high`,
  `mpw:low`, `mpw:reset`): timing_type `min_pulse_width` on CLK (rise_constraint = high pulse,
  fall_constraint = low pulse) and on RESET_B (fall_constraint = low pulse), 1-D over the pin's own
  slew (template `mpw_constraint_3`, index 0.01/0.5/1.5 ns, as the kit's dfrtp_1).  Experiment:
  every clock pulse of the measured phase has width w (50 % to 50 %), the other phase long; the first
  rising edge must store 0 and the second 1 (data changed in the long phase), and the clock-to-Q
  delay of the second edge may degrade by at most 10 % against long pulses (the kit's
  `violation_delay_degrade_pct`); RESET_B: a stored 1, clock low, one low pulse of width w must clear
  Q within 10 % of the long-pulse delay and leave it at 0.  Searched from the full ramp of the slew
  (slew/0.6 + 1 ps: a pulse of zero flat width stopped ngspice) to 2 x 1.5 ns + ramps, to 1 ps.  Where
  the ramp itself passes, the value is the ramp, as in the kit's tables (2.5 ns at 1.5 ns).  The
  Verilog `$width` checks take the value at the fastest slew.  The sense-amplifier flip-flops need
  their low (precharge) pulse: hd tt at 0.01 ns, high/low (ns): saffnand_x1 0.160/0.451, saffsym_x1
  0.202/0.648, saffscan_x1 0.231/0.617 (RESET_B 0.158), dfftg_x1 0.192/0.261 (`views/hd/vtr_hd__tt_025C_1v80.lib`
  from `make views T=hd`); kit dfrtp_1 0.154/0.210 as read from the kit's tt Liberty (its rise/fall_constraint,
  not simulated here).  `versatrack/checks/libcheck.py` requires both pulses on every clock pin
  and the low pulse on a clear pin, each positive and not below the ramp.
  Not done: preset arcs (no cell of the library has a preset).

## Checks (`tests/views_check.sh T`, one PASS/FAIL line each)

Times of the whole check in a clean clone of d90f654 inside the CI gate (`.ci/run`), with
min_pulse_width (156 characterization jobs per template), measured one run at a time:

| | views check, hd and hv side by side | characterization (vchar) hd / hv | result |
|---|---|---|---|
| 8 cores (whole machine, nothing else running) | 633 s / 642 s | 539 s wall, 2087 s CPU / 550 s wall, 2178 s CPU (8 workers each) | 136 + 136 passed, 0 failed |
| 2 cores (`taskset -c 0,1`) | 1975 s / 1988 s | 1738 s wall, 1736 s CPU / 1806 s wall, 1837 s CPU (2 workers each) | 136 + 136 passed, 0 failed |
| 8 cores at c20593b (nothing else running) | 470 s / 485 s | 390 s wall, 1552 s CPU / 405 s wall, 1669 s CPU (8 workers each) | 137 + 137 passed, 0 failed |
| 2 cores at edcddce (`taskset -c 0,1`) | 1943 s / 1992 s | 1768 s wall, 1766 s CPU / 1852 s wall, 1888 s CPU (2 workers each) | 137 + 137 passed, 0 failed |

Worst re-simulation error (`resim` lines of the gate's views check): hd 3.56 % (inv_x4 A->Y fall, tt), hv 1.90 %.  Liberty sizes: hd tt 110722 B,
ss 110319 B; hv tt 108837 B, ss 108617 B.

Figures at 615c7c2 (15 cells per template with the four flip-flops, tt and ss, 7x7 tables, no
min_pulse_width); the 8-CPU machine was shared with a second gate run and other jobs, so these are upper bounds:

| | wall | characterization (vchar) | result |
|---|---|---|---|
| hd, 6 cores (`taskset -c 0-5`) | 420 s | 326 s wall, 1938 s CPU, 138 jobs | 135 passed, 0 failed |
| hv, 6 cores | 408 s | 315 s wall, 1876 s CPU | 135 passed, 0 failed |
| hv, 2 cores (`taskset -c 6,7`) | 1522 s | 1404 s wall, 1942 s CPU (2 workers busy 69 % of the time: long searches at the end) | 135 passed, 0 failed |

saffscan_x1 is about 60 % of a template's characterization (24 setup/hold tables, two states of
each pin, and recovery/removal, each search about 7 transients per point).  The gate runs the two templates' checks side by
side so that one template's tail overlaps the other's work.  Without the settings above (100 ps
step, RC reduction, whole tables per worker; d620ef9), one hd flip-flop at one corner took 879 s of
CPU (dfftg_x1 tt); with them, 82 s of worker time (without KLU, on a quiet machine).

committed = regenerated (LEF, Liberty, Verilog, CDL/SPICE token by token, numbers to the last digit
written in the committed file; datasheets byte for byte); LEF classes; every LEF pin rectangle on its
own pin's layout shape (`versatrack/checks/lef_pincheck.py`: GDS li1/met1/nwell/pwell/tap with mcon and licon-on-tap
joined into nets named by the GDS labels; pwell from the `.mag` where the GDS has none); every cut
of every cell GDS, read by KLayout, a cut OBS rectangle of the LEF and no other (`vgen/lef_cutcheck.py`;
a copy without one mcon must fail on that cell alone); Liberty
content (`versatrack/checks/libcheck.py`: also every transition and every clock-to-output / clear delay
positive and every table row growing with the load — a measurement on the wrong edge, such as the
test flop's former −6.08 ns CLK→Q fall entry, breaks it; fault proof in `tests/views_seqtest.sh`); one arc per cell at tt and ss re-simulated at an off-grid point (0.09 ns,
20 fF) with a fresh ngspice deck and compared with the bilinear interpolation of the table
(`versatrack/checks/resim.py`, 10 %); OpenSTA reads every corner and reports a path through every logic cell of a
chain netlist (`tests/views_sta.sh`); iverilog runs the Verilog (models equal, specify paths = Liberty
arcs, black boxes); ngspice reads the SPICE view and netgen matches every extracted cell against it
(`tests/views_spice.sh`); the sequential test flop (`tests/views_seqtest.sh`).  Each class is shown to
fail on a planted fault: a pin rectangle moved by 0.5 um, a halved cell_rise table, a Liberty with a
syntax error, removed specify paths.

### Checks of the Liberty definitions, and how each is shown to fail

Every check below reads the committed files through its own reader; each is run once more on
copies of those files with one item planted just past its limit (and just inside, which must
pass), read back from disk through the same reader, lookup and comparison; its exit status is
judged (exit 2 of `versatrack/checks/libaudit.py` or `BAD input` of a bench is an error of the check, never
a catch), and a check that finds nothing to check fails.

* `versatrack/checks/libaudit.py maxcap` (each corner file alone): each output's max_capacitance against
  that file's own tables, from both sides.  Upper: its transition at the limit (the largest
  input slew not above max_transition) is within max_transition.  Table: the limit is not above
  the tables' largest load.  Lower: the transition at the limit reaches 0.97 x max_transition,
  unless the limit is the tables' largest load (0.97: the kit's tt Liberty reaches at least 0.974
  on all 451 of its output pins, which the check also runs on); a tt file carrying the ss limit
  fails it.  Plants (`libaudit.py plants maxcap`, seeded, in every corner file): one pin 1 ps
  over and under max_transition, 1 ps under and over 0.97 x max_transition, one unit above and at
  the largest load, every output at 0.001 pF.  `make liberty-tables T=..` prints each corner's
  own limit beside the written one.
* `versatrack/checks/libaudit.py when` (each corner file alone): every pin's internal_power, an input pin's own
  groups and an output pin's groups of one related pin, is either exactly one group without
  `when` or only groups with `when` whose conditions hold in exactly one group in every state of
  the pins they name (every assignment evaluated with `versatrack/io/liberty.py`'s own boolean reader, so
  `!((SCD&SCE)|(D&!SCE))` is read as written; a pin named at one level in every condition leaves
  its other level uncovered and fails), and each group of an input pin holds rise_power and
  fall_power.  A flip-flop's clock power has one `when` group per value of next_state (each
  condition holds only where next_state has one value, each value has one group: with the rule
  above the whole state space is covered once), varying the data pins next_state reads and not
  the stored state (Q, Q_N or IQ; unless next_state reads it); its state output has internal
  power related to the clock, one group without `when`; its clear arcs' output power is present
  (one group or a partition, the rule above).  Setup/hold, clear and other timing sets keep their
  own rule: one group per state in which the pin decides next_state (each such state has one),
  clear arcs per state of the clock, and beside them one without `when` equal to their max to the
  6th significant digit.  Plants (`libaudit.py plants when`, seeded, in every corner file; each
  copy starts with a comment saying it is a deliberate test fault): one flip-flop input pin's
  unconditioned group (the max of its states) put back beside its states, one state dropped (not
  exhaustive), one state's condition written over another's (not exclusive), one group without
  its rise_power, one output's one group of a related pin given `when` copies beside it (`CLK` and
  `!CLK` on the clear power, a data pin's two levels on the clock's), one flip-flop's clock groups
  split by the stored state (the former form), its state output's power related to the clock
  removed (each must fail, in that cell alone), the comment alone (must pass); one timing set's
  unconditioned entry one unit of its last digit below and above the max of its `when` groups
  (fail), at it (pass), and one of its states removed (fail).  On the regenerated files of both
  templates (a769877) every file passes (18 required sets each) and every plant behaves, at seeds
  1 to 25 (1200 lines).
* The copy of the 743c6c8 views (`tests/cases/views_743c6c8`): `libaudit.py catch` names its
  defects: maxcap fails exactly on pins whose limit is above today's (upper side); `when` names
  the clock power without `when` of every flip-flop (4 of 4 in each file; no input pin there has
  both kinds of group), beside which it finds only the copy's unconditioned setup/hold (6 sets)
  and clear arcs (2 timing sets; their power, one group without `when`, is the form the rule
  allows).  The copy of the 1455f9d views (`tests/cases/views_1455f9d`), whose tt files carried
  the ss limits: maxcap fails on the tt pins whose limit is below today's tt limit (lower side)
  and on nothing else; `when` names every input pin with a group without `when` beside its
  per-state ones (the four clocks and saffscan_x1's RESET_B, in each file), beside which it finds
  only other problems of those pins' sets (14 per file: the clocks' groups per stored state, two
  for each value of next_state, and saffscan_x1's clock conditions fixing SCD, SCE and RESET_B:
  not exhaustive), Q and Q_N's clear power with both kinds, and setup/hold without a group per
  state.  `catch when` finds the pins to be named from the groups themselves and requires
  exactly those, at least one, and no other kind of finding.  A pin more than 10 % off today's
  limit must fail that side; nearer, it may pass.
* `versatrack/checks/conscheck.py`: every setup/hold table of every flip-flop, in each state of the other data
  pins, at its four corner points, per corner: the experiment run at both ends of the window of
  simulated values that agree with the entry (within 10 % or 10 ps): the end above must capture
  within the 10 % degradation, the end below must not; plants: one seeded entry searched, then
  planted x1.11 / x0.89 / -sim (fail, that entry alone) and x1.09 / x0.91 (pass), and one group's
  rise and fall exchanged (fail where the windows cannot meet); the 743c6c8 copy is caught at hold
  points and, at hv ss, at saffsym_x1's setup (155 ps optimistic), the 1455f9d copy at
  saffscan_x1 SCE in the state D&!SCD (made with D=0, SCD=1 only).  `--measure` searches every
  point instead (the figures of a Liberty, a developer's command).
* `versatrack/checks/libaudit.py --selftest`: 58 hand-made cases on `tests/cases/libaudit/tiny.lib`; fewer
  cases run, a crash or a missing fixture is a failure (also run without its fixture in the check).
* `versatrack/checks/resim.py`: the error is a fraction of the simulated value; plants: one seeded arc per
  corner at x1.11 / x0.89 of the simulated value (fail, that cell alone) and x1.09 / x0.91 (pass),
  cell_rise and cell_fall exchanged (fail).  A cell without a timing arc is a row of the unmet list.
* `versatrack/checks/energycheck.py`: clock events within 10 % of the simulated event or 0.2 fJ (the largest
  change of an event's energy when the transient's maximum step is halved: 0.046 fJ hd, 0.19 fJ
  hv), data and clear pin events within 10 % or 1 fJ (a sense amplifier's floating node keeps
  drawing 0.5 fJ between windows).  A clock rise that toggles the outputs is compared together
  with the clock fall after it: the two simulated edges added against the two Liberty sums
  added, within the two events' limits added.  Q's tables hold what a toggle adds to the whole
  cycle, the toggling fall's excess included, and the fall's group holds the holding fall, so
  per edge the two disagree by the same amount with opposite signs where the fall after a
  toggle draws that excess, and per cycle they agree; every other event is compared alone.
  Plants: one clock unit (an event, or a toggle with its fall) per flip-flop and corner, one
  data and one clear pin event per file, picked among those where 11 % of the unit's simulated
  energy is beyond its limit and 9 % within it, whose first event's group entry makes the unit's
  sum x1.11 / x0.89 (fail) and x1.09 / x0.91 (pass), no unit outside that group moving; the
  743c6c8 copy must fail at every toggle unit of a two-output flip-flop (Q and Q_N both holding
  the event), the 1455f9d copy has no data pin energy at all.  The sum takes a pin's groups as
  OpenSTA adds them: the one group whose `when` holds in the state before the edge (exactly one
  must), or the pin's only group where it has one without `when`; a group without `when` beside
  groups with it (the tool adds both), or a state in which no group or several hold, is a failure
  at that event, never a fallback.  Every simulated state, saffscan_x1's with SCE = 1 among
  them, is named by a group and compared.  On the regenerated files (a769877): hd 366 passed, 4
  failed; hv 362 passed, 4 failed (events, plants and the old copies).  The failures are
  dfftg_x1's two toggle units at each corner, the Liberty above the simulated (fJ, rise + fall);
  they stand as rows of the unmet list (`KNOWN_MISS` in `versatrack/checks/energycheck.py`: printed with
  their figures, never a pass; `python3 versatrack/checks/energycheck.py --template hd ...` as in
  `tests/views_check.sh` at da489ff: hd 366 passed, 0 failed, 4 rows):

  | | stores 1 over 0: sim / Liberty | stores 0 over 1: sim / Liberty |
  |---|---|---|
  | hd tt | 111.1 + 28.0 = 139.2 / 128.4 + 28.0 = 156.4 (+12.4 %, limit 13.9) | 48.3 + 27.7 = 76.0 / 69.9 + 27.7 = 97.6 (+28.4 %, limit 7.6) |
  | hd ss | 88.6 + 22.2 = 110.7 / 102.7 + 22.1 = 124.8 (+12.7 %, limit 11.1) | 38.5 + 22.0 = 60.4 / 55.4 + 21.9 = 77.3 (+28.0 %, limit 6.0) |
  | hv tt | 442.5 + 138.0 = 580.4 / 529.4 + 137.9 = 667.4 (+15.0 %, limit 58.0) | 235.5 + 137.9 = 373.4 / 344.3 + 137.8 = 482.1 (+29.1 %, limit 37.3) |
  | hv ss | 365.1 + 113.2 = 478.4 / 436.3 + 113.2 = 549.4 (+14.9 %, limit 47.8) | 193.4 + 113.2 = 306.6 / 280.6 + 113.1 = 393.8 (+28.4 %, limit 30.7) |

  The fall after the toggle draws the holding fall here (28.0 fJ, hd tt), and the Liberty is
  over by the toggling fall's excess it books on Q (49.3 − 27.7 = 21.6 fJ to 0, 17.3 fJ to 1 at
  hd tt).  In the characterization's transient that excess is the fall at which the data has
  changed in the high phase before it: dfftg_x1's master latch takes the new data there.  The
  check's decks change the data in the low phase, where the master takes it at once and the
  data pin's own event holds it (the Liberty's D groups with `!CLK`: rise 17.9, fall 22.7 fJ;
  with `CLK`: 0.3–0.6 and 5.9–6.1 fJ, hd tt, each within 0.3 fJ of the simulated).  With the
  data changed in the high phase before the fall instead (the same deck, hd tt), that fall drew
  49.4 fJ.  So for dfftg_x1 the Liberty holds a cycle with the data changing while the clock is
  high, and counts the master's flip twice (on D and on Q) where the data changes while it is
  low; the sense-amplifier flip-flops, whose fall draws the same after a toggle, pass.  No
  `when` names the phase of the data's last change; booking the excess on D's clock-high groups
  instead would be right for both phases in a running clock but wrong wherever the clock stops
  high with D moving, so the Liberty keeps the cycle of a synchronous design (the data changing
  after the edge) and these units are rows.
  Repeats of one pin edge in one state that disagree with each other by the rule (hv saffscan_x1's
  release with the clock high after a clear that toggled Q and after one that did not: -8.4 and
  -3.4 fJ at tt, -5.0 and -1.0 fJ at ss, a floating sense-amplifier node) cannot both be held by one
  entry: the entry must lie within the rule of their range (a copy with it at +5.9 fJ fails), and
  they are a row of the unmet list.
* Which `when` group of a constraint or delay arc OpenSTA 3.1 applies, measured by
  `tests/sta_when.sh [T]` (seconds): two saffscan_x1 in a row, launch Q to the capture flip-flop's
  D and to its SCE (setup and hold, both edges), and a path from RESET_B to Q (the clear arc, with
  `sta_preset_clear_arcs_enabled`), the other pins left free, set by `set_case_analysis`, or held
  by the library's tie cells; OpenSTA's "library setup/hold time" and the arc's delay are compared
  with each group interpolated at the slews it reports, on the Liberty and on copies in which one
  group is made unique (a `when` group +0.5 ns, the group without `when` +0.5 ns, a `when` group
  -0.5 ns).  Rule seen at every check (206 per corner file, hd and hv): a `when` group takes part
  unless its condition is false under the constants, the group without `when` unless some `when`
  is true, and the largest of those taking part is used.  So without case analysis the group
  without `when` (the worst simulated state) is used, as is a planted `when` group larger than it;
  with the pins at one state (case analysis or tie cells: tielo on SCD and SCE, tiehi on RESET_B)
  that state's own group replaces it, even a smaller one, and a planted unconditioned group is
  not seen.  hd tt, clock transition 0.2 ns, D falling at 0.087 ns: setup 0.346 ns free (the
  SCD&!SCE state's entry), 0.270 ns with SCD = SCE = 0 (the !SCD&!SCE state's); at the tables'
  fastest corner (both slews 0.01 ns) those states are 0.342 and 0.256 ns, inside the windows
  that `versatrack/checks/conscheck.py` simulates, 0.311..0.380 and 0.233..0.284 ns; RESET_B -> Q at 0.01 pF
  0.301 ns free or with the clock high, 0.261 ns with it low.  A pin left free, or a state in which
  every `when` is false (SCE = 1 for D), keeps the group without `when`.

## Wiring (Makefile, tests/run.sh)

* `Makefile` ends with `include mk/views.mk`.
* `tests/run.sh` runs `tests/views_check.sh $T` for every template (it runs `make views-build`, which
  extracts the cells if `make signoff` has not, characterizes and regenerates); the check prints
  `PASS  `/`FAIL  `/`UNMET  ` lines and its own last line is `views_check: N passed, N failed`;
  the runner (`tests/lib/gate.sh judge`) counts the lines, requires exit 0 and that closing
  line with the same counts, so a check that ends early fails.
  `VIEWS_SEQTEST=0` skips the test flip-flop (the longest part: one bisection job per data pin and
  check).
* After a change to a cell, a template, the retargeter or a schematic: `make views T=hd` and commit
  `views/hd/` (and `reports/pin_areas_hd.txt`); the check fails until then.
* A new cell needs its `cells/`, `schematics/`, `models/` files and a line in the `cells` of each
  template (`templates/<T>.tcl`: its name and kind); a flip-flop's clocking is recognised from its
  model.  A template states its corners there too (`corners`: the kit's name, the model section,
  VDD in mV, the temperature, whether the views are made there); every script reads both from
  the retargeter's export (`retarget/export.tcl` -> `build/<T>/template.json`,
  `versatrack.io.template`; the Makefile's form `build/<T>/template.mk`).
* hv (`views/hv/`, `make views T=hv`): LEF, Liberty at tt_025C_3v30 and ss_100C_3v00 (ff_n40C_3v60 is
  stated in `templates/hv.tcl` but not made for the views), Verilog, CDL/SPICE, datasheets.  No
  installed technology LEF defines SITE unithv (no 3.3 V cell library is installed), so
  `versatrack/writers/lef_lib.py` writes the SITE (0.48 x 4.07 from `templates/hv.tcl`) into the library LEF;
  for hd it stays the kit's.  `VIEWS_SEQTEST=0 tests/views_check.sh hv` (the test flip-flop is hd).

## Power as OpenSTA reads it (`versatrack/checks/stapower.py`)

OpenSTA's `report_power` on the Liberty, compared with an ngspice simulation of the extracted
cells (own decks; imports only `versatrack/io/liberty.py`).  Per template and corner, every cell is
instantiated once per scenario (one instance with its own ports each; one OpenSTA run reports
all with `report_power -instances [get_cells *] -digits 8 -format json`); activities by
`create_clock` (period P, 50 %), `set_power_activity -input_ports` and, for the outputs of a
flip-flop whose Q the stimulus holds or clears, `set_power_activity -pins`.  P = 10 ns, 2 warm-up
and 8 measured periods, slew 0.1 ns (20–80 %, also `set_clock_transition`), 5 fF on every
output.  Simulation: R+C netlists (`build/T/pex`), one copy of the cell per scenario with its
own VPWR source, decks of at most 8 copies, gear, reltol 1e-5, 50 ps maximum step (against
5 ps: within 0.53 % on four saffscan_x1 scenarios, hd tt); power = VDD × charge from VPWR over
the 8 periods; every output sampled before each input edge must be settled at its expected
value.  Leakage on the devices-only netlists (`build/T/lvs`), each state held 1 ms.

* Scenarios: combinational cells: each input toggling once per period with the others held in
  each state (xor2_x1: 4), and per toggling input OpenSTA with the others at duty 0.5 against
  the mean of those simulations; flip-flops: clock running with the data at 0 and at 1, with D
  following 0,0,1,1 (changing P/4 after the rising edge: every pair of D and Q equally often at
  both clock edges, as OpenSTA's independent pins assume) and 0,1 (a toggle at every edge: D
  and Q are not independent, Q's own density carries the toggles), with SCD deciding (SCE=1)
  and with SCE=0, SCD=1 (saffscan_x1); clock held low and held high, Q stored 0 and 1, each
  data pin toggling; saffscan_x1's RESET_B pulsed low (0.6 P to 0.8 P) each period with D=1;
  leakage in every input state (flip-flops: CLK × D × Q, 8 states), tie, tap, fill and decap
  cells in their one state, and a mixed leakage figure (every varying input and Q at duty 0.5
  against the mean of the states).
* Verdict: OpenSTA's total within 10 % of the simulated per scenario, or for a flip-flop within
  the floor of its events per period if that is larger (`EVENT_FLOOR_FJ`: 0.2 fJ a clock edge,
  1 fJ a data or clear pin edge, the per-event limits `versatrack/checks/energycheck.py` holds the
  characterization to: where a data pin's rise and fall nearly cancel, 10 % of their small sum
  is below what a per-event figure resolves); leakage within 10 % or gmin's current at one
  node at VDD (1e-15 S × VDD², below which a simulated leakage is the simulator's own
  conductance: the tie cells).  A failing scenario named in `KNOWN_MISS` is printed as a row of
  the list of unmet figures with its figures and reason, neither a pass nor a FAIL.
* Plants (copies of the Liberty under test, OpenSTA only, each headed by a comment naming it a
  deliberate fault), on every flip-flop and on xor2_x1 at every corner: (a) the clock pin given
  back a group without `when` (entry-wise max of its states), (b) one clock state removed,
  (c) one state's energy x2, (d) one leakage state x2, (e) the `when` of a holding and a
  toggling clock state exchanged, (f) every internal power table x2, (g) the internal tables
  scaled so that OpenSTA's total is 1.11 / 0.89 (must fail) and 1.09 / 0.91 (must pass) of the
  simulated in one scenario (s printed); the Liberty missing and garbled.  Each must fail
  (or pass) on its target scenario, which passes on the Liberty under test, and leave every
  other cell's figures as they were.  All plants did so on the regenerated Liberty of all four
  corners.
* What OpenSTA 3.1.0 did here: `set_power_activity -pins` on an instance's output is honored
  (saffnand_x1, clock and data held, Q and Q_N at density 1/P: switching 1.62 uW = 2 × 5 fF ×
  1.8² / 2 / 10 ns at hd tt, 0 without it; checked in every run).  An ideal clock pin takes its
  slew from `set_clock_transition`, not `set_input_transition`.  An output's internal power
  groups are weighted by the Boolean difference of its function with respect to the related pin
  (Power.cc findInputDuty): their `when` is not read, so conditioned output groups such as
  "A when !B" and "A when B" count half each whatever B is (the writer no longer writes such
  groups: see below).  A data pin that always changes with the clock high is
  counted half with the clock low (dfftg_x1, D 0,0,1,1: +5.6 to +5.7 %, within the tolerance).

Results at c3f7f78 (`python3 versatrack/checks/stapower.py --template T --all-corners --libdir build/T/views
--out DIR --plants`; build/T/views = views/T at 2df5f78; old: views/T at 477283b written to OLD/
with `git show`, then `--libdir OLD --out DIR --reuse`, the same simulations, no plants), with
the verdict as it was then (10 % without a floor; leakage 1e-16 A × VDD).  Scenario lines
(plants and the experiment not counted):

| | 2df5f78 | old (477283b) |
|---|---|---|
| hd tt_025C_1v80 | 100 passed, 6 failed | 47 passed, 59 failed |
| hd ss_100C_1v60 | 100 passed, 6 failed | 49 passed, 57 failed |
| hv tt_025C_3v30 | 97 passed, 9 failed | 48 passed, 58 failed |
| hv ss_100C_3v00 | 98 passed, 8 failed | 50 passed, 56 failed |

CPU of the child processes 293.6 s for hd (ngspice 281.0 s, 16 processes) and 277.5 s for hv
(ngspice 268.4 s), both corners each with plants; 111 s and 104 s wall with 4 ngspice processes.
What failed at 2df5f78, and what became of it:

* xor2_x1, an input toggling with the other held: hd tt A with B=0 -17.6 %, B=1 +25.9 %; hv tt
  A -20.5 % / +32.9 %, B -12.3 % / +14.8 %.  OpenSTA weighs the output's groups "A when !B" and
  "A when B" half each whatever B is (the Boolean difference above).  The writer now gives the
  output one group per related pin holding the mean of the states and puts each state's share
  on the related input pin as groups with `when`, which OpenSTA weighs by the state
  (`comb_state_power` in `versatrack/writers/libwrite.py`; the share is averaged over the loads, where it
  varies by less than 0.6 fJ of 4.6 at hd tt): at f8f563e every xor2_x1 scenario is within
  1.5 % (hd tt: A with B=0 -0.3 %, B=1 -0.5 %; B with A=1 -1.5 %).
* saffscan_x1 SCD toggling with SCE=0 (clock held low or high, Q 0 or 1): OpenSTA 0.29–0.44 fJ
  per period (hd tt), 0.94–1.16 fJ (hv tt) above the simulated, which is near zero.  The
  characterization measures each SCD edge along a walk over every state of the data pins: its
  rise and fall (hv tt, D=0: -17.5 and +20.0 fJ, the same with 2 or 6 ns of settling) sum to
  +2.4 fJ, while SCD toggling alone dissipates about 0.1 fJ a pair: the sense amplifier's
  floating node carries what the other pins did before, which no `when` names.  At hd the
  differences are within the floor of the scenario's events (1 fJ per period); at hv four
  scenarios are just over it (1.02–1.16 fJ per period) and stand as rows of the unmet list.
* hv tt tiehi leakage: the Liberty 8.7e-16 W (2.6e-16 A), the simulation 4.6e-17 W: both below
  gmin's current at VDD (1.1e-14 W), where neither is the cell's.

At 67259c4 (the same command on `build/T/views`, `--reuse` for the old scenarios; one more
scenario per flip-flop, D 0,1): scenario lines (with the experiment) hd tt and ss 110 passed each, hv tt 107 passed
and 3 rows, hv ss 109 passed and 1 row; with the plants and the experiment hd `318 passed, 0
failed`, hv `314 passed, 0 failed`, plant (e) a note on saffsym_x1 (no two of its states differ
enough for an exchange to move a scenario by 15 %: at most 6.8–11.6 %); CPU of the child
processes 244.0 s (hd, ngspice 235.8 s) and 258.4 s (hv, 250.1 s), both corners, 3 ngspice
processes.

The writer's clock power, second step (after 2df5f78): with per-(D, Q) clock states OpenSTA
reads a flip-flop whose D changes after every edge (the 0,1 scenario) 11 to 17 % low (2df5f78,
tt: hd saffnand_x1 -15.1 %, dfftg_x1 -11.4 %, saffsym_x1 -12.8 %, saffscan_x1 -13.7 %; hv -13.0
to -17.1 %), and the routed blocks' flip-flops 12 to 20 % low: it weighs the states by D's and
Q's duties as if independent, so a toggle at half the edges.  The clock pin now holds the
holding cycle per next_state and Q's tables what a toggle adds to the cycle (versatrack/writers/libwrite.py
`output_power`, a769877), which OpenSTA weighs by Q's own density: the 0,1 scenario within 1.1 % for the
sense-amplifier flip-flops and +8.1 / +8.3 % (hd / hv tt) for dfftg_x1, whose D draws 20.2 fJ
a transition with the clock low and 3.2 fJ with it high (OpenSTA takes the clock's duty for
the phase, the stimulus changes D in the high phase).  The routed blocks (`tests/flow_check.sh`):
the mean internal power per instance of each flip-flop kind against `ffpower` at the block's
mean D activity and Q load: hd dfftg_x1 +8.5 %, saffnand_x1 -2.3 %, saffscan_x1 +6.9 %,
saffsym_x1 -1.8 %; hv saffnand_x1 +2.6 %, saffscan_x1 +8.9 %, saffsym_x1 +0.9 %, dfftg_x1 +13.5 %
(the D phase above: a row of the unmet list, `KNOWN_MISS`); with the per-(D, Q) clock states
(2df5f78) hd dfftg_x1 -12.6 %, saffnand_x1 -20.3 %, saffsym_x1 -16.0 %.

Energy per period (power × 10 ns, fJ) at tt, OpenSTA on the old (477283b) / 2df5f78 / a769877
(the clock pin per next_state) Liberty / simulated (the same simulations, `--reuse`); clock:
the clock running with D held and with D 0,0,1,1 (Q switching 5 fF); D: one D transition per
period, Q=0:

| | cell | clock, D=0 | clock, D=1 | clock, D 0011 | D, CLK low | D, CLK high |
|---|---|---|---|---|---|---|
| hd | saffnand_x1 | 96.5 / 36.6 / 36.6 / 35.2 | 90.3 / 30.4 / 30.4 / 29.3 | 116.7 / 54.7 / 54.7 / 54.4 | 7.8 / 3.7 / 3.7 / 3.4 | 8.1 / 4.0 / 4.0 / 3.9 |
| hd | dfftg_x1 | 148.1 / 52.4 / 52.4 / 52.4 | 148.2 / 52.5 / 52.5 / 52.5 | 188.9 / 83.1 / 83.1 / 78.8 | 40.5 / 20.2 / 20.2 / 20.2 | 23.4 / 3.2 / 3.2 / 3.1 |
| hd | saffsym_x1 | 146.5 / 59.2 / 59.2 / 57.5 | 142.6 / 55.3 / 55.3 / 53.7 | 169.3 / 79.9 / 79.9 / 79.5 | 7.8 / 3.7 / 3.7 / 3.4 | 8.1 / 4.0 / 4.0 / 3.9 |
| hd | saffscan_x1 | 152.0 / 59.0 / 59.0 / 57.0 | 149.8 / 56.7 / 56.7 / 54.2 | 194.5 / 91.5 / 91.5 / 91.1 | 38.6 / 18.7 / 18.7 / 18.6 | 39.3 / 19.4 / 19.4 / 19.6 |
| hv | saffnand_x1 | 509.9 / 186.7 / 186.7 / 182.8 | 481.2 / 158.0 / 158.0 / 155.1 | 607.1 / 273.3 / 273.3 / 272.2 | 39.4 / 18.4 / 18.4 / 17.3 | 41.6 / 20.6 / 20.6 / 20.4 |
| hv | dfftg_x1 | 724.3 / 244.9 / 244.9 / 245.0 | 724.6 / 245.2 / 245.2 / 245.3 | 927.6 / 397.7 / 397.7 / 376.7 | 201.6 / 100.7 / 100.7 / 100.5 | 116.6 / 15.7 / 15.7 / 15.5 |
| hv | saffsym_x1 | 801.7 / 323.0 / 323.0 / 318.6 | 774.6 / 296.0 / 296.0 / 291.7 | 906.2 / 417.0 / 417.0 / 416.1 | 39.5 / 18.5 / 18.5 / 17.3 | 41.6 / 20.6 / 20.6 / 20.4 |
| hv | saffscan_x1 | 773.5 / 306.7 / 306.7 / 299.8 | 768.2 / 301.4 / 301.4 / 293.3 | 972.2 / 453.8 / 453.8 / 453.5 | 200.4 / 97.3 / 97.3 / 95.6 | 204.9 / 101.8 / 101.8 / 101.8 |

`tests/views_check.sh` runs it per corner on `$VB` with `--plants` (one line per result) and
on a missing and a garbled Liberty (exit 1).  `python3 versatrack/checks/stapower.py ffpower --template T
--corner tt --cell C --period P --d-density X --d-duty Y --load CL --out DIR` prints the
simulated total and internal power of one flip-flop at one activity (module docstring).
