"""The views: Liberty, LEF, Verilog, CDL/SPICE, datasheets, widths, GDS post-steps, the proof block."""
