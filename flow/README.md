# flow/ — a block placed and routed with our cells only

    make block T=hd            # netlist + OpenROAD place and route -> build/hd/flow
    make block-signoff T=hd    # merged GDS, Magic drc(full), KLayout kit deck, LVS, OpenSTA tt/ss
    make pinaccess T=hd        # can the router reach every signal pin of every cell?
    make kit-xor T=hd          # reports/kit_xor_hd.md
    make flow-times T=hd       # block + sign-off on 2 cores (taskset -c 0,1) and on all cores
    make flow-check T=hd       # tests/flow_check.sh: one PASS/FAIL line per check

`FLOW_THREADS` (default 2) caps the threads of OpenROAD and KLayout.

## Why a plain OpenROAD Tcl script and not ORFS

`flow/pnr.tcl` calls OpenROAD directly.  The block is small, so ORFS's fixed overhead (about
30 s of the 60 to 90 s that ORFS took for blocks of 100 to 500 cells) would dominate the CI
time; ORFS platforms bring the kit's cells (tie cells, filler list, CTS buffers, `cell_footprint` swaps by the resizer),
and every one of them would have to be overridden to keep the block free of kit cells; and
the hv template needs a tech LEF that no platform has.  A plain script has no synthesis, no
resizer and no buffer removal: every netlist cell stays, and every step is visible in 150 lines.
What is taken from the ORFS install is data only: the OpenRCX rules and the layer RC values
of its sky130hd platform (`RCX`, `RCTCL` in `flow/cfg/<T>.cfg`; the kit ships neither).

## Files

