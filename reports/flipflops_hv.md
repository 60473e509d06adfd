# Flip-flops of vtr_hv at 3.3 V (thick oxide), beside the same cells of vtr_hd

Made by `python3 char/ffbench.py --template hv` (2026-12-17); 152 worker jobs, 1328 transients, 698 s wall on 2 jobs, 2 cores usable (CPUs 2,3) (1174 s worker CPU time; load average 4.4 at the end, the machine is shared).

No kit reference: no 3.3 V kit cell library is installed here (sky130A/libs.ref holds sky130_fd_io, sky130_fd_pr, sky130_fd_sc_hd, sky130_sram_macros), so there is no kit flip-flop to simulate on this template; the hd figures of the same cells are put beside ours instead (second table).

Netlists: extracted (Magic R+C). vtr_hv__saffnand_x1: `build/hv/pex/vtr_hv__saffnand_x1.spice` (15600 bytes, 2026-12-17 12:11); vtr_hv__dfftg_x1: `build/hv/pex/vtr_hv__dfftg_x1.spice` (16486 bytes, 2026-12-17 12:11); vtr_hv__saffsym_x1: `build/hv/pex/vtr_hv__saffsym_x1.spice` (25904 bytes, 2026-12-17 12:11); vtr_hv__saffscan_x1: `build/hv/pex/vtr_hv__saffscan_x1.spice` (35958 bytes, 2026-12-17 12:11).
Decks: combined model library, method=gear reltol=1e-5 trtol=1 klu, 100 ps maximum step (char/simopts.py), ngbehavior=hsa; tt = 3.30 V 25 C (kit corner tt_025C_3v30, model section tt), ss = 3.00 V 100 C (kit corner ss_100C_3v00, model section ss); CLK and D edges 100 ps 20-80%; Q_N loaded with one vtr_hv__inv_x1; saffscan_x1 with SCE=SCD=0, RESET_B=VPWR (its setup and hold in every state of SCD, SCE and D: views/hv/datasheets/saffscan_x1.md).
Definitions (as in reports/flipflops.md): clock-to-Q 50%-50% with D 1.8 ns ahead; setup/hold: offset (50%-50%) at which clock-to-Q is 1.1x nominal (hold: D changed 1.8 ns before CLK and changed back after it), searched to 1/64 of the grid step (1.6 ps tt, 2.3 ps ss) and interpolated; rise/fall of setup and hold name the D transition that is constrained, as Liberty's rise_constraint/fall_constraint do: for setup the D edge before CLK (setup rise: D rises before CLK, Q rises), for hold the D edge after CLK (hold rise: D was 0 at the CLK edge, Q falls to 0, then D rises; hold fall: D was 1 at the edge, Q rises to 1, then D falls; each is judged on the clock-to-Q of the value captured); clock-to-Q and D-Q min rise/fall name the Q edge; D-Q min = min over the setup points of offset + clock-to-Q. Energy per cycle at 100 MHz over whole periods of the pattern after warm-up cycles: supply (VPWR+VPB of the flip-flop, which also charges the load) plus CLK and D pin energy (rising-edge charge x VDD); a=0 is the mean of D held 0 and held 1. C CLK: CLK rising-edge charge/VDD with D held; C D: with CLK held low (held-high value in build/ffbench/hv/flipflops_all.csv). Leakage: gmin 1e-15, each of the 8 states CLK x D x Q set by a real clock edge and held 1 ms, mean over the states that hold (count in brackets). Levels and settling checks are fractions of the corner's VDD.
Widths: compacted sites (0.48 um) from views/hv/widths.csv.
Settling: ss 200f: saffscan_x1/pex ss 200f setup_r: start state: Q 0.0430 V after 7.5 ns of CLK high, run 14.9 ns; ss 200f: saffscan_x1/pex ss 200f setup rise off 1800.0 ps: Q not settled at the end (2.7985 V -> 2.8365 V); this and the next points of the search run with 2x settling time; ss 200f: saffscan_x1/pex ss 200f setup fall off 300.0 ps: Q not settled at the end (0.1117 V -> 0.0815 V); this and the next points of the search run with 2x settling time; ss 200f: saffsym_x1/pex ss 200f setup_f: start state: Q 2.9501 V after 7.5 ns of CLK high, run 14.9 ns; tt 200f: saffscan_x1/pex tt 200f setup_r: start state: Q 0.0620 V after 5.0 ns of CLK high, run 9.9 ns; tt 200f: saffscan_x1/pex tt 200f setup rise off 1800.0 ps: Q not settled at the end (2.9635 V -> 3.0468 V); this and the next points of the search run with 2x settling time; tt 200f: saffscan_x1/pex tt 200f setup fall off 250.0 ps: Q not settled at the end (0.0952 V -> 0.0593 V); this and the next points of the search run with 2x settling time; ss 200f: saffscan_x1/pex ss 200f hold_f: start state: Q 0.0430 V after 7.5 ns of CLK high, run 14.9 ns; ss 200f: saffscan_x1/pex ss 200f hold fall off 1800.0 ps: Q not settled at the end (2.7985 V -> 2.8365 V); this and the next points of the search run with 2x settling time; tt 200f: saffsym_x1/pex tt 200f setup rise off 0.0 ps: Q not settled at the end (3.1049 V -> 3.1389 V); this and the next points of the search run with 2x settling time; ss 200f: dfftg_x1/pex ss 200f setup_f: start state: Q 2.8906 V after 7.5 ns of CLK high, run 14.9 ns; ss 200f: saffnand_x1/pex ss 200f setup fall off 1800.0 ps: Q not settled at the end (0.1625 V -> 0.0989 V); this and the next points of the search run with 2x settling time; ss 200f: saffsym_x1/pex ss 200f hold_r: start state: Q 2.9501 V after 7.5 ns of CLK high, run 14.9 ns; tt 200f: saffscan_x1/pex tt 200f hold_f: start state: Q 0.0620 V after 5.0 ns of CLK high, run 9.9 ns; tt 200f: saffscan_x1/pex tt 200f hold fall off 1800.0 ps: Q not settled at the end (2.9635 V -> 3.0468 V); this and the next points of the search run with 2x settling time; tt 200f: saffscan_x1/pex tt 200f hold rise off 0.0 ps: Q not settled at the end (0.0981 V -> 0.0611 V); this and the next points of the search run with 2x settling time; ss inv2: saffscan_x1/pex ss inv2 setup_r: start state: Q 1.3632 V after 1.1 ns of CLK high, run 2.3 ns; ss inv2: saffscan_x1/pex ss inv2 setup rise off 300.0 ps: Q not settled at the end (0.7164 V -> 0.0467 V); this and the next points of the search run with 2x settling time; ss inv2: saffscan_x1/pex ss inv2 setup fall off 300.0 ps: Q not settled at the end (2.1177 V -> 2.8647 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f setup rise off 1800.0 ps: Q not settled at the end (3.2212 V -> 3.2690 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f setup_f: start state: Q 3.0940 V after 5.0 ns of CLK high, run 9.9 ns; tt 200f: saffnand_x1/pex tt 200f setup fall off 1800.0 ps: Q not settled at the end (0.2542 V -> 0.1234 V); this and the next points of the search run with 2x settling time; tt inv2: saffscan_x1/pex tt inv2 setup_r: start state: Q 0.4925 V after 1.0 ns of CLK high, run 1.9 ns; tt inv2: saffscan_x1/pex tt inv2 setup rise off 200.0 ps: Q not settled at the end (2.6421 V -> 3.2906 V); this and the next points of the search run with 2x settling time; tt 200f: saffsym_x1/pex tt 200f hold fall off 300.0 ps: Q not settled at the end (3.0931 V -> 3.1291 V); this and the next points of the search run with 2x settling time; ss inv2: saffsym_x1/pex ss inv2 setup_f: start state: Q 2.6401 V after 1.1 ns of CLK high, run 2.3 ns; ss 200f: dfftg_x1/pex ss 200f hold_r: start state: Q 2.8906 V after 7.5 ns of CLK high, run 14.9 ns; ss 200f: saffnand_x1/pex ss 200f hold rise off 1800.0 ps: Q not settled at the end (0.1625 V -> 0.0989 V); this and the next points of the search run with 2x settling time; tt inv2: saffsym_x1/pex tt inv2 setup_r: start state: Q 0.1910 V after 1.0 ns of CLK high, run 1.9 ns; ss inv2: saffscan_x1/pex ss inv2 hold_f: start state: Q 1.3632 V after 1.1 ns of CLK high, run 2.3 ns; ss inv2: saffscan_x1/pex ss inv2 hold fall off -225.0 ps: Q not settled at the end (2.8091 V -> 2.9853 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f hold fall off 1800.0 ps: Q not settled at the end (3.2212 V -> 3.2690 V); this and the next points of the search run with 2x settling time; tt 200f: dfftg_x1/pex tt 200f hold_r: start state: Q 3.0940 V after 5.0 ns of CLK high, run 9.9 ns; ss inv2: dfftg_x1/pex ss inv2 setup_f: start state: Q 2.4629 V after 1.1 ns of CLK high, run 2.3 ns; tt 200f: saffnand_x1/pex tt 200f hold rise off 1800.0 ps: Q not settled at the end (0.2542 V -> 0.1234 V); this and the next points of the search run with 2x settling time; ss inv2: saffnand_x1/pex ss inv2 setup_f: start state: Q 2.9174 V after 1.1 ns of CLK high, run 2.3 ns; ss inv2: saffnand_x1/pex ss inv2 setup fall off 1800.0 ps: Q not settled at the end (0.0377 V -> 0.0003 V); this and the next points of the search run with 2x settling time; tt inv2: saffscan_x1/pex tt inv2 hold_f: start state: Q 0.4925 V after 1.0 ns of CLK high, run 1.9 ns; tt inv2: dfftg_x1/pex tt inv2 setup_f: start state: Q 3.2353 V after 1.0 ns of CLK high, run 1.9 ns; tt inv2: saffnand_x1/pex tt inv2 setup fall off 1800.0 ps: Q not settled at the end (0.0377 V -> -0.0000 V); this and the next points of the search run with 2x settling time; ss inv2: saffsym_x1/pex ss inv2 hold_r: start state: Q 2.6401 V after 1.1 ns of CLK high, run 2.3 ns; tt inv2: saffsym_x1/pex tt inv2 hold_f: start state: Q 0.1910 V after 1.0 ns of CLK high, run 1.9 ns; ss inv2: dfftg_x1/pex ss inv2 hold_r: start state: Q 2.4629 V after 1.1 ns of CLK high, run 2.3 ns; ss inv2: saffnand_x1/pex ss inv2 hold_r: start state: Q 2.9174 V after 1.1 ns of CLK high, run 2.3 ns; ss inv2: saffnand_x1/pex ss inv2 hold rise off 1800.0 ps: Q not settled at the end (0.0377 V -> 0.0003 V); this and the next points of the search run with 2x settling time; tt inv2: dfftg_x1/pex tt inv2 hold_r: start state: Q 3.2353 V after 1.0 ns of CLK high, run 1.9 ns; tt inv2: saffnand_x1/pex tt inv2 hold rise off 1800.0 ps: Q not settled at the end (0.0377 V -> -0.0000 V); this and the next points of the search run with 2x settling time.

| flip-flop | netlist | width (sites) | corner | load Q | clk-Q rise (ps) | clk-Q fall (ps) | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | D-Q min rise (ps) | D-Q min fall (ps) | E a=0 (fJ) | E a=0.5 (fJ) | E a=1 (fJ) | C CLK (fF) | C D (fF) | leakage (nW, states held) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vtr_hv__saffnand_x1 | extracted (Magic R+C) | 34 | tt | 200 fF | 1973 | 2804 | -43 | -34 | 94 | 113 | 2021 | 2916 | 313.5 | 977.9 | 1642.0 | 13.27 | 6.44 | 0.026 (8/8) |
| vtr_hv__saffnand_x1 | extracted (Magic R+C) | 34 | tt | 2 x vtr_hv__inv_x1 | 445 | 755 | 6 | 36 | 143 | 264 | 492 | 867 | 313.5 | 437.3 | 560.9 | 13.27 | 6.44 | 0.026 (8/8) |
| vtr_hv__saffnand_x1 | extracted (Magic R+C) | 34 | ss | 200 fF | 2672 | 4078 | -62 | -67 | 128 | 172 | 2731 | 4218 | 257.4 | 800.9 | 1343.3 | 13.15 | 6.38 | 0.341 (8/8) |
| vtr_hv__saffnand_x1 | extracted (Magic R+C) | 34 | ss | 2 x vtr_hv__inv_x1 | 632 | 1077 | -2 | 33 | 206 | 369 | 690 | 1217 | 257.4 | 357.5 | 457.6 | 13.15 | 6.38 | 0.341 (8/8) |
| vtr_hv__dfftg_x1 | extracted (Magic R+C) | 27 | tt | 200 fF | 2185 | 2035 | 93 | 62 | -74 | -4 | 2383 | 2187 | 288.0 | 955.5 | 1622.7 | 3.96 | 3.92 | 0.052 (8/8) |
| vtr_hv__dfftg_x1 | extracted (Magic R+C) | 27 | tt | 2 x vtr_hv__inv_x1 | 670 | 718 | 129 | 90 | -69 | 34 | 866 | 869 | 288.0 | 430.5 | 573.0 | 3.96 | 3.92 | 0.052 (8/8) |
| vtr_hv__dfftg_x1 | extracted (Magic R+C) | 27 | ss | 200 fF | 2965 | 2814 | 145 | 90 | -115 | -2 | 3263 | 3042 | 236.9 | 787.6 | 1335.4 | 3.91 | 3.87 | 0.581 (8/8) |
| vtr_hv__dfftg_x1 | extracted (Magic R+C) | 27 | ss | 2 x vtr_hv__inv_x1 | 943 | 1014 | 203 | 137 | -108 | 49 | 1240 | 1243 | 236.9 | 353.3 | 469.8 | 3.91 | 3.87 | 0.581 (8/8) |
| vtr_hv__saffsym_x1 | extracted (Magic R+C) | 47 | tt | 200 fF | 1851 | 1656 | -46 | -27 | 157 | 181 | 1901 | 1763 | 449.6 | 1105.9 | 1754.1 | 13.26 | 6.44 | 0.043 (8/8) |
| vtr_hv__saffsym_x1 | extracted (Magic R+C) | 47 | tt | 2 x vtr_hv__inv_x1 | 559 | 716 | 1 | 35 | 219 | 341 | 609 | 822 | 449.6 | 581.3 | 712.8 | 13.26 | 6.44 | 0.043 (8/8) |
| vtr_hv__saffsym_x1 | extracted (Magic R+C) | 47 | ss | 200 fF | 2569 | 2347 | -61 | -53 | 229 | 280 | 2632 | 2483 | 365.3 | 906.3 | 1412.2 | 13.14 | 6.38 | 0.543 (8/8) |
| vtr_hv__saffsym_x1 | extracted (Magic R+C) | 47 | ss | 2 x vtr_hv__inv_x1 | 803 | 1028 | -7 | 33 | 323 | 479 | 864 | 1164 | 365.2 | 472.1 | 579.0 | 13.14 | 6.38 | 0.543 (8/8) |
| vtr_hv__saffscan_x1 | extracted (Magic R+C) | 64 | tt | 200 fF | 2274 | 1965 | 291 | 251 | 13 | -143 | 2758 | 2342 | 449.1 | 1142.4 | 1819.8 | 14.02 | 3.73 | 0.067 (8/8) |
| vtr_hv__saffscan_x1 | extracted (Magic R+C) | 64 | tt | 2 x vtr_hv__inv_x1 | 692 | 711 | 415 | 305 | 85 | -43 | 1173 | 1087 | 449.1 | 618.2 | 787.0 | 14.02 | 3.73 | 0.067 (8/8) |
| vtr_hv__saffscan_x1 | extracted (Magic R+C) | 64 | ss | 200 fF | 3148 | 2832 | 464 | 349 | 20 | -157 | 3885 | 3364 | 366.0 | 938.0 | 1442.9 | 13.90 | 3.68 | 0.761 (8/8) |
| vtr_hv__saffscan_x1 | extracted (Magic R+C) | 64 | ss | 2 x vtr_hv__inv_x1 | 991 | 1034 | 639 | 425 | 117 | -25 | 1724 | 1563 | 365.9 | 504.8 | 643.1 | 13.90 | 3.68 | 0.761 (8/8) |

## vtr_hv next to vtr_hd (same cells, same bench)

Each cell: `hv / hd`; hv figures from this run, hd figures from the table of `reports/flipflops.md` (run of 2026-12-17) (extracted netlists, hd tt = 1.80 V 25 C, ss = 1.60 V 100 C, loads 200 fF or two vtr_hd__inv_x1). Widths in each template's own sites (hv 0.48 um, hd 0.46 um). '-' where the hd report has no row.

| cell | corner | load | width | c2q r | c2q f | setup r | setup f | hold r | hold f | DQ r | DQ f | E0 (fJ) | E0.5 (fJ) | E1 (fJ) | C CLK (fF) | C D (fF) | leak (nW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| saffnand_x1 | tt | 200 fF | 34 / 23 | 1973 / 1910 | 2804 / 1514 | -43 / -26 | -34 / -31 | 94 / 40 | 113 / 61 | 2021 / 1935 | 2916 / 1608 | 313.5 / 60.4 | 977.9 / 241.2 | 1642.0 / 422.0 | 13.27 / 8.66 | 6.44 / 4.00 | 0.026 (8/8) / 0.011 (8/8) |
| saffnand_x1 | tt | 2 x inv_x1 | 34 / 23 | 445 / 228 | 755 / 377 | 6 / 1 | 36 / 71 | 143 / 60 | 264 / 161 | 492 / 250 | 867 / 471 | 313.5 / 60.4 | 437.3 / 82.4 | 560.9 / 104.4 | 13.27 / 8.66 | 6.44 / 4.00 | 0.026 (8/8) / 0.011 (8/8) |
| saffnand_x1 | ss | 200 fF | 34 / 23 | 2672 / 2623 | 4078 / 2432 | -62 / -33 | -67 / -58 | 128 / 57 | 172 / 99 | 2731 / 2657 | 4218 / 2564 | 257.4 / 47.5 | 800.9 / 190.4 | 1343.3 / 332.7 | 13.15 / 8.53 | 6.38 / 3.95 | 0.341 (8/8) / 0.024 (8/8) |
| saffnand_x1 | ss | 2 x inv_x1 | 34 / 23 | 632 / 346 | 1077 / 593 | -2 / -1 | 33 / 75 | 206 / 92 | 369 / 243 | 690 / 378 | 1217 / 722 | 257.4 / 47.6 | 357.5 / 65.0 | 457.6 / 82.3 | 13.15 / 8.53 | 6.38 / 3.95 | 0.341 (8/8) / 0.024 (8/8) |
| dfftg_x1 | tt | 200 fF | 27 / 22 | 2185 / 2079 | 2035 / 1156 | 93 / 62 | 62 / 81 | -74 / -52 | -4 / -53 | 2383 / 2217 | 2187 / 1292 | 288.0 / 59.3 | 955.5 / 244.4 | 1622.7 / 429.4 | 3.96 / 2.11 | 3.92 / 2.16 | 0.052 (8/8) / 0.020 (8/8) |
| dfftg_x1 | tt | 2 x inv_x1 | 27 / 22 | 670 / 399 | 718 / 437 | 129 / 97 | 90 / 96 | -69 / -50 | 34 / -19 | 866 / 535 | 869 / 573 | 288.0 / 59.3 | 430.5 / 85.4 | 573.0 / 111.6 | 3.96 / 2.11 | 3.92 / 2.16 | 0.052 (8/8) / 0.020 (8/8) |
| dfftg_x1 | ss | 200 fF | 27 / 22 | 2965 / 2926 | 2814 / 1754 | 145 / 112 | 90 / 131 | -115 / -91 | -2 / -70 | 3263 / 3154 | 3042 / 1982 | 236.9 / 47.2 | 787.6 / 193.8 | 1335.4 / 339.4 | 3.91 / 2.07 | 3.87 / 2.12 | 0.581 (8/8) / 0.033 (8/8) |
| dfftg_x1 | ss | 2 x inv_x1 | 27 / 22 | 943 / 644 | 1014 / 688 | 203 / 160 | 137 / 163 | -108 / -85 | 49 / -8 | 1240 / 868 | 1243 / 916 | 236.9 / 47.2 | 353.3 / 68.1 | 469.8 / 89.0 | 3.91 / 2.07 | 3.87 / 2.12 | 0.581 (8/8) / 0.033 (8/8) |
| saffsym_x1 | tt | 200 fF | 47 / 33 | 1851 / 1675 | 1656 / 887 | -46 / -30 | -27 / -0 | 157 / 62 | 181 / 94 | 1901 / 1703 | 1763 / 976 | 449.6 / 83.8 | 1105.9 / 266.5 | 1754.1 / 447.0 | 13.26 / 8.65 | 6.44 / 4.00 | 0.043 (8/8) / 0.015 (8/8) |
| saffsym_x1 | tt | 2 x inv_x1 | 47 / 33 | 559 / 283 | 716 / 368 | 1 / -1 | 35 / 59 | 219 / 89 | 341 / 208 | 609 / 310 | 822 / 457 | 449.6 / 83.7 | 581.3 / 107.6 | 712.8 / 131.4 | 13.26 / 8.65 | 6.44 / 4.00 | 0.043 (8/8) / 0.015 (8/8) |
| saffsym_x1 | ss | 200 fF | 47 / 33 | 2569 / 2409 | 2347 / 1415 | -61 / -36 | -53 / -12 | 229 / 99 | 280 / 136 | 2632 / 2451 | 2483 / 1541 | 365.3 / 65.7 | 906.3 / 210.1 | 1412.2 / 344.4 | 13.14 / 8.53 | 6.38 / 3.95 | 0.543 (8/8) / 0.038 (8/8) |
| saffsym_x1 | ss | 2 x inv_x1 | 47 / 33 | 803 / 441 | 1028 / 605 | -7 / -2 | 33 / 68 | 323 / 150 | 479 / 320 | 864 / 482 | 1164 / 731 | 365.2 / 65.7 | 472.1 / 84.5 | 579.0 / 103.3 | 13.14 / 8.53 | 6.38 / 3.95 | 0.543 (8/8) / 0.038 (8/8) |
| saffscan_x1 | tt | 200 fF | 64 / 49 | 2274 / 2115 | 1965 / 1115 | 291 / 84 | 251 / 223 | 13 / 46 | -143 / -192 | 2758 / 2366 | 2342 / 1410 | 449.1 / 86.2 | 1142.4 / 278.6 | 1819.8 / 467.0 | 14.02 / 9.40 | 3.73 / 2.01 | 0.067 (8/8) / 0.020 (8/8) |
| saffscan_x1 | tt | 2 x inv_x1 | 64 / 49 | 692 / 387 | 711 / 374 | 415 / 213 | 305 / 270 | 85 / 74 | -43 / -122 | 1173 / 637 | 1087 / 669 | 449.1 / 86.2 | 618.2 / 119.8 | 787.0 / 153.4 | 14.02 / 9.40 | 3.73 / 2.01 | 0.067 (8/8) / 0.020 (8/8) |
| saffscan_x1 | ss | 200 fF | 64 / 49 | 3148 / 3071 | 2832 / 1841 | 464 / 177 | 349 / 335 | 20 / 85 | -157 / -277 | 3885 / 3517 | 3364 / 2282 | 366.0 / 67.9 | 938.0 / 220.1 | 1442.9 / 356.0 | 13.90 / 9.27 | 3.68 / 1.97 | 0.761 (8/8) / 0.053 (8/8) |
| saffscan_x1 | ss | 2 x inv_x1 | 64 / 49 | 991 / 600 | 1034 / 618 | 639 / 387 | 425 / 388 | 117 / 126 | -25 / -141 | 1724 / 1045 | 1563 / 1059 | 365.9 / 67.9 | 504.8 / 94.7 | 643.1 / 121.4 | 13.90 / 9.27 | 3.68 / 1.97 | 0.761 (8/8) / 0.053 (8/8) |

D-to-Q curves: `reports/flipflops_hv_dq.csv` (grid points with capture); plots made at build time in `build/ffbench/hv/flipflops_dq_<corner>_<load>.svg` (not committed).

## Notes (not written by the bench: a run of it writes the file anew with only the part above)

- Extraction order: the bench simulates the extracted netlists as Magic writes them (unlike
  char/vchar.py it does not sort them).  Two extractions that wrote the elements in another order
  gave the same table figures; 18 points of the D-to-Q curves (reports/flipflops_hv_dq.csv; saffscan_x1
  and saffsym_x1) moved by at most 0.3 ps of 3300 to 4400 ps.  The run above shared the machine with a
  characterization.
- Hold columns: named by the constrained D edge, as Liberty and the kit's dfxtp_1 do (see Definitions).
  The bench puts the hold figures of an hd report beside ours only when that report uses the same naming
  (its Definitions sentence); otherwise it prints n/a.
- hv needs full precision in the source times that `alter` gives ngspice: with 6 digits the end of the CLK ramp
  and the end of a D ramp that starts with it (offset 0) came out as two breakpoints 3 fs apart, and every hv deck
  stopped there with "timestep too small" (also at 5 ps and 1 ps maximum step). `--template hv` gives the times
  with 15 digits; hd keeps 6 digits, so its figures stay those of reports/flipflops.md.
- The hv start states and settling windows are those of hd (the bench's own check, Q within 1% of VDD of its
  rail and moving less than 1% of VDD over the last ns, doubles them where needed, listed under Settling above);
  every point settled with at most 2x.
