# Flip-flops of vtr_hd against sky130_fd_sc_hd__dfxtp_1

Made by `python3 char/ffbench.py` (2026-12-17); 228 worker jobs, 2043 transients, 318 s wall on 2 jobs (605 s worker CPU time; load average 8.0 at the end, the machine is shared).

Netlists: our cells: extracted (Magic R+C); dfxtp_1: the kit netlist and a Magic R+C extraction of the kit layout made at run time in build/.
Decks: combined model library, method=gear reltol=1e-5 trtol=1 klu, 100 ps maximum step (char/simopts.py), ngbehavior=hsa; tt = 1.80 V 25 C, ss = 1.60 V 100 C; CLK and D edges 100 ps 20-80%; Q_N loaded with one vtr_hd__inv_x1; saffscan_x1 with SCE=SCD=0, RESET_B=1 (its setup and hold in every state of SCD, SCE and D: the Liberty's tables per state, views/hd/datasheets/saffscan_x1.md).
Definitions: clock-to-Q 50%-50% with D 1.8 ns ahead; setup/hold: offset (50%-50%) at which clock-to-Q is 1.1x nominal (hold: D changed 1.8 ns before CLK and changed back after it), searched to 1/64 of the grid step (1.6 ps tt, 2.3 ps ss) and interpolated; rise/fall of setup and hold name the D transition that is constrained, as Liberty's rise_constraint/fall_constraint do: for setup the D edge before CLK (setup rise: D rises before CLK, Q rises), for hold the D edge after CLK (hold rise: D was 0 at the CLK edge, Q falls to 0, then D rises; hold fall: D was 1 at the edge, Q rises to 1, then D falls; each is judged on the clock-to-Q of the value captured); clock-to-Q and D-Q min rise/fall name the Q edge; D-Q min = min over the setup points of offset + clock-to-Q. Energy per cycle at 100 MHz over whole periods of the pattern after warm-up cycles (3 for a=0, 1 otherwise): supply (VPWR+VPB of the flip-flop, which also charges the load) plus CLK and D pin energy (rising-edge charge x VDD); a=0 is the mean of D held 0 and held 1. C CLK: CLK rising-edge charge/VDD with D held; C D: with CLK held low (held-high value in build/ffbench/flipflops_all.csv). Leakage: gmin 1e-15, each of the 8 states CLK x D x Q set by a real clock edge and held 1 ms (transient), mean over the states that hold (count in brackets).
Widths: compacted sites from views/hd/widths.csv; dfxtp_1 from the kit LEF.
Settling: ss 200f: saffscan_x1/pex ss 200f setup rise off 1800.0 ps: Q not settled at the end (1.4928 V -> 1.5149 V); this and the next points of the search run with 2x settling time; ss 200f: saffscan_x1/pex ss 200f setup_f: start state: Q 1.5163 V after 7.5 ns of CLK high, run 14.9 ns; tt 200f: saffscan_x1/pex tt 200f setup rise off 1800.0 ps: Q not settled at the end (1.6264 V -> 1.6722 V); this and the next points of the search run with 2x settling time; tt 200f: saffscan_x1/pex tt 200f setup_f: start state: Q 1.6666 V after 5.0 ns of CLK high, run 9.9 ns; ss 200f: saffscan_x1/pex ss 200f hold fall off 1800.0 ps: Q not settled at the end (1.4928 V -> 1.5149 V); this and the next points of the search run with 2x settling time; ss 200f: saffscan_x1/pex ss 200f hold_r: start state: Q 1.5163 V after 7.5 ns of CLK high, run 14.9 ns; tt 200f: saffsym_x1/pex tt 200f setup rise off 1800.0 ps: Q not settled at the end (1.7023 V -> 1.7207 V); this and the next points of the search run with 2x settling time; tt 200f: saffsym_x1/pex tt 200f setup_f: start state: Q 1.7538 V after 5.0 ns of CLK high, run 9.9 ns; ss 200f: dfftg_x1/pex ss 200f setup_f: start state: Q 1.5399 V after 7.5 ns of CLK high, run 14.9 ns; tt 200f: saffscan_x1/pex tt 200f hold fall off 1800.0 ps: Q not settled at the end (1.6264 V -> 1.6722 V); this and the next points of the search run with 2x settling time; tt 200f: saffscan_x1/pex tt 200f hold_r: start state: Q 1.6666 V after 5.0 ns of CLK high, run 9.9 ns; ss 200f: dfxtp_1/kitext ss 200f setup_f: start state: Q 1.5597 V after 7.5 ns of CLK high, run 14.9 ns; ss inv2: saffscan_x1/pex ss inv2 setup rise off 1800.0 ps: Q not settled at the end (1.6135 V -> 1.5952 V); this and the next points of the search run with 2x settling time; ss inv2: saffscan_x1/pex ss inv2 setup_f: start state: Q 1.5806 V after 1.1 ns of CLK high, run 2.3 ns; tt inv2: saffscan_x1/pex tt inv2 setup rise off 1800.0 ps: Q not settled at the end (1.8156 V -> 1.7969 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f setup rise off 1800.0 ps: Q not settled at the end (1.7533 V -> 1.7810 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f setup_f: start state: Q 1.6826 V after 5.0 ns of CLK high, run 9.9 ns; ss 200f: dfxtp_1/kitnet ss 200f setup_f: start state: Q 1.5798 V after 7.5 ns of CLK high, run 14.9 ns; tt 200f: dfxtp_1/kitext tt 200f setup rise off 1800.0 ps: Q not settled at the end (1.7716 V -> 1.7897 V); this and the next points of the search run with 2x settling time; tt 200f: saffsym_x1/pex tt 200f hold fall off 1800.0 ps: Q not settled at the end (1.7023 V -> 1.7207 V); this and the next points of the search run with 2x settling time; tt 200f: saffsym_x1/pex tt 200f hold_r: start state: Q 1.7538 V after 5.0 ns of CLK high, run 9.9 ns; ss 200f: dfftg_x1/pex ss 200f hold_r: start state: Q 1.5399 V after 7.5 ns of CLK high, run 14.9 ns; ss inv2: saffsym_x1/pex ss inv2 setup rise off 1800.0 ps: Q not settled at the end (1.6206 V -> 1.5964 V); this and the next points of the search run with 2x settling time; ss inv2: saffsym_x1/pex ss inv2 setup fall off -450.0 ps: Q not settled at the end (1.6229 V -> 1.6038 V); this and the next points of the search run with 2x settling time; tt 200f: dfxtp_1/kitnet tt 200f setup_f: start state: Q 1.7594 V after 5.0 ns of CLK high, run 9.9 ns; ss 200f: dfxtp_1/kitext ss 200f hold_r: start state: Q 1.5597 V after 7.5 ns of CLK high, run 14.9 ns; tt inv2: saffsym_x1/pex tt inv2 setup rise off 1800.0 ps: Q not settled at the end (1.8205 V -> 1.7979 V); this and the next points of the search run with 2x settling time; tt inv2: saffsym_x1/pex tt inv2 setup fall off -300.0 ps: Q not settled at the end (1.8207 V -> 1.8014 V); this and the next points of the search run with 2x settling time; ss inv2: saffscan_x1/pex ss inv2 hold fall off 1800.0 ps: Q not settled at the end (1.6135 V -> 1.5952 V); this and the next points of the search run with 2x settling time; ss inv2: saffscan_x1/pex ss inv2 hold_r: start state: Q 1.5806 V after 1.1 ns of CLK high, run 2.3 ns; tt inv2: saffscan_x1/pex tt inv2 hold fall off 1800.0 ps: Q not settled at the end (1.8156 V -> 1.7969 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f hold fall off 1800.0 ps: Q not settled at the end (1.7533 V -> 1.7810 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f hold_r: start state: Q 1.6826 V after 5.0 ns of CLK high, run 9.9 ns; ss 200f: dfxtp_1/kitnet ss 200f hold_r: start state: Q 1.5798 V after 7.5 ns of CLK high, run 14.9 ns; tt 200f: dfxtp_1/kitext tt 200f hold fall off 1800.0 ps: Q not settled at the end (1.7716 V -> 1.7897 V); this and the next points of the search run with 2x settling time; ss inv2: saffsym_x1/pex ss inv2 hold fall off 1800.0 ps: Q not settled at the end (1.6206 V -> 1.5964 V); this and the next points of the search run with 2x settling time; ss inv2: saffsym_x1/pex ss inv2 hold rise off -900.0 ps: Q not settled at the end (1.6222 V -> 1.6038 V); this and the next points of the search run with 2x settling time; tt 200f: dfxtp_1/kitnet tt 200f hold_r: start state: Q 1.7594 V after 5.0 ns of CLK high, run 9.9 ns; tt inv2: saffsym_x1/pex tt inv2 hold fall off 1800.0 ps: Q not settled at the end (1.8205 V -> 1.7979 V); this and the next points of the search run with 2x settling time; tt inv2: saffsym_x1/pex tt inv2 hold rise off -600.0 ps: Q not settled at the end (1.8203 V -> 1.8014 V); this and the next points of the search run with 2x settling time.

| flip-flop | netlist | width (sites) | corner | load Q | clk-Q rise (ps) | clk-Q fall (ps) | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | D-Q min rise (ps) | D-Q min fall (ps) | E a=0 (fJ) | E a=0.5 (fJ) | E a=1 (fJ) | C CLK (fF) | C D (fF) | leakage (nW, states held) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vtr_hd__saffnand_x1 | extracted (Magic R+C) | 23 | tt | 200 fF | 1910 | 1514 | -26 | -31 | 40 | 61 | 1935 | 1608 | 60.4 | 241.2 | 422.0 | 8.66 | 4.00 | 0.011 (8/8) |
| vtr_hd__saffnand_x1 | extracted (Magic R+C) | 23 | tt | 2 x vtr_hd__inv_x1 | 228 | 377 | 1 | 71 | 60 | 161 | 250 | 471 | 60.4 | 82.4 | 104.4 | 8.66 | 4.00 | 0.011 (8/8) |
| vtr_hd__saffnand_x1 | extracted (Magic R+C) | 23 | ss | 200 fF | 2623 | 2432 | -33 | -58 | 57 | 99 | 2657 | 2564 | 47.5 | 190.4 | 332.7 | 8.53 | 3.95 | 0.024 (8/8) |
| vtr_hd__saffnand_x1 | extracted (Magic R+C) | 23 | ss | 2 x vtr_hd__inv_x1 | 346 | 593 | -1 | 75 | 92 | 243 | 378 | 722 | 47.6 | 65.0 | 82.3 | 8.53 | 3.95 | 0.024 (8/8) |
| vtr_hd__saffsym_x1 | extracted (Magic R+C) | 33 | tt | 200 fF | 1675 | 887 | -30 | -0 | 62 | 94 | 1703 | 976 | 83.8 | 266.5 | 447.0 | 8.65 | 4.00 | 0.015 (8/8) |
| vtr_hd__saffsym_x1 | extracted (Magic R+C) | 33 | tt | 2 x vtr_hd__inv_x1 | 283 | 368 | -1 | 59 | 89 | 208 | 310 | 457 | 83.7 | 107.6 | 131.4 | 8.65 | 4.00 | 0.015 (8/8) |
| vtr_hd__saffsym_x1 | extracted (Magic R+C) | 33 | ss | 200 fF | 2409 | 1415 | -36 | -12 | 99 | 136 | 2451 | 1541 | 65.7 | 210.1 | 344.4 | 8.53 | 3.95 | 0.038 (8/8) |
| vtr_hd__saffsym_x1 | extracted (Magic R+C) | 33 | ss | 2 x vtr_hd__inv_x1 | 441 | 605 | -2 | 68 | 150 | 320 | 482 | 731 | 65.7 | 84.5 | 103.3 | 8.53 | 3.95 | 0.038 (8/8) |
| vtr_hd__saffscan_x1 | extracted (Magic R+C) | 49 | tt | 200 fF | 2115 | 1115 | 84 | 223 | 46 | -192 | 2366 | 1410 | 86.2 | 278.6 | 467.0 | 9.40 | 2.01 | 0.020 (8/8) |
| vtr_hd__saffscan_x1 | extracted (Magic R+C) | 49 | tt | 2 x vtr_hd__inv_x1 | 387 | 374 | 213 | 270 | 74 | -122 | 637 | 669 | 86.2 | 119.8 | 153.4 | 9.40 | 2.01 | 0.020 (8/8) |
| vtr_hd__saffscan_x1 | extracted (Magic R+C) | 49 | ss | 200 fF | 3071 | 1841 | 177 | 335 | 85 | -277 | 3517 | 2282 | 67.9 | 220.1 | 356.0 | 9.27 | 1.97 | 0.053 (8/8) |
| vtr_hd__saffscan_x1 | extracted (Magic R+C) | 49 | ss | 2 x vtr_hd__inv_x1 | 600 | 618 | 387 | 388 | 126 | -141 | 1045 | 1059 | 67.9 | 94.7 | 121.4 | 9.27 | 1.97 | 0.053 (8/8) |
| vtr_hd__dfftg_x1 | extracted (Magic R+C) | 22 | tt | 200 fF | 2079 | 1156 | 62 | 81 | -52 | -53 | 2217 | 1292 | 59.3 | 244.4 | 429.4 | 2.11 | 2.16 | 0.020 (8/8) |
| vtr_hd__dfftg_x1 | extracted (Magic R+C) | 22 | tt | 2 x vtr_hd__inv_x1 | 399 | 437 | 97 | 96 | -50 | -19 | 535 | 573 | 59.3 | 85.4 | 111.6 | 2.11 | 2.16 | 0.020 (8/8) |
| vtr_hd__dfftg_x1 | extracted (Magic R+C) | 22 | ss | 200 fF | 2926 | 1754 | 112 | 131 | -91 | -70 | 3154 | 1982 | 47.2 | 193.8 | 339.4 | 2.07 | 2.12 | 0.033 (8/8) |
| vtr_hd__dfftg_x1 | extracted (Magic R+C) | 22 | ss | 2 x vtr_hd__inv_x1 | 644 | 688 | 160 | 163 | -85 | -8 | 868 | 916 | 47.2 | 68.1 | 89.0 | 2.07 | 2.12 | 0.033 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit netlist | 16 (kit LEF) | tt | 200 fF | 1672 | 832 | 42 | 89 | -36 | -70 | 1732 | 943 | 20.8 | 195.2 | 369.5 | 1.33 | 1.09 | 0.016 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit netlist | 16 (kit LEF) | tt | 2 x vtr_hd__inv_x1 | 225 | 195 | 45 | 96 | -33 | -57 | 284 | 305 | 20.8 | 36.3 | 51.7 | 1.33 | 1.09 | 0.016 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit netlist | 16 (kit LEF) | ss | 200 fF | 2357 | 1274 | 73 | 136 | -60 | -100 | 2475 | 1463 | 16.1 | 153.7 | 291.0 | 1.29 | 1.04 | 0.013 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit netlist | 16 (kit LEF) | ss | 2 x vtr_hd__inv_x1 | 351 | 305 | 79 | 152 | -55 | -69 | 459 | 485 | 16.1 | 28.1 | 40.0 | 1.29 | 1.04 | 0.013 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit layout, Magic R+C | 16 (kit LEF) | tt | 200 fF | 1923 | 1062 | 52 | 117 | -43 | -87 | 2032 | 1221 | 48.7 | 231.2 | 413.7 | 2.37 | 2.35 | 0.015 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit layout, Magic R+C | 16 (kit LEF) | tt | 2 x vtr_hd__inv_x1 | 349 | 356 | 74 | 128 | -42 | -48 | 458 | 514 | 48.7 | 72.5 | 96.3 | 2.37 | 2.35 | 0.015 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit layout, Magic R+C | 16 (kit LEF) | ss | 200 fF | 2707 | 1623 | 101 | 200 | -83 | -134 | 2903 | 1899 | 38.7 | 183.1 | 326.9 | 2.32 | 2.30 | 0.028 (8/8) |
| sky130_fd_sc_hd__dfxtp_1 | kit layout, Magic R+C | 16 (kit LEF) | ss | 2 x vtr_hd__inv_x1 | 550 | 574 | 143 | 220 | -79 | -61 | 746 | 847 | 38.7 | 57.5 | 76.3 | 2.32 | 2.30 | 0.028 (8/8) |

D-to-Q curves: `reports/flipflops_dq.csv` (grid points with capture); plots made at build time in `build/ffbench/flipflops_dq_<corner>_<load>.svg` (not committed).

Context: the paper's own figures for its flip-flops (its process, simulated and measured) are in TP 16.5 Sense Amplifier-Based Flip-Flop, Table 16.5.1; they are not repeated here.  That table gives one setup and one hold figure per flip-flop, without naming the D edge.

## Notes (not written by the bench: a run of it writes the file anew with only the part above)

### Hold rise/fall named by the constrained D edge

Liberty names setup and hold arcs by the constrained pin's transition (`rise_constraint` = D rising),
and so do the kit's sky130_fd_sc_hd dfxtp_1 tables; the bench follows it: `hold rise` = D rises after
CLK (Q captured 0), `hold fall` = D falls after CLK (Q captured 1), in the table above, in
`build/ffbench/flipflops_all.csv` (`hold_rise_ps` / `hold_fall_ps`) and in the bench log (job names
`hold_r` / `hold_f`, settling notes); setup rise is D rising before CLK.  The kit's tt Liberty orders
them the same way: dfxtp_1 hold_rising `rise_constraint` -28.5 ps, `fall_constraint` -46.8 ps at its
smallest slews; here (kit netlist, tt, two inverters) hold rise -33 ps, hold fall -57 ps
(`tests/ffbench_quick.sh` checks this order).  The comparisons with the bench of ddd06ab below use
the same naming.

### Leakage read before the last time point

Leakage transients run to 1.05 ms and are read at 1 ms: read at the last time point, the current was
off by up to 1.6%, beyond the bench's 1% settling check (vtr_hv saffscan_x1 ss).

### Transient settings

The bench uses the transient settings of the characterization (`char/simopts.py`: gear, reltol 1e-5,
trtol 1, KLU, 100 ps maximum step).  Against a fixed 5 ps maximum step (the quick bench with each
setting), clock-to-Q at tt with two inverters, 5 ps / 100 ps: saffnand_x1 228/377 / 228/377 ps,
saffsym_x1 283/369 / 283/368 ps, dfftg_x1 399/437 / 399/437 ps.  The whole bench took 798 s of worker
CPU with these settings (278 s wall on 3 workers) and 3364 s with the 5 ps step (702 s on 6 workers).
The sections below were measured with the 5 ps step.

### Bench time

| run | machine | bench of ddd06ab (chunks of 8-40 DUTs per ngspice process) | this bench (one libngspice worker per job) |
|---|---|---|---|
| `--quick --cells saffnand_x1` | 4 jobs | 412 s wall | - |
| `--quick` saffnand_x1 + dfxtp_1 (kit netlist and kit layout), same frozen netlist | 4 / 6 jobs | 2171 s wall, 2856 s CPU | 44 s wall, 144 s CPU |
| `--quick` (tt, inv2), all four flip-flops + dfxtp_1 (6 netlists) | 2 cores (`taskset -c 0,1`) | - | 299 s wall, 570 s CPU (load average 9) |
| `--quick`, same | 8 cores, 6 workers | - | 260 s wall, 703 s CPU (load average 16; critical path: saffscan_x1 setup-rise job, 169 s) |
| full (tt+ss, 200 fF + inv2), 6 netlists | 8 cores, 6 workers (the cap) | 2752 s wall on 8 jobs (schematic netlists, smaller) | 702 s wall, 3364 s CPU (load average 9; a trial at load average 15-20: 1261 s) |
| full, same | 2 cores | - | not measured; about 28 min (3364 s CPU / 2) from its CPU time |

The machine is shared (load averages 6 to 50 during these runs from other ngspice jobs), so wall
times vary; CPU time is the stable measure: the quick set costs about 570 s of CPU, i.e. about 4.8 min on two
free cores.  Why it is fast: one DUT per transient instead of 8-40 in one matrix; models and netlist loaded
once per worker (trimmed model library, 0.3 s); each point a short transient from a stored start state (a real
clock edge, kept as .ic) instead of re-simulating the first capture; coarse grids only where the D-to-Q curve
needs them, then an Illinois/bisection search to 1/64 of the step (ddd06ab: 1/36) and interpolation.
Accuracy settings of both benches in this table: gear, reltol 1e-5, explicit 5 ps maximum step, the same
settling checks (Q at a rail, < 1% VDD movement over the last ns, previous value held before the edge;
unsettled = rerun at 2x, still unsettled = failure).  CI: `tests/ffbench_quick.sh` (PASS/FAIL: ran, every
point settled, clock-to-Q of each cell in (0, 1000) ps, dfxtp_1's setup/hold rise vs fall ordered as in the
kit's tt Liberty).

### Agreement with the bench of ddd06ab

The bench of ddd06ab (`git show ddd06ab:char/ffbench.py`) and this one on the same netlists (one saffnand_x1
extraction, the kit netlist, the kit layout extracted by each run), tt, two inverters (hold rows in the
Liberty naming above), ddd06ab / this bench:

| figure | saffnand_x1 pex | dfxtp_1 kit netlist | dfxtp_1 kit layout |
|---|---|---|---|
| clock-to-Q rise (ps) | 227.6 / 227.7 | 225.4 / 225.5 | 349.1 / 349.1 |
| clock-to-Q fall (ps) | 376.8 / 376.8 | 195.1 / 195.1 | 356.0 / 356.0 |
| setup rise (ps) | 0.7 / 0.5 | 44.8 / 44.7 | 74.3 / 74.3 |
| setup fall (ps) | 72.8 / 73.2 | 96.1 / 96.0 | 128.4 / 128.2 |
| hold rise (ps) | 59.5 / 59.4 | -33.3 / -33.6 | -41.8 / -41.9 |
| hold fall (ps) | 161.7 / 161.5 | -57.5 / -57.4 | -48.3 / -48.3 |
| D-Q min rise (ps) | 250.0 / 250.0 | 284.4 / 284.9 | 455.9 / 457.9 |
| D-Q min fall (ps) | 471.6 / 471.5 | 305.7 / 305.5 | 513.7 / 514.6 |
| E a=0 (fJ) | 60.47 / 60.46 | 20.87 / 20.86 | 48.74 / 48.73 |
| E a=0.5 (fJ) | 82.49 / 82.50 | 36.32 / 36.32 | 72.57 / 72.57 |
| E a=1 (fJ) | 104.48 / 104.49 | 51.75 / 51.75 | 96.41 / 96.39 |
| C CLK (fF) | 8.652 / 8.656 | 1.331 / 1.331 | 2.366 / 2.367 |
| C D (fF) | 4.000 / 4.004 | 1.089 / 1.091 | 2.347 / 2.349 |

Timing agrees within 0.4 ps, D-to-Q minimum within 2 ps (its refinement points sit at different offsets),
energies within 0.01 fJ, pin capacitances within 0.005 fF.  Against the full report of ddd06ab (schematic
netlists for our cells, so only dfxtp_1 compares): every dfxtp_1 figure at tt/ss x inv2 and at tt 200 fF within
2 ps / 0.1 fJ (table below: ddd06ab / this bench), except where the two benches differ on purpose:

- E a=0 at 200 fF (kit netlist tt / ss 21.4 / 18.9 fJ there, 20.9 / 16.1 here; kit layout 48.9 / 43.6 there,
  48.7 / 38.8 here: equal to the inv2 values): with D held, Q does not switch after the first edges, but with
  200 fF it is still creeping to its rail during the cycles ddd06ab measures; this bench measures a=0 after
  three warm-up cycles, so the load does not matter, as it must not.
- clock-to-Q fall at ss 200 fF (kit netlist 1247 ps there, 1274 ps here; kit layout 1576 / 1623; D-Q min fall
  with it): ddd06ab's nominal point starts the falling edge from Q not yet at its rail (1.53 V of 1.60 V after
  5 ns of CLK high, visible in its report's settling notes), which makes the fall look faster; this bench's
  start state requires Q within 1% of VDD of its rail (the high phase is doubled until it is).
- Both keep the clock low phase before the measured edge at 2 ns: some cells' clock-to-Q depends on it
  (saffnand_x1 fall 377 ps after 2 ns of CLK low, 384 ps after 4 ns), and a search whose points had different
  low phases would mix that into setup (17 ps on saffnand_x1 setup fall in a trial).

dfxtp_1, report of ddd06ab / this bench (hold r / hold f in the Liberty naming):

| netlist | corner | load | c2q r | c2q f | setup r | setup f | hold r | hold f | DQ r | DQ f | E0 | E05 | E1 | C CLK | C D |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kitnet | tt | 200f | 1672 / 1672 | 830 / 832 | 42 / 42 | 89 / 88 | -36 / -36 | -69 / -70 | 1731 / 1732 | 941 / 943 | 21.4 / 20.9 | 195.3 / 195.3 | 369.6 / 369.6 | 1.33 / 1.33 | 1.09 / 1.09 |
| kitnet | tt | inv2 | 225 / 225 | 195 / 195 | 45 / 45 | 96 / 96 | -33 / -34 | -57 / -57 | 284 / 285 | 306 / 306 | 20.9 / 20.9 | 36.3 / 36.3 | 51.8 / 51.8 | 1.33 / 1.33 | 1.09 / 1.09 |
| kitnet | ss | 200f | 2357 / 2357 | 1247 / 1274 | 72 / 73 | 137 / 136 | -58 / -60 | -100 / -100 | 2468 / 2475 | 1437 / 1463 | 18.9 / 16.1 | 153.7 / 153.7 | 291.1 / 291.1 | 1.28 / 1.29 | 1.04 / 1.04 |
| kitnet | ss | inv2 | 351 / 352 | 305 / 306 | 79 / 79 | 153 / 153 | -55 / -55 | -69 / -69 | 459 / 460 | 483 / 485 | 16.1 / 16.1 | 28.1 / 28.1 | 40.1 / 40.1 | 1.29 / 1.29 | 1.04 / 1.04 |
| kitext | tt | 200f | 1923 / 1923 | 1061 / 1061 | 53 / 52 | 118 / 117 | -43 / -44 | -86 / -87 | 2030 / 2032 | 1220 / 1221 | 48.9 / 48.7 | 231.3 / 231.3 | 413.8 / 413.8 | 2.37 / 2.37 | 2.35 / 2.35 |
| kitext | tt | inv2 | 349 / 349 | 356 / 356 | 74 / 74 | 128 / 128 | -42 / -42 | -48 / -48 | 456 / 458 | 514 / 515 | 48.7 / 48.7 | 72.6 / 72.6 | 96.4 / 96.4 | 2.37 / 2.37 | 2.35 / 2.35 |
| kitext | ss | 200f | 2707 / 2707 | 1576 / 1623 | 102 / 101 | 201 / 200 | -82 / -83 | -134 / -134 | 2903 / 2903 | 1849 / 1900 | 43.6 / 38.8 | 183.2 / 183.2 | 327.0 / 327.0 | 2.32 / 2.32 | 2.30 / 2.30 |
| kitext | ss | inv2 | 550 / 550 | 574 / 574 | 143 / 143 | 221 / 221 | -79 / -79 | -61 / -61 | 746 / 746 | 845 / 847 | 38.8 / 38.8 | 57.6 / 57.6 | 76.5 / 76.5 | 2.32 / 2.32 | 2.30 / 2.30 |

### Leakage from held states, not from a DC operating point

A DC operating point with only Q (and Q_N) nodeset does not give the leakage of a SAFF: with CLK = 1 its
sense amplifier (sn/rn) is bistable and the DC solution lands on its metastable midpoint, where both branches
conduct and Q follows whatever the midpoint gives.  The bench of ddd06ab did that and reported 11664 nW (saffsym_x1
tt), 34513 nW (saffscan_x1) and 1764 nW (saffnand_x1 ss); its deck on the schematics gave saffsym_x1 tt, CLK=1 D=0: 63.5 uW in both Q states (one of them
counted as "held"), mean 10.6 uW over 6/8 "held" states; saffnand_x1 ss, CLK=1 D=0: 10.6 uW.  Its held counts
2/8 to 6/8 (dfxtp_1 too) are the same problem: a nodeset on Q does not set the latch behind it.

This bench makes each of the 8 states CLK x D x Q by a real clock edge (D = Q at the edge, then CLK and D to
their state), holds it in a transient with growing steps (gmin 1e-15), reads the current at 1 ms, requires it
to agree with the value 0.1 ms earlier within 1%, and checks Q.  Every cell holds 8/8 states; on the same
schematics: saffsym_x1 tt 0.015 nW, saffscan_x1 tt 0.020 nW, saffnand_x1 ss 0.009 nW (every state 0.005 to
0.027 nW).  The extracted cells' figures are in the table at the top.
