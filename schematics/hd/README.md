# vtr_hd schematics (written from the circuit, not extracted; template hd 2.72 um)

Devices: sky130_fd_pr__nfet_01v8 / sky130_fd_pr__pfet_01v8_hvt, W/L in um without unit (models use scale=1u), L 0.15 unless noted.
Port order: inputs, VGND, VNB, VPB, VPWR, outputs. nfet bulk VNB, pfet bulk VPB.

- inv_x1: n 0.65 / p 1.0 -- kit-like 1x drive; p about 1.5x n to roughly balance rise and fall (hole mobility, hvt).
- inv_x4: 4 x (n 0.65 / p 1.0) in parallel -- four 1x fingers, 4x drive, same P/N ratio.
- buf_x2: stage 1 n 0.65 / p 1.0, stage 2 two fingers of n 0.65 / p 1.0: one diffusion island shares its width between the stages (a narrower first stage would need a diffusion break and a site more).
- xor2_x1: NOR2(A,B)=n1 then AOI21 X=!((A&B)|n1); all n 0.65 / p 1.0 -- uniform 1x sizing, series stacks not upsized (x1 cell, area first).
- tiehi: two diode-connected nfets 0.42 hold n1 near VGND; two pfets 1.0 (gate n1) hold HI within 5% of VPWR under a 100 kohm load (one 1.0 pfet alone reached 1.708 V of 1.71 V needed).
- tielo: diode-connected pfet 0.65 holds n1 near VPWR; nfet 0.65 (gate n1) holds LO -- the wider nfet keeps LO within 5% of VGND under 100 kohm on the 3.3 V template too.
- decap4: n 0.42 x L 0.6 (gate VPWR, s/d VGND) and p 0.65 x L 0.6 (gate VGND, s/d VPWR) -- gate-oxide capacitor, the longest L that fits 4 sites like the kit decap_4; L is set only in vtr_hd__decap4.cdl. Expected Cox*A = (0.42*8.32 + 0.65*8.16)*0.6 fF = 5.28 fF.
- tap: ports VGND VPWR, no devices (layout ties VPB to VPWR, VNB to VGND).
- fill1, fill2, fill4: ports VGND VNB VPB VPWR, no devices.
- saffnand_x1 (classic SAFF, Fig 16.5.1; 21 devices): D inverter n 0.42 / p 0.65 (drives one 0.65 gate). Sense amplifier: precharge and cross-coupled pfets 0.42 (they only restore/hold the undischarged side; small keeps sn/rn light), cross-coupled nfets 0.42 (they only have to tip and hold the sensed state; the discharge current flows through the input pair), input nfets 0.65, leaker 0.42 (gate VPWR, always on: keeps the discharged side static if D changes while CLK is high, must stay weaker than the input pair), clocked tail two fingers of 0.65 (it carries the whole discharge current; 1.3 um without exceeding the 0.65 n width). NAND S-R latch drives Q/Q_N directly: n 0.65 (series pairs) / p 1.0, the xor2_x1 sizing. Widths used: n {0.42, 0.65}, p {0.42, 0.65, 1.0}.
- saffsym_x1 (modified SAFF, Fig 16.5.2; 29 devices): same D inverter and sense amplifier as saffnand_x1 (cross-coupled nfets MN1/MN2 0.42, as drawn there). Outer drivers MP5/MP6 p 1.0 (gates sn/rn) and MN7/MN8 n 0.65 (gates r/s), the inv_x1 drive; keepers MP7-MP10 and MN9-MN12 all 0.42 (minimum: they are off whenever their opposing driver is on, so they only hold state). s = !sn and r = !rn come from two inverters n 0.42 / p 0.65 (our reconstruction: the nfet drivers need active-high set/reset).
- saffscan_x1 (single-ended SAFF with scan mux and asynchronous reset, Fig 16.5.3 reconstructed; 47 devices): sizes follow what the layout draws (cells/saffscan_x1.tcl, 49 sites): every CMOS island there is n 0.42 / p 0.65, because its gate contacts sit on the rows gn/gp (or t3) between the halves, which n 0.65 / p 1.0 would close. So: the complex gate dmb = !(RESET_B & (SCE ? SCD : D)) n 0.42 (three-high stack; it only drives dm's inverter and one 0.65 input gate) / p 0.65; dm = !dmb, SCE, RESET_B, s and r inverters n 0.42 / p 0.65. Sense amplifier as saffnand_x1 (input pair and two-finger tail n 0.65, cross-coupled nfets 0.42, precharge and cross-coupled pfets 0.42) with MN5R 0.42 in series with the leaker MN5 0.42 (without it the leaker path holds sn low against MPR0 when reset comes while CLK is high). Output stage: drivers n 0.42 (MN7/MN8) / p 0.65 (MP5/MP6), keepers n 0.42 / p 0.65 (common-gate columns with the drivers' pfets), so the drive is below inv_x1 (n 0.42 / p 0.65 instead of 0.65 / 1.0). Reset devices: MNR1 n 0.42 (Q pull-down), MPR0 p 0.65 (sn pull-up), MPR1 p 0.65 (Q_N pull-up); the keepers are not cut during reset: MNR1 n 0.42 beats the two series pfets 0.65 on Q, MPR1 p 0.65 the two series nfets 0.42 on Q_N, then each keeper is off (its Q or Q_N gate has switched); series cut-off devices were tried and removed (their floating stack nodes went 0.26 V beyond the rails and stopped ngspice).
- dfftg_x1 (static TG master-slave, positive edge; 24 devices, the kit dfxtp_1 count): clock inverters, D input inverter and forward latch inverters n 0.42 / p 0.65; feedback inverters and all four transmission gates n 0.42 / p 0.42 (feedback must be overdriven by the forward path through a TG); output inverter n 0.65 / p 1.0 (inv_x1 drive).
- pufsa_x1 (identity bit; 23 devices): the sense amplifier of saffnand_x1 as drawn there (the same fragment, cells/frag/senseamp.tcl: precharge and cross-coupled pfets 0.42, cross-coupled nfets 0.42, input pair and two-finger tail n 0.65, leaker 0.42) with both input gates on VPWR, so that a rising CLK resolves sn/rn by mismatch alone. The latch must not remember: the NAND S-R latch of saffnand_x1 sitting on sn/rn loads the side that must flip it with a conducting stack and its Miller kick, which moves the decision point with the stored bit (toolchain facts: by hundreds of mV, far beyond the mismatch). So sn and rn drive only two inverters (s = !sn, r = !rn, n 0.42 / p 0.65, the saffscan_x1 island): their gates hold the same charge whatever bit is stored, because s and r are both 0 while CLK is low. s and r set and reset a NOR S-R latch (Q = !(r | Q_N), Q_N = !(Q | s)), n 0.65 / p 1.0 (series pfets not upsized, the xor2_x1 sizing), which drives Q and Q_N. Sizes of the amplifier are those of the SAFFs, not tuned to the offset: the bench measures the input-referred offset (versatrack/signoff/pufsim.py) and the first Monte Carlo estimate is in reports/pufsa_offset_mc.md; the inputs at VPWR with the leaker joining x and y make the input pair a weak lever, so offsets referred to its gate are hundreds of mV.
