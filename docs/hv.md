# Template hv: 4.07 um rows for the 3.3 V thick-oxide domain

`templates/hv.tcl` retargets the same cell sources as `templates/hd.tcl`
(no source forks per template) to sky130_fd_pr__nfet_g5v0d10v5 and
pfet_g5v0d10v5, drawn with Magic's medium-voltage types (`mvnmos`/`mvpmos`,
`mvndiff`/`mvpdiff` and their contacts, taps `mvpsubdiff`/`mvnsubdiff`);
Magic generates HVI and HVNTM.

| item | value | why |
|---|---|---|
| SITE | `unithv` 0.48 x 4.07 um | the template's own row: 0.48 um is the li1 vertical pitch, 4.07 um eleven met1 tracks of 0.37 um |
| pin grid | li1 x 0.24 + 0.48k, y 0.185 + 0.37k | the template's li1 0.48 vertical / met1 0.37 horizontal pitches |
| L | 0.5 um (decap: 4 x 0.5) | g5v0d10v5 minimum |
| unit widths | nfet 0.75 um, pfet 1.5 um | the pfet/nfet drive ratio of the thick-oxide pair |
| diffusion to cell edge | 0.15 um | half of difftap.15a (0.30, MV diffusion spacing) |
| p-tap to cell edge | 0.22 um | difftap.15b (0.37 from an MV n-diffusion) less the neighbour's 0.15 |
| implants | NSDM/PSDM edge to edge, HVI over the whole cell and past it as far as the n-well goes | abutted cells share one region; Magic grows them only around devices |

## Rails and taps

A 3.3 V row could carry four met1 rails in every cell (VGND and VPWR,
plus VNB and VPB for the bodies) and a tap inside each cell.  This template
keeps the hd scheme instead: two met1 rails, VPB on the n-well and VNB on the
p-well as body pins, and a separate tap cell (`vtr_hv__tap`, 2 sites) that
the flow places at the latch-up spacing.  Reasons:

- one cell source serves both templates: a tap inside every logic cell would
  have to exist only in the hv layout, which is a fork of the source;
- area: an in-cell tap costs every logic cell its tap diffusion and the
  difftap.15b clearance to it, while a tap cell costs 2 sites every
  latch-up distance;
- the body pins stay separable (VNB/VPB labels on the wells) for users who
  need to bias them, as in the hd library.

The tap cell is 2 sites wide because its p-tap must keep difftap.15b (0.37
um) from any MV n-diffusion of its neighbours.

## Known limits

