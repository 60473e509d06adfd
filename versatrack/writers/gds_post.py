#!/usr/bin/env python3
"""GDS post-step of the retargeter:
  1. implants drawn to the cell edge, as the template asks (Magic can only
     grow NSDM/PSDM/HVTP around devices, which leaves slivers between
     abutted cells; the kit draws them edge to edge), from the list the
     retargeter wrote (layer datatype x1 y1 x2 y2 in nm, one per line);
  2. fixed dates, so that two builds give identical files.
usage: python3 -m versatrack.writers.gds_post CELL.gds IMPLANTS.txt"""
import os, sys
from versatrack.io import gds as gdsio

gds, impl = sys.argv[1], sys.argv[2]
data = open(gds, "rb").read()
name = os.path.basename(gds)[:-4]
scale = 1e-9 / gdsio.db_unit_m(data)          # nm -> database units
extra = b""
for line in open(impl):
    f = line.split()
    if len(f) != 6:
        continue
    layer, dt = int(f[0]), int(f[1])
    x1, y1, x2, y2 = (int(round(int(v) * scale)) for v in f[2:])
    extra += gdsio.boundary(layer, dt, x1, y1, x2, y2)
if extra:
    data = gdsio.add_to_structure(data, name, extra)
open(gds, "wb").write(gdsio.fix_dates(data))
