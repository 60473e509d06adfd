# pufsa_x1: input-referred offset by seeded mismatch Monte Carlo (schematic level)

Made by `versatrack/char/pufmc.py` (python3 -m versatrack.char.pufmc; ngspice-45 through
versatrack/sim/batch.py, combined model library, sections `tt_mm` / `ss_mm` for the draws and
plain `tt` / `ss` for the nominal copy). Netlists: schematics/hd/vtr_hd__pufsa_x1.cdl and
schematics/hv/vtr_hv__pufsa_x1.cdl. Corners from the templates: hd tt 1.8 V 25 C, hd ss
1.6 V 100 C, hv tt 3.3 V 25 C, hv ss 3.0 V 100 C. Each run used the module as it stood then in the working
tree; it was committed at bc44482, after the runs (the commits named below are the rest of the tree).

## Definitions

- Offset V (mV), `--inject x` (the cell bench's definition): a series source on XMN3's gate
  (x side), gate at VPWR + V (`Einj inj_g VPWR INJ 0 1`). `--inject split`: V < 0 lowers
  XMN3's gate to VPWR + V (the same deck as x), V > 0 lowers XMN4's gate (y side) to
  VPWR - V; no gate above VPWR.
- Flip point of a draw: the offset at which its decision goes from Q = 0 to Q = 1, the
  midpoint of the last 0 and the first 1 of a 1 mV ramp. Sign: a positive flip point means
  the draw stores Q = 0 with no offset (its y side is the stronger); a negative one, Q = 1.
- Draws: two decks of 16 copies, `.option seed=1` and `.option seed=2`; a draw is named
  seed/copy. The ss runs use the same seeds and copies, hence the same devices.
- Evaluation: CLK half low (precharge; the offset changes just after CLK falls; sn and rn
  checked above 0.98 VDD before CLK rises), half high; Q and Q_N read 20 ps before CLK falls
  (1: Q > 0.9 VDD and Q_N < 0.1 VDD). Every counted evaluation follows a reset evaluation at
  -1500 mV (hd) / -600 mV (hv), so the previous decision is 0 (`--prev 0`). Search in three
  decks of the same seed and copies: ramp -1500..+1500 mV by 100 mV (hd) or -600..+600 mV by
  50 mV (hv); then each copy's bracket, widened by one step on either side, by 10 mV (hd) /
  5 mV (hv); then that bracket, widened by 3 mV on either side, by 1 mV. tran max step 2 ps
  (hd), 5 ps (hv); gear, reltol 1e-5, trtol 1.
- CLK period: hd 2 ns at tt, 4 ns at ss; hv 4 ns. 5 fF on Q and Q_N.

## Results

| template, corner | offset | draws (seed) | mean | sigma (95 % interval) | order statistics | nominal flip | Q = 1 at V = 0 | command | commit | ngspice CPU / wall |
|---|---|---|---:|---:|---|---:|---:|---|---|---|
| hd tt | x | 32 (1, 2) | n/a | n/a: 9 draws never flip | median +68.0, q25 -101.5, q16 -345.9 mV; q75, q84 not defined | -0.5 mV | 15 / 32 | `--template hd --corner tt --draws 32 --seed 1 --jobs 2` (exit 1) | c3a59d3 | 1459 s / 787 s |
| hd tt | split | 32 (1, 2) | +12.9 mV | 316.5 mV (253.8..421.0) | median +59.0; (q84-q16)/2 306.5; IQR/1.349 248.0 mV | -0.5 mV | 15 / 32 | `--template hd --corner tt --draws 32 --seed 1 --inject split --jobs 2` | a290630 | 1141 s / 575 s |
| hd ss | x | 32 (1, 2) | n/a | n/a: 10 draws never flip | median +80.5, q25 -115.3, q16 -358.7 mV; q75, q84 not defined | -0.5 mV | 14 / 32 | `--template hd --corner ss --draws 32 --seed 1 --period 4 --jobs 1` (exit 1) | bc86db2 | 1438 s / 1449 s |
| hd ss | split | 32 (1, 2) | n/a | n/a: 1 draw never flips | median +65.5; (q84-q16)/2 321.0; IQR/1.349 263.3 mV | -0.5 mV | 14 / 32 | `--template hd --corner ss --draws 32 --seed 1 --inject split --period 4 --jobs 2` (exit 1) | bc86db2 | 1515 s / 782 s |
| hv tt | x | 32 (1, 2) | -0.0 mV | 88.6 mV (71.0..117.8) | median -2.0; (q84-q16)/2 97.4; IQR/1.349 94.9 mV | +0.5 mV | 17 / 32 | `--template hv --corner tt --draws 32 --seed 1 --jobs 1` | c3a59d3 | 960 s / 961 s |
| hv ss | x | 32 (1, 2) | +2.5 mV | 97.3 mV (78.0..129.4) | median +0.5; (q84-q16)/2 106.9; IQR/1.349 103.4 mV | +0.5 mV | 16 / 32 | `--template hv --corner ss --draws 32 --seed 1 --jobs 1` | a290630 | 721 s / 723 s |

Commands run as `cd /work/main && PYTHONPATH=/work/main python3 -m versatrack.char.pufmc ...
--out build/<T>/pufmc`; decks, logs and the printed lines (pufmc.txt) are in
build/<T>/pufmc/<corner>_s1_d32_prev0[_split][_p4ns]/. The 95 % interval of sigma is the
chi-square interval (31 degrees of freedom); the order statistics count a draw without a flip
at its side of the ramp. The machine was shared (load average about 25 on 8 cores); CPU is
that of the ngspice processes, at most 3 at once.

Previous decision 1 (`--prev 1`, reset at the top of the ramp), 16 draws (seed 1):

| template, corner | offset | flip(prev 1) - flip(prev 0), same draws | nominal | draws that change sign | command | commit | ngspice CPU / wall |
|---|---|---|---|---|---|---|---|
| hv tt | x | mean +5.0 mV, sd 1.6, +3..+9 mV | +0.5 -> +4.5 mV | 2 of 16 (-2.5 -> +1.5, -1.5 -> +3.5 mV) | `--template hv --corner tt --draws 16 --seed 1 --prev 1 --jobs 1` | 847f83f | 406 s / 430 s |
| hd tt | split | mean +0.9 mV, sd 1.7, -1..+6 mV | -0.5 -> -0.5 mV | none | `--template hd --corner tt --draws 16 --seed 1 --prev 1 --inject split --jobs 1` | 847f83f | 517 s / 522 s |

A previous Q = 1 raises the flip point: the decision leans against the previous one. Without
the reset evaluations, an ascending 1 mV ramp near a flip point alternated 0101 (hv).

Same draws, ss against tt: hv (x) flip points moved by +2.6 mV mean, sd 9.4 mV (-11..+24),
one draw changed sign (-2.5 -> +2.5 mV); hd (split, the 31 draws that flip at both) +1.5 mV
mean, sd 12.1 mV (-31..+19), one draw changed sign (-10.5 -> +2.5 mV).

## Per draw (flip point, mV)

| draw (seed/copy) | hd tt x | hd tt split | hd ss x | hd ss split | hv tt x | hv ss x |
|---|---:|---:|---:|---:|---:|---:|
| 1/1 | -131.5 | -131.5 | -150.5 | -149.5 | +74.5 | +88.5 |
| 1/2 | no flip, > +1500 | +469.5 | no flip, > +1500 | +463.5 | -2.5 | +2.5 |
| 1/3 | -408.5 | -407.5 | -405.5 | -405.5 | -90.5 | -101.5 |
| 1/4 | -51.5 | -51.5 | -52.5 | -52.5 | +49.5 | +55.5 |
| 1/5 | -340.5 | -339.5 | -354.5 | -354.5 | -28.5 | -31.5 |
| 1/6 | +199.5 | +100.5 | +251.5 | +119.5 | -163.5 | -171.5 |
| 1/7 | no flip, > +1500 | +260.5 | no flip, > +1500 | +279.5 | +126.5 | +138.5 |
| 1/8 | -47.5 | -47.5 | -52.5 | -52.5 | -22.5 | -19.5 |
| 1/9 | +59.5 | +48.5 | +74.5 | +56.5 | +106.5 | +117.5 |
| 1/10 | -451.5 | -451.5 | -447.5 | -447.5 | +147.5 | +159.5 |
| 1/11 | no flip, > +1500 | +227.5 | no flip, > +1500 | +235.5 | +2.5 | +6.5 |
| 1/12 | -45.5 | -45.5 | -62.5 | -62.5 | -32.5 | -31.5 |
| 1/13 | no flip, > +1500 | +758.5 | no flip, > +1500 | +727.5 | -1.5 | -1.5 |
| 1/14 | +395.5 | +134.5 | +613.5 | +149.5 | +76.5 | +89.5 |
| 1/15 | -406.5 | -405.5 | -408.5 | -408.5 | -47.5 | -53.5 |
| 1/16 | +109.5 | +78.5 | +145.5 | +91.5 | -157.5 | -164.5 |
| 2/1 | no flip, > +1500 | +330.5 | no flip, > +1500 | +326.5 | -126.5 | -135.5 |
| 2/2 | -425.5 | -425.5 | -426.0 | -426.5 | +25.5 | +28.5 |
| 2/3 | no flip, > +1500 | +249.5 | no flip, > +1500 | +254.5 | -27.5 | -30.5 |
| 2/4 | -10.5 | -10.5 | +3.5 | +2.5 | +15.5 | +21.5 |
| 2/5 | no flip, > +1500 | +330.5 | no flip, > +1500 | +335.5 | -87.5 | -94.5 |
| 2/6 | +188.5 | +104.5 | +244.5 | +120.5 | +126.5 | +147.5 |
| 2/7 | +76.5 | +69.5 | +86.5 | +74.5 | +18.5 | +19.5 |
| 2/8 | -91.5 | -91.5 | -103.5 | -103.5 | +68.5 | +77.5 |
| 2/9 | -280.5 | -279.5 | -277.5 | -277.5 | -50.5 | -52.5 |
| 2/10 | -44.5 | -44.5 | -52.5 | -52.5 | -65.5 | -70.5 |
| 2/11 | no flip, > +1500 | +262.5 | no flip, > +1500 | +275.5 | -55.5 | -55.5 |
| 2/12 | -832.5 | -833.5 | no flip, < -1500 | no flip, < -1500 | +170.5 | +194.5 |
| 2/13 | +156.5 | +107.5 | +211.5 | +120.5 | +113.5 | +131.5 |
| 2/14 | -38.5 | -38.5 | -48.5 | -48.5 | -70.5 | -75.5 |
| 2/15 | +208.5 | +127.5 | +256.5 | +137.5 | -111.5 | -121.5 |
| 2/16 | no flip, > +1500 | +355.5 | no flip, > +1500 | +364.5 | +18.5 | +13.5 |

## hd against the threshold mismatch of its devices

The toolchain notes' figure for a minimum nfet_01v8 (0.42/0.15) is 13 mV, about 19 mV for a
pair, from `vth0_slope / sqrt(W L)`. The kit's nfet_01v8 multiplies that term by
`(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)` (`delvto` of
continuous/models_fet.spice): 4.15 at 0.42/0.15 (55 mV per device, 78 mV for the XMN1/XMN2
pair) and 3.0 at 0.65/0.15 (32 mV per device, 46 mV for the XMN3/XMN4 input pair);
pfet_01v8_hvt 0.42/0.15 has no such factor: 22 mV per device, 31 mV for XMP2/XMP3.

The hd flip-point sigma (split) is 316 mV: 17 times the 19 mV pair figure, 7 times the input
pair's own 46 mV. The inputs sit at VPWR and XMN5 (gate on VPWR) joins x and y, so an input
offset reaches the sense nodes through a small gain, while the latch pairs' mismatch (XMN1/XMN2
78 mV, XMP2/XMP3 31 mV) acts on them directly.

