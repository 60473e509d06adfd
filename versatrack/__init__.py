"""versatrack: the Python of the cell retargeter's library (characterization, views, checks).

Sub-packages by job: io (one reader per format, the template's data), sim (ngspice through its
library and in batch, the transient settings, the searches), char (the characterizer), writers
(Liberty, LEF, Verilog, CDL, datasheets, widths, GDS post-steps, the proof block's netlist),
checks (the independent checks: they import io and sim only, tests/package_check.sh), signoff
(functional simulation after extraction).  Run a module as `python3 -m versatrack.<sub>.<module>`
with the checkout on PYTHONPATH (the Makefile and the test scripts set it)."""
import os

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
