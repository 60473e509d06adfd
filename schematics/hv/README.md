# Schematics, template hv (vtr_hv, 3.3 V thick oxide)

The same circuits as `schematics/hd/` (same devices, nets and topology; see
that README for each cell's reasoning), with the hv template's sizes:
sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5, L 0.5 um (the decap's long
gates 2.0 um: four minimum lengths, as on hd), and the hv unit widths: a
relative width 1 is an nfet of 0.75 um and a pfet of 1.5 um (the pfet/nfet
ratio of 2 of the thick-oxide devices), 0.65 gives 0.485 um and 0.975 um.

pufsa_x1 (identity bit): the hd circuit and reasoning (schematics/hd/README.md) with the hv sizes: amplifier as saffnand_x1 here (pfets 0.63, cross-coupled nfets and leaker 0.48, input pair and tail 0.75), inverters n 0.48 / p 0.975, NOR latch n 0.75 / p 1.5.
