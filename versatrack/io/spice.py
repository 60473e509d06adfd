"""SPICE netlists (schematics, extracted and library netlists, the kit's files): the one
reader (python3 stdlib only).

Lines: a line whose first non-blank character is `+` continues the last line before it that
is not a comment (`*`) or blank; logical() joins it there as " " + the rest, stripped, each
piece without its inline comment (`$` or `;` after a blank, to the end of its physical
line).  Every other line is kept as written, comment and blank lines and inline comments
too, so that the writers which copy a netlist (versatrack/char/rcreduce.py, versatrack/char/vchar.py) keep them;
tokens() leaves the inline comment out.

Name case: SPICE is case-insensitive (ngspice and netgen fold every name), so the keywords
(.subckt, .ends), the element letters and a subcircuit's name are compared without case: a
netlist that holds `.SUBCKT VTR_HD__INV_X1` holds vtr_hd__inv_x1 for ngspice, and so it does
here.  What is returned keeps the netlist's own case: ports and nodes are compared by the
callers with Liberty and Verilog pin names, which are case-sensitive.

  logical(lines)          logical lines (continuations joined)
  tokens(line)            the tokens of a line, inline comment cut
  header(tokens)          (name, ports) of a .subckt line (param=value tokens skipped), else None
  is_ends(tokens)         a .ends line
  is_device(line)         an element line (a letter first: X, M, R, C, ...)
  device(tokens)          (args, params) of an element: the tokens without '=' after its
                          name (nodes, then model or value), and {key: value}
  blocks(lines)           [(subckt name or None, [lines])]: every .subckt .. .ends run and the
                          lines between, as given (a copy keeps every byte)
  subckt_lines(path, n)   the physical lines of .subckt n .. .ends, as written
  subckt(path, n)         (ports, body): the body's element lines as token lists
  ports(path, n)          the ports of .subckt n, in order
usage (shell): python3 -m versatrack.io.spice ports FILE CELL     the ports, one a line
               python3 -m versatrack.io.spice devices FILE CELL   the number of element lines
Exit status 1 (message on stderr) where FILE holds no .subckt CELL."""
import re
import sys


_INLINE = re.compile(r"\s[$;]")


class SpiceError(ValueError):
    """A netlist that does not hold what its reader asks for (no such subcircuit)."""


def read(path):
    """The physical lines of a file, each without its newline."""
    with open(path) as f:
        return [line.rstrip("\n") for line in f]


def is_comment(line):
    s = line.strip()
    return not s or s.startswith("*")


def logical(lines):
    out, last = [], None
    for line in lines:
        if is_comment(line):
            out.append(line)
            continue
        s = line.strip()
        if s.startswith("+") and last is not None:
            out[last] = _INLINE.split(out[last])[0] + " " + _INLINE.split(s[1:])[0].strip()
            continue
        last = len(out)
        out.append(line)
    return out


def tokens(line):
    return _INLINE.split(line)[0].split()


def header(tok):
    if len(tok) > 1 and tok[0].lower() == ".subckt":
        return tok[1], [t for t in tok[2:] if "=" not in t]
    return None


def is_ends(tok):
    return bool(tok) and tok[0].lower().startswith(".ends")


def is_device(line):
    s = line.strip()
    return bool(s) and s[0].isalpha()


def device(tok):
    args = [t for t in tok[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    return args, params


def map_bodies(lines, fn):
    """Logical lines with the device lines of every subcircuit replaced by fn(ports, body)
    (body: its device lines, stripped, in order), written where the body stood, just before
    its `.ends`; every other line kept in place."""
    out, body, ports, inside = [], [], [], False
    for line in lines:
        t = line.split()
        h = header(t)
        if h:
            inside, ports = True, h[1]
            out.append(line)
        elif is_ends(t) and inside:
            out.extend(fn(ports, body))
            body, inside = [], False
            out.append(line)
        elif inside and is_device(line):
            body.append(line.strip())
        else:
            out.append(line)
    return out


def blocks(lines):
    out, cur = [], None
    for line in lines:
        tok = line.split()
        h = header(tok)
        if h:
            cur = (h[0], [])
            out.append(cur)
        elif cur is None:
            if not out or out[-1][0] is not None:
                out.append((None, []))
            out[-1][1].append(line)
            continue
        cur[1].append(line)
        if is_ends(tok):
            cur = None
    return out


def _same(a, b):
    return a.lower() == b.lower()


def subckt_lines(path, name):
    """Raises SpiceError where the file holds no .subckt NAME or the first one has no .ends."""
    for n, blk in blocks(read(path)):
        if n is not None and _same(n, name):
            if not is_ends(blk[-1].split()):
                raise SpiceError("no .ends of .subckt %s in %s" % (name, path))
            return blk
    raise SpiceError("no .subckt %s in %s" % (name, path))


def subckt(path, name):
    """Ports and element lines (token lists; comments and dot lines left out) of the first
    .subckt NAME of the file, the body to its .ends (or to the end of the file)."""
    ports, body = None, []
    for line in logical(read(path)):
        if is_comment(line):
            continue
        tok = tokens(line)
        if not tok:
            continue
        if ports is None:
            h = header(tok)
            if h and _same(h[0], name):
                ports = h[1]
            continue
        if is_ends(tok):
            break
        if is_device(line):
            body.append(tok)
    if ports is None:
        raise SpiceError("no .subckt %s in %s" % (name, path))
    return ports, body


def ports(path, name):
    return subckt(path, name)[0]


def main(argv):
    if len(argv) != 3 or argv[0] not in ("ports", "devices"):
        print("usage: " + __doc__.split("usage (shell): ")[1], file=sys.stderr)
        return 2
    what, path, name = argv
    try:
        p, body = subckt(path, name)
    except (OSError, SpiceError) as e:
        print("spice: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(p) if what == "ports" else len(body))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