## What the runs showed besides the figures

- hd, `--inject x`: raising XMN3's gate above VPWR is a weak lever. 9 of 32 draws keep Q = 0
  up to +1500 mV (all on the positive side), and where both flip, the positive flip points of
  x lie above those of split (+199.5 against +100.5, +395.5 against +134.5 mV); the negative
  ones agree within 1 mV (the same deck). The mean and sigma of x are not defined on hd; the
  split figures are the estimate.
- hd ss: draw 2/12 decides Q = 1 with XMN3's gate lowered by 1.5 V, to 0.1 V (its tt flip
  point is -833.5 mV); with x, 9 draws keep Q = 0 up to +1500 mV, the same 9 as at tt.
- hd ss at the 2 ns period of tt does not resolve: Q stays below 0.9 VDD at the end of the
  1 ns evaluate phase over a 15 mV band around the nominal flip point (Q 0.23..1.44 V with
  Q_N below 14 mV) and, for some draws, at levels of the 100 mV and 10 mV ramps up to
  100..300 mV from their flip points; at 4 ns every decision of the split run is resolved.
- Unresolved evaluations between the last 0 and the first 1 (noted in the output, counted in
  the flip point's bracket): hd tt x, draw 1/6 at +200 mV of the 100 mV ramp (Q 1.60 V); hd tt
  split, draw 2/12 at -834 mV (Q 1.41 V, followed by a 0 at -833 mV and 1s from -832 mV);
  hd ss x, draw 2/2 at -426 mV (Q 1.41 V).
- A decision within about 1 mV of a flip point can differ between decks (the time steps
  follow all copies): the decisions at the bracket ends of the stage before were repeated in
  95 of 96 (hd tt x), 131 of 132 (hd tt split), 92 of 92 (hd ss x), 128 of 128 (hd ss split),
  132 of 132 (hv tt) and 132 of 132 (hv ss) cases; the negative flip points of hd x and split
  agree within 1 mV.
- The nominal (no mismatch) flip points, -0.5 mV (hd) and +0.5 mV (hv), are the schematic's
  own offset within the 1 mV ramp.
- With `klu` (versatrack/sim/options.py) ngspice-45 stopped at t = 2e-14 s (timestep too
  small at a copy's `einj` branch) on an 8-copy deck that ran without it; the bench leaves klu
  out.
- versatrack/sim/batch.py writes the run folder's .spiceinit at every run: two runs sharing a
  folder in threads let an ngspice start on a truncated .spiceinit. Three decks ran without
  ngbehavior=hsa and drew other devices (a stage-1 deck of seed 2 no longer repeated stage 0).
  The bench gives each seed its own folder and fails a deck whose output lacks the hsa note.
- Two processes started together with a stale build/hv/template.json: one stopped in
  retarget/export.tcl (`error renaming ".../template.json.tmp": no such file or directory`).
