#!/usr/bin/env python3
"""Assemble one library LEF from Magic's per-cell LEFs and check its content.
usage: lef_lib.py OUT.lef SITE CELL.lef ...
Each MACRO must have CLASS, SITE (= SITE), SYMMETRY, SIZE, and every PIN a
DIRECTION and a USE; signal input pins an ANTENNAGATEAREA, signal output pins
an ANTENNADIFFAREA.  Exit 1 (and no output file) when something is missing."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "char"))
import template  # noqa: E402  (templates/<T>.tcl values, char/template.py)


def macro_text(path):
    txt = open(path).read()
    m = re.search(r"^MACRO .*?^END (\S+)\s*$", txt, re.S | re.M)
    if not m:
        raise SystemExit("lef_lib: no MACRO in %s" % path)
    return m.group(0)


def check(mac, site):
    errs = []
    name = mac.split()[1]
    for key in ("CLASS", "SYMMETRY", "SIZE", "FOREIGN"):
        if not re.search(r"^\s*%s " % key, mac, re.M):
            errs.append("no %s" % key)
    if not re.search(r"^\s*SITE %s ;" % re.escape(site), mac, re.M):
        errs.append("SITE is not %s" % site)
    for pm in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", mac, re.S | re.M):
        p, body = pm.group(1), pm.group(2)
        d = re.search(r"DIRECTION (\w+)", body)
        u = re.search(r"USE (\w+)", body)
        if not d or not u:
            errs.append("pin %s without DIRECTION/USE" % p)
            continue
        if u.group(1) == "SIGNAL" and d.group(1) == "INPUT" and "ANTENNAGATEAREA" not in body:
            errs.append("input %s without ANTENNAGATEAREA" % p)
        if u.group(1) == "SIGNAL" and d.group(1) == "OUTPUT" and "ANTENNADIFFAREA" not in body:
            errs.append("output %s without ANTENNADIFFAREA" % p)
    return ["%s: %s" % (name, e) for e in errs]


def kit_defines(site):
    import glob
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("lef_lib: PDK_ROOT is not set (the folder that holds the sky130A kit)")
    for f in glob.glob(os.path.join(pdk, "sky130A", "libs.ref", "*", "techlef", "*.tlef")):
        if re.search(r"^SITE %s\s*$" % re.escape(site), open(f).read(), re.M):
            return True
    return False


def site_size(T):
    """(width, height) in um from templates/T.tcl (site_w, height in nm)."""
    return template.value(T, "site_w") / 1000.0, template.value(T, "height") / 1000.0


def main():
    out, site, lefs = sys.argv[1], sys.argv[2], sys.argv[3:]
    macs = [macro_text(p) for p in lefs]
    errs = [e for m in macs for e in check(m, site)]
    if errs:
        print("lef_lib: " + "\n".join(errs), file=sys.stderr)
        return 1
    head = ["VERSION 5.7 ;", "NOWIREEXTENSIONATPIN ON ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
            "# versatrack library %s: Magic's cell LEFs (lef write), assembled by vgen/lef_lib.py;" % os.path.basename(out)[:-4]]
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
    print("lef_lib %s: %d macros" % (out, len(macs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
