"""One reader per format (Liberty and its boolean expressions, SPICE netlists (spice), the cells'
Verilog models (verilog), LEF (lef), GDS (gds), the template data exported by the retargeter)."""
