# pufsa_x1: an identity bit from the sense amplifier

The cell (source `cells/pufsa_x1.tcl`, schematics `schematics/<T>/vtr_<T>__pufsa_x1.cdl`,
model `models/pufsa_x1.v`) is the sense amplifier of the SAFFs (the fragment
`cells/frag/senseamp.tcl`, docs/format.md "Fragments") with both input gates on VPWR: while
CLK is low the sense nodes sn and rn are precharged; a rising CLK resolves them by device
mismatch alone. s = !sn and r = !rn (two inverters) set and reset a NOR S-R latch that holds
the bit while CLK is low. Q = 1 when sn falls. Pins CLK, Q, Q_N, VPWR, VGND, VPB, VNB.

## The latch does not remember

A NAND S-R latch sitting on sn/rn (saffnand_x1's) loads the side that must flip it with a
conducting stack and its Miller kick, so the decision point moves with the stored bit. Here
sn and rn drive only the two inverters, whose gates hold the same charge whatever bit is
stored (s = r = 0 while CLK is low). The bench measures the decision point with the latch
preset to 0 and to 1 (below); the planted copy with a NAND latch put back on the sense nodes
moves it by 194 mV (hd) and beyond the search's +-200 mV (hv), and fails (`tests/puf_check.sh`,
in the gate at bc86db2).

## Balanced sense nodes

The first drawing ran rn's met1 under the clock's met1 (rn 0.35 fF more coupling to CLK than
sn): its systematic offset was -345 mV (hd) and -927 mV (hv, 10 sigma), a cell that reads 1
almost always. Adding 0.35 fF between sn and CLK to that extracted netlist moved the
decision point to -78 mV; with 0.38 fF more on xn and 0.25 fF on sn to ground, to +3 mV. The
drawing now keeps both sense nodes off the clock: the clock reaches the precharge gates on t2
through the slot kc, rn runs on t4 (the fragment's parameter `rn_at` puts MN1's gate contact on
t5). Extracted (R+C), sum of the capacitances on each node (`build/<T>/pex`):

| | sn | rn | of which to CLK, sn / rn |
|---|---|---|---|
| hd | 2.710 fF | 2.744 fF | 0.511 / 0.401 fF |
| hv | 4.075 fF | 4.143 fF | 0.680 / 0.545 fF |

## The bench (versatrack/signoff/pufsim.py, in `make signoff` as sim_tt/sim_ss)

