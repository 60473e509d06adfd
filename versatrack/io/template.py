"""A template's data (templates/<T>.tcl) for the Python side, read from the retargeter's
export build/<T>/template.json (retarget/export.tcl: the template read by the retargeter's
own reader, with its corners and cells).  The export is made again where it is missing or
older than the template, a listed cell's source or the exporter.  A missing key is an error:
no script keeps a default or a copy of its own for template data.

  value(T, key)          a top-level number (site_w, height, seq_half_ps, ...)
  corners(T)             {name: {"section", "vdd", "temp", "vdd_mv", "temp_c", "views"}}
  view_corners(T)        the corner names the library's views are made at, in order
  corner(name)           (T, that corner) of the template that has a corner of that name
  cells(T)               [{"name", "kind", "kit", "desc", "class"}] in the views' order
usage (shell): python3 -m versatrack.io.template T KEY [DIVISOR]   prints the value (divided)
               python3 -m versatrack.io.template T --cells | --corners | --view-corners | --make
               python3 -m versatrack.io.template T --section tt    the views' corner of that section
               python3 -m versatrack.io.template T --vdd tt        its VDD (V)
               python3 -m versatrack.io.template T --kind physical the cells of one kind
               python3 -m versatrack.io.template T --field CELL class   one field of a cell
"""
import json
import os
import subprocess
import sys

from versatrack import REPO

TEMPLATES = ("hd", "hv")
_cache = {}


def _sources(T, data=None):
    srcs = [os.path.join(REPO, "templates", T + ".tcl"), os.path.join(REPO, "retarget", "export.tcl"),
            os.path.join(REPO, "retarget", "template.tcl")]
    for c in (data or {}).get("cells", []):
        srcs.append(os.path.join(REPO, "cells", c["name"] + ".tcl"))
    return srcs


def export_path(T):
    return os.path.join(REPO, "build", T, "template.json")


def load(T):
    """The export of template T (made again where it is stale)."""
    if T in _cache:
        return _cache[T]
    path = export_path(T)
    data = None
    if os.path.exists(path):
        data = json.load(open(path))
        t = os.path.getmtime(path)
        if any(os.path.getmtime(s) > t for s in _sources(T, data) if os.path.exists(s)):
            data = None
    if data is None:
        if not os.path.exists(os.path.join(REPO, "templates", T + ".tcl")):
            raise KeyError("no template %s (templates/%s.tcl)" % (T, T))
        r = subprocess.run(["tclsh", os.path.join(REPO, "retarget", "export.tcl"), T, path],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise RuntimeError("retarget/export.tcl %s: %s" % (T, (r.stderr or r.stdout).strip()))
        data = json.load(open(path))
    _cache[T] = data
    return data


def value(T, key):
    """The number that `key` has in templates/T.tcl."""
    d = load(T)
    if key not in d or isinstance(d[key], (dict, list)):
        raise KeyError("templates/%s.tcl has no value %s" % (T, key))
    return d[key]


def corners(T):
    return load(T)["corners"]


def puf(T):
    """The identity cells' bench values (templates/T.tcl `puf`), {name: number}."""
    d = load(T)
    if not isinstance(d.get("puf"), dict):
        raise KeyError("templates/%s.tcl has no puf values" % T)
    return d["puf"]


def view_corners(T):
    return [n for n, c in corners(T).items() if c["views"]]


def corner(name):
    """(T, corner data) of the template that has a corner named NAME."""
    for T in TEMPLATES:
        if name in corners(T):
            return T, corners(T)[name]
    raise KeyError("no template has a corner %s" % name)


def cells(T):
    return load(T)["cells"]


def parser(*required, optional=(), **kw):
    """An ArgumentParser with the options every script of a template takes: --template (hd)
    and --cells (default: the template's cells, in order; `parse` fills it), then --NAME for
    each of REQUIRED (required) and OPTIONAL (a value or none)."""
    import argparse
    ap = argparse.ArgumentParser(**kw)
    ap.add_argument("--template", default="hd")
    ap.add_argument("--cells", help="cells to write (default: the template's cells)")
    for n in required:
        ap.add_argument(n if n.startswith("-") else "--" + n, required=True)
    for n in optional:
        ap.add_argument("--" + n)
    return ap


def parse(ap, argv=None):
    a = ap.parse_args(argv)
    if not a.cells:
        a.cells = " ".join(c["name"] for c in cells(a.template))
    return a


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    T, what = argv[0], argv[1]
    if what == "--cells":
        print(" ".join(c["name"] for c in cells(T)))
    elif what == "--corners":
        print(" ".join(corners(T)))
    elif what == "--view-corners":
        print(" ".join(view_corners(T)))
    elif what == "--kind":
        print(" ".join(c["name"] for c in cells(T) if c["kind"] == argv[2]))
    elif what == "--puf":
        print(puf(T)[argv[2]])
    elif what == "--field":
        got = [c for c in cells(T) if c["name"] == argv[2]]
        if len(got) != 1 or argv[3] not in got[0]:
            sys.exit("template %s: no cell %s with %s" % (T, argv[2], argv[3]))
        print(got[0][argv[3]])
    elif what == "--vdd":
        got = [n for n in view_corners(T) if corners(T)[n]["section"] == argv[2]]
        if len(got) != 1:
            sys.exit("template %s: %d view corners of section %s" % (T, len(got), argv[2]))
        print(corners(T)[got[0]]["vdd"])
    elif what == "--section":
        # the views' corner of one model section (the blocks' tt and ss Liberty files)
        got = [n for n in view_corners(T) if corners(T)[n]["section"] == argv[2]]
        if len(got) != 1:
            sys.exit("template %s: %d view corners of section %s" % (T, len(got), argv[2]))
        print(got[0])
    elif what == "--make":
        # the Makefile's view of the export (build/T/template.mk)
        print("CELLS_%s := %s" % (T, " ".join(c["name"] for c in cells(T))))
        print("VIEWS_CORNERS_%s := %s" % (T, " ".join(view_corners(T))))
        for kind in ("logic", "tie", "physical", "seq", "puf"):
            print("CELLS_%s_%s := %s" % (T, kind, " ".join(c["name"] for c in cells(T) if c["kind"] == kind)))
    else:
        v = value(T, what)
        print(v / float(argv[2]) if len(argv) > 2 else v)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
