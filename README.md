# versatrack: a cell retargeter for SKY130, in Tcl inside Magic

Each standard cell is written once as a symbolic source (`cells/<cell>.tcl`:
diffusion islands of source/drain and gate columns, li1/met1 routes on named
tracks, pins).  The retargeter (`retarget/`, runs in Magic 8.3 with the
sky130A tech) sizes it with a template's data (`templates/<T>.tcl`), compacts
it in x with the template's own spacing table, paints, labels and writes the
Magic cell, GDS and LEF.  Template `hd` (2.72 um rows beside
sky130_fd_sc_hd) gives library `vtr_hd`.

## Two commands on a fresh machine

    make            # builds every cell of vtr_hd and vtr_hv and the width reports
    tests/run.sh    # the test suite (CI runs it through .ci/run); ends with the list of unmet
                    # figures, "UNMET (n)" and a row each, then "N passed, N failed"

Every stage of the suite is judged by `tests/lib/gate.sh`: each `PASS`/`FAIL` line counts, the
stage must exit 0 and end with its own closing line whose counts are the lines it printed (a
stage that dies part-way fails and is named), a `NOTE` is no verdict, and `UNMET` rows (what the
library's scope holds that is not built or not met yet: cells, the ff corner, widths over the
kit's, checks that have nothing to check yet) are collected into the list printed at the end.

Also: `make signoff -j8` (DRC, LVS, extracted simulation of every cell),
`make cell C=inv_x1` (one cell), `make fault RULE=poly.2` (delete one compactor
rule and require DRC to notice), `make faults T=hd|hv` (every rule in turn, report in
`reports/faults_<T>.txt`), `make ci-quick` (the suite without the scripts'
self-tests, a minute).

## Where a cell's story is

| what | where |
|---|---|
| symbolic source | `cells/<cell>.tcl` (format: `docs/format.md`) |
| schematic written from the circuit | `schematics/hd/vtr_hd__<cell>.cdl`, sizing notes in `schematics/hd/README.md` |
| functional model | `models/<cell>.v` |
| a cell's own story where it has one | `docs/<cell>.md` (pufsa_x1) |
| width (sites, uncompacted, compacted, kit) | `views/hd/widths.csv` |
| library views: LEF, Liberty (tt/ss), Verilog, CDL/SPICE, datasheets | `views/hd/` (`make views`, `mk/views.mk`, `views/README.md`; own ngspice benches `versatrack/char/vchar.py` and its measurement modules, own Liberty writer) |
| layout, GDS, LEF (built) | `build/hd/mag`, `build/hd/gds`, `build/hd/lef` |
| sign-off results (built) | `build/hd/so/<cell>.<check>`, reports in `build/hd/drc`, `build/hd/lvs`, `build/hd/sim` |

## Folders

- `retarget/`: `format.tcl` (reads a source in a safe interpreter; errors carry file:line),
  `size.tcl` (elements to shapes from template data), `compact.tcl` (x-compactor),
  `paint.tcl` (absolute shapes, the tool's own rule check, Magic paint and ports),
  `views.tcl` (mag/GDS/LEF, written to a scratch folder and moved only when complete),
  `vtr.tcl` (entry), `export.tcl` (a template's data for the scripts outside Magic:
  `build/<T>/template.json`).
- `templates/<T>.tcl`: site, rails, wells, devices, tracks, compactor spacing table (one kit
  rule per entry), edge table, the corners (the kit's name, model section, VDD, temperature)
  and the cells with their kinds.  Nothing else states a corner's VDD or temperature or the
  cell list: the Makefile reads `build/<T>/template.mk`, the Python `versatrack.io.template`.
- `versatrack/`: the Python, one package run as `python3 -m versatrack.<sub>.<module>` (the
  Makefile and the test scripts put the checkout on PYTHONPATH): `io` (one reader per format:
  Liberty and its text spans, SPICE, LEF, GDS, the Verilog models, the template export),
  `sim` (ngspice through its library and in batch, the transient settings, the searches),
  `char` (the characterizer, the flip-flop bench), `writers` (Liberty, LEF, Verilog, CDL/SPICE,
  datasheets, widths, the GDS post-step, the proof block's netlist), `checks` (the
  independent checks of the views: they import `io` and `sim` only, `tests/package_check.sh`),
  `signoff` (functional simulation of the extracted cells against their models).
- `signoff/`: Magic extraction, netgen LVS, Magic and KLayout DRC, test arrangements
  of plain cell instances (`plainarr.py`).  See `signoff/README.md`.
- `tests/`: `run.sh`, `fault.sh`, `cases/` (sources with planted mistakes).

## Tool versions used

Magic 8.3.629, netgen 1.5.321, ngspice-45, KLayout 0.30.8, OpenROAD 26Q2,
Icarus Verilog 13.0, Python 3.11 (standard library only); models
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`; the kit's KLayout deck
`sky130A_mr.drc` with feol, beol and offgrid on.  No Python package is
installed by the project yet; none named in our requirements was missing.

## Status

| | hd (vtr_hd) | hv (vtr_hv) |
|---|---|---|
| cells built from the same sources | 16: the 11 simple cells, saffnand_x1, dfftg_x1, saffsym_x1, saffscan_x1 (their sense amplifier one fragment, `cells/frag/senseamp.tcl`) and the identity bit pufsa_x1 from the same fragment (docs/pufsa_x1.md) | the same 16 (saffscan_x1 keeps a latch-up tap column: `tap -keep latchup`, docs/format.md) |
| Magic drc(full) / KLayout deck on plain instances of the delivered GDS (`signoff/plainarr.py`): between taps, every pair in four orientation pairs in rows mirrored across shared rails, six rows of shuffled orders | 0 / 0 | 0 / 0 (a 1-site fill is kept from standing between two taps: a row of the unmet list; Magic's own HVNTM can break hvntm.2 where other rows meet: docs/hv.md "HVNTM") |
| netgen LVS, extracted (R+C) simulation vs model at tt and ss | 16 match, 32 pass (pufsa_x1: the offset-injection bench, `versatrack/signoff/pufsim.py`, its planted faults `tests/puf_check.sh`) | 16 match, 32 pass |
| flip-flop widths in sites (kit) | saffnand 23, dfftg 22, saffsym 33 (dfxtp_1 16), saffscan 49 (sdfrtp_1 25) | saffnand 34, dfftg 27, saffsym 47, saffscan 64 (no 3.3 V kit library is installed to compare with) |
| views (regenerated and compared in CI) | LEF, Liberty tt/ss (7x7, setup/hold per state of the other data pins with the worst unconditioned, recovery/removal, min_pulse_width of CLK and RESET_B, data pin energy; each corner's own max_capacitance), Verilog (specify with $setuphold/$recrem/$width), CDL/SPICE, datasheets of all 16 cells (pufsa_x1: clock arcs, clock power per stored bit and minimum pulse widths at its template's stated offset, no function: docs/pufsa_x1.md) | the same, tt_025C_3v30 / ss_100C_3v00 |
| Liberty definitions (checked in CI by readers of their own; each check is also run on planted copies of the real files just past and just inside its limits, and must name the defects of the 743c6c8 and 1455f9d copies in `tests/cases/`; views/README) | hold tables named by the constrained pin's transition; max_capacitance per output and corner file from both sides (`versatrack/checks/libaudit.py maxcap`: within max_transition, not beyond the tables, reaching 0.97 x max_transition; 11/11 pins; the kit's tt Liberty 451/451); an input pin's internal power one group without `when` or groups whose conditions cover every state once, never both (OpenSTA adds every group of an input pin): the clock per next_state at the holding cycle, Q's tables what a toggle adds (a tool weighs them by Q's own transitions), data and clear pins per state; saffscan_x1 clear arcs per clock state, setup/hold per state of the other data pins with their worst unconditioned, only reachable, measured states (`libaudit.py when`); power as OpenSTA reads it (`versatrack/checks/stapower.py`: `report_power` of every cell in scenarios of stated activity against an ngspice simulation of the extracted cell, within 10 %, plants of a doubled group, a missing state, a state x2, two states exchanged, just past and inside the limit; flip-flop leakage in 8 states); setup and hold at every flip-flop, constrained pin, state, check, edge and table corner per corner (`versatrack/checks/conscheck.py`, 288 points a template, within 10 % or 10 ps); every supply event's simulated energy against the Liberty's sum (`versatrack/checks/energycheck.py`, clock events within 10 % or 0.2 fJ, data and clear pin events within 10 % or 1 fJ) | the same |
| block (`tests/flow_check.sh T`, in CI; it reads the committed LEF and Liberty and the built cell GDS byte for byte; a router test packs the same netlist on a small core and finds no router cut within mcon.2 of a cell's) | every cell, 16 flip-flops (4 of each, saffscan_x1 in a scan chain with reset) and 4 identity bits (pufsa_x1 on the block clock, Q mixed into the next state, Q_N on ports: flow/README.md), 74 logic cells incl. 20 hold buffers; 0 route violations, DRC 0/0, LVS unique, STA tt/ss met after hold repair; each register kind's power as OpenSTA reads it within 10 % of a simulation | every cell: 11 simple cells, 16 flip-flops (saffscan x4 each in place of an aligned tap, its own tap column standing for it; saffnand x4, dfftg x4, saffsym x4) and 4 identity bits, taps aligned across rows; the committed views unchanged (no flow step of its own for HVNTM or cuts); 0 route violations, KLayout deck 0, Magic 0 (where its derived HVNTM broke hvntm.2 it is a row of the unmet list, docs/hv.md), LVS unique, STA tt/ss met incl. min pulse width; register power within 10 % but dfftg_x1 (a row of the unmet list) |

Whole gate at 8590a13 (`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone in a 21-character
folder, `../shared` beside it, nothing else running): 4855 passed, 0 failed, UNMET (80), 2096 s on 8
cores; of it the damaged copies of every cell 159 s (hd) and 165 s (hv) on 8 jobs (CPU 387 and 410 s),
the views, blocks and self-tests 991 s.  At b712724 (the same checks, the damaged copies on 2 jobs):
4855 passed, 0 failed, UNMET (80), 2666 s.  Not measured
on 2 cores at this commit; the 8-core time grew by a fifth since add844b, whose 2-core run already took
69 minutes, over the 60 a 2-core run may take (issue 18).  At add844b (clean clone in a 36-character folder, empty HOME, `../shared` beside it):
4496 passed, 0 failed, UNMET (64), 1747 s on 8 cores (a 2-core run beside it for its first 31
minutes); of it the sign-off stages 210 s (hd) and 187 s (hv) with pufsa_x1's offset-injection
bench (147 to 171 s of ngspice per template and corner), its planted faults 118 and 56 s, the
LVS plants 95 and 93 s.  16226cc (the same but for two sources whose GDS is byte-identical)
on 2 cores (`taskset -c 6,7`, two 8-core runs sharing those cores for most of it): 4496
passed, 0 failed, UNMET (64), 4163 s (69.4 min), the views stage 2611 s of it: over the 60
minutes a 2-core run may take (issue 18).  At 866c3ba (a 30-character folder):
4214 passed, 0 failed, UNMET (60), 1260 s on 8 cores, nothing else running.  Whole gate (`.ci/run` on a clean clone, empty HOME, `../shared` beside it), e8391dc, in a folder
of a path length the developers never used (73 characters): 4214 passed, 0 failed, UNMET (60), in
1518 s on 8 cores, with a 2-core run of the same commit beside it (`taskset -c 6,7`): the views
checks of hd and hv 1119 and 1167 s of it (each with the OpenSTA power check, 441 and 476 s of
CPU over its two corners), side by side with the blocks, 473 and 490 s.  The 2-core run: 4214
passed, 0 failed, UNMET (60), 3833 s (63.9 min; the 8-core run shared its two cores for its
first 25 minutes), the views checks 2612 and 2691 s of it: over the 60 minutes a 2-core run may
take (issue 18).  Before (0b140d0):
2513 passed, 3215 s on 2 cores, 1381 s on 6; the added checks are the power check, the
extraction in four folders, the blocks' flip-flop power, the `when` measurement of OpenSTA and
the package's floor (`tests/package_check.sh`).
Planted-fault sweeps over every cell (`make faults T=hd|hv`): `reports/faults_hd.txt`,
`reports/faults_hv.txt`.

Characterization speed: transient settings shared in `versatrack/sim/options.py` (100 ps
maximum step with trtol 1 and KLU instead of a fixed 5 ps step), RC reduction of the
characterization netlist (`versatrack/char/rcreduce.py`), whole constraint tables per worker with predicted
brackets, a memoized compactor (cells build 4-10x faster): the views of both templates are
regenerated in the CI gate.  The ff corner is left out of the hd views for that budget.
Flip-flop measurements: `reports/flipflops.md` (hd, against dfxtp_1).