An input-referred offset is injected as a series voltage source on the gate of the sn side's
input device (found from the netlist's connections), the sign the bit must follow. What the
bench runs and its stated values are in the module's documentation and `templates/<T>.tcl`
`puf`. Figures of `python3 -m versatrack.signoff.funcsim --template T --cell pufsa_x1
--netlist build/T/pex/vtr_T__pufsa_x1.spice --corner C` at c3a59d3, the same in the gate at
bc86db2 (the layout of 6264cac):

| | hd tt | hd ss | hv tt | hv ss |
|---|---|---|---|---|
| decision point, latch preset 0 / 1 (mV) | +1.46 / +1.66 | +9.28 / +9.28 | -13.38 / -11.04 | -5.76 / -3.81 |
| shift with the stored bit (mV; limit 0.05 sigma: hd 15.8, hv 4.43) | 0.20 | 0.00 | 2.34 | 1.95 |
| smallest offset the sequence -a, +a, -a follows (mV) | 11.7 | 24.2 | 14.1 | 13.3 |
| test offset, 1.25 x it (mV) | 14.6 | 30.3 | 17.6 | 16.6 |
| clock-to-Q rise / fall, 5 fF (ps) | 911 / 498 | 1659 / 820 | 1374 / 956 | 2127 / 1360 |
| evaluate phase for full rail of Q and Q_N (ps, of 2500 / 4000) | 1185 | 2017 | 1725 | 2582 |

The smallest followed offset is larger than the decision point: the amplifier keeps a trace
of its last decision (about 10 mV at hd tt, 15 mV at hd ss), which the alternating sequence
meets at every edge and the preset search leaves out. The clock-to-Q rise is slow (Q rises only
after Q_N has fallen through the second NOR gate, whose pfets are in series).

## First offset-sigma estimate (python3 -m versatrack.char.pufmc, schematic, tt_mm)

32 seeded draws per template (seeds 1 and 2, 16 copies each), the flip point of each draw by
the same kind of injection: hd sigma 316.5 mV (95 % 254..421; a positive offset lowers the
other input's gate, because raising one above VPWR is a weak lever: that way 9 of the 32 draws
never flipped), hv sigma 88.6 mV (95 % 71..118); at ss 97.3 mV (hv), and on hd one of 32 draws
did not flip. The nominal schematic flips at -0.5 mV (hd) and +0.5 mV (hv). A previous
decision of 1 raises a draw's flip point by about 5 mV (hv) and 1 mV (hd). These sigmas are the
templates' `sigma_mv`. reports/pufsa_offset_mc.md has the runs, the draws and what they showed.
The systematic offsets of the drawn cells at tt are 0.005 sigma (hd, +1.6 mV) and 0.14 sigma
(hv, -12.2 mV); the latter is a row of the unmet list (limit 0.1 sigma).

## Planted faults (tests/puf_check.sh, in the gate for both templates)

Patched copies, each headed as a deliberate test fault: (a) the offset source on the other
input device's gate (Q follows the opposite sign); (b) the latch's devices removed; (c) an
evaluate phase 1 ps shorter than the shortest that passes (found with the bench from the
sign-off run's figure); (d) a NAND S-R latch on the sense nodes (the history test fails).

## Views: Liberty, Verilog, CDL, datasheet

`make views T=<T>` characterizes it like a flip-flop whose data pin is its offset's sign
(versatrack/char/cellinfo.py `puf_info`, versatrack/char/vchar.py `puf_netlist`): the
characterization netlist is the extracted cell with the gate of the sn side's input device
made a port, tied to VPWR through a source of +-char_mv (templates/<T>.tcl `puf`: hd 32 mV,
hv 80 mV) that an added port OFS sets; the benches drive OFS as a data pin. The views leave OFS
out. What the Liberty holds:
- CLK (`clock : true`): capacitance; internal power of its rise and fall when the edge keeps
  the bit, one group per stored bit (`when "Q"`, `when "!Q"`); minimum pulse widths high and
  low (10 % clock-to-Q degradation, as the flip-flops').
- Q and Q_N: no `function` and no `ff` group (the bit is no function of the pins; a tool reads
  the cell as a clocked startpoint: OpenSTA reports it as a rising edge-triggered flip-flop);
  `rising_edge` arcs from CLK (non_unate), max_capacitance; internal power as the flip-flops'
  (Q holds what a change of the bit adds to a whole clock cycle, Q_N its load's increment).
- Leakage per clock level and stored bit.
The clock is low for the sign-off's evaluate half period (`eval_half_ps`: hd 2.5 ns, hv 4 ns)
before each characterized edge, high for one window per table row: the amplifier keeps a
trace of its last decision through the precharge, so the delay of an opposite decision depends
on how long the clock was low (hd ss, 32 mV, Q_N fall: 1.41 ns after 1.5 ns of precharge,
1.20 ns after 12.5 ns). An instance with a smaller offset than char_mv resolves later. On hv
the characterization stopped at 20 and 40 mV: with CLK slews of 0.651 and 1.5 ns (tt) a
positive offset left Q at 0, so the decision point moves with the clock's slew by more than
40 mV; 80 mV (0.9 sigma) follows at every table slew. The Verilog model (`models/pufsa_x1.v`)
with its reg `offset_sign` is the view's function (`dut.func.offset_sign` in the library's
module); the specify block has the two clock arcs and the two `$width` checks. The CDL view is
the schematic.

## In the blocks (flow/README.md "Identity bits")

Four instances in each template's block (`versatrack/writers/gen_block.py` role `puf`), clocked
by the block clock: the Q of identity bit k goes through an xor2 of its own into the next state
of register bit 15 - 4k, and Q_N leaves on the port `id_n<k>`. OpenSTA takes the cell as a
rising edge-triggered register (it is a CTS sink, not dont_touch); its clock arcs start
reg-to-reg and port paths and its CLK minimum pulse widths are timed at tt and ss. LVS of the
block reads the CDL view. Its power in the block (`tests/flow_check.sh`): OpenSTA reads its
outputs at density 0 and duty 0 (the clock's `!Q` groups) and is compared with a simulation of
the extracted cell at the block's clock with the bit held, both signs of char_mv, the mean of
the two bits (`versatrack/checks/stapower.py pufpower`): hd tt 10.56 against 10.61 uW, hv tt
39.56 against 37.09 uW.

## Not built yet (rows of the unmet list)

Its width on hd, 26 sites against dfxtp_1's 16; the hv sense nodes' balance.
