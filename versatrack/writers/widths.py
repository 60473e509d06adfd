#!/usr/bin/env python3
"""Width report: uncompacted and compacted sites of every cell beside its
nearest kit cell (width read from the kit's LEF at build time).
usage: python3 -m versatrack.writers.widths T CELL...   -> CSV on stdout; exit 1 if a compacted cell is
wider than its uncompacted placement."""
import os, sys

from versatrack.io import template  # noqa: E402  (templates/<T>.tcl values: the site width)
from versatrack.io import lef  # noqa: E402  (the kit LEF's macro sizes)

KITLEF = {"hd": "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"}
# the kit cell library of each template, where one is installed on this machine; a template
# without one (hv: no 3.3 V cell library is installed) gets empty kit columns, not figures
# read from elsewhere
KITLIB = {"hd": "sky130_fd_sc_hd"}


def kit_sizes(t):
    macros = lef.read(os.path.join(os.environ["PDK_ROOT"], KITLEF[t])).macros
    return {n: m.size[0] for n, m in macros.items() if m.size}


def main():
    t, cells = sys.argv[1], sys.argv[2:]
    sizes = kit_sizes(t) if t in KITLEF else {}
    bad = 0
    print("cell,uncompacted_sites,compacted_sites,kit_cell,kit_sites")
    for c in cells:
        name, unc, comp, kit = open(f"build/{t}/width/{c}.txt").read().strip().split(",")
        full = f"{KITLIB[t]}__{kit}" if kit and t in KITLIB else ""
        ks = round(sizes[full] / (template.value(t, "site_w") / 1000.0)) if full in sizes else ""
        print(f"vtr_{t}__{c},{unc},{comp},{full},{ks}")
        if int(comp) > int(unc):
            print(f"widths: vtr_{t}__{c} compacted {comp} > uncompacted {unc}", file=sys.stderr)
            bad = 1
    return bad


if __name__ == "__main__":
    sys.exit(main())
