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
| p-tap height | 1.0 to 1.5 um above the VGND edge | its HVNTM keep-out (hvntm.6a) clear of the rail ("HVNTM" below); 0.76 um below MV p-diffusion in the n-well |
| implants | NSDM/PSDM edge to edge, HVI over the whole cell and past it as far as the n-well goes; a tap's implant over the tap only | abutted cells share one region; Magic grows them only around devices; taps keep theirs off the rails |
| HVNTM | one band over the n row of every cell (fills too), edge to edge, VGND edge to 1.235 um; cut around p+ taps | any sequence of cells makes one region ("HVNTM" below) |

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

## HVNTM

HVNTM (125/20, the tip implant of MV n-diffusion) must be 0.7 um wide and
0.7 um apart (hvntm.1, hvntm.2), enclose MV n-diffusion by 0.185 um
(hvntm.3) and keep 0.185 um from p+ diffusion and p+ taps (hvntm.5, 6a).
Magic derives it (MV n-diffusion grown 0.185, bridged, gaps under 0.69 um
closed, less 0.185 around MV p+: `sky130A.tech`, cifoutput `HVNTM`), so the
GDS of a cell alone carries the HVNTM of that cell alone, which stops short
of its edges: plainly abutted cells left gaps under 0.7 um (9 of 15 cells
failed the kit deck beside our tap and inv_x1, in normal and flipped rows).

**Drawn in every cell.**  The retargeter (`retarget/vtr.tcl`
`vtr::hvntm_band`, template `hvntm_band`) adds to each cell's GDS one band
over the n row, from the VGND edge to 1.235 um (the highest MV n-diffusion,
1.05 um, plus hvntm.3; checked for every diffusion of every cell, the build
fails otherwise), across the cell's width and 0.035 um past its edges (where
Magic's own HVNTM of a diffusion at the 0.15 um edge distance reaches).
Fill cells carry it too.  Around a p+ tap the band is cut 0.185 um wide of
it, the cut at least 0.7 um; a piece left at a cell edge narrower than
0.7 um is dropped.  Any sequence of cells in any orientation, in rows
flipped across shared rails, then makes one region: bands meet edge to
edge in a row and along the VGND edge across it.

**The p-tap stands 1.0 um above the VGND edge** (tap cell and saffscan_x1's
tap column: `tap_rows`), so its keep-out starts 0.815 um up.  Near the rail
(0.30 um, as before) Magic cut the keep-out out of HVNTM that it had
bridged across the rail to the MV n-diffusion of the row below, leaving
slivers and 0.56 um notches wherever n-diffusion faced the tap across the
rail (hence the earlier aligned taps and rail spacers of the block).  Below
the raised p-tap the band runs on across the tap cell (0 to 0.815 um); above
it the tap has none.  The p-tap is 0.19 x 0.5 um, 0.77 um below the
MV p-diffusion of the n-well (0.76 needed), and in saffscan_x1 keeps
licon.9 + psd.5a (0.235) from gate contacts and the NPC band's cut around its
contact (licon.4) from theirs (two spacing entries of the template); the
NPC band is cut around it (`vtr::band_tap_cuts`).  Widths unchanged (tap 2
sites, saffscan_x1 64).

**The taps' implants stay off the rails** (`tap_implant {n tap p tap}`):
PSDM over the p-tap and NSDM over the n-tap only (across the tap cell), the
row's band of the other implant running on between the tap and the rail.
Reaching the rails, as before, they broke psdm.1/nsdm.1 against the tap
column of saffscan_x1 (0.185 um off the site grid) in the row across.

**Limit: a 1-site fill between two taps.**  Its band alone, 0.48 + 2 x 0.035
= 0.55 um, is under hvntm.1; the tap has no band at the height of the fill's
(the keep-out).  No placement makes it (taps are 27.84 um apart); the
arrangements keep fill1 from standing between two taps (Makefile
`ARR_APART_hv`), `tests/run.sh` plants `[tap][fill1][tap]` and sees the kit
deck fail, and the pair is a row of the unmet list.

**Magic checks its own HVNTM, not the drawn one.**  It ignores HVNTM on
reading GDS (`ignore HVNTM` in cifinput; a drawn HVNTM rectangle over one
of its error boxes leaves the box) and checks hvntm.1/2 on the layer it
derives from the MV n-diffusion of the whole layout.  Where cells of two
rows meet across a VGND rail, its bridges between corners of the two rows'
HVNTM can leave 0.69-0.70 um notches (it closes gaps under 0.69 um, the
rule asks 0.7 um) against a third cell's HVNTM.  Seen: 1 of 8 shuffled
six-row arrangements (`mix`, seed 4: 4 boxes where a tap and saffsym_x1 meet
under tielo_x1 across the rail), the block at UTIL 35 (10 boxes where
xor2_x1, fill2 and saffscan_x1 meet under saffnand_x1's gap between its
n-diffusions).  No drawn layer reaches them; only moving the n row's
diffusion 0.535 um from the VGND edge (rows then never meet in Magic's
HVNTM) would, which the n row's height does not allow at these device
widths.  Such boxes, when they are the only ones, are a row of the unmet
list (`signoff/drc_magic.sh` `MAGIC_DERIVED`, template `magic_derived`);
any other box fails.  The mirrored-row arrangements (arr_*) and tb_* are
clean in both decks.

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
  the tap; the row's edge-to-edge PSDM (top) and NSDM (bottom) stop there,
  except between the tap and the rail, where they run on ("HVNTM" above);
  HVNTM and NPC are cut around the p-tap and its contact;
- pins: the cell ties its wells to the rails, so it has no VPB/VNB body
  pins on hv (like the tap cell).  `schematics/hv/vtr_hv__saffscan_x1.cdl`
  has bodies on VPWR/VGND and pins CLK D SCD SCE RESET_B VGND VPWR Q Q_N.
  (With the body labels kept, the extracted netlist shorts VPB to VPWR and
  VNB to VGND, netgen fails pin matching, and Magic's resistance extraction
  segfaults, as noted in signoff/extract.sh.)

Sign-off of hv saffscan_x1 (64 sites): Magic drc(full) 0 and KLayout deck
0 between taps and in the abutment array, LVS unique match (47 devices),
extracted simulation at tt and ss PASS.

The functional bench of sequential cells (versatrack/signoff/seqsim.py) takes its clock
half period from the template (`seq_half_ps`, hv 9 ns).  At 6 ns, one ss
sample (ss_100C_3v00) of saffscan_x1 fails: RESET_B asserted in the low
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
  taps of the rows across its rails face its tap column.
- `tests/flow_check.sh` keeps such a cell in the block although it is wider
  than the free run (it takes the place of a tap cell).

