#!/usr/bin/env python3
"""Assemble one library LEF from Magic's per-cell LEFs and check its content.
usage: python3 -m versatrack.writers.lef_lib OUT.lef SITE GDSDIR CELL.lef ...
Each MACRO must have CLASS, SITE (= SITE), SYMMETRY, SIZE, and every PIN a
DIRECTION and a USE; signal input pins an ANTENNAGATEAREA, signal output pins
an ANTENNADIFFAREA.  Exit 1 (and no output file) when something is missing.
Each MACRO also gets the cell's own cuts (mcon, via, via2 of GDSDIR/<macro>.gds)
as OBS on those cut layers: Magic's LEF has routing layers only, and a router
that does not see a cell's cut drops its own via on the pin beside it (mcon.2,
ct.1 in the kit's deck; Magic: "can't abut or partially overlap")."""
import os
import re
import sys

from versatrack.io import template  # noqa: E402  (templates/<T>.tcl values, versatrack/io/template.py)
from versatrack.io import gds as gdsio  # noqa: E402  (the cell GDS's cuts)
from versatrack.io import lef  # noqa: E402  (the LEF reader: each macro's statements and pins)

# cut layers of the kit (GDS layer, datatype) and their LEF names in the kit's technology LEF
CUTS = [((67, 44), "mcon"), ((68, 44), "via"), ((69, 44), "via2")]


def cut_obs(gds):
    """OBS lines of the cell's cuts: one RECT per cut (um, 3 decimals), by layer."""
    if not os.path.isfile(gds):
        raise SystemExit("lef_lib: no cell GDS %s" % gds)
    g = gdsio.read(gds)
    u = g["unit_um"]
    out = []
    for (ln, dt), name in CUTS:
        boxes = sorted({(min(x for x, _ in xy), min(y for _, y in xy), max(x for x, _ in xy), max(y for _, y in xy))
                        for (l, d, xy) in g["shapes"] if (l, d) == (ln, dt)})
        if boxes:
            out.append("      LAYER %s ;" % name)
            out += ["        RECT %.3f %.3f %.3f %.3f ;" % tuple(v * u for v in b) for b in boxes]
    return out


def with_cuts(mac, lines):
    """The MACRO text with the cut lines added to its OBS (a new OBS when it has none)."""
    if not lines:
        return mac
    name = mac.split()[1]
    m = re.search(r"^(\s*)OBS\s*\n(.*?)^\s*END\s*$", mac, re.S | re.M)
    if m:
        at = m.end(2)
        return mac[:at] + "\n".join(lines) + "\n" + mac[at:]
    at = mac.rindex("END %s" % name)
    return mac[:at] + "  OBS\n" + "\n".join(lines) + "\n  END\n" + mac[at:]


def macro_text(path):
    txt = open(path).read()
    m = re.search(r"^MACRO .*?^END (\S+)\s*$", txt, re.S | re.M)
    if not m:
        raise SystemExit("lef_lib: no MACRO in %s" % path)
    return m.group(0)


def check(mac, site):
    """What one macro (its text) lacks, one line each: read by versatrack.io.lef."""
    errs = []
    (m,) = lef.parse(mac).macros.values()
    for key in ("CLASS", "SYMMETRY", "SIZE", "FOREIGN"):
        if key not in m.props:
            errs.append("no %s" % key)
    if m.site != site:
        errs.append("SITE is not %s" % site)
    for p in m.pins.values():
        d, u = p.direction, p.use
        if not d or not u:
            errs.append("pin %s without DIRECTION/USE" % p.name)
            continue
        if u == "SIGNAL" and d == "INPUT" and "ANTENNAGATEAREA" not in p.props:
            errs.append("input %s without ANTENNAGATEAREA" % p.name)
        if u == "SIGNAL" and d == "OUTPUT" and "ANTENNADIFFAREA" not in p.props:
            errs.append("output %s without ANTENNADIFFAREA" % p.name)
    return ["%s: %s" % (m.name, e) for e in errs]


def kit_defines(site):
    import glob
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("lef_lib: PDK_ROOT is not set (the folder that holds the sky130A kit)")
    return any(site in lef.read(f).sites
               for f in glob.glob(os.path.join(pdk, "sky130A", "libs.ref", "*", "techlef", "*.tlef")))


def site_size(T):
    """(width, height) in um from templates/T.tcl (site_w, height in nm)."""
    return template.value(T, "site_w") / 1000.0, template.value(T, "height") / 1000.0


def main():
    out, site, gdsdir, lefs = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    macs = [macro_text(p) for p in lefs]
    errs = [e for m in macs for e in check(m, site)]
    if errs:
        print("lef_lib: " + "\n".join(errs), file=sys.stderr)
        return 1
    ncut = 0
    for i, m in enumerate(macs):
        lines = cut_obs(os.path.join(gdsdir, m.split()[1] + ".gds"))
        ncut += sum(1 for x in lines if "RECT" in x)
        macs[i] = with_cuts(m, lines)
    head = ["VERSION 5.7 ;", "NOWIREEXTENSIONATPIN ON ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
            "# versatrack library %s: Magic's cell LEFs (lef write) and each cell's cuts as OBS," % os.path.basename(out)[:-4],
            "# assembled by vgen/lef_lib.py."]
    if kit_defines(site):
        head += ["# SITE %s is defined by the kit's technology LEF." % site, ""]
    else:
        # no installed technology LEF defines it (hv: no 3.3 V cell library is installed): define it here
        w, h = site_size(os.path.basename(out)[:-4].split("_", 1)[1])
        head += ["# SITE %s is defined here (no installed technology LEF defines it), size from templates/." % site, "",
                 "SITE %s" % site, "  SYMMETRY Y ;", "  CLASS CORE ;", "  SIZE %.3f BY %.3f ;" % (w, h),
                 "END %s" % site, ""]
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(head) + "\n" + "\n\n".join(macs) + "\n\nEND LIBRARY\n")
    os.replace(tmp, out)
    print("lef_lib %s: %d macros, %d cut obstructions" % (out, len(macs), ncut))
    return 0


if __name__ == "__main__":
    sys.exit(main())