- Magic generates HVNTM 0.185 um around MV n-diffusion and checks hvntm.2
  (0.7 um).  Each cell's GDS carries only the HVNTM of that cell alone, so
  where cells meet in a block their regions are too close (see "HVNTM in the
  block" below for how the flow handles it).  The abutment arrays of the
  sign-off are written by Magic, which adds the joining HVNTM in the parent.
- Magic's hierarchical GDS writer reports "parent and child disagree on
  CIF" for HVI and HVNTM at abutments of thick-oxide cells; the array
  builder prints these notes and tolerates only them.

## HVNTM in the block (flow)

A block streamed from the cells' GDS alone routes and passes LVS and STA
but fails hvntm.2 (the hv block without steps 1 and 2 below: KLayout deck 207,
Magic 8), and not only at 1-site fillers:

| where | gap between HVNTM regions | count (KLayout) |
|---|---|---|
| across the shared VGND rail of two flipped rows (each cell's HVNTM stops 0.115 um inside its edge) | 0.23 um | 175 |
| abutted cells (e.g. xor2_x1's HVNTM ends 0.315 um inside its right edge) and 1-site gaps (0.41 um) | under 0.7 um | 32 |
| at a tap: MV n-diffusion on both sides of the tap's p-tap and in the row across its VGND rail (Magic's own generation leaves a 0.56 um notch over the p-tap's 0.185 um keep-out) | 0.56 um | Magic's 8 (KLayout 1 with step 1 below alone) |

Magic derives HVNTM for the whole layout (grow, bridge, close gaps under
0.69 um, less 0.185 um around MV p+: `sky130A.tech`, cifoutput `HVNTM`) and
so does not see the first two kinds; the KLayout deck checks the HVNTM drawn
in the GDS.  The flow does what Magic's writer does for a hierarchy:

1. `flow/signoff.sh` (merge): Magic writes the block once from the merged
   GDS (as read for its DRC), and the HVNTM shapes of its top cell, the
   parent-level shapes that join neighbouring cells, are added to the merged
   GDS (`flow/magic_top_layers.py`, cfg `MAGIC_TOP_LAYERS="125/20"`; about
   22 shapes, 45 um2).  Nothing is drawn by hand: the shapes are the kit
   tech's HVNTM rule applied to the placed block.  Magic ignores HVNTM when
   it reads GDS, so its own checks are unchanged by this.
2. `flow/pnr.tcl`: the taps are ALIGNED, at the same x in every row (own
   odb loop; `tapcell` of this OpenROAD only staggers): first tap TAP_DIST
   (floored to sites, 13.92 um) from the row start, then every 2*TAP_DIST
   floored to sites (27.84 um), one more at the row end if the last run
   would exceed TAP_DIST.  The in-row latch-up distance is tapcell's.  Across
   every VGND rail a tap then faces a tap (the tap's p-tap sits 0.3 um from
   that rail), so no MV n-diffusion lies across the rail from a p-tap and no
   HVNTM runs under it.  The rail spacer (cfg `TAP_RAIL_SPACER=fill4`, a
   fixed filler centred on the tap in the row across its VGND rail) is kept
   only for a tap that faces no tap; with aligned taps that is none
   (`pnr.sum`: `tap_spacers=0`, `taps_facing_a_tap`).
   Why aligned: with tapcell's checkerboard the spacer sits half way between
   the taps of the next row, so every row is cut every ~14 um (free run
   12.56 um) and no hv flip-flop can be placed (DPL-0036); a fixed `fill1`
   on both sides of the tap in its own row instead still failed in 1 of 8
   placements (Magic closed the gap under the tap).  Aligned, the free run
   is 27.84 - 0.96 = 26.88 um: saffnand_x1 (16.32), dfftg_x1 (12.96) and
   saffsym_x1 (22.56) fit between taps (signed off: route 0, Magic 0,
   KLayout 0, LVS unique, STA tt/ss positive, also at UTIL 30, 40, 45, 50).
   saffscan_x1 (30.72 um, its own tap column) is wider than the free run
   and takes the place of one aligned tap (below, "saffscan_x1 in the
   block").
3. `flow/lef_cuts.py` (all templates): the cells' own mcon/via/via2 cuts
   join the router's LEF as cut-layer OBS.  One placement of the sweep below
   had a router mcon 0.075 um from xor2_x1's own mcon on pin X (mcon.2 in
   both decks); Magic's LEF has no cut layers.

Checked over 14 placements (core 36 to 64 um): route 0, Magic 0, KLayout 0
in all.  1-site gaps need no rule of their own (the closing fills them);
`detailed_placement -disallow_one_site_gaps` (supported by this OpenROAD)
is not needed.  The real fix of item 2 belongs to the tap cell: a p-tap
with HVNTM keep-out that cannot meet n-diffusion across the rail (or the
scheme of a p-tap strip along VGND in every cell).  libs.ref holds no 3.3 V
cell library; `flow_check hv` XORs our cells against every kit standard-cell library
that is installed (`reports/kit_xor_hv.md`).

## Tracks and flip-flops

The hv tracks t2, t3, t4 keep the relations the hd tracks have to the
contact rows, which the flip-flop sources rely on: t2 just below gn (a via there lands on a gn
contact pad), t3 just above gm (a via lands on a gm pad), t4 just above gp.
hd: gn 0.93 / t2 0.85, gm 1.16 / t3 1.19, gp 1.47 / t4 1.53; hv: gn 1.295 /
t2 1.215, gm 1.665 / t3 1.695, gp 2.035 / t4 2.095.  With that,
saffnand_x1 builds from its one source in both libraries and signs off in
both (34 sites on hv; no 3.3 V kit flip-flop is installed to compare with).

Cells wider than about 14 um (half the block's 28 um row length between tap
cells) cannot abut a cell of the same size in a block: the abutment arrays
put a tap between the cells of such a pair (`ARR_TAPPITCH`, mkarray prints
how many pairs), since otherwise the pair itself breaks LU.2/LU.3.

## saffsym_x1 and saffscan_x1 on hv

- saffsym_x1 (47 sites, 22.56 um) signs off on hv from the source it has on hd.  Its CLK
  met1 route names the gates (`{p3 t6} {p3 t4 v} {p0 t4}`), not the sd columns q0/q4: the
  pads of p0/p3 (`left@t4`/`right@t4`) sit on those columns only in hd (hd's
  gate_contact_shift 0.215 against hv's 0.39), and on hv p0's gate would float (LVS: a net
  with one pfet gate).  The Q_N pin is `{nb2 n}`: a pin `{nb2 t3}` puts a tab on t3 that
  runs left toward pb0, which is placed after it at 0.02 um (li.3 notch).  The compactor
  checks same-net notches only for a column placed to the right of an earlier shape, so it
  does not catch this one.
- saffscan_x1 has vias on t3 over gates with gn/gp pads (m1, u5, i3, w5).  In hd t3 (1.19)
  meets both the gn pad (0.93) and the gp pad (1.47); in hv gn and gp are 0.74 apart, so t3
  can meet neither of them, and the source joins pad and via with an explicit li1 route on
  the gate column (without it: li.3).  Without a tap column of its own (next section) the
  63-site hv cell (30.24 um) passes LVS (47 devices) and the KLayout deck, but Magic's DRC
  finds LU.2/LU.3 (3 boxes in the tb row, 144 in the array): with taps only outside the
  cell, its middle is more than 15 um from any tap.

## saffscan_x1 on hv: a latch-up tap column

The reach of Magic's LU.2/LU.3 is 14.915 um from a tap contact (17 grows of
0.84 um and one of 0.635 um in sky130A.tech), 14.83 um from the tap's centre
line.  With the 2-site tap cell on either side, a cell's diffusion is in
reach only if the cell is at most 2 x (14.83 - 0.48) = 28.7 um wide: the
63-site (30.24 um) saffscan_x1 without a tap column leaves a band from 14.35
to 15.89 um out of reach (Magic's boxes at 14.36 to 15.56 um).  Narrowing by
4 sites (to 59) would need a different column order and a different hd cell;
a tap column costs 1 site.

The source has `tap tk -keep latchup` after slot kc (docs/format.md,
"Latch-up taps"), and each template states the widest cell that needs no
tap of its own (`lu_span`: hv 28.7 um, hd 29.2 um).  The retargeter places
the cell without the tap; hv: 30.24 um > 28.7, so the tap stays, at 14.9 um
of 30.72 um (64 sites; the stretches either side are 14.9 and 15.8 um).  hd:
22.54 um, so the tap is dropped and the hd cell is byte for byte the cell
built without the tap line (49 sites).  Other places for the column (after
the q island, between islands NB and NA, after slot kr: tap at 18.8 um)
also give 64 sites; after slot kc is the one nearest the middle.  Forcing the tap on hd (a template copy with
a smaller lu_span) gives 50 sites, tap at 10.8 um, Magic and KLayout DRC 0
between taps: the hd tap rules are exercised too.

What a kept tap changes:
- spacing: the tap column's own entries of the spacing table (difftap.15b,
  0.37 um from the MV p-tap to MV n-diffusion; difftap.3, 0.27 um from the MV
  n-tap to MV p-diffusion; poly.4 to the tap);
- implants: NSDM over the n-tap and PSDM over the p-tap, 0.125 um around
  the tap; the row's edge-to-edge PSDM (top) and NSDM (bottom) stop there;
- pins: the cell ties its wells to the rails, so it has no VPB/VNB body
  pins on hv (like the tap cell).  `schematics/hv/vtr_hv__saffscan_x1.cdl`
  has bodies on VPWR/VGND and pins CLK D SCD SCE RESET_B VGND VPWR Q Q_N.
  (With the body labels kept, the extracted netlist shorts VPB to VPWR and
  VNB to VGND, netgen fails pin matching, and Magic's resistance extraction
  segfaults, as noted in signoff/extract.sh.)

Sign-off of hv saffscan_x1 (64 sites): Magic drc(full) 0 and KLayout deck
0 between taps and in the abutment array, LVS unique match (47 devices),
extracted simulation at tt and ss PASS.

The functional bench of sequential cells (char/seqsim.py) takes its clock
half period from the template (`seq_half_ps`, hv 9 ns).  At 6 ns, one ss
sample (3.0 V, 100 C) of saffscan_x1 fails: RESET_B asserted in the low
phase 1.5 ns before a rising clock edge; Q_N is at 2.998 V at the sample but
moved 60 mV (the cell without the tap column: 77 mV) over the 0.5 ns before
it, the bench's limit being 0.02 x VDD = 60 mV.  The reset path is MNR1
(0.48 um, gate rst) pulling Q down against the Q keeper's two pfets in
series; Q_N can only rise once Q has fallen (the rn & Q stack).  With MNR1
at twice its width (a what-if on the extracted netlist) Q_N moves about
30 mV over that window, but that would be a circuit change to the shared
source (a second MNR1 finger: more columns on hd too); the slower rows get
the longer period instead.

## saffscan_x1 in the block: its tap column stands for a row tap

saffscan_x1 (64 sites, 30.72 um) is longer than the 26.88 um free between
two aligned taps, but it carries its own tap column (at 14.9 um).  The flow
lets such a cell take the place of one of the row's aligned taps:

- `flow/tap_columns.py` finds, in each placed cell's GDS, the columns of tap
  diffusion (65/44 at both rails) and gives the cell's origin relative to the
  origin of the tap cell it replaces, in whole sites, with the two tap
  columns' centres as close as the grid allows: saffscan_x1 -14.40 um (30
  sites), so its column sits 0.185 um right of where the tap's would be.
- `flow/pnr.tcl` places each such instance FIRM in place of one aligned tap
  (every other row from the second, the first slot where it fits between the
  neighbouring taps), in the row's orientation.  The row keeps the tap-to-tap
  distances of the other rows (27.84 um, one side 0.185 um longer), and the
  taps of the rows across its rails face its tap column, so the
  tap-faces-tap rule of step 2 above still holds (a tap column in a tap slot
  counts as a facing tap for the rail-spacer pass).
- `tests/flow_check.sh` keeps such a cell in the block although it is wider
  than the free run (it takes the place of a tap cell).

Without the repair below, the block with the four saffscan_x1 instances
(UTIL 35, 77.6 um die) routes and passes LVS and STA but fails Magic DRC
with 10 hvntm.2 boxes and the KLayout deck with 3, all at one place: the HVNTM of saffscan_x1's first
MV n-diffusion (0.15 um from its left edge, so its HVNTM starts 0.035 um
outside it) and that of saffnand_x1 in the row across the VGND rail, bridged
down towards xor2_x1, left a 0.695 um gap.  Magic's HVNTM generation
(`sky130A.tech`: grow 0.185, bridge 0.7, grow/shrink 0.345) closes gaps under
0.69 um only, and hvntm.2 asks 0.7 um: any two neighbouring cells whose MV
n-diffusions fall 0.69 to 0.70 um apart after the grow (in a row or across a
rail) break it, although each cell is clean.  Of the utilisations 30, 35,
40 and 45 (50 does not place) only 35 hits it; none of the 14 placements
without saffscan_x1 does.  It is a property of the placement, so the
placement is repaired:

- `flow/hvntm_check.sh`: Magic reads the cells' GDS and the placed DEF
  (`def read`) and runs drc(full); the hvntm error boxes are returned (2 s).
- `flow/pnr.tcl`, after decap and fill and before routing (cfg
  `HVNTM_CHECK=4` rounds, hv only): the error boxes are grouped; at each group
  a decap within `HVNTM_REACH` (0.8 um) becomes the filler of its width, or else a movable
  logic cell with an abutting filler moves across that filler.  `pnr.sum`
  reports `hvntm_rounds`, `hvntm_repairs`, `hvntm_errors_left`.
- Measured at UTIL 35 (the cfg's, so CI runs the repair path): one repair
  (u_saffnand_x1_4 moved across a fill1), the second check clean, Magic 0 and
  KLayout 0 on the routed block.  Sweep with the repair in place, UTIL 30, 31,
  32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 43, 45: every block routed with 0
  violations, Magic 0, KLayout 0, LVS unique; only UTIL 35 needed a repair.
