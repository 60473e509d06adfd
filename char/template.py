"""Values of a template's data (templates/<T>.tcl) for the Python side.

The template is a Tcl dict of `key value` lines; the values read here are
top-level scalars (site_w, height, seq_half_ps, ...), so one anchored match
per key is enough.  A missing key is an error: no script keeps a default of
its own for template data.
usage (shell): python3 char/template.py T KEY [DIVISOR]   prints the value (divided)
"""
import os
import re
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def value(T, key):
    """The number that `key` has in templates/T.tcl."""
    path = os.path.join(REPO, "templates", T + ".tcl")
    with open(path) as f:
        m = re.search(r"^\s*%s\s+(-?[0-9.]+)\s*$" % re.escape(key), f.read(), re.M)
    if not m:
        raise KeyError("%s has no value %s" % (path, key))
    v = m.group(1)
    return float(v) if "." in v else int(v)


if __name__ == "__main__":
    v = value(sys.argv[1], sys.argv[2])
    print(v / float(sys.argv[3]) if len(sys.argv) > 3 else v)
