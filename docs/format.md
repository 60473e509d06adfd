# The symbolic cell format

A cell source (`cells/<cell>.tcl`) describes a cell once, for every template.
It names no micrometre, layer or rule: widths are relative, positions are
columns and named tracks, and the template (`templates/<T>.tcl`) turns them
into layout.  The retargeter runs the source command by command in a safe Tcl
interpreter that knows only the commands below (plus `set`, `if`, `foreach`,
`for`, `expr`, `incr`, `list`, `lindex`, `llength`).  Any mistake stops the build
with `file:line: message` and writes no view at all.

## A worked example

```tcl
# inv_x1: Y = !A, one nfet and one pfet sharing a gate.
cell inv_x1 -kit inv_1 -desc "Inverter, drive 1"
pin A input  -at {g0 gm}
pin Y output -at {s1 gm}
island -wn 1 -wp 1 {
    sd   s0 VGND VPWR
    gate g0 A -contact left
    sd   s1 Y Y
}
route li1 Y {s1 n} {s1 p}
```

Read left to right, the cell is a row of *columns*: a source/drain column
`s0` whose n diffusion contacts VGND and whose p diffusion contacts VPWR, a
gate column `g0` on net A (one nfet below, one pfet above), and a
source/drain column `s1` on Y at both sides.  `-contact left` puts A's poly
contact on the middle track above the `s0` column, whose rail contacts are
kept short so the contact fits there.  The route joins Y's n and p contacts
on li1.  With template hd this becomes a 3-site cell (the kit's inv_1 is 3).

## Commands

| command | meaning |
|---|---|
| `cell NAME ?-class core\|welltap\|spacer? ?-sites N? ?-kit KITCELL? ?-desc TEXT?` | The cell. `-class` gives the LEF class (CORE, CORE WELLTAP, CORE SPACER); `-sites` the minimum width in sites (fill, decap); `-kit` the nearest kit cell for the width report. Exactly once. |
| `nets NET ...` | Declares internal nets. Pins declare their own; VPWR and VGND always exist. Any other name is an error. |
| `pin NAME input\|output\|inout -at {COLUMN TRACK}` | A signal pin. The pin shape is the largest li1 shape of that net at the point that holds a point of the template's li1 pin grid. If none does, the compactor either moves the column onto the grid or adds an li1 tab along the track to the next grid line, whichever gives the narrower cell. Supply pins (VPWR, VGND on the met1 rails; VPB on the n-well, VNB on the p-well) are added by the template. |
| `island ?-wn R? ?-wp R? { ... }` | One island of shared diffusion, with its n strip and p strip. `-wn`/`-wp` are widths relative to the template's unit width (hd: 1 = 0.65 um nfet, 1.0 um pfet), rounded down to the 5 nm grid; 0 = no diffusion on that side. An island starts and ends with `sd` and holds at least one gate. Consecutive islands are separated by a diffusion break (the compactor keeps difftap.3). |
| `sd NAME NNET PNET` | A source/drain column. A net draws a contact (licon column, li1 strip; a rail net's strip runs into its rail). `-` = diffusion without contact (a series node); `x` = no diffusion on that side. |
| `gate NAME NET ?options?` | A poly column over the island: nfet below, pfet above, on NET. |
| `gate NAME -n NET -p NET ?options?` | A split gate: the poly is cut between the two halves, each with its own net (`-` = no device on that side), contacts on the rows `gn` and `gp`. |
| gate options | `-l R` relative length (1 = the template's minimum L); `-contact left\|right\|center` where the contact of a common gate sits (over the column to its left or right, or on the gate); `-ncontact`, `-pcontact` the same for the halves of a split gate. Any of them may name another track after `@` (`-ncontact center@t6`, `-pcontact left@t4`, `-ncontact none@t6` for a contactless gate whose poly runs to that track): in an n-only or p-only island the free half holds contacts on far tracks; licon.14 / licon.9+psd.5a to the diffusion are still checked, and diffusion contacts keep clear of every contact row in use. |
| `label NET ...` | Names declared internal nets in the layout: a text (not a port) on each net's largest li1 shape, clear of its mcons, so that extracted netlists and benches can probe the net by name (the SAFF benches read sn and rn). |
| `tap NAME ?-keep always\|latchup?` | A well-tap column: a substrate tap to VGND and an n-well tap to VPWR (the tap cell). `-keep latchup`: a column that only some templates keep (see "Latch-up taps" below). |
| `slot NAME` | An empty column, a place for a route to turn. |
| `use FRAGMENT ?PARAMS?` | Runs the fragment `frag/FRAGMENT.tcl` (beside the source) here, as if its commands stood at this line, with PARAMS (one dict `{name value ...}`) over the fragment's defaults. See "Fragments". |
| `fragment NAME DEFAULTS` | The first command of a fragment file: its name and its parameters with their defaults, one dict. |
| `route li1\|met1 NET POINT POINT ...` | A Manhattan path through points `{COLUMN TRACK}`; two points in a row share either the column (vertical) or the track (horizontal). A met1 route lands on li1 through an mcon at both ends and at every point written `{COLUMN TRACK v}`. |

## Fragments

A part that several cells share is written once, as a fragment file
`cells/frag/<name>.tcl`, and used by each cell with its own parameters, as
Magic's generators take theirs (one dict per generator, `tcltk/toolkit.tcl`).
The sense-amplifier front end of the SAFFs is one (`cells/frag/senseamp.tcl`):

```tcl
fragment senseamp {in D inb db in_at t4 inb_at gm clk CLK pclk_at t4 rn_at t6 reset "" reset_at t4 slot "" tap ""}
nets sn rn xn yn z
island -wn 1 -wp 0 {
    sd   b0 yn x
    gate j0 -n $inb -p - -ncontact center@$inb_at
    ...
}
if {$slot ne ""} { slot $slot }
...
route met1 z {b1 t1} {b3 t1}
```

and a cell uses it where its columns belong, in the cell's left-to-right order:

```tcl
use senseamp {in D inb db}                      ;# saffnand_x1, saffsym_x1
use senseamp {in dm inb dmb in_at t5 inb_at t3 pclk_at gn reset RESET_B slot kc tap tk}  ;# saffscan_x1
use senseamp {in VPWR inb VPWR pclk_at gn slot kc rn_at t5}  ;# pufsa_x1: both inputs tied
```

- The fragment's commands are those of a source (it declares its own
  internal nets; its columns, routes and labels become the cell's). Each
  parameter is a variable of the fragment (`$in`); `if` may leave columns
  out. The parameters end with the fragment.
- The columns keep the names the fragment gives them, so a cell can route
  to them (`route met1 sn {f2 t3} ...`); a name used twice is an error, as
  in one file.
- Errors inside a fragment name the fragment's file and line and the line
  of the source that used it, also for errors found after reading (an
  unknown net, a rule broken in placement):

```
vtr: ERROR: cells/frag/senseamp.tcl:27 (used at cells/pufsa_x1.tcl:14): unknown net ...
```

- Errors of the `use` line itself: no fragment file; a fragment file that
  does not start with `fragment` and its own name; a parameter the fragment
  does not declare; parameters that are not one dict; a fragment that uses
  itself; `fragment` outside a fragment file; a parameter that would hide a
  variable of the source. `tests/cases/bad_use_*.tcl` and
  `bad_frag_outside.tcl` are one case of each but the last, run by
  `tests/run.sh` (stage "source errors").
- `cells/frag/srinv.tcl` (no parameters) is the other: the two inverters r = !rn, s = !sn
  that saffscan_x1's and pufsa_x1's latches take instead of the sense nodes.
- The three SAFFs took the front end from the fragment with GDS
  byte-identical to their earlier sources on both templates (compared with
  `cmp` after `make all` for hd and hv).

## Latch-up taps

Logic cells carry no taps: the flow places tap cells, and the tap cells on
either side of a cell keep its diffusion within the latch-up distance
(Magic's LU.2/LU.3) only up to a certain cell width.  That width is template
data, `lu_span` (nm): 2 x (14.83 um, the reach of Magic's rule from a tap's
centre line, less half the tap cell's width); hd 29.2 um, hv 28.7 um.

A source may hold a tap column that exists only where it is needed:

```tcl
tap tk -keep latchup
```

The retargeter first places the cell without its `-keep latchup` taps.  If
that cell is no wider than the template's `lu_span`, the taps are dropped
and the cell is exactly the cell the source would give without them (same
placement, same GDS).  Otherwise they stay, and the cell is placed again
with them; the build then checks that no stretch from a cell edge or tap to
the next tap or edge is longer than `lu_span` (else it stops and asks to
move the column).  Put the column between islands near the middle of the
cell.  The build prints which it did (`vtr: CELL: ... kept|dropped`).

Rules for such a column:

- no route point and no pin may name it (it may not exist);
- li1 routes must not cross it horizontally on a track that its rail
  straps cover (the tap's li1 runs from each rail to its contact; the tool's
  own check stops the build otherwise); met1 routes pass over it freely;
- the compactor keeps the template's tap entries of the spacing table (hv:
  difftap.15b from the p-tap to n-diffusion, difftap.3 from the n-tap to
  p-diffusion, and for its p-tap raised among the gate contact rows
  licon.9 + psd.5a and the NPC cut beside a gate contact's NPC; hd:
  difftap.3, and 0.305 um from the n-tap to the pfet so that HVTP still
  encloses the pfet where it stops at the tap's NSDM);
- in the GDS post-step the tap's implant (NSDM over the n-tap, PSDM over the
  p-tap) covers the tap grown by its enclosure, and the row's edge-to-edge
  implants of the devices (and HVTP) leave that stretch out, but for a tap
  kept off the rail (template `tap_implant` 'tap', hv), between the tap and
  the rail, where they run on; on hv the HVNTM band and the NPC band are cut
  around the p-tap and its contact (docs/hv.md "HVNTM");
- a cell with a tap column ties its wells to the rails: like the tap cell it
  has no VPB/VNB body pins (a kept tap changes the cell's pin list on that
  template, and its schematic there names VPWR/VGND as bodies).

## Points and tracks

A rail's name (`VPWR`, `VGND`) is also a track, on the rail's centre line:
`route li1 VPWR {g1 t6} {g1 VPWR}` ties a gate contact to the rail.

A point is a column and a track.  Tracks are template data (hd: `gm` the
middle row of common gate contacts, `gn`/`gp` the rows of split-gate
contacts, `t1`..`t6` the li1/met1 routing rows on the 0.34 um pitch).  On an
`sd` column the tracks `n` and `p` mean the centre of that side's contact.
On a gate column every track lies on the column of its contact pad.

## What the tool checks

- In the source: unknown commands, options, nets, columns and tracks; gates
  on no device; islands that do not start and end with `sd`; routes that are
  not Manhattan; a contact row closer to the diffusion than licon.14 (n) or
  licon.9 + psd.5a (p).
- After placement, the tool's own check runs every rule of the template's
  spacing table over the whole cell and names the source lines of both
  shapes of any violation.  Magic's DRC is never used to place anything; it
  judges the result in sign-off.
- A compacted cell wider than its uncompacted placement (every column on its
  own whole number of sites, the pitch the worst neighbouring pair needs)
  fails the build.

## From source to layout

1. `retarget/format.tcl` reads the source into a dict.
2. `retarget/size.tcl` turns every column and route into shapes relative to
   the column's x, from the template's device widths, rows and drawing sizes.
3. `retarget/compact.tcl` places the columns left to right, each as far left
   as the spacing table allows against every placed column and the cell
   edge, then rounds the width up to whole sites.
4. `retarget/paint.tcl` checks and paints the shapes in Magic (diffusion as
   one rectangle per island and side), labels the ports.
5. `retarget/views.tcl` writes the .mag, GDS and LEF (CLASS, SITE, SYMMETRY
   from the template); `versatrack/writers/gds_post.py` draws NSDM, PSDM, HVTP and
   NPC edge to edge in the GDS, as the kit's cells have them (Magic can only
   grow them around devices, which leaves slivers between abutted cells),
   and fixes the GDS dates so two builds are identical.
