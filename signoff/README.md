# signoff/ — extraction, LVS, DRC and test arrangements

All scripts run from anywhere (they find the repo from their own path), need `PDK_ROOT`, print one
result line, and exit non-zero on failure. Outputs go under `build/T/` (git-ignored). Magic is always
started as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`.
Names: template `T` (e.g. `hd`), cell `vtr_T__CELL`; a script given a short name `CELL` adds the prefix,
a full name that exists (e.g. an array `tb_...`/`arr_...`) is used as is.

| script | does | pass criterion |
|---|---|---|
| `extract.sh T CELL [MAGDIR]` | Magic extraction of `MAGDIR/vtr_T__CELL.mag` (default `build/T/mag`; the cells of `build/T/mag` are there too). Magic runs in one fixed folder per cell, `/tmp/vtr-magic/<cell>` (held with `flock` against a concurrent run of the same cell from any checkout), with the cells copied in, the kit reached through a link inside that folder, a fixed environment (`env -i`) and address randomization off, and its outputs are moved out: Magic sums a node's capacitances in an order that follows its heap addresses, which follow the environment's size and every path it is given (one environment variable of 90 characters moved the last digit of an hv saffscan_x1 capacitor, and the Liberty with it), so it must see the same bytes wherever the checkout is. LVS netlist `build/T/lvs/<cell>.spice` (`ext2spice lvs`), parasitic netlist `build/T/pex/<cell>.spice` (`extract do capacitance/coupling/resistance/adjust`, `ext2sim labels on`, `extresist tolerance 10`, `extresist all`, `ext2spice extresist on`, `cthresh 0`, `rthresh 0`, ngspice format, top cell as `.subckt`; its capacitors then put in one order by `pex_canon.py`). Both runs use `ext2spice short resistor`. Logs and scripts in `build/T/ext/<cell>`. `tests/extract_det.sh T` extracts every cell again from four scratch checkouts whose paths differ in length by up to 63 characters (28 to 91 in /work/main) and from environments padded by 0 to 3000 characters (one with `env -i`), against the first extraction made under make, and requires byte-identical netlists; a copy with one digit of one capacitor changed must fail it. | both files exist (deleted before the run), both contain `.subckt <cell>`, the same port list in both, and ports present if the `.mag` has port labels. Prints `extract <cell> OK ports=... X=<devices> pexR=<n> pexC=<n> time=...`. |
| `lvs.sh T CELL` | `netgen -batch lvs` of `build/T/lvs/<cell>.spice` against `schematics/T/<cell>.cdl` (env `SCHEMDIR` overrides the folder) with `sky130A_setup.tcl`. Report `build/T/lvs/CELL.lvs.out` + `CELL.lvs.json`, netgen log `CELL.netgen.log`. | `Final result: Circuits match uniquely.` and no `Property errors were found.` Cells with no devices on **both** sides (fill): netgen checks nothing ("has no elements and/or nodes. Not checked."), so PASS iff the sorted port-name lists are identical. Prints `lvs <cell> PASS/FAIL ...`. |
| `drc_magic.sh T TOPCELL MAGDIR\|FILE.gds [REPORT]` | loads `TOPCELL` from `MAGDIR` (search path `MAGDIR`, `build/T/mag`, and the kit folders of the rcfile), or from a GDS file read into a scratch folder first, `drc style drc(full)`, `drc check`, `drc catchup`, `drc listall why`. Writes `build/T/drc/TOPCELL.magic.txt` (message, count, boxes in um). `MAGIC_DERIVED="rule ..."` counts the boxes of those rules apart (`derived=N`: rules on a layer Magic derives itself and does not read from GDS, templates/T.tcl `magic_derived`). | 0 error boxes (a router's cut over a cell's cut is one: "This layer can't abut or partially overlap between subcells"), and no missing subcell in the Magic log. Prints `magic_drc TOPCELL N [derived=D]`. |
| `drc_klayout.sh GDS TOPCELL` | kit deck `sky130A_mr.drc` as installed, `feol=1 beol=1 offgrid=1 thr=$THR` (default 1), absolute paths. Report `<dir>/drc/TOPCELL.klayout.lyrdb` when the GDS is in a `gds/` folder (else beside the GDS), log `.klayout.log`. | klayout exit 0, report written, 0 `<item>`s. Prints `klayout_drc TOPCELL N` then the count per rule. A wrong top-cell name makes the deck stop with an error (reported as FAIL). |
| `plainarr.py` (KLayout, `-rd` arguments) | the library's test arrangements as a user's flow streams them: plain instances of the built cell GDS at the committed library LEF's SIZE, written by KLayout (Magic's hierarchical writer adds and reconciles layers in the parent, which would hide what abutted cells lack): `tb_X` [tap][X][tap]; `arr_L` every pair L\|B (B: the own cells from L on in the list, and the kit cells; B\|L is the mirror image of one of L\|B's) in the four orientation pairs, chained, taps at the block's tap pitch, three rows mirrored across the shared rails; `mix_<lib>` own cells, both orientations, six rows in shuffled orders (printed seed). `apart="X N"` keeps X from standing between two N (hv: fill1 between two taps, docs/hv.md). | prints `plainarr OK ...` / `plainarr FAIL: ...` (exit 1). The Makefile checks each with both DRC scripts (`drc_magic.sh T tb_X build/T/arrgds/tb_X.gds`, `drc_klayout.sh build/T/arrgds/tb_X.gds tb_X`). |
| `mkarray.tcl` (Magic script, arguments in env) | test arrangements written by Magic from `.mag` cells (below): used by `selftest.sh` (kit stand-ins) and `tests/fault.sh` (cells built with a rule dropped); checks `feedback count` = 0 after every `gds write`. | prints `mkarray OK ...` / `mkarray FAIL: ...` (exit 1). |
| `selftest.sh` | builds stand-ins from the kit into `build/tst`, `build/kit` and checks every pass and fail path (see below). | one `PASS`/`FAIL` line per case, `cases run K of 47`, the closing line `N passed, N failed`; exit 1 unless all 47 ran as designed. |

Both DRCs must be zero for sign-off: Magic `drc(full)` has the tap, latch-up, poly.7/8, licon.11 and
HVI checks the KLayout deck lacks; the KLayout deck catches implant (NSDM/PSDM/HVTP/NPC) slivers at cell
borders that Magic does not (see below).

## mkarray.tcl

```
ARR_T=hd ARR_CELLS="vtr_hd__inv_1 vtr_hd__nand2_1" [ARR_MODE=all|tb|arr] [ARR_LEFT="vtr_hd__inv_1"] \
  [ARR_OUT=build/hd/arr] [ARR_GDS=build/hd/gds] [ARR_TAP=vtr_hd__tap] [ARR_MAGPATH="build/hd/mag"] \
  [ARR_KIT="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__tapvpwrvgnd_1"] [ARR_ROW2=same|reverse] \
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc signoff/mkarray.tcl </dev/null
```

* `tb_X`: `[tap][X][tap]` in one row. A lone cell always fails Magic's nwell.4 and LU.2/LU.3; between
  taps it must be clean.
* `arr_L`, one per left cell L (so `make -j` can build/check them in parallel with `ARR_MODE=arr
  ARR_LEFT=L`): three rows `[tap] L|B1 [tap] L|B2 [tap] ...` over all B in ARR_CELLS + ARR_KIT. Row 0
  normal (y 0..2.72), row 1 mirrored in y (VPWR shared at 2.72), row 2 normal at 5.44 (VGND shared).
  Kit left cells only get own right cells. A tap between pairs keeps every diffusion well inside the
  15 um latch-up distance (unless one pair is wider than about 30 um).
* Width from `FIXED_BBOX` (the abutment box, which `lef write` gives as SIZE), else the bounding box with a warning. Every cell must be 2.72 um high.
* `ARR_ROW2=reverse` puts the pairs of row 2 in reverse order (mixed vertical neighbours). With it,
  an array of kit cells only had 2 nsdm.1 items in the KLayout deck (tap/inv_1 over buf_2/tap across the
  shared VGND); with the default `same` order kit-only arrays are clean.
* Kit cells are read from `$PDK_ROOT/.../sky130_fd_sc_hd/mag` through the rcfile's search path; their
  GDS is copied from the kit GDS by `gds write` (GDS_FILE property). Nothing of the kit is copied into
  the repo.

## Cells without devices, taps

* Magic gives a net only one name: if a tap labels VPB on the nwell and VPWR on the rail (one net), the
  plain `ext2spice lvs` netlist keeps only one of them as a port. `ext2spice short resistor` (used
  here) keeps all ports and writes a 0-ohm resistor between shorted ports. So:
  * a tap with ports VGND VPWR only (kit style) — schematic `.subckt vtr_T__tap VGND VPWR` with no
    devices — PASS by the port rule;
  * a tap with VGND VNB VPB VPWR — the schematic must state the ties:
    `R0 VPB VPWR 0` / `R1 VNB VGND 0`; netgen then matches them (a schematic without them FAILS);
  * a fill cell (four separate nets, no devices) — PASS by the port rule.
* Resistance extraction segfaults Magic 8.3.629 on a cell whose ports are shorted to each other (the
  tap above). `extract.sh` therefore writes a C-only parasitic netlist for cells whose LVS netlist has
  no `X` devices (prints `pexR=none(no devices)`).

## Self-test (`signoff/selftest.sh`, 47 cases, about 115 s on a busy 8-core machine)

Stand-ins are made at run time from the kit (`vtr_tst__inv_1`, `__buf_2`, `__tap`, `__fill_1` = kit
mag without GDS_* properties so Magic writes their GDS; schematics = kit CDL with `sky130_fd_pr__`
subcircuit devices), plus hand-painted ones: `__dumbad` (two li1 strips 0.10 um apart), `__dumok`
(0.20 um apart), `__inv_1nc` (inv_1 with the nfet source contact removed), `__tap4` (tap + VPB/VNB).
Expected and seen: LVS PASS for inv_1, buf_2, tap, tap4, fill_1; FAIL for inv_1nc (pin matching), a
wrong W (property error) and tap4 against a schematic without ties; li.3 flagged by both DRCs on
`__dumbad`, both clean on `__dumok`; the removed contact is KLayout-clean (only LVS sees it); kit-only
arrays clean in both DRCs; stand-ins between taps clean; a Magic-written stand-in abutted to kit cells
has nsdm.1/psdm.1 slivers in KLayout while Magic reports 0.

## Pitfalls met here

* netgen picks its reader from the file extension and rejects `.cdl` ("don't know type of file"):
  `lvs.sh` hands it a copy `build/T/lvs/sch/<cell>.spice`.
* Without `ext2spice subcircuit top on` the parasitic netlist has no `.subckt` line (`ext2spice lvs`
  sets it only for the LVS run). Without `extract do resistance` the extresist flow writes neither R nor C.
* Magic `save DIR/NAME` renames the cell to the whole path, and `gds write` then uses that path as the
  GDS structure name (KLayout: "Cell name ... not found"). `mkarray.tcl` does `cd DIR; save NAME`.
* `load` of a missing cell silently makes an empty cell; `mkarray.tcl` looks for the `.mag` on
  `path search` first. `drc_magic.sh` fails on "couldn't be read"/"unavailable" in the Magic log.
* `drc listall why` returns boxes in internal units (0.005 um) and includes errors inside subcells.
* The kit's tapvpwrvgnd_1 prints "Mask-hint property number of values is not divisible by four" on
  load; harmless.
* A parent array has no ports of its own (labels of children are not promoted); `extract.sh` accepts
  that for cells whose `.mag` has no `port` lines.
