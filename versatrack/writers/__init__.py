"""The views: Liberty, LEF, Verilog, CDL/SPICE, datasheets, widths, GDS post-steps, the proof block."""
import os


def write_lines(path, lines):
    """PATH holds LINES joined by newlines, written beside it and moved in place: a view is
    complete or absent, never half written."""
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(lines))
    os.replace(path + ".tmp", path)
