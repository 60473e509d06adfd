#!/usr/bin/env python3
"""Compare two text files token by token; numbers are compared to the precision
written in the first (committed) file: |a - b| <= one unit of its last written
digit (so a regenerated value that rounds the other way still matches, and
nothing coarser does).  usage: python3 -m versatrack.checks.cmpnum COMMITTED REGENERATED -> exit 0 if equal.
Comments (/* */, # to end of line) are ignored."""
import re
import sys

TOK = re.compile(r'[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?|[A-Za-z_][\w.]*|\S')
NUM = re.compile(r'^[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?$')


def toks(path):
    txt = open(path).read()
    txt = re.sub(r"/\*.*?\*/", " ", txt, flags=re.S)
    txt = re.sub(r"(?m)#.*$", " ", txt)
    return TOK.findall(txt)


def unit(s):
    m = re.match(r'^[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?$', s)
    dec = len(m.group(2) or "")
    exp = int(m.group(3) or 0)
    return 10.0 ** (exp - dec)


def main():
    a, b = toks(sys.argv[1]), toks(sys.argv[2])
    if len(a) != len(b):
        print("cmpnum: %d tokens vs %d" % (len(a), len(b)))
        return 1
    bad = 0
    for i, (x, y) in enumerate(zip(a, b)):
        if NUM.match(x) and NUM.match(y):
            if abs(float(x) - float(y)) > unit(x) * 1.0000001:
                bad += 1
                if bad <= 5:
                    print("cmpnum: token %d: %s vs %s" % (i, x, y))
        elif x != y:
            bad += 1
            if bad <= 5:
                print("cmpnum: token %d: %r vs %r" % (i, x, y))
    if bad:
        print("cmpnum: %d differences" % bad)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