| file | does |
|---|---|
| `cfg/<T>.cfg` | per template (bash): kit tech LEF (or how to derive one: hv), site, Liberty names, tap/fill/decap/CTS cells, tap distance, power grid, clock, kit GDS and layers for the XOR, the router test's core (`RT_UTIL`, `RT_CORE_MIN`, `RT_ASPECT`, `RT_DROP`) |
| `common.sh` | template data, views: Liberty `views/T/<LIB_TT>`, `<LIB_SS>` (required: the flow never makes one, it stops with "Liberty ... is missing"); library LEF `views/T/vtr_T.lef` if present (with each cell's cuts as OBS), else Magic's per-cell LEF `build/T/lef`; cell SPICE `views/T/vtr_T.spice` if present, else `schematics/T/*.cdl`; `MAGIC_DERIVED`, the Magic rules on layers Magic derives itself (templates/T.tcl `magic_derived`).  `VIEWS=dir` points at another folder for a trial. |
| `gen_block.py` | the structural Verilog (below) |
| `pnr.tcl` | OpenROAD: floorplan on the site (a core of height over width `CORE_ASPECT`, 1 unless the router test's cfg `RT_ASPECT` says otherwise), `make_tracks` from the tech LEF, `tapcell` (our tap, kit distance 14 um; hv, cfg `TAP_ALIGNED`: taps placed by the script at the same x in every row, every 2*TAP_DIST rounded to sites, so that a cell with its own tap column takes one tap's place; docs/hv.md), `global_connect` then `set_dont_touch` on every non-sequential netlist cell, power grid (met1 followpins, met4/met5), `global_placement -skip_io`, `place_pins`, global placement, detailed placement, CTS with our buffer when there are flip-flops, hold repair with our buffer under the sign-off's port constraints, decap + fill, global route (0.2 adjustment), detailed route, DEF/ODB, `write_verilog -include_pwr_gnd`, OpenRCX SPEF |
| `block.sh` | snapshot of the views it uses (`build/T/flow/cells`: the committed library LEF and tt Liberty, the built cell GDS, unchanged: `tests/flow_check.sh` compares them byte for byte), netlist, then `pnr.tcl`; prints `block ... PASS violations=0 ...` |
| `merge_gds.py` | KLayout: routed DEF through the kit's layer map (`sky130A.map`), every placed cell from our cell GDS (`build/T/gds`); fails if any cell came from LEF geometry |
| `signoff.sh` | merged GDS -> Magic cells (`gds read`), `signoff/drc_magic.sh` (drc(full)), `signoff/drc_klayout.sh` (feol, beol, offgrid), Magic extraction + netgen against `blk_pwr.v` with the cells' SPICE, OpenSTA (`sta.tcl`; fails on a `report_check_types` violator or a negative limit slack); Magic boxes all on `MAGIC_DERIVED` rules give `drc_magic ... UNMET` (a row of the unmet list in `flow_check`), any other box fails; one line per check in `build/T/flow/so/` (`SIGNOFF_OUT=dir`: result lines and STA outputs there, for STA of the same block with other views through `VIEWS`) |
| `sta.tcl` | tt and ss Liberty, the block's SPEF for both corners; setup and hold slack per path group (reg2reg, io); negative slack is printed and fails its check line; `report_check_types` per corner (before the path groups are defined): the `-violators` report, and per kind of check (max slew, max capacitance, max fanout and every other kind) the worst slack, worst pin and count of violators; per register kind the tt internal power and activities (below) -> `sta.sum` |
| `pinaccess.sh/.tcl` | every cell with signal pins placed twice (R0 and MX rows), OpenROAD `pin_access`; names each pin without an access point |
| `kit_xor.py/.sh` | XOR of diff/poly/met1 (65/20, 66/20, 68/20) of each of our cells against the kit standard-cell libraries found at run time under `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_*`: every kit cell of the same size, or every kit cell when none has its size (hv: no installed kit has a 4.07 um row), as placed and mirrored; closest cell and differing fraction -> `reports/kit_xor_T.md` (`XOR_GDS=dir` reads our GDS from another folder) |
| `cuts_near.py` | KLayout: the router's mcons in a merged block GDS against our cells' own: how many on our cells, the nearest distance (fails under the template's mcon spacing, or on overlap); `-rd plant=` writes a copy with one router via 0.075 um beside a cell's mcon (`tests/flow_check.sh` router test) |
| `tap_columns.py` | cells with their own tap column (hv saffscan_x1): origin offset against the tap cell they replace, from the cell GDS; `pnr.tcl` puts each such instance in an aligned tap's slot (docs/hv.md "saffscan_x1 in the block") |
| `derive_tlef.py` | hv: the hd tech LEF with SITE unithv and the 4.07 um row pitches |
| `times.sh` | wall times on `taskset -c 0,1` (2 threads) and on all cores (threads capped at 4) |

## The block

`gen_block.py T LEFDIR OUT.v CELL...` gives every cell of the list a role from its name
(`inv_*`, `buf_*`, `xor2_*`, `tiehi`, `tielo`, `saffscan*` scan flip-flop, `saff*`/`dff*`
flip-flops, `puf*` identity cells, `tap`/`fill*`/`decap*` physical), reads its pins from the
LEF and checks them.  A cell without a role stops the generator ("add one"), so a new cell
cannot be silently left out: the blocks take every cell of the template (`make block`,
`flow-check`); `tests/flow_check.sh` leaves out only a cell without a committed Liberty at
both corners (a row of the unmet list).

The block is a 16-bit shift register / LFSR: bit 0 takes xor2(xor2(s15, s13), s12); bit 1
xor2(s0, tiehi) and bit 2 xor2(s1, tielo) (the tie cells drive real xor inputs); the other
bits pass through inverter pairs (each inverter type into the next) and buffers; `y` is the
last bit through the largest inverter.

**Flip-flop slot.**  With the flip-flops in the cell list (`saffnand_x1 saffsym_x1 saffscan_x1
dfftg_x1`, with their LEF, GDS, schematic and Liberty), bit i is a flip-flop (types
round-robin, the scan flip-flop on bits 0, 4, 8, 12 with SCD = `scan_in`, SCE = `scan_en`,
RESET_B = `rst_n`, Q_N to ports `q_n<i>`), clock port `clk`, and `pnr.tcl` runs CTS with
`vtr_T__buf_x2`; with no flip-flop in the list, state bit i is the input port `s_in[i]` and
next-state bit i leaves on `s_out[i]`.  Flip-flops are not dont_touch (CTS fails on them,
ODB-0370).

**Identity bits.**  An identity cell (`pufsa_x1`, pins CLK, Q, Q_N; docs/pufsa_x1.md) is read
as a design reads identity bits: 4 instances (`ID_BITS`), each clocked by `clk` (every rising
edge reads the bit again; the same die reads the same bit).  The Q of identity bit k is mixed
into the register's next state: bit j = 15 - 4k (15, 11, 7, 3) takes xor2(its stage's output,
Q), an xor2 of its own, so the sequence depends on the die's identity; Q_N leaves on the port
`id_n<k>` (the identity word read out).  With no xor2 in the list Q leaves on `id<k>`; with no
flip-flop the identity cells still bring the clock port.  OpenSTA takes the cell (no `ff`
group, `rising_edge` arcs from CLK) as a rising edge-triggered register: `all_registers` holds
it, so it is left out of dont_touch and is a CTS sink like the flip-flops; its Q and Q_N start
reg-to-reg and io paths, its CLK minimum pulse widths are timed.

**Register power in the block.**  `sta.tcl` writes per register kind the mean internal power
of `report_power` and the D and Q activities (an identity cell has no D: none written).
`tests/flow_check.sh` compares each kind with a simulation (`versatrack/checks/stapower.py`):
a flip-flop with `ffpower` at its D activity, an identity cell with `pufpower`: the extracted
cell with the sign-off bench's offset source (`versatrack/signoff/pufsim.py` inject) at
+-char_mv (templates/T.tcl `puf`), the block's clock running and the bit held (an instance
reads the same bit at every edge), internal = VPWR power less the leakage of (clock level, bit),
the mean of the two bits.  OpenSTA never visits the outputs of a cell whose only input is its
clock and that has no `ff` group: it reads Q at density 0 (the held bit's) and duty 0 (the
clock's `!Q` groups alone, judged against the mean of the two bits).  At tt: hd OpenSTA 10.56
uW, simulated 10.61 uW (bit 1 10.48, bit 0 10.74); hv 39.56 and 37.09 uW (37.27, 36.91).  The
count "every clocked kind of the Liberty" takes its `ff` groups and its identity cells.

## Pitfalls met here

* `global_connect` must run again after `filler_placement`, or `write_verilog -include_pwr_gnd`
  writes the fillers and decaps with no connections at all.
* `filler_placement` with a decap first and a second `filler_placement` after deleting some
  of its cells overlaps them (DPL keeps its own grid): one pass with the decap first, then
  every other decap is swapped to the filler of the same width (`swapMaster`).
* `detailed_route` stops with DRT-0073 when a pin has no access point; `pnr.tcl` catches it
  and writes the message to `pnr.sum` (`drt_error=`).
* The KLayout LEF/DEF reader resolves relative LEF paths against the DEF's folder: absolute paths.
* Magic drops cells without devices (tap, fill) from the extracted netlist; netgen flattens the
  unmatched empty subcells of the Verilog side ("Flattening unmatched subcell") and matches.
* A bash function named `sta` in a script that runs the `sta` binary calls itself until bash crashes.
* Global placement with more than one thread spun for 13 to 25 s (4 and 8 threads on this
  8-core machine while other jobs ran; once with 2 threads on `taskset -c 0,1`) instead of
  0.01 s: `pnr.tcl` places on one thread and routes on `THREADS`.
* Another make may rebuild `build/T/{gds,lef}` while a block runs: `block.sh` snapshots the cell
  LEF and GDS into `build/T/flow/cells`, and the sign-off streams that snapshot.  A block routed
  against one version of a cell and merged with another was DRC-clean in both decks and failed LVS.
* `detailed_route -bottom_routing_layer` is an error in this OpenROAD: `set_routing_layers`.
